==================================
Logic-to-analog paths and budgets
==================================

1. Paths
========

Four signals leave the logic for sdm1 and the varactor array. Each is launched by a flop on an
edge of fb and taken by the analog block on an edge of its own clock. The table gives the
launching and taking edges of the present circuit, with L a loop edge (the rising fb edge at
which the loop clock rises) and fb rising again 4 ns later, midway.

==========  ===============================  ==================================================
Signal      Launched in the logic            Taken in the analog block
==========  ===============================  ==================================================
fine[63:0]  midway rising fb edge, L + 4 ns  array's gates shut at the rising fb edge L + 8 ns
                                             and pass the word at the falling edge L + 6 ns
frac[7:0]   loop edge L                      sdm1's register, clk500 rise that makes fb rise
                                             at L + 4 ns (the loading edge)
load        falling fb edge, L + 2 ns        sdm1's strobe flop at the same loading edge
sdm_rst_b   loop edge L, once after reset    sdm1's flops, first load at that loading edge
==========  ===============================  ==================================================

The budget of a path is the time after its launching edge within which the logic's output
may change and still be taken at the intended edge, less the time at the start of that span
in which a change would disturb the word taken before. Every path needs at least 4 ns at
every corner, and the strobe and the array's window are formed beside each block from its
own clock (JASIL architecture, section 4).

2. Measurement
==============

The arrival testbench (bench/arrival.sp) gives the fine[] window. It moves 24 bits on a 40 ps
grid around the rising fb edge, and reads the latest change that the array still takes at the
falling edge and the earliest change that it holds (varactor_array: retiming of the fine word,
section 3).

A second deck of the same bench (bench/arrival_paths.sp) runs the divided clocks and their
loads as in the top, the array's retiming taps on fb and fb_b, and sdm1. Each logic input comes
from a kit buffer with the 8 fF wire estimate of jasil_analog. One loading edge every 4 ns
tries one lead of one input, and a try passes when sdm1's register moves to the new word at
that edge. The sweeps are listed below, with the lead measured at sdm1's pins.

=========  ===========================================  ============================================
Sweep      Moved input, other inputs                    Leads before the loading edge
=========  ===========================================  ============================================
load       load rises, frac settled 1.5 ns ahead        12 leads, 1.2 ns to -0.4 ns
frac       every bit moves (0xA5 and 0x5A both ways),   8 leads, 0.6 ns to -0.3 ns, each twice
           load 1.0 ns ahead
sdm_rst_b  release after a 2 ns reset, load 1.0 ns      11 leads, 0.9 ns to -1.3 ns
           ahead, word 0xFF
=========  ===========================================  ============================================

The load and frac sweeps each start with a load in plain timing of a third word (0x3C), so
that the register never already holds the first word of a sweep. A lead is taken when it and
every larger lead pass, and both tries at a frac lead must pass. The budgets printed are the
following.

==========================  =================================================================
Figure                      Definition
==========================  =================================================================
fine_budget_ns              latest change taken less earliest change held, both after the
                            midway rising fb edge
frac_budget_ns              loop edge to loading edge (frac_launch_ns) less the frac lead
load_budget_ns              falling fb edge to loading edge (load_launch_ns) less the load lead
sdm_rst_b_budget_ns         loop edge to loading edge less the sdm_rst_b lead
==========================  =================================================================

sdm1's flops are reset at their output stage, so a release that comes while the clock is
still high after the loading edge lets the flop show the word it sampled at that edge. The
sdm_rst_b lead is therefore negative, and the release may come up to about 1 ns after the
loading edge.

3. Measured budgets
===================

The present circuit gave the figures below in
`signoff sim signoff/jasil.toml arrival --corner C` (schematic, 2026-12-21). Every budget
misses 4 ns except that of sdm_rst_b. The limits come first, in ns. The fine limits count from
the rising fb edge, the leads count back from the loading edge at sdm1's pins, and the last two
columns give the time from the loop edge and from the falling fb edge to the loading edge.

======  ======  ======  ======  ======  ========  ========  =========
Corner  fine    fine    frac    load    reset     loop to   fall to
        latest  held    lead    lead    lead      loading   loading
======  ======  ======  ======  ======  ========  ========  =========
tt      2.183   0.214   0.057   0.307   -0.956    3.691     1.711
slow    2.271   0.302   0.022   0.472   -0.863    3.568     1.591
fast    2.137   0.167   -0.018  0.232   -0.914    3.778     1.788
======  ======  ======  ======  ======  ========  ========  =========

The budgets follow from them as defined in section 2.

======  =========  =========  =========  ===========
Corner  fine[]     frac[]     load       sdm_rst_b
======  =========  =========  =========  ===========
tt      1.97 ns    3.63 ns    1.40 ns    4.65 ns
slow    1.97 ns    3.55 ns    1.12 ns    4.43 ns
fast    1.97 ns    3.80 ns    1.56 ns    4.69 ns
======  =========  =========  =========  ===========

The fine window comes out alike at every corner because both of its limits lie on the bench's
40 ps grid.

The load budget is one 500 MHz period less the clk500 to fb delay and the lead that sdm1's
strobe flop needs. The frac budget is one fb period less the clk500 to fb delay and the
register's own lead, so it cannot reach 4 ns with the loading edge at L + 4 ns. The fine
window cannot exceed the 2 ns in which fb is high.

4. Proposal
===========

4.1 Loop phase beside the analog blocks
---------------------------------------

A fourth TSPC stage (div_tspc, 21 devices) divides fb by two beside the array and gives the
loop phase (loop, high from L to L + 4 ns). The logic takes its loop clock from this stage
instead of dividing fb itself, so the logic, sdm1 and the array agree on the loop edge by
construction, and no signal from the logic carries the phase. The logic launches fine[] and
frac[] at the loop edge L only, and load is no longer needed.

4.2 sdm1 strobe on clk500
-------------------------

sdm1 loads its register at the clk500 rise that makes the falling fb edge at L + 6 ns, one
500 MHz cycle later than now, and its accumulator first adds the new fraction at the rise that
makes the next loop edge, L + 8 ns. The enable en is formed by a flop on the falling clk500 edge near
L + 5 ns, whose input is fb and not loop, so en is high from L + 5 ns to L + 7 ns and covers
exactly one rising edge. Both inputs settle about 0.7 ns before the falling edge that samples
them and change 1 ns after it, which removes the race between the logic's strobe and sdm1's
clock buffer (sdm1: strobe flop took load too early). en then reaches the register's
multiplexers about 0.5 ns before the loading edge at the slow corner (hand estimate). sdm_rst_b
stays a plain reset, released at a loop edge and taken at the first loading edge after it.
The device count is given in the table below.

=================================================  =======  ============
Part                                               Devices  sdm1 total
=================================================  =======  ============
Present modulator                                  442      442
Load inverter, strobe flop, NOR and en inverter    -19      423
NOR of fb_b and loop, flop on ck_b, en inverter    +17      440
=================================================  =======  ============

The modulator stays within its 450-device budget with 10 to spare. Its ports change from load
to loop and fb_b.

4.3 Array window qualified by the loop phase
--------------------------------------------

The array must change its units at the same clk500 edge as the dither, now the loop edge
L + 8 ns. The present gates become the first half of a two-stage latch. They are open while fb
is low and loop is low (L + 6 ns to L + 8 ns), so a fine word launched at L passes them until
L + 8 ns and is held from then on. A second bank of 64 gates, open while fb is high in the
half period after a loop edge (L + 8 ns to L + 10 ns), passes the held word to the drivers at
L + 8 ns. A word settled early therefore still reaches the units at the loop edge, and the next
word, launched at L + 8 ns, meets a shut first gate. loop itself changes just after the loop
edge, so the second bank is qualified by loop taken again on the falling fb edge, which is
steady from L + 6 ns to L + 10 ns. The second bank adds 128 devices, that flop 11 and the four
qualified clock phases about 20, so the array grows from 400 to about 560 devices and the
analog top from 1291 to about 1470 with the loop stage. A single bank opened by a short pulse
at the loop edge would need keepers on its 64 held nodes, since they would hold for 8 ns
instead of 2 ns, and would cost about as much.

4.4 Timing
----------

The timing at each corner follows from the leads measured in section 3, which the new circuit
keeps, and is a hand estimate. The frac and sdm_rst_b budgets gain one 500 MHz period (2 ns).
The fine window runs from the earliest change held at the shutting of the first gate, as now,
to the latest change taken at the loop edge L + 8 ns, which lies as far after that edge as the
present limit lies after the falling fb edge.

The table gives the budgets that follow, with load no longer a signal from the logic.

======  =========  =========  ===========
Corner  fine[]     frac[]     sdm_rst_b
======  =========  =========  ===========
tt      7.97 ns    5.63 ns    6.65 ns
slow    7.97 ns    5.55 ns    6.43 ns
fast    7.97 ns    5.80 ns    6.69 ns
======  =========  =========  ===========

Every path then has at least 4 ns at every corner. The figures need a run of the changed
modulator and array in the arrival testbench and of the settling deck before the change is
made. The fine word and the dither both reach the tank one fb half period later than now,
which the model's fit takes from the arrival testbench as before, and the dither's delay
stages in the array must be matched again to the rising fb edge.
