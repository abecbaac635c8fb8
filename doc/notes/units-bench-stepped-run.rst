=====================================================
units bench: counts stepped within one run
=====================================================

1. Failure
==========

The first versions of the units bench stepped the fine word, and then the dither pin, through
their counts within one transient and took each step from windows of 0.25 to 0.36 ns read
shortly after each change, with weights that cancel a drift up to its square. Without mismatch
the steps of neighbouring units differed far more than their 0.3 % rise with the count. The
spread taken from four pairs of neighbours, which must be near zero at a nominal corner, was
0.021 to 0.035 at tt, and at slow one version read every lower unit of a pair near 8.6 to
9.7 MHz and every upper unit near 7.0 to 7.7 MHz (``signoff sim signoff/jasil.toml units``
at tt and slow, development runs of 2026-12-21, schematic).

2. Cause
========

Two effects of the stepped run were read as unit steps.

- A unit's change reaches about three quarters of its step within a period, and the rest
  follows the core's gate bias (1.4 kohm against 300 fF, 0.42 ns) over about half a
  nanosecond. A read a few tenths of a nanosecond after a change therefore took a share of
  the step that depended on its exact timing and on the changes before it.
- Every corner of a PWL control is an ngspice breakpoint, where the solver cuts its step and
  shifts the tank's phase by a few femtoseconds. In a 0.36 ns window that moves the frequency
  by some hundred kHz. Hand runs of the bench's deck at counts 4, 5 and 6 with constant
  controls gave the step from 4 to 5 within 7748 to 7755 kHz over windows from 2.0 to 3.95 ns,
  but 7480 and 8065 kHz in the two windows that held a corner of a control whose level did
  not even change (tt, 2026-12-21, schematic).

3. Fix
======

Every count is now a point of its own with constant controls, started alike from the
operating point and the same kick, and read over one window from 0.6 to 1.0 ns. The start's
drift, about 2 MHz a ns there, is common to all points and leaves their differences. Without
mismatch the spread of neighbours fell to 0.0010 at tt and 0.0003 at slow, and the step from
4 to 5 read 7781 kHz against 7748 to 7755 kHz after 2 ns (development runs of 2026-12-21,
schematic). The figures are settled steps, which is what the loop's frequency map holds.
