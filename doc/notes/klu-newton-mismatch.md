# KLU's Newton fails at three mismatch samples

**Seen.** In the clean-clone run at `0e743d1`, three of the five `cancel_915` mismatch samples at tt
(seeds 2, 4 and 5) took 13 to 22 minutes against 6 for the others: every operating point of the
characterisation (20 of 20) and of the deck at the code (7 of 7) fell back to dynamic gmin stepping,
about 25 s each. The clean-clone run at `0253109` shows the same three samples slow in the trim
search. At seed 2 an operating point of the characterisation's netlist from its own nodesets fell
back under KLU, and still did with every node of the VM added to the nodesets at the values of the
same operating point, and with `itl1` at 300 and 1000. The same deck under the default solver
converged by Newton at once (13.9 s against 38.6 s with the fallback). At seeds 4 and 5 likewise
(12.1 and 11.9 s against 33.1 and 27.5 s), and at seed 1 both converge (10.9 and 10.5 s).

**Cause.** Newton's first steps from the devices' junction start, not the starting point, fail
under KLU at these draws; the default solver's pivoting gets through. Under KLU the operating points
and transients are otherwise about twice as fast (the characterisation at tt: 95 s against 185 s).

**Fix.** `Env.probe_solver`, called by the characterisation once the bench's guess is known: one
operating point from the nodesets under KLU, and the default solver for the run's later decks of
operating points if it fell back. It costs about 10 s a run where KLU converges. The cancel and
desense transients keep KLU: their one operating point may fall back, but their time steps take
half the time (at seed 2 the doubled transient under the default solver took 197 s).
