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

The dither register of sdm1 is now a flop of its own (sdm1_flop_out), whose
three-device pull-down on qb is 0.7 um wide against 1.0 um in the other
flops. That slows the rising path by the extra stage of the falling one, so
both edges cross mid-supply at about the same delay after the clock.

The sdm1 bench now reads the duty from the mid-supply crossings of dither, with
the driver and varactor pair of one unit as its load, over whole periods of
the words 16, 64, 128 and 192. Each word runs twice, at the two phases of the
250 MHz divider that shares the clock, and half the sum of the two errors is
the modulator's own error (doc/notes/sdm1-clock-alternation.rst). The table
gives the delays from the clk pin and the largest own error over the four
words (``signoff sim signoff/jasil.toml sdm1``, one corner a run, 2026-12-21,
schematic).

======  ===========  ===========  ==========
Corner  Rise after   Fall after   Own error
        clk (ps)     clk (ps)     (LSB)
======  ===========  ===========  ==========
tt      258.0        260.1        +0.218
slow    353.8        350.4        -0.187
fast    186.5        187.9        +0.095
======  ===========  ===========  ==========

The delays are means over every edge of the measured runs, from the bench's
clk pin, and include the divider's alternation at both phases.

The loop bench at slow (``signoff sim signoff/jasil.toml loop --corner slow``,
2026-12-21, settling deck) read a modulator offset of -6.3 kHz against
+23.9 kHz in the sign-off run of 2026-12-21 at 00:41, and its settled record
ended after 256 cycles against 304. Its dither rose 313.2 ps and fell 308.1 ps
after clk500. At tt (``signoff sim signoff/jasil.toml loop --corner tt``, same
day) the offset was -6.7 kHz against +51.9 kHz, the record ended after 272
cycles against 336, and dither rose 222.0 ps and fell 220.8 ps after clk500.
At fast (same command, same day) the offset was -3.1 kHz against +16.2 kHz
and dither rose 159.5 ps and fell 158.0 ps after clk500, but the record still
ended after 352 cycles, as before, with the integral word's trend at its
limit of 2.

The offset is negative because dither rises more slowly than it falls (10 to
90 % in 127 and 82 ps in the sdm1 bench at slow), so its time average, which
the phase-domain DCO follows, sits a few picoseconds a pulse below what its
crossings give. A 1.6 um pull-up in the output inverter made the two edges
alike on the reduced deck of doc/notes/sdm1-dither-balance-deck.rst, but with
a 0.6 um pull-down it left +0.48 LSB at tt in the sdm1 bench, and it was not
kept.

4. Load of the array's dither path
----------------------------------

The figures above were taken with one unit's driver as sdm1's load, and the
pull-down was first set at 0.665 um on that load. The array now delays the
dither by two long-channel stages ahead of its driver (doc/notes/varactor-retiming.rst),
so sdm1 drives the first of them, whose gate is about twice the driver's. On
that load the 0.665 um flop gave an own error of -0.148 / -0.606 / -0.168 LSB
at tt / slow / fast, and slow missed its 0.25 LSB row. The sdm1 bench now
carries the array's whole dither path (both stages, the driver and the unit)
as its load, and the pull-down was set again from it: 0.71 um gave +0.260 /
-0.061 / +0.110 LSB and 0.725 um +0.364 / +0.113 / +0.144 LSB, and 0.7 um gives
+0.188 / -0.130 / +0.087 LSB (``signoff sim signoff/jasil.toml sdm1``, one
corner a run, 2026-12-21, schematic). The settling deck carries the same two
stages on sdm1's output, and its phase-domain model still follows the dither
at sdm1's pin.

At the unit's control node the duty is +1.19 / +0.74 / +1.22 LSB off its word
in the same runs (drive_balance_lsb), because the array's stages and driver
do not pass both edges alike. That is listed as open.

In the sign-off run of 2026-12-21 at 07:06, with the 0.7 um pull-down, the sdm1 bench gave an own
error of +0.19 / -0.13 / +0.09 LSB at tt / slow / fast, and the loop bench read a modulator offset
of -7.5 / -15.1 / -6.7 kHz with settled records of 336 / 208 / 304 cycles. The offset at slow
misses its 10 kHz row. The deck's model follows the level of sdm1's output rather than its
crossings, and the output now rises into the array's first long-channel stage more slowly than
it falls, so the level's average sits below the duty. The offset row stays listed with the
settling deck's dither path and the unit's own balance.


5. Unit balance and a finer step
--------------------------------

Most of the figures of sections 3 and 4 were read with the sdm1 bench's 100 ps
maximum step, which moved single crossings by up to 10 ps
(doc/notes/sdm1-bench-time-step.rst). With a 20 ps step, the array's path
balanced at the unit (doc/notes/dither-driver-skew.rst), the 250 MHz stage
behind its own clock buffer (doc/notes/sdm1-clock-alternation.rst) and the
pull-down at 0.72 um, the sdm1 bench reads the worst duty at dither as +0.04,
-0.06 and +0.08 LSB and at the unit as +0.04, +0.06 and +0.07 LSB at tt, slow
and fast (``signoff sim signoff/jasil.toml sdm1``, one corner a run,
2026-12-21, schematic). The settling deck's model now follows the unit's
control node (doc/notes/loop-deck-dither-stages.rst).
