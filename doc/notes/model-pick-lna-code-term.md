# The model's pick clipped where the LNA's gain moves with the code

**Seen.** The first `model_sweep` at tt (the model with the canceller path and the LNA's gain at
code 0 only, `signoff sim` on the work tree over `4954018`) gave 22.15 dB as its least case
(960 MHz, 90 deg, -35 dBm), and twelve of the 96 cases under 25 dB. Each of them sat at a step whose
code had one axis at 63.

**Cause.** The VM's output conductance loads `out`, so the LNA's output per RX EMF changes with the
code. The same characterisation found it 8.1% (I) and 8.4% (Q) larger at full scale on one axis than
at code 0 (915 MHz, tt), and 4.7 dB smaller at code 0 than with the canceller disabled. The pick
solved for the code that nulls the leak at code 0 and took the most attenuating step at which that
code lay within full scale. With the leak 8% larger at the code itself, the code that really nulls
it lay past 63, and the walk could only clip it.

**Fix.** The model carries the LNA's gain as H0 (1 + h_I m_I / 63 + h_Q m_Q / 63), with its own value
when the canceller is disabled, all from the characterisation run (three more .ac at codes the fit
already holds, and one disabled). The pick solves three times with H at the last solution before it
judges the range. The same tt table then gave 38.12 dB as the least case, no case clipped. With that
table the model chose the trim search's own step and code for `cancel_860`, `cancel_915` and
`cancel_960` at tt (step 1, codes -29/-51, 59/-13 and -23/54, as in the clean-clone run at
`599199e`).
