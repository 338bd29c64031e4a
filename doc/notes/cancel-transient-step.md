# Cancel transients: the time step reads the residue high

**Seen.** The `path_gain` bench found that gear, at the 40 steps per carrier period that the cancel
benches use as their largest step, misreads a capacitor's current at the carrier by about 0.8%
(0.55% on a plain RC at 915 MHz; note `path-large-signal`). The two `cancel_915` transients at tt
(step 1, code 61, -13, the decks of a `signoff sim` run on a copy of the work tree over `1de2c1f`
with the buffer's sink at 26 units, extracted vm) were run again with the step at 1/160 of a
period:

| step | reference (mV) | residue (mV) | transient cancellation (dB) | ngspice alone, each deck (s) |
|---|---|---|---|---|
| T/40 (the bench) | 198.01 | 4.742 | 32.41 | about 200 |
| T/160 | 199.89 | 4.059 | 33.85 | 746 and 756 |

**Cause.** The leak and the canceller's current reach `out` through different capacitive paths,
and the step's error does not cancel between them.

**Fix.** None in the benches: the finer step would take the cancel runs' transients from about 7 to
25 minutes each under CI's load. At tt the coarse step reads the transient part 1.4 dB low, which is
the safe side for the `_transient` rows; the error budget takes the path's own large-signal change
from `path_gain`, which runs at 160 steps per period.
