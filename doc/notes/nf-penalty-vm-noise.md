# NF penalty above 2 dB: the VM's split tails and degeneration resistors

**Seen.** `noise` at tt on the schematics of the work tree before commit `59d6c93` (feed removed, G_m held by the new bias,
`cmfeed` in place): penalty 2.85 dB at 860 MHz. Shares of the LNA's own output noise: vm 0.64,
ppf 0.25, hvbuf 0.03, the DC path 0.00002. The VM's part, by device: split tails 0.28, degeneration
resistors 0.20, pair devices 0.13.

**Cause.** The LNA now runs at 1.85 mA per side (the G_m loop is flattest there), so its Norton
current is 1.67 mA against 2.14 mA in the first cut and its own output noise fell with G_m squared,
while the VM kept its 13 mA tail. Each split tail's noise reaches `out` differentially, in the
proportion R / (R + 2/gm), which grows with the degeneration; the degeneration resistor's own noise
is differential too. One tail per pair with source resistors would make the tail noise common-mode,
but at ss_cold the pair's Vgs is 0.69 V and the gates cannot sit above vdd less the vcm source's
headroom, so there is no room for a DC drop across source resistors (second review of the
third plan, finding 6).

**Attempts** (each `noise` at tt, schematic, worst of 860/915/960 MHz):

| attempt | change | penalty |
|---|---|---|
| 0 | as integrated | 2.85 dB |
| 1 | tail scaled to the lower Norton current (ivm 200 to 159 uA, 13 to 9.9 mA per axis), degeneration 3.2 to 4.2 kohm so that coverage and the twofold margin keep their ratio | 2.44 dB |
| 2 | tail devices at twice the overdrive (16u to 8u wide), vcm raised 0.1 V to keep the tail's margin | 2.27 dB |
| 3 | polyphase at half its R (300 ohm, 580 fF) with a 2.5 pF coupling cap: 1.36 times the gate swing, degeneration 6.8 kohm | 2.13 dB |

Attempt 3 doubled the polyphase's pull on the buffer: in `benches/blocks/tap_corners.sp` the
class-AB follower's current then fell to 0.17 of its DC and its large-signal gain 1.2% below .ac.
Holding it above 0.3 needs about 3 mA per side (20 mW from vddh), so attempt 3 was taken back to the
first cut's polyphase with a 2 pF coupling cap and 3.9 kohm of degeneration.

The tail was then raised 15% (ivm 80 to 92 uA) so that the twofold margin holds at ss_cold (0.94 to
1.06, `vm_range`), which cost 0.19 dB of penalty there (2.63 to 2.82 dB, `noise`, ss_cold).

**Fix.** Open: `nf_penalty` stands in `signoff/pending` with the figure of the sign-off run. What
would move it: a VM whose tail noise is common-mode (a stack that fits at ss_cold, or a low-noise
supply for the gates above vdd), or a larger gate swing from a stronger buffer.
