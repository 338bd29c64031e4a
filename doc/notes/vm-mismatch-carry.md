# VM mismatch: the largest carry and the full scale over ten seeds

**Seen.** `python3 benches/blocks/vm_mismatch.py` (ppf, vm and vmbias with the kit's mismatch
models at tt, b driven at step 0's level, seeds 1 to 10, schematic netlists of commit `59d6c93`): the step from code 31 to 32
differs from the mean LSB by sigma 0.023 LSB on I and 0.069 LSB on Q (worst seed 0.12 LSB on Q);
the full-scale current per axis is 2.39 mA with sigma 0.51%.

**Cause.** Each unit is its own instance, so mismatch acts per unit; 32 units against 31 average
out to a small carry error.

**Fix.** None needed: at a selected vector of 47 LSB, 3 sigma of the worse axis (0.21 LSB) is 0.44%
of the vector, inside the 0.8% that the error budget gives DAC mismatch. The budget itself is not
written yet.
