=========================================
varactor_array: fine range short at slow
=========================================

1. Failure
==========

With varactors of w=1.5u l=0.2u the large-signal step at the slow corner (ss, 1.14 V, 125 C) was
0.71 fF differential. In a 396 fF tank at 8 GHz that is 7.2 MHz a unit and 459 MHz over the 64
units, short of the 460 MHz that the tuning plan needs at the slow corner.

2. Cause
========

At the slow corner the supply is 60 mV lower and the PMOS threshold is higher, so a unit in its
high-capacitance state stays inverted over a smaller part of the tank swing. The step is 10 %
below its tt value, and the sizing had been set from tt.

3. Fix
======

The varactor width was raised to 1.6u. The slow-corner step is now 0.76 fF (490 MHz over the
array), and the step at tt rose from 0.79 fF to 0.84 fF (8.5 MHz a unit). The mean capacitance
at fine word 32 rose by 5 fF, which the tank budget of the core must carry.
