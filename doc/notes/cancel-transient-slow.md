# Transient cancellation far below .ac at the slow corners

**Seen.** First full `signoff run` (commit ad4e28e, benches cancel_860/915/960): at tt the transient
part is 32.9/36.1/38.9 dB and .ac at the selected code 44.7/44.9/42.1 dB; at ss_hot the transient
part falls to 23.0 (860) and 17.5 dB (960), at ss_cold to 26.7/21.9/20.7 dB, while .ac at the same
code stays at 34-43 dB. The locked rows pass on the .ac part (best of), which is the case of
design-review R4: a transient failure hidden by the best-of figure.

**Cause.** Not yet isolated. The transient at the selected code differs from .ac only by large-
signal behaviour: the follower and sink at vddh 3.0 V, the VM pairs at the higher thresholds of the
slow corner (its stack margins are smallest there), or the LNA's compression of the reference.

**Fix.** Open: project rows cancel_*_transient (at least 25 dB on the transient part alone) keep it
visible in `signoff/pending` until the corners issue finds the cause.

**Later.** The cause was the class-A follower cutting off (design-review R14) and, in the first
integration, a vbh reference 30% low that left the new class-AB sink short (note
`vm-tail-mirror-chain`). With the class-AB buffer, the reference mended and the transient read only
once the residue has settled, every transient part is 29.0 dB or more (`.ci/run` on a clean clone
at commit `0827df4`).
