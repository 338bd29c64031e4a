# The VM's tail from ibias, not from the G_m loop

**Seen.** The new `bias` held the LNA's Norton current within -9% and +6% of tt over the four corners
(`benches/blocks/lna_corners.py`), but the loop's own current, which first fed `ivm`, spread from
128 to 214 uA.

**Cause.** The loop holds G_m by moving the current against mobility. The VM's full-scale current
is set by its degeneration and gate swing and its tail must stay four times the stronger axis's
full scale, so a tail that moves by -36% to +7% breaks the twofold margin at the slow corners.

**Fix.** `ivm` is a mirror of the fixed ibias (0.7 x 2.27, 159 uA). The Norton current it has to
follow is held flat by the loop, so a flat tail follows it.
