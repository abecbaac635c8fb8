Gear handover on a slewing phase
================================

1. Failure
----------

In the first cold starts of ``tb_logic_start`` the middle gear ran for 3.7 us
before its first balanced window, and one start fell back from the middle
gear to acquisition on three one-sided windows, locking after 21 us. The
middle gear began with 1.2 to 2.3 MHz of frequency error, against the 400 kHz
of its proportional step, and swung through several all-early and all-late
windows.

2. Cause
--------

Acquisition ended on the first window with an early share within 40 to 60 %,
taken while the two-unit term was still on. The term holds the phase at any
error below about 15 MHz, so the share says little about the integral word,
which was still 2 MHz away. A second case came from a phase slewing through
the balance point. Its window was all late in the first half and all early in
the second, and added up to 50 %.

3. Fix
------

The term is removed first and the acquisition gear runs on without it until
another settled window. A settled window now needs each half within 40 to
60 % on its own and no count slip. With both changes the cold starts over
eight band offsets from -24 to +23 MHz locked in 16.0 to 17.6 us with no
fallback, on the testbench's behavioural plant.
