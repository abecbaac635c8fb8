Integral word handed to the middle gear
=======================================

1. Failure
----------

In the lock grid of the logic bench on the tuning plan's plant, two of the
twelve cold starts locked after 23.0 us against the specification's 20 us.
In both the middle gear fell back to acquisition on three one-sided windows
about 1.5 us after its blanking ended, and the sequence ran through the
acquisition and middle gears a second time. On the fitted plant the worst
point locked after 26.9 us in the same way.

2. Cause
--------

The acquisition gear (kp 31, ki 2^-6) keeps the phase balanced while its
integral word swings by up to half a fine unit over a 64-cycle window. The
middle gear took the word as it stood at the shift. In the slow starts it
began 0.34 units (2.5 MHz) above the value needed, against the 400 kHz of
its proportional step, so the phase ran off during its 1 us of blanking and
the integral path (ki 2^-10) could only pull it back through an overshoot
that filled three windows on one side.

3. Fix
------

The loop domain sums the shown fine word and ``frac`` over every window of
the loss-of-lock detector and keeps the average of the last settled window.
At each shift to the middle or the final gear the integral word is preset to
that average at the next loop edge, with the coarse band and kp unchanged.
A direct shift from the acquisition gear with the term on was tried as well,
with the average taken over the term's window. It handed over 0.25 units too
high at one grid point and fell back once, so the term is still removed
first and the average is taken over the settled window without it.

With the fix no grid point fell back. The lock grids below were run with the
logic bench's link counting event times from each start (see the note on
results that depended on case order). They are figures of the RTL around the
model's plant, not of a schematic.

=====================  ===========  ==========  ===========================
Plant                  Before fix   After fix   Worst point after fix
=====================  ===========  ==========  ===========================
tuning plan's plant    23.0 us      18.65 us    phase 0, shift -0.5 band
fitted plant           26.9 us      19.70 us    phase 0.5 T, no shift
=====================  ===========  ==========  ===========================

The margin on the fitted plant is small. The slow points spend up to 3.7 us
in the acquisition gear after the term is removed, waiting for a settled
window, because that gear (kp 31, ki 2^-6) swings through a wide limit cycle
without the term.
