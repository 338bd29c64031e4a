# NF penalty 2.8 dB: the VM's split tails and its DC feed

**Seen.** `noise` at tt (signoff run at commit ad4e28e): NF of the LNA alone 3.1-3.3 dB; penalty 2.67,
2.71 and 2.78 dB at 860, 915 and 960 MHz (row nf_penalty: at most 2.0 dB). Shares of the penalty
(10 log(1 + added noise / disabled noise), 960 MHz): vm 1.74 dB, lna cell 0.83 dB (the DC feed
inside it), ppf 0.65 dB, hvbuf 0.08 dB.

**Cause.** Two things the plan's noise budget did not hold. With split tails and a degeneration
resistor between the halves, each tail's noise current reaches the output differentially (about
R/(R + 2/gm) of it) instead of as common mode, so the 252 tail sinks add as much as the pairs. The
VM's 13 mA per side of DC needs a feed from vdd through about 0.4 V of headroom, whose channel noise
is of the order of 4kT x 1.3 x I/V, near half the LNA's own Norton noise (lna block bench).

**Fix.** Not yet: open in `signoff/pending`. Candidates: degenerate the tail sinks (their noise
then falls with the degeneration) or return to a single tail per pair with source resistors where
the stack allows; lower the VM's DC into `out` (fewer mA of tail for the same coverage, issue case
1 bounds it) and give the feed more headroom or resistive degeneration.
