======================================
noise: sign of the DCO's flicker paths
======================================

1. Failure
==========

The DCO estimate at tt gave a flicker corner of 200 kHz and -109.0 dBc/Hz at
1 MHz. The signed flicker amplitude of xmp_n, whose drain noise enters only
tank_n, changed sign from one bias point to the next, and so did that of the
bias generator's mirror devices where the tail current steered fully to one
side.

2. Cause
========

The sign of each device's differential path was decided at every bias point
from whether its paths into tank_p and tank_n agree, which follows from the
powers into i_p, i_n and i_d. Where one of the two paths is close to zero the
three powers leave that question to rounding, so the sign was drawn at random
and the flicker term partly cancelled.

3. Fix
======

The agreement of the two paths is now decided once for each device from the
powers summed over the cycle, where the points with both paths alive carry it.
The same tt run then gives a corner of 1.1 MHz and -106.5 dBc/Hz at 1 MHz.
The flicker term is led by the bias generator's mirror devices, whose noise
reaches the tank through the tail and is steered between the two sides later
than the tank voltage crosses.
