Control logic
=============

1. Design
---------

``jasil_logic`` is the IP's whole control logic. It runs in three clock
domains. The reference domain runs on ``ref_clk`` with an enable every second
edge (125 MHz) and holds the start-up sequencer, the band-search window and
the flags that reach ``locked`` and ``alert``. The loop domain runs on ``fb``
and holds ``jasil_loop`` with the band counter, the reference watchdog, the
count difference, the lock and loss-of-lock detectors and the drift monitor.
The register block runs on ``pclk``.

Every exchange of words is started by the reference domain. A request is
raised and its word is held until the far side has acknowledged it, and the
far side loads its reply into a register of its own at the moment it
acknowledges. One exchange carries the sequencer's command to the loop and
brings back the band count and the loop's flags. A second carries the status
to the register block and brings back its control copy. Either exchange is
abandoned after 512 ticks (1024 reference cycles) without an acknowledge, so
no domain waits on a stopped clock. The search gate, the reference toggle,
the loop toggle and the hold flag cross by two-flop synchronisers.

The modules are listed below with their size after ``make -C rtl synth``
(Yosys generic cells, each module synthesised alone with its default
parameters).

============================  ===============================================  ======  =====
Module                        Contents                                         Cells   Flops
============================  ===============================================  ======  =====
``jasil_logic``               top, resets, reference clock, crossings          4148    925
``jasil_sequencer``           start-up states, band search, loop-clock alive   1147    132
``jasil_loop_control``        loop-domain shell around ``jasil_loop``          2183    337
``jasil_loop``                loop core, with hold, term and count aid         813     127
``jasil_registers``           APB3 slave and control copy                      251     67
``jasil_handshake``           one exchange with its timeout (8-bit words)      112     52
``jasil_reference_watchdog``  reference loss, hold, count difference           110     16
``jasil_lock_detector``       early share and fine spread, two windows         617     84
``jasil_loss_detector``       share runs, slips and the settled flag           239     33
``jasil_band_counter``        loop cycles inside the search gate               73      19
``jasil_drift_monitor``       rail flags with hysteresis                       24      2
``jasil_synchroniser``        two flops                                        2       2
============================  ===============================================  ======  =====

The two exchanges in the top carry 48 and 32 bits to and from the loop and
19 and 67 bits to and from the register block, and their hold registers make
up about 330 of the top's flops.

2. Ports
--------

The ports of ``jasil_logic`` are given in the table below. Every output to
the analog blocks comes from a flop of ``jasil_loop``.

===================  =========  ===================================================
Port                 Direction  Function
===================  =========  ===================================================
``ref_clk``          input      250 MHz reference
``fb``               input      250 MHz divided clock
``dec``              input      decision retimed on the falling edge of ``fb``
``rst_n``            input      asynchronous reset, active low, for every domain
``pclk``             input      APB clock
``psel``             input      APB select
``penable``          input      APB enable
``pwrite``           input      APB write
``paddr[3:0]``       input      register index
``pwdata[15:0]``     input      write data
``prdata[15:0]``     output     read data, valid in the access phase
``pready``           output     tied high
``locked``           output     lock flag from an ``fb`` flop, low during hold
``alert``            output     band error, dead loop clock, lol or drift flag
``bias_en``          output     bias_cgm enable
``coarse[3:0]``      output     coarse band to dco_core
``kp[4:0]``          output     proportional group select to dco_core
``fine[63:0]``       output     thermometer to varactor_array, from the midway edge
``frac[7:0]``        output     fraction to sdm1
``load``             output     125 MHz load level to sdm1
``sdm_rst_b``        output     sdm1 reset, active low
===================  =========  ===================================================

3. Registers
------------

The registers are 16 bits wide and are selected by ``paddr`` as an index.
Unused addresses read 0. A read is answered in its access phase from copies
kept on ``pclk``, and a write reaches the sequencer at its next exchange.

=======  ==============  ===========================  ====================  ======
Address  Register        Field (bits)                 Reset                 Access
=======  ==============  ===========================  ====================  ======
0        CTRL            enable (0), hold_enable      1, 1, 0               RW
                         (1), manual (2)
1        STATUS          state (2:0), locked (3),     0                     RO,
                         lol (4), hold (5),                                 W1C
                         band_error (6),                                    on lol
                         loop_clock_dead (7),
                         drift_low (8), drift_high
                         (9)
2        CODES           coarse (3:0), fine (9:4)     8, 32                 RO
3        FRACTION        fraction (15:0) for          0                     RW
                         manual codes
4        GEAR_ACQ        kp (4:0), ki_shift (8:5)     31, 6                 RW
5        GEAR_MID        kp (4:0), ki_shift (8:5)     8, 10                 RW
6        GEAR_FINAL      kp (4:0), ki_shift (8:5)     3, 14                 RW
7        SEARCH          window scale (1:0), lock     0, 0                  RW
                         scale (5:4)
8        OVERRIDE        coarse (3:0), fine (9:4),    8, 32, 0, 0           RW
                         fraction hold (10), kp
                         (15:11)
=======  ==============  ===========================  ====================  ======

A window scale of n multiplies every search window by 2^n, and a lock scale
of n multiplies the lock window by 2^n. The STATUS hold bit reaches ``pclk``
by its own synchroniser, so it shows a dropout while the reference is away.
The other STATUS bits and CODES are copies from the reference domain and
stand still during a dropout.

4. Start-up sequence
--------------------

The states of the sequencer are listed below with their STATUS code.

====  ========  ================================================================
Code  State     Action
====  ========  ================================================================
0     idle      bias off, loop preset to band 8 and fine word 32
1     bias      ``bias_en`` high, 125 ticks (1 us) of settling
2     search    fine word 32, four counted windows, kept band and fine preset
3     acquire   acquisition gear with the two-unit term, then without it
4     middle    middle gear
5     final     final gear, lock detection
6     manual    OVERRIDE and FRACTION codes, loop open
7     error     loop open at preset codes, ``alert`` high
====  ========  ================================================================

The search counts loop cycles (``fb`` halved) at fine word 32 in windows of
512 reference cycles, against a target equal to the window length in 125 MHz
ticks. One count is then 31.25 MHz at 8.0 GHz, less than the plan's band step
(about 51 MHz, 56 MHz at slow). A count holds the exact number of ticks
rounded either way, depending on where the window falls against the loop
clock, so a band can read above the target only when it lies less than one
count below it. At most one band lies that close, and it then reads exactly at
the target. The rules of the search are given below.

==============  ================================================================
Item            Rule
==============  ================================================================
window          512 reference cycles times 2^scale, target 256 ticks times
                2^scale
trials          band 8 first, then one bit lower each window, four windows
below           count less than the target, a count equal to it reads above
pair            last trial kept (below the target) and last trial rejected,
                which is the band just above it
fifth window    band 0, counted only when every trial read above the target
kept band       the member of the pair whose count lies nearer the target,
                the lower band on a tie
band_error      kept count error over half a band step plus one count,
                (7 x 2^scale + 8)/8 counts, compared in eighths of a count
fine preset     32 less 4 units for each count above the target, divided by
                2^scale
==============  ================================================================

The band that reads at the target while lying just below it is the last trial
rejected, so the pair holds it and keeps it on its count of zero error. The
windows take 2048 reference cycles (2560 when band 0 is counted), and with the
exchanges the search state lasted 2240 to 2250 reference cycles in the logic
bench's sweep (polled every 10 cycles). When the kept band misses, the search ends in the error state
with band_error set and the loop is never closed. Otherwise the fine word is
preset and acquisition starts. A hold after the last window repeats only the
judgement and the preset.

A gear ends on a settled window. A settled window is a 64-cycle window of the
loss-of-lock detector in which each half has an early share within 40 to
60 %, with no count slip. Acquisition ends after one settled window with the
two-unit term and one more without it, which starts once the loop has taken
the command that removes the term. The middle gear ends after one settled window.
The loop keeps the average of the shown fine word and ``frac`` over the last
settled window, and at each shift to the middle or final gear it presets the
integral word to that average, because the word swings by up to half a unit
within a balanced acquisition window.
Every change of gear blanks the lock, loss-of-lock and settled tests for
125 loop cycles (1 us), and the sequencer judges a reply only from the third
exchange after it changed its command.

5. Loop-domain monitors
-----------------------

The rules of the loop-domain monitors are given below.

======================  ===========================================================
Monitor                 Rule
======================  ===========================================================
lock                    final gear, 128 loop cycles after blanking, early share of
                        the 256 decisions within 40 to 60 %, fine word within two
                        units of its value at the window start, in either of two
                        windows staggered by 64 loop cycles
loss of lock            middle or final gear after blanking, share outside 20 to
                        80 % on the same side in three successive 64-cycle
                        windows, or a count slip at once
count difference        loop-clock edges less reference ticks, cleared on entry
                        to acquisition and at the end of hold, slip at 2 counts
count aid               acquisition only, a difference of 2 or more forces both
                        decisions of the pair towards the reference
reference watchdog      no reference tick for 8 loop cycles sets hold when
                        hold_enable is set
drift                   middle and final gears after blanking, drift_low at 6 or
                        less, cleared at 9 or more, drift_high at 57 or more,
                        cleared at 54 or less
======================  ===========================================================

Hold freezes the integral word, the coarse code, kp, ``frac`` with its dither
word and the acquisition term, and with them the gear and the count
difference. A count slip is not judged in a loop cycle with no reference tick
or during hold. Sixteen reference cycles after the reference returns, the
sequencer releases hold, which clears the count difference. A search window
under way is repeated in full, and from a gear the sequencer restarts
acquisition from the held codes.

6. Output timing of the fine word
---------------------------------

``jasil_loop`` launches ``fine[63:0]`` from flops on the midway edge of
``fb``. varactor_array retimes it on the next falling edge of ``fb``, 2 ns
later, which is the 500 MHz edge at which sdm1 first adds the fraction loaded
at the midway edge. From that edge the array's units and the dither unit move
after matched delays, so the logic's own output delay no longer reaches the
tank. ``fine[63:0]`` is therefore a half-cycle path from the rising edge of
``fb`` at the logic to the array's retiming flops, and its budget is given in
the table below. It is an estimate until the array's timing window is
measured, because the setup figure is that of a kit flop rather than of the
array's own flop.

==============================================================  ==========
Item                                                            Value
==============================================================  ==========
Half period of ``fb``                                           2.0 ns
Setup of the retiming flop, sg13g2_dfrbp_1 in the kit's slow    0.19 ns
liberty (1.08 V, 125 C) with sharp edges on D and the clock
Output delay allowed for ``fine[63:0]``, less the ``fb`` skew   1.8 ns
from the logic's clock pin to the array
==============================================================  ==========

The flow must constrain ``fine[63:0]`` as outputs with at most 1.8 ns from the
rising edge of ``fb`` at the logic's clock pin, less the skew of ``fb`` between
the logic and the array, at the slow corner. The setup figure was read from
the kit's liberty file ``sg13g2_stdcell_slow_1p08V_125C.lib`` on 2026-12-21,
and the same table gives about 0.4 ns with a 0.5 ns edge on D, so the 64 lines
must arrive with sharp edges. The logic's output delay to sdm1 is estimated at
1.35 ns (tt) to 2.0 ns (slow) in "sdm1: late load strobe splits the word", and
the ``fine`` lines have the same kind of path, so at the slow corner they miss
the budget by about 0.2 ns unless the ``fine`` flops are placed beside the
array or drive the lines through stronger cells. Hold at the retiming flops
needs no constraint, because ``fine`` changes only at midway edges, which lie
2 ns after the falling edge before them.

7. Verification
---------------

The testbenches of the control logic are listed below. They check themselves
in the same way as those of the loop logic and are run by
``tests/test_rtl.py``. The top-level benches close the loop around a
behavioural plant written in the testbench (a DCO linear in band, fine count
and ``frac``, a proportional step of 50 kHz per unit pair, a detector with no
latency or jitter and no modulator). Their lock times are figures of that
plant, not of the model.

=====================  ===================================================  ======
Testbench              Checks                                               Count
=====================  ===================================================  ======
``tb_cosim_trace``     ``jasil_cosim`` outputs at every ``fb`` half cycle   3000
                       against a trace that the bench itself records with
                       ``+record`` (``tests/cases/cosim_trace.hex``),
                       recorded again when ``fine`` moved to the midway
                       edge, which changed 33 of its 3000 lines
``tb_loop_inputs``     acquisition term at every count and both rails,      3225
                       count aid both ways, codes frozen in hold
``tb_handshake``       40 word pairs, word held while in flight, timeout    167
                       after 512 ticks, recovery
``tb_watchdog``        hold after 8 quiet loop cycles, release, no slip     11
                       during a dropout, aid in both directions
``tb_loss_detector``   share limits, one, two and three windows on one      24
                       side, both sides, slips, a slewing window, window
                       start and settled-end pulse
``tb_lock_detector``   lock at the 128th edge, share and spread limits      12
                       both ways, staggered window, lock scale
``tb_drift_monitor``   hysteresis down and up, enable, clear                17
``tb_registers``       reset values, every field, read-only copies, lol     55
                       clear, unselected cycle
``tb_logic_reset``     known outputs from power-up, through reset, lock     80514
                       and a second reset, phase copy on the core's edges
``tb_logic_start``     cold starts with the nearer band below and above     53
                       the target, windows, blanking, gears, registers,
                       a reference step that fills one window
``tb_logic_error``     no band too slow or too fast, loop clock dead from   64
                       reset, in a window and in lock, APB during a stuck
                       exchange
``tb_logic_hold``      dropout in the first search window and after the     37
                       last, 1 us dropouts in lock with and without hold,
                       lol clear, locked pin moved only by ``fb`` or its
                       clear
=====================  ===================================================  ======

The cold starts of ``tb_logic_start`` locked 17.46 us (band 7 kept, 25.0 MHz
below the target) and 17.51 us (band 8 kept, 10 MHz above, with ``pclk``
stopped until lock) after reset release. In that plant a reference step of
8 ps, taken at the start of a window, put 124 of its 128 decisions on the
early side, and lock was kept. In ``tb_logic_hold`` the loop
locked again 8.13 us after a 1 us dropout in lock. The stretch row on relock
from hold (5 us) is not met by that run, because the restart passes through
blanking in every gear. Each top-level bench takes under 8 s of CPU in
Icarus 13.

Verilator 5.046 (``--lint-only -Wall``) reports no warning on
``jasil_logic`` or ``jasil_cosim``. ``make -C rtl synth`` reads the sources
with ``read_slang``, runs ``synth -top jasil_logic`` in Yosys 0.69 and fails
on any latch or on any cell outside Yosys's internal gate library. On
2026-12-21, with ``fine`` on the midway edge and the four-window search, the
top gave 4148 cells, 925 of them flops, with no latch, and one flop (``load``)
on the falling edge of ``fb``.
