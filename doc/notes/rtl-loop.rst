Loop logic
==========

1. Design
---------

The loop logic (``jasil_loop``) runs on ``fb``, the 250 MHz divided clock, and
on no other clock. A phase flop toggles on every rising edge of ``fb`` and
forms the 125 MHz loop clock. The rising edge of ``fb`` at which the phase flop
rises is the loop-clock edge, and the one between two loop-clock edges is the
midway edge. Every flop is clocked by the rising edge of ``fb`` with one of
these two edges as its enable, except ``load``, which is taken on the falling
edge.

The detector's retimed decision ``dec`` is sampled at every rising edge of
``fb`` into a two-bit front register. At each loop-clock edge the integral
accumulator takes the pair sampled at the previous loop-clock edge and at the
midway edge. A late decision (``dec`` = 1) raises the fine word. The integer
part of the accumulator drives the 64-bit thermometer ``fine`` from flops, and
the fraction, with a pseudo-random dither added, goes to sdm1 as ``frac``.

The modules are listed below, one to a file under ``rtl/``.

=======================  =====================================================
Module                   Contents
=======================  =====================================================
``jasil_loop``           loop-domain core, coarse and kp registers, sdm reset,
                         acquisition term, count aid and hold
``jasil_reset_sync``     two-flop reset synchroniser, asynchronous assertion
``jasil_loop_timing``    phase flop, edge enables and ``load``
``jasil_deserialiser``   two-decision front register
``jasil_integrator``     6.16 accumulator with preset, hold and saturation
``jasil_thermometer``    registered thermometer code of the integer part
``jasil_dither_lfsr``    seeded 16-bit LFSR for the dither word
``jasil_fraction_feed``  dithered and clamped ``frac`` register
``jasil_cosim``          ``jasil_loop`` packed for ngspice d_cosim
=======================  =====================================================

2. Ports
--------

The ports of ``jasil_loop`` are given in the table below. OVERRIDE and gear
inputs are quasi-static and must not change within 1 ns of a rising edge of
``fb``. The last four inputs default to the value in parentheses, which
leaves the loop as ``jasil_cosim`` uses it.

======================  =========  ==============================================
Port                    Direction  Function
======================  =========  ==============================================
``fb``                  input      250 MHz divided clock
``rst_n``               input      asynchronous reset, active low
``dec``                 input      decision retimed on the falling edge of ``fb``
``manual``              input      codes from OVERRIDE
``ovr_coarse[3:0]``     input      OVERRIDE coarse band
``ovr_fine[5:0]``       input      OVERRIDE integer part
``ovr_frac[15:0]``      input      OVERRIDE fraction
``ovr_frac_hold``       input      freezes the accumulator
``ovr_kp[4:0]``         input      OVERRIDE proportional gain
``gear_kp[4:0]``        input      proportional gain of the gear
``gear_ki_shift[3:0]``  input      integral step of the gear
``hold``                input      freezes word, coarse, kp, frac and term (0)
``acquisition``         input      two units of term for each decision (0)
``aid_raise``           input      forces a late pair (0)
``aid_lower``           input      forces an early pair (0)
``coarse[3:0]``         output     coarse band to dco_core
``kp[4:0]``             output     proportional group select to dco_core
``fine[63:0]``          output     thermometer to varactor_array, from the midway edge
``frac[7:0]``           output     fraction to sdm1
``load``                output     125 MHz load level to sdm1
``sdm_rst_b``           output     sdm1 reset, active low
======================  =========  ==============================================

3. Timing
---------

The events of one loop cycle are listed below, with the loop-clock edge at
0 ns. Every output comes from a flop.

========  ==============================================================
Time      Event
========  ==============================================================
0 ns      accumulator, ``frac``, ``coarse``, ``kp`` and LFSR update
2 ns      ``load`` rises (falling edge of ``fb``)
4 ns      midway edge, sdm1 takes ``frac``, ``fine`` updates from the count
6 ns      ``load`` falls, the array takes ``fine``, sdm1 first adds the new
          ``frac``
8 ns      next loop-clock edge
========  ==============================================================

The ``frac`` register is loaded with the value that the accumulator takes at
the same edge, so sdm1 loads the fraction of the word whose integer part
``fine`` shows next. sdm1 sees ``load`` low at the 500 MHz edge that
coincides with the falling edge of ``fb`` and high at the midway edge, which
is therefore its load edge. sdm1 adds its register to its accumulator as the
register stood before each edge, so a new ``frac`` first moves the dither at
the falling edge after the midway edge. ``fine`` is launched at the midway
edge, 2 ns ahead of that falling edge, and varactor_array retimes it on that
same edge. The array's unit drivers and the dither unit's driver then follow
one 500 MHz edge with matched delays, so the integer part and the dither of
its fraction reach the tank together when the word crosses a whole count. The
path from the count register to the ``fine`` flops is a whole ``fb`` cycle of
4 ns through the thermometer decoder, and the path from the ``fine`` flops to
the array's retiming flops is a half cycle of 2 ns, whose budget is given in
section 6 of Control logic.

A decision sampled at a loop-clock edge reaches the array's retiming flops
14 ns later, and one sampled at a midway edge 10 ns later (update at the next
loop-clock edge, ``fine`` at the midway edge that follows, array at the falling
edge after it).

4. Accumulator
--------------

The accumulator is an unsigned 22-bit word with 6 integer and 16 fraction
bits. One decision is worth ki = 2^-ki_shift of a fine unit, which is
2^(16 - ki_shift) LSB. The two decisions of a pair are added before the
result is clamped to the range 0 to 2^22 - 1, so a pair of equal decisions
moves the word by 2^(17 - ki_shift) LSB and a mixed pair leaves it unchanged,
even at a rail. The word never wraps. The integer part reaches 63 at most, so
``fine63`` is never asserted and synthesis ties it low.

The gears of the tuning plan give the steps below.

======================  ==========  =====================
Gear                    ki_shift    LSB per decision
======================  ==========  =====================
final                   14          4
middle                  10          64
acquisition             6           1024
======================  ==========  =====================

The next value at a loop-clock edge is chosen in this order:

1. ``hold`` high keeps the word.
2. ``manual`` high loads ``{ovr_fine, ovr_frac}``.
3. ``ovr_frac_hold`` high keeps the word.
4. Otherwise the pair is added with ``gear_ki_shift``.

``aid_lower`` replaces the pair by two early decisions and ``aid_raise`` by
two late ones. With ``acquisition`` high, the count sent to the thermometer
is the integer part plus 2 units for each late decision of the pair and less
2 for each early one, clamped to 0 to 63. The term changes at loop-clock
edges and leaves the word itself untouched.

While ``manual`` is high, ``coarse`` and ``kp`` are loaded from
``ovr_coarse`` and ``ovr_kp``. After ``manual`` falls, ``kp`` follows
``gear_kp`` and ``coarse`` keeps the last OVERRIDE value.

5. Fraction to the modulator
----------------------------

``frac`` is min(255, (fraction + dither) >> 8), where fraction is the 16-bit
fraction of the new accumulator word and dither is bits 7 to 0 of the LFSR
before it advances. A fraction of 0 gives 0 for every dither word, so the
dither unit is still when the fraction is held at 0. The clamp keeps a carry
out of the fraction from reaching the integer part.

The LFSR has the polynomial x^16 + x^14 + x^13 + x^11 + 1 and the seed ACE1h.
At every loop-clock edge it shifts eight times to the left, the new bit being
bit 15 XOR bit 13 XOR bit 12 XOR bit 10. The first loop-clock edge after reset
uses dither E1h. A twin of the logic must follow this sequence bit for bit.

6. Reset
--------

``rst_n`` clears every flop at once and is released through two flops on
``fb``. The third rising edge of ``fb`` after ``rst_n`` rises is the first
loop-clock edge. At that edge ``sdm_rst_b`` rises, OVERRIDE codes are loaded,
and the accumulator takes a null pair because the front register resets to
one late and one early decision. The reset values are given below. They are
parameters of ``jasil_loop`` and ``jasil_cosim``.

==========================  ===========  ==================
Register                    Reset value  Parameter
==========================  ===========  ==================
``coarse``                  8            ``RESET_COARSE``
``kp``                      0            ``RESET_KP``
``fine``, integer part      32           ``RESET_FINE``
fraction of the word        0            ``RESET_FRACTION``
``frac``                    0
``load``, ``sdm_rst_b``     0
==========================  ===========  ==================

7. Verification
---------------

Each testbench under ``tests/rtl/`` checks itself and prints a line
``RESULT checks=N errors=M``. ``tests/test_rtl.py`` compiles every bench with
Icarus 13 and fails on any compiler message, a missing tool, a missing result
line or a failed check. Random stimulus comes from ``$random`` with a fixed
seed. The results of the last run are listed below.

=====================  ===========================================  ======
Testbench              Checks                                       Count
=====================  ===========================================  ======
``tb_integrator``      step and sign for ki_shift 0 to 15, both     354
                       rails, hold, preset priority, enable
``tb_deserialiser``    front register order, pairing over 1200      1613
                       random edges, latency to ``fine``
``tb_thermometer``     every integer 0 to 63, update only on a      2881
                       midway edge
``tb_fraction``        feed without dither, LFSR sequence, zero     30651
                       fraction, clamp near the top, dither mean
``tb_timing``          ``load`` against ``fb``, sdm1 load edge,     924
                       ``sdm_rst_b`` release
``tb_override``        preset, release, coarse hold, gear change,   166
                       fraction hold
``tb_reset``           known outputs with unknown inputs in reset,  13327
                       asynchronous assertion, second release
``tb_cosim``           bit order of the d_cosim vectors, reset      57
                       parameters
=====================  ===========================================  ======

Each bench was also run against copies of the RTL with one slip planted at a
time (saturation removed at either rail, half the step, hold ignored, front
register order swapped, thermometer on the loop-clock edge, clamp removed,
``load`` on the rising edge, ``kp`` not reset, a wrong LFSR tap, ``coarse``
not held, a one-flop synchroniser, swapped d_cosim bits). Every slip failed
at least one bench. Two slips gave the same outputs as the design and so
were not caught: the thermometer updated at every edge and ``sdm_rst_b``
released without the loop-clock enable. These slips were planted before the
thermometer moved to the midway edge. After the move, ``tb_thermometer``,
``tb_deserialiser`` and ``tb_cosim_trace`` were run against two slips of that
block, ``fine`` taken on the falling edge after the midway edge (the earlier
design) and ``fine`` on the loop-clock edge, and every bench failed both
(1182 and 1182, 3 and 3, 33 and 66 failed checks). ``fine`` taken at every
rising edge without the midway enable gives the same outputs as the design,
because the count register changes only at loop-clock edges, and no bench
catches it.

Verilator 5.046 (``--lint-only -Wall``) reports no warning on ``jasil_cosim``
and everything below it, with no waiver.
