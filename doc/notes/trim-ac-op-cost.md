# Trim search: every .ac recomputes the operating point

**Seen.** The first trim search ran two .ac analyses per code (tap path alone, leak path alone) and
a calibration in every batch; `cancel_915` at tt took 7.4 minutes, most of it in .ac runs of about
6.5 s each. Timing one deck (`build/optest`, tt) showed each `op` or `ac` of the whole core
(1421 MOS devices) takes 4-7 s, always through dynamic gmin stepping, and that an `op` right after
an `alter` of a code pin is no faster than one after `reset`.

**Cause.** ngspice computes the DC operating point afresh for every .ac; the operating point of the
whole core does not converge by plain Newton from its initial guess (the level shifters and the
VM's switch logic), so each one goes through gmin stepping. Options `itl1=400` and `noopiter` did
not help (55 s and 28 s against 29 s for five operating points).

**Fix.** One calibration .ac per divider step (tap source alone: the tap pin phasor and node x),
kept in Python; then one .ac per code with both sources set from it (tap EMF for 1.5 V at the pin,
RX phase against the tap pin), so each code costs one operating point (benches/trim.py).
