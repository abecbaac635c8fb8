===================================================
model fit: unequal step of the first kp group
===================================================

1. Failure
==========

The loop model takes the proportional step as kp times one unit-pair step. The fit's .ac steps
show that the kp 1 group moves the frequency less per unit pair than the other groups. The
table gives the step per unit pair of each group, from the model bench's own fit at each corner.

========  ==============  ===================
Corner    kp 1 group      kp 2 to 16 groups
========  ==============  ===================
tt        41.8 kHz        51.1 kHz
slow      35.8 kHz        48.7 kHz
fast      47.7 kHz        52.7 kHz
========  ==============  ===================

Taking the kp 1 group as the unit would put the final gear's step (kp 3) 13 % low at tt and
19 % low at the slow corner.

2. Cause
========

The cause has not been found. Group 0 is built differently from the others, with one unit in
each half on opposite tank nodes where every other group holds its pairs in both halves.

3. Fix
======

The fit takes the unit-pair step as the step of the final gear's groups (kp 1 and kp 2
together) divided by 3, so the final gear is modelled exactly. The middle gear (kp 8) and the
acquisition gear (kp 31) are then modelled 5 to 9 % below their .ac steps. The step of every
group is written to the fit file beside it (pstep_group_hz).
