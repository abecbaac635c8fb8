Cold-start lock time over the lock grid
=======================================

1. Failure
----------

The lock grid of the logic bench runs the RTL under cocotb around the model's
plant from a cold start, over four starting phases and three centre shifts,
and reports the slowest point as the lock time against the specification's
20 us. On the tt fit of the block decks the slowest point locked after
23.3 us (phase 0.25 T, shift -0.5 band), and the median of the twelve points
was 20.7 us. On the slow fit one point did not lock within the bench's 40 us
and five others took 28 to 39 us.

2. Cause
--------

The sequencer's state was logged at every point of the grid. Bias and band
search took 1.0 and 9.1 us at every point. The remaining time divides as
below, for the baseline run.

=============================================  ============  ============
Step                                           tt fit        slow fit
=============================================  ============  ============
acquisition with the two-unit term             1.6 to 2.6 us 1.6 to 2.1 us
acquisition without the term                   0.6 to 5.8 us 2.2 to 27 us
middle gear                                    1.6 to 4.2 us 1.6 to 3.1 us
final gear to lock                             2.1 to 3.2 us 2.1 to 3.2 us
fall-backs from the final gear to acquisition  none          two points
=============================================  ============  ============

Without the term the acquisition gear (kp 31, ki 2^-6) swings through a limit
cycle. In the slowest starts its period is close to the 64-cycle window, so
one half of every window is early and the other late (for example 42 and 22
early decisions of 64), while the whole window is balanced. The settled test
asks each half to lie within 40 to 60 %, so the gear waited there until the
cycle drifted against the window. In the final gear the first 128-cycle lock
window after blanking failed at four of the twelve points on the tt fit, and
the lock was found by the second window 1 us later.

3. Fix
------

One change was kept. The lock detector runs a second 128-cycle window,
started 64 loop cycles after the first, and asserts lock when either window
meets the share and spread limits. A first window spoilt by the transient
after the shift is followed 0.5 us later instead of 1 us later. The rule
itself (128 cycles, 40 to 60 %, fine word within two units) is unchanged.
With it the logic bench's sign-off run at tt on the plan's nominal plant
passed all 13 cases with no missed check, the drift case included.

Six other changes were tried on the same grid and reverted.

* The band search opened each window when the apply exchange was
  acknowledged, read the count at the acknowledge of the read exchange and
  dropped the two-tick close. The search took 8.8 us instead of 9.1 us, but
  the point at shift -0.5 band ended in band_error. There the first window
  counts 128 of 128 on band 8 and the search never tries band 9, so the
  kept band is judged at -1 or -2 counts depending only on where the
  windows fall against the loop clock. A version that opened the window on
  the completed apply exchange failed in the same way.
* The term was removed together with the shift to the middle gear, handing
  over the average of the window with the term. The middle and final gears
  fell back to acquisition 23 times over the two fits, and five points did
  not lock within 40 us.
* The settled window without the term was judged on its whole share alone.
  The middle and final gears fell back to acquisition 15 times over the two
  fits.
* The integral word was preset to the average of the window with the term at
  the moment the term was removed. The acquisition gear without the term
  rang for up to 7.3 us at tt, and three slow points did not lock within
  40 us.
* The settled window without the term held each half within 20 to 80 %
  and the whole window within 40 to 60 %, because in the slowest starts the
  limit cycle's period is close to the window. It lowered the medians to
  18.9 us at tt and 20.2 us at slow, but in the logic bench's sign-off run at
  tt on the plan's nominal plant the middle gear fell back in the cold start
  and four other cases, with 15 missed checks against none without it.
* The window without the term was judged over two successive 64-cycle
  windows, with their joint share within 40 to 60 %, and the average over
  both was handed over. The worst point rose to 25.7 us at tt, and one slow
  point did not lock within 40 us.

The table below gives the lock grid of the logic bench for each step, worst
and median of the twelve points. The runs are of the RTL under cocotb around
the model's plant on the tt and slow fits of the block decks, each with the
same cases and a monitor of the sequencer's state. The kept state was also
run through ``model.lock_time_us`` itself, which gave the same figures at tt
and stopped on the slow point that did not lock within 40 us. The reverted
rows were run on top of the staggered window, except the term removed at the
shift and the whole share alone, which were run before it.

==========================================  ===========  ===========  ===========  ===========
Run                                         tt worst     tt median    slow worst   slow median
==========================================  ===========  ===========  ===========  ===========
before the changes                          23.27 us     20.69 us     above 40 us  25.07 us
staggered lock window                       22.76 us     20.69 us     above 40 us  25.07 us
looser halves without the term (reverted)   22.76 us     18.89 us     39.42 us     20.15 us
band search on the acknowledge (reverted)   band_error   19.41 us     above 40 us  21.92 us
term removed at the shift (reverted)        above 40 us  21.10 us     above 40 us  25.09 us
whole share alone (reverted)                24.56 us     19.69 us     36.85 us     25.63 us
integral preset at removal (reverted)       28.18 us     20.44 us     above 40 us  25.30 us
two-window average (reverted)               25.68 us     19.69 us     above 40 us  22.69 us
==========================================  ===========  ===========  ===========  ===========

The worst points still miss the 20 us limit. On the tt fit the slowest start
(phase 0.25 T, shift -0.5 band) spends 4.7 us in acquisition without the
term and 3.7 us in the middle gear. On the slow fit the slowest starts spend
up to 27 us in acquisition without the term, where the limit cycle is as
long as one or two windows, and two of them fall back from the final gear
once. A faster band search needs the band decision at shift -0.5 band made
robust first.
