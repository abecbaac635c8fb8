Settling deck: dither duty above its word
=========================================

1. Failure
----------

In the settling deck the dither unit ran about 51 kHz fast of its 8-bit word
at tt (about 1.5 LSB) and 16 kHz at fast, read from the slope of the record's
dither column, while the sdm1 bench reads a mean error of 0 LSB.

2. Cause
--------

The dither output falls later after its clock edge than it rises. In a
64-cycle development run of the settling deck at tt the dither crossed
mid-supply 202 ps after the rising clk500 edge when it rose and 232 ps after
it when it fell, so every high pulse is 30 ps longer than its clock cycles. At
the 223 MHz pulse rate of a word near 0.55 this adds 0.0067 to the duty,
1.7 LSB. The sdm1 bench counts the clock cycles in which dither is high, so it
cannot see the difference. The phase-domain DCO follows the dither's level, as
the varactor driver follows its input, so the deck does.

The table gives the same figures from the settled records of the loop bench's
runs at the three corners (``signoff sim``, all three at once). The duty is
the time average of the dither level over the record after its first 20 ns,
and the word is the one held in the modulator's input register.

======  ===========  ===========  ==========  ==========  ==========  ===========
Corner  Rise after   Fall after   Pulse rate  Excess      Predicted   Offset from
        clk500 (ps)  clk500 (ps)  (MHz)       duty (LSB)  (LSB)       slope (kHz)
======  ===========  ===========  ==========  ==========  ==========  ===========
tt      201.4        231.8        224.3       1.52        1.75        51.4
slow    282.6        322.5        77.3        0.68        0.79        23.5
fast    144.2        165.8        93.1        0.35        0.51        16.3
======  ===========  ===========  ==========  ==========  ==========  ===========

The predicted excess is the pulse rate times the difference of the two delays.
It accounts for most of the measured one, and the rest comes from the shape of
the edges.

3. Fix
------

The offset is a steady frequency error of a few tens of kHz, which the
integral path takes up like the preset error, so the loop still settles and
the settling rows are not affected. The comparison with the model levels the
slope of each dither contribution before removing it. The modulator itself is
unchanged. Its rising and falling output delays are to be balanced in sdm1,
and the sdm1 bench is to read the mean duty from the mid-supply crossings of
dither rather than from the clock cycles, so that its mean error shows this
offset.
