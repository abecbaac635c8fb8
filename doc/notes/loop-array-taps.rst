==============================================
Loop decks: the array's taps missing on fb
==============================================

1. Failure
==========

The settling deck, its detector sweep deck and the divider-chain deck of the loop fit loaded fb
and fb_b with the detector, the logic's flop and the wire estimates, but not with the varactor
array's retiming clock. In the transistor top each of fb and fb_b drives one small inverter of
the array behind a 20 um stub, about 4.5 fF each, so the detector in the settling run saw
lighter and faster divided edges than in the top.

2. Cause
========

The settling deck stands in for the array with digital flops behind the logic's input bridge,
which puts no load on fb, and the detector sweep and chain decks carry the settling deck's list
of loads, which had no entry for the array.

3. Fix
======

The three decks carry the array's two tap inverters, the clock stage that each drives with its
spine wire, and the two 3 fF stubs of jasil_analog, with the sizes of varactor_array. A test
compares those devices with the array's own lines. The fit and detector sweep of the loop
bench were run by hand with the taps in place (2026-12-21, schematic), and the table compares
their balance points with those of the sign-off run of 2026-12-21 at 15:17, which had no taps.
The fast corner was not run.

======  ==============  ==============  ===============  ==========
Corner  fb rise from    Balance with    Balance without  CPU
        the chain       the taps        the taps
======  ==============  ==============  ===============  ==========
tt      135.9 ps        -17.36 ps       -16.3 ps         587 s
slow    187.4 ps        -28.68 ps       -27.2 ps         525 s
======  ==============  ==============  ===============  ==========

The detector bench still loads fb without the taps and reads -19.6 ps (tt) and -29.6 ps
(slow).
