# Power-up ratings: no device over its rating with either supply first

The `powerup` bench runs two transients of the whole core with the tap at 1.5 V peak per pin, divider
step 0, full code and sic_en high. In one, vddh ramps up while vdd is held at zero, then vdd follows.
The other runs the reverse order. A supply that is not yet up is held at zero by its regulator, a
short to ground through the source. The static pins, the bias current and the next stage's bias
come from the vdd domain and follow vdd. The tap runs at 20 MHz, so that the ramps fit in a short
transient. The runs below had ramps of 1.5 us with 0.5 us between them; the bench now ramps in
0.5 us with 0.3 us between, which is three times shorter to simulate and errs high.

**Seen.** Bench `powerup`, schematic netlists of the work tree on commit `f0b2d22` with an uncommitted
`vm.sch` that no longer holds its estimated wire loads, largest voltage between any two terminals
over both orders:

| corner | lv (V) | lv device, order | hv (V) | hv device, order | run time (s) |
|---|---|---|---|---|---|
| tt | 1.359 | `xvm.xui0.xm2` gate to bulk, vdd first | 3.300 | `xhvbuf.xmfp` drain to bulk, both orders | 621 |
| ff_cold | 1.321 | `xvm.xci5.xm23` drain to bulk, vdd first | 3.600 | `xhvbuf.xmfp` drain to bulk, both orders | 588 |
| ss_cold | 1.450 | `xvm.xui0.xm2` gate to bulk, vdd first | 3.000 | `xhvbuf.xmfp` drain to bulk, both orders | 602 |
| ss_hot | 1.379 | `xvm.xui0.xm2` gate to bulk, vdd first | 3.000 | `xhvbuf.xmfp` drain to bulk, both orders | 690 |

The limits are 1.5 V (lv) and 3.6 V (hv).

**What the run showed.** The hv figure is vddh itself across the follower, whose drain is on vddh
and whose bulk is on ground, the same as in the steady ratings. No hv device goes beyond its supply
in either order. The largest hv stress that is not the follower's is 3.30 V on the bias cell's hv
cascode `xbias.xmhc` at ff_cold, as vdd starts to rise (0.34 V) after vddh. While vdd is at zero,
the lv devices see at most 0.52 V (ss_cold, the VM's I gates, which the tap reaches through the
polyphase). The follower's sink bias stays at or below 0.53 V then, and `b` rides near the tap's
peaks (1.50-2.07 V over the four corners).

The lv figure at tt, ss_cold and ss_hot is the VM's I gates (`gi_p`, `gi_n`) against ground, at
vcm plus the carrier's swing, while vddh ramps with vdd already up. Two things in the bench make it
high. At 20 MHz the polyphase passes 3.2-3.4 times its 915 MHz swing to these gates (.ac at tt and
ss_cold, 0.26 against 0.075 of the tap at ss_cold). The rising DC at `b` also lifts the gates
through the coupling capacitors, and the gates stand 35-40 mV higher during the vddh ramp than at
the end of the run, more than a regulator's slower ramp would give. At ss_cold the gates sit at
1.03 V with 0.39 V of swing. At 915 MHz the swing there is about 0.11 V, which would put the peak
near 1.2 V. That value is estimated from the .ac ratio and was not simulated. At ff_cold the lv
figure is vdd across the VM's slice switches, the same as in the steady ratings.

**Later: the drawn VM and the faster ramp.** With the ramps at 0.5 us, the polyphase at 402 ohm with
3 pF coupling caps and the VM extracted (`signoff sim signoff/solsic.toml powerup`, a copy of the work
tree holding the design of `b69e1df`, other jobs on the machine), the lv figure is
1.579 V at ss_cold and 1.496 V at tt, both on a VM pair's gate against its bulk with vdd first, at the
end of the vddh ramp; hv is unchanged (vddh). The clean-clone run at `b69e1df` gave 1.496 / 1.579 /
1.503 / 1.435 V at tt / ss_cold / ss_hot / ff_cold. Each order took about six minutes at ss_cold. The gate
is held to vcm through 20 kohm against about 4 pF (80 ns), so a ramp of b's DC by about 1 V in 0.5 us
lifts it by about 0.16 V, against 0.05 V in 1.5 us (estimated from the time constant, not
simulated); on top of that the 20 MHz tap reaches the I gates at about three times the 915 MHz
swing. The row stands in `signoff/pending` until the bench carries the carrier at a frequency where
the polyphase behaves as in the band, or a slower ramp fits the time.

**Later: the carrier in band.** A copy of the bench with the tap at 915 MHz (24 samples a period),
the vdd-first order alone, vdd ramped in 0.1 us, then vddh in 0.5 us after 0.1 us, and 0.1 us held at
the end, ran once outside CI at ss_cold (`signoff sim ... powerup --corner ss_cold` on a copy of the
work tree over `1de2c1f` with the new dummy ring and the buffer's sink at 26 units, extracted vm,
about 100 minutes of one core beside CI). The lv peak was 1.307 V, on a VM pair's gate against its
bulk 37 ns after the end of the vddh ramp, and the hv peak 3.0 V (vddh across the follower). With the
carrier in band the lv figure meets 1.5 V by 0.19 V. The CI bench keeps the 20 MHz tap and its row
stays in `signoff/pending`, since the in-band run took about 100 minutes against about 6 for one
order of the CI bench.
