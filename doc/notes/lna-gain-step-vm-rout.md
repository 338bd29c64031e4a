# Gain step of 4.6 dB from sic_en low to high: the VM's output conductance

**Seen.** `lna_ac` at tt on the schematics of the work tree before commit `59d6c93`: gain 18.4 dB with the canceller disabled
and 15.2 dB enabled at full code, S11 -9.5 dB at full code; ss_hot 18.5 and 15.5 dB. The locked
row (12 dB) holds, the plan's 0.2 dB step does not.

**Cause.** With the centre-tapped inductor resonating `out`, the LNA's output node is no longer held
down by 2.6 pF of feed and drains, so its own conductance is small, about 3 mS. The VM's pair
devices (6u/0.13u, degenerated about threefold) add 2 to 3 mS per side whenever its tails are on,
code 0 included. A cascode would raise the VM's output resistance tenfold, but with its gate at vdd
the stack needs vdd >= Vgs(cascode) + Vdsat(pair) + Vdsat(tail) + margins, about 1.1 V at ss_cold,
and at ff_cold vdd - Vgs(cascode) sits above `out`'s 0.64 V DC. A cascode gate that tracks `out`'s
common mode (from the DC path's replica) would fit at tt and the fast corners but leaves the pair
with about 30 mV at ss_hot.

**Fix.** Not made; the step is listed as open in the review table (R7, R16). Candidates: a tracking
cascode bias with the pair's margin bought back by a lower tail Vdsat; or a VM whose pairs are off
the LNA output altogether.
