# Command benches rejected runs that had converged

**Seen.** First full `signoff run` (commit ad4e28e): `cancel_915` at ss_hot and three of its five
mismatch samples stopped with "Warning: singular matrix: check node xcore.xppf.xccin.1". The batch
that stopped had printed all 22 of its results; the log shows gmin stepping completed after the
warning.

**Cause.** `benches/solsic_bench.py` counted every "singular matrix" line as an error. ngspice prints
it when the first plain Newton attempt fails (the cap_cmim model's inner node behind its 55 mohm
series resistor), then goes on with gmin stepping.

**Fix.** The warning alone no longer fails a run; a run fails on ngspice errors, on a failed
stepping sequence or transient operating point, and whenever any expected result is missing or not
a number (every caller requires each result). The same rows then ran at every corner and sample.
