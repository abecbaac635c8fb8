===================================================
pstep bench: group spread on a reversed path
===================================================

1. Failure
==========

With the planted fault that swaps pd_q and pd_qb in dco_core, the first version of the pstep
bench's group spread stopped the bench with an error, so pstep_sign, pstep_kp3 and
pstep_group_step were all reported as not measured instead of pstep_sign failing on its figure
(``signoff sim -j 1 --samples 0 signoff/jasil.toml pstep --corner tt`` on a patched copy,
2026-12-21, schematic).

2. Cause
========

The spread divided by the mean step per unit pair and refused a mean that was not positive.
Every group's step is negative on a reversed path, so the bench failed before it printed the
spread, and a bench that exits with an error gives none of its figures.

3. Fix
======

The spread is now taken about the magnitude of the mean, and only a zero mean fails. On the
patched copy the bench printed a sign of -1 and a kp 3 step of -152.6 kHz, both rows failed on
their figures, and the spread was 0.02 %. A group whose step disagrees in sign with the others
still gives a large spread (267 % for one of five groups reversed, a case of the bench's tests).
