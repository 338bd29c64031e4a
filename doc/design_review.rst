Design review cases held for the plan
=====================================

Cases from the second review of the plan (by reading the plan and the specification) that held
when simulated. Each names the shortest simulation that shows it and what was done. The project's
review table with every finding and its bench is ``docs/review.md``.

Case 1: one VM tail cannot give full coverage and the twofold margin at ff_cold
------------------------------------------------------------------------------

The plan sized each axis's tail at four times the typical Norton current (about 9 mA). At ff_cold
the Norton current is about a fifth higher and, with RC low by a fifth, the weaker I/Q axis
carries about three quarters of the stronger one at 860 MHz. Holding the stronger axis inside a
quarter of the tail (the specification's twofold linearity margin) then leaves the weaker axis
well short of the leak it must cancel; meeting both asks for a tail near 16 mA per axis, which the
60 mW power row cannot carry with the plan's other blocks.

What was done: the LNA's G_m was brought down to about 47 mS (lna block bench at tt) and the tail
raised to 13 mA per axis, so that power stays inside the row. Figures from ``.ci/run`` on a clean
clone at commit ``cddfdbf``: Norton current 2.14 mA at tt (``lna_ac``), power 51.6 mW at tt
(``power``); ``vm_coverage`` misses at ff_cold (-1.25 dB), ``vm_twofold`` at ss_cold, ss_hot and
ff_cold (0.91, 0.99, 0.97). The case is
kept as two rows of the project's own configuration on the bench ``vm_range`` (least
attenuating step, out AC-shorted, 860/915/960 MHz): ``vm_coverage`` (weaker axis's full-code
current over 1.1 times the Norton current, at least 0 dB) and ``vm_twofold`` (tail over four
times the stronger axis's full-code current, at least 1). Where either misses at a corner it
stands in the pending list with its figure; the eight-phase check with transistors comes before
the VM is drawn.
