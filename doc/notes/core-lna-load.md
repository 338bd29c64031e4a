# LNA gain falls with the canceller enabled: the VM and its feed load `out`

**Seen.** `lna_ac` at tt (signoff run at commit ad4e28e): gain 13.5 dB with the canceller
disabled, 11.8 dB at full code (row lna_gain: at least 12 dB), and a gain step of 2.5 dB from
sic_en low to high (plan, R7: at most 0.2 dB).

**Cause.** The VM's drains put 1.3-1.6 pF per side on `out`, changing with code, plus about 7 mS at
full code (vm block bench); the VM's 13 mA DC feed (a PMOS in the LNA cell) adds about 1.2 pF and
1.2 mS of output conductance when it is on. The LNA's load is about 1 pF of its own plus the next
stage's 200 fF, so the output pole and the shunt-feedback loop gain both move with the canceller.

**Fix.** Not yet: open in `signoff/pending`. Candidates for the corners issue: a cascoded or
resistively degenerated feed, smaller VM pair drains (fewer, wider fingers shared between the
straight and crossed pairs), and an LNA with more G_m per unit of output capacitance; R7's rule
(the LNA does not change with `sic_en` or code) is the target.
