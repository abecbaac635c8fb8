================
JASIL loop model
================

1. Design
=========

The loop model (``jasil.model``) steps the loop edge by edge at the reference
rate. The DCO phase is integrated in DCO cycles between events, and the
frequency is held constant from one event to the next. The events are the
tap edges of the DCO at twice the reference rate (500 MHz in this loop), the
divided edges that follow them after the divider delay, the detector's
decision at each reference edge, the switch of the proportional pair after the
detector latency, the thermometer and dither updates at the tank, and the
modulator reset of a phase step. The logic of
``rtl/jasil_loop.sv`` and the behaviour of ``sdm1`` are carried bit for bit, so
the integer part of the word and the modulator's bit for its fraction reach
the tank at the same 500 MHz edge. The modulator's bit drives the thermometer
unit just above the count, so the carry from the fraction into the count is
exact for every unit's own step.

The same equations are built twice. The long runs use a numba core
(``jasil.model.core``) with the logic inside it. The logic testbench uses
``Plant``, which holds only the analog side in Python and leaves the logic to
the RTL under cocotb. Both start from the same phase convention, and on the
hand-made test fit with the metastability window closed they agree within
0.05 ps over 300 reference cycles.

2. Equations
============

2.1 DCO
-------

The DCO frequency is

.. math::

   f = F(T, V, c, n) + d\,\rho\,\bigl(F(T, V, c, n + 1) - F(T, V, c, n)\bigr) + s(k_p)
       + \left(q - \tfrac{1}{2}\right) k_p\, f_\mathrm{pstep} + f_\mathrm{noise}

where F is the fit table of coarse code c and thermometer count n at dither 0
and kp 0, linear in temperature T and supply V between their points and
piecewise linear over the fine points, d is the modulator's bit at the tank, s
the centre shift against kp and q the state of the proportional pair (1 after
a late decision). Units 0 to n - 1 are on, and the bit toggles unit n, so its
step is that unit's own step times the ratio rho. The ratio is the fit's
dither step over the local unit of the fitted fine curve at the fit's word
(band 8, word 32 of the table). It is never a constant in Hz. A count of 64 is
extrapolated from the last two fine points.

Each unit's step may carry its own mismatch. ``LoopParameters.drawn(i)``
scales the step of unit k in every band by 1 + sigma z\ :sub:`k`, where z is
drawn from a normal generator seeded by i and sigma is ``UNIT_STEP_SIGMA`` of
``jasil.model.mismatch``. That value is the step sigma of the 64-unit deck
under the kit's mismatch at tt (design review, row R39), and ``make units``
writes it from the units bench. A missing file or name, or a value that is not
a number above 0 and under 0.2, raises ``ParameterError``. The ratio is taken
from the nominal table, so a draw moves the units and leaves rho as fitted.
The fb edge k lies where the DCO phase crosses N k cycles for the division N
(32 in this loop), delayed by

.. math::

   t_\mathrm{div}(T) = t_\mathrm{div,0} + \frac{dt_\mathrm{div}}{dT}\,(T - T_\mathrm{fit})

and the tap edges lie at every N/2 cycles with the same delay.

2.2 Detector
------------

At reference edge r the detector samples fb at r + t_off + j, where t_off is the
balance point (fb minus ref) and j the detector and divider jitter. fb low there
gives a late decision (1), fb high an early one (0), and a rising fb edge within
half the metastability window of the sample gives a random decision from the
seeded generator. The pair switches at r + t_lat and stays until the next
switch. The retiming flop takes the decision at the next falling fb edge.

A plain loop may place a decision pipeline of D reference cycles (0 to 4)
before the pair. The pair then takes at r + t_lat the decision of edge r - D,
and it takes the early state for the first D edges, as reset flops would. The
latch that the retiming flop reads keeps the decision of edge r, so the
integral path is not delayed. The fitted loop has no pipeline.

2.3 Logic and modulator
-----------------------

At every rising fb edge the deserialiser shifts in the retimed decision. At a
loop edge the integrator adds 2^(17 - ki_shift) LSB for two late decisions,
subtracts it for two early ones and saturates at 0 and 2^22 - 1. frac[7:0] is
registered at the same edge as the top byte of the fraction that the
integrator holds after that edge,

.. math::

   \mathrm{frac} = w_{15:8}

with no dither and no clamp, since the carry into the count is exact. load rises at the
falling fb edge after the loop edge, and sdm1's register takes frac at the
first tap edge that sees load high, which is the midway edge. sdm1 adds its
register to its accumulator at every tap edge, so its carry (the dither bit)
follows the register as it stood before that edge, and a new frac first acts
at the falling fb edge after the midway edge. The logic launches the
thermometer count at the midway edge, and the array retimes it on that same
falling edge, so the new count and the dither of its fraction leave one
500 MHz edge together.

2.4 Arrival at the tank
-----------------------

The count reaches the tank ``fine_delay_s`` after the falling fb edge that
retimes it, and the dither bit ``dither_delay_s`` after each tap edge. Both
delays come from the fit's ``logic`` group, given in the table below, and a
fit file without that group or either key is refused, because a missing
delay read as zero would hide their skew. ``LoopParameters.plain`` takes both
as arguments (0 unless given). The bit's step follows the count at the tank,
so a new count changes the unit that the bit toggles at once.

.. list-table::
   :header-rows: 1

   * - Key
     - Meaning
   * - ``logic.fine_delay_s``
     - falling fb edge to the fine units' switching at the tank (s)
   * - ``logic.dither_delay_s``
     - tap edge to the modulator's unit switching at the tank (s)

A carry whose count reaches the tank s after the modulator's bit leaves the
DCO one unit off for s, which moves the output time by about
f\ :sub:`unit` s/f\ :sub:`0` (1 ps for 1 ns on the test fit). A locked loop
with the plain fraction feed seldom carries, so the test of that skew ramps
the temperature across seven counts and holds the growth of the phase error's
span between 0.9 and 2 times that figure for skews of 0.5 and 1.5 ns.

2.5 Random sources
------------------

The random sources have fixed seeds. They are listed below.

.. list-table::
   :header-rows: 1

   * - Source
     - Form in the model
     - From the fit file
   * - Detector and divider
     - Gaussian time added to each sample
     - ``detector_jitter_s``, ``divider_jitter_s``
   * - Reference floor
     - Gaussian time on each edge, variance L f\ :sub:`ref`/(2 pi f\ :sub:`ref`)\ :sup:`2`
     - ``reference_floor_dbc_hz``
   * - DCO
     - white frequency noise held over each reference cycle, sigma\ :sub:`t`\ :sup:`2` = c tau with c = L(1 MHz) (1 MHz)\ :sup:`2` / f\ :sub:`0`\ :sup:`2`
     - ``dco_dbc_hz_1mhz``

2.6 Linearised loop
-------------------

``jasil.model.linear`` gives the closed forms. The detector gain for a Gaussian
effective jitter sigma is K = sqrt(2/pi)/sigma. One decision moves the output
time by beta = kp f\ :sub:`pstep` T/(2 f\ :sub:`0`) in the next cycle and adds
alpha = f\ :sub:`unit` 2\ :sup:`-ki_shift` T/f\ :sub:`0` to every later cycle.
With the latency share lambda = t\ :sub:`lat`/T, a pipeline of D cycles and an
integral delay of three cycles,

.. math::

   A(z) = K\,\frac{z^{-1}}{1 - z^{-1}}\left(\beta z^{-D}\left(1 - \lambda + \lambda z^{-1}\right)
          + \frac{\alpha z^{-3}}{1 - z^{-1}}\right),
   \qquad H(z) = \frac{A}{1 + A}

and the bandwidth and peaking are read from H. The effective jitter adds the
detector, divider and reference terms and the dither's time error in power.
The modulator's unit under first-order shaping moves the output time over a span of
f\ :sub:`dither`/(f\ :sub:`0` f\ :sub:`clk`), uniform away from whole
fractions, so its rms is that span over sqrt(12).

3. Interface
============

The package is used through the names in the table below.

.. list-table::
   :header-rows: 1

   * - Name
     - Arguments
     - Returns
   * - ``LoopParameters.from_fit``
     - fit file path or its dictionary, keyword overrides of any field
     - LoopParameters
   * - ``LoopParameters.plain``
     - reference_hz, division, f_centre_hz, fine_unit_hz, pstep_hz, kp, ki_shift, latency_cycles, detector_jitter_s, dco_dbc_hz_1mhz, offset_s, window_s, band_step_hz, dither_hz, freq_table_hz (16 by 64), fine_delay_s, dither_delay_s
     - LoopParameters of a loop that is not this one, within the limits of section 3.3
   * - ``LoopParameters.frequency``
     - coarse, fine, dither, kp, pd_q, temp_c, vdd
     - mean DCO frequency (Hz), the fraction of fine taken through the carry of section 2.1
   * - ``LoopParameters.drawn``
     - draw (whole number), sigma (the shipped ``UNIT_STEP_SIGMA`` unless given)
     - the same LoopParameters with every unit's step drawn
   * - ``parameters.unit_step_sigma``
     - a module or namespace holding ``UNIT_STEP_SIGMA`` (``jasil.model.mismatch`` unless given)
     - the checked sigma
   * - ``Plant``
     - params, seed, start_phase_s, coarse, fine, temp_c, vdd, noise
     - the analog side for the logic testbench
   * - ``Plant.apply``
     - coarse, fine_count (0 to 64), kp, frac, load
     - nothing, takes effect at the plant's present time
   * - ``Plant.advance``
     - t_end_s, ref_edges_s
     - time-ordered list of (t_s, name, value)
   * - ``Plant.next_event_s``
     - none
     - time of the next fb or dec event
   * - ``Plant.hold_clock``, ``Plant.set_temperature``, ``Plant.reset_modulator``
     - held, temp_c, none
     - nothing
   * - ``twin.LoopTwin.step``
     - first, second (decisions[1] and [0]), ki_shift, preset, preset_word, hold (fraction hold), and the keywords hold_mode, acquisition, aid_raise, aid_lower
     - LoopOutputs (fine_count, fraction, frac, thermometer, word)
   * - ``twin.ModulatorTwin.clock``
     - load, frac
     - dither bit after the edge
   * - ``core.simulate``
     - params, cycles, word, coarse, kp, ki_shift, reference_hz, modulation_s, modulation_hz, step_cycle, step_s, step_hz, reset_at_step, noise, temperature ramp, seed, integral (False holds the word)
     - Run with per-cycle records, output time error span, word range, loss-of-lock and slip events and the largest phase error
   * - ``figures.final_gear``
     - params, seed (nominal units on that seed alone), fractions, frequencies_mhz, draws, seeds, workers
     - dict of jtf_bw_mhz, jtf_peaking_db, dj_pp_ps, each worst with its lock point and draw, every case, cpu_s and wall_s
   * - ``figures.drift_margin``
     - params, seed, shifts, rate_c_per_ms, draws, workers
     - dict of drift_margin_pct, drift_lol_events, drift_phase_error_ps, the worst case, every case, cpu_s and wall_s
   * - ``figures.phase_step``
     - params, step_s, cycles, fraction, coarse, seed, step_hz, reset_modulator
     - per-cycle phase_error_s, decision, word, dither_s
   * - ``figures.settled_step``
     - params, error_s, cycles, fraction, coarse, seed, lock_cycles, hold_cycles
     - as phase_step, first edge error_s late of the settled phase, with step_s and settled_s
   * - ``gear.final_gear_parameters``
     - final-gear fit (dictionary of the final-gear bench's gear_fit.json)
     - LoopParameters of the final gear on that fit

3.1 Plant events
----------------

``advance`` returns an ``fb`` event at every divided edge and a ``dec`` event at
every falling fb edge, including those where the decision does not change.
``apply`` acts at the end of the last ``advance``. The array takes the
thermometer count that ``apply`` last gave at every falling fb edge, and a new
count reaches the tank ``fine_delay_s`` after that edge. The modulator's bit
reaches it ``dither_delay_s`` after each divided edge and toggles the unit
above the count at the tank, and sdm1 loads frac at the
first tap edge that sees load high. Reference edges may
be passed ahead of time and more than once, because a negative balance point
samples fb before the reference edge itself. An empty edge list leaves the
pair and dec where they are, and ``hold_clock(True)`` stops the divided clock
and the tap. The first fb rising edge lies at ``start_phase_s`` when that is
later than the divider delay. The plant adds the detector, divider and DCO
noise of the fit file (``noise=False`` turns them off) and no reference jitter,
so the testbench's edges are used as given.

3.2 Twin step
-------------

``LoopTwin.step`` is one loop-clock edge of ``jasil_loop``. Its inputs are the
two decisions that the deserialiser holds at that edge, older first, and the
gear's ki_shift with the OVERRIDE preset or fraction hold. The keywords follow
the loop's other inputs. hold_mode freezes the word, frac and the
acquisition term, acquisition adds two units of the shown fine word for each
decision of an equal pair until the next loop edge, and aid_raise or aid_lower
replaces the pair. It returns the word after the edge, frac[7:0] registered at
the edge and the count that the thermometer launches at the following midway
edge. ``LoopLogic`` shows that count from the midway edge, as ``fine`` does,
and the plant's array takes it at the falling fb edge after it.
The reset state is fine 32, fraction 0 and frac 0, and the first edge after
reset sees the pair (late, early).

3.3 Plain parameter set
-----------------------

``LoopParameters.plain`` builds a loop that is not this one, with the logic,
the modulator and the array's retiming of this loop at the tap edges. Its
latency_cycles is the time from the reference edge to the pair's switch in
reference cycles. The whole cycles of it form the pipeline of section 2.2 and
the rest is the detector's own latency, so 2.15 gives D = 2 and 0.15 of a
cycle. The detector's part must lie above 0, because the records read the fb
edge before the switch, and under half a cycle, so that the switch comes
before the falling fb edge that retimes the decision. The limits are given in
the table below. A value outside them raises ``ParameterError`` naming the
value and the range, and ``simulate`` and ``Plant`` check them again, so a field
changed after the parameters were built is refused too.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Taken
     - Refused (examples)
   * - division N
     - even whole numbers of 8 or more
     - 0, 6, 7, 33, 32.5, text
   * - latency_cycles
     - D + r with D of 0 to 4 and r above 0 and under 0.5
     - 0, 0.5, 1.0, 1.7, 4.5, 5
   * - pipeline_cycles of a fit
     - 0
     - any other value

4. Figures
==========

``final_gear`` runs the final gear at the lock points of the table below, each
set by the reference frequency on the drawn tank (the mean frequency of
section 2.1 at word 32 plus the offset). Every point runs on four mismatch
draws (1 to 4), draw i with jitter-transfer seed i, and each of the 40 cases
is printed. The rows take the worst case. The cases run in up to
``JASIL_JOBS`` worker processes (1 when unset), and the CPU of every case is
summed from its own process.

.. list-table::
   :header-rows: 1

   * - Lock points about count 32
     - Offsets (units)
   * - Whole count and fractions
     - 0, 1/8, 1/4, 1/2
   * - Below the count
     - -1/16, -1/64, -1/512
   * - Above the count
     - +1/512, +1/64, +1/16

Jitter transfer uses 0.25 ps peak
sinusoidal modulation of the reference at 15 frequencies from 0.1 to 20 MHz
with every random source on, 4000 cycles to settle and then a whole number of
modulation periods near 65536 cycles, each frequency on its own generator
seed (1000 times the case's seed plus its index). The gain is the fitted amplitude of the
fb edge time at the modulation frequency, with a constant and a trend fitted
beside it, and the bandwidth is the first -3 dB crossing on log frequency.
Deterministic jitter is the span of the output time error t - theta/(N
f\ :sub:`ref`) at every event over 65536 cycles after 20000 to settle, with
every random source off.

``drift_margin`` searches the band at -40 C or 125 C, locks there and ramps to
the other end at 10 C per ms with the coarse code frozen, for both
directions, two seeds of the search's window phases and the DCO centre shifted
by 0, 1/4, 1/2 and 3/4 of the band step at the mid word. The band search
follows the logic. It makes four successive-approximation counts of 512
reference cycles at fine word 32, counts band 0 in a fifth window only when
every trial read above the target, keeps the nearer of the last trial kept and
the last rejected, and presets the fine word from the kept band's count error.
Each window's count is floor(n + phase), where n is the exact number of
125 MHz ticks and the phase is drawn for that window alone from a generator
with a fixed seed, so a count may round either way in every window.
The margin is the smaller distance of the word from 0 and from 64, in % of
64. The drift runs carry every random source and one mismatch draw each, the
draws 1 to 4 rotating with the centre shift so that every draw meets both
ramp directions and both search seeds. Each run counts loss of lock by the
logic's rule from its first cycle, since it starts in lock. A window of 64
loop cycles (128 decisions) whose early share lies outside 20 to 80 % takes a
side, and three windows in a row on the same side are one event. A count slip
is one event too, taken once the fb edge has moved two reference cycles from
where the run began, the earliest at which the watchdog's difference of two
loop edges can be reached. The phase error is the fb edge less its own
reference edge and the balance point, unwrapped by their index difference,
and the largest over all runs is printed. ``make drift`` is the same call with
``--rate 1``.

``phase_step`` locks for 4000 cycles, steps the reference late by 5 ps, steps
the DCO's frequency by step_hz (none by default) and resets the modulator at
that edge unless reset_modulator is cleared, and records from that edge on
with the random sources off. ``settled_step`` runs it twice, without and with
the step. The first run gives the settled phase, the mean phase error less the
dither's contribution over 256 locked cycles, and the step is sized so that the
first recorded edge lies error_s late of it. It keeps the modulator running through the
step, as the settling deck does, and the loop bench compares that record with
its run. The dither contribution is the modulator's own time error, the sum
over tap edges of (d - register/256) rho f\ :sub:`unit,n` T\ :sub:`tap`/f\ :sub:`0`
with the sign of the fb edge time, so it can be removed from the phase record.

``gear.final_gear_parameters`` builds the final gear from the small fit of the
final-gear bench. The fitted band's transient quadratic is placed at band 8
with word 32 on the preset word, so a forced lock fraction sits on the DCO's
own line about the word at which the loop locks. The kp 3 step is spread over
three unit pairs, the centre shift against kp is zero, and the random sources
are the corner's noise estimate. The ratio rho is the fit's dither step over
unit_hz + unit_curve_hz (2 w + 1) at the fit's word w. The other bands are the fitted one moved by
0.45 of its range a band, are never visited by the final-gear figures, and
hold no measured value.

5. Results on the test fit
==========================

The figures below come from the model on the hand-made fit file of the tests
(``tests/cases/model_fit.json``, with equal hand-made delays of 0.3 ns in its
``logic`` group), not from any corner. They were made by
``python -m jasil.model.figures tests/cases/model_fit.json`` with
``JASIL_JOBS=2`` on 2026-12-21. The run took 105 s of CPU and 54 s of wall time
on two cores with the numba cache already built, of which final_gear took
48.2 s of CPU (25.4 s of wall time) and drift_margin 52.4 s (27.9 s).

The final-gear figures over the four draws are given below, as the range over
the draws at each lock point.

.. list-table::
   :header-rows: 1

   * - Lock point
     - Bandwidth (MHz)
     - Peaking (dB)
     - Deterministic jitter (ps pp)
   * - 0
     - 2.08 to 2.16
     - 1.93 to 2.48
     - 0.25
   * - 1/8, 1/4, 1/2
     - 1.66 to 2.42
     - 0.13 to 0.73
     - 2.36 to 2.75
   * - -1/16, -1/64
     - 1.42 to 1.57
     - 0.26 to 0.85
     - 2.36 to 2.50
   * - -1/512
     - 1.49 to 1.66
     - 0.23 to 0.59
     - 2.15 to 2.26
   * - +1/512
     - 1.07 to 1.21
     - 2.47 to 3.32
     - 2.33 to 2.40
   * - +1/64, +1/16
     - 1.33 to 1.62
     - 0.15 to 0.52
     - 2.27 to 2.43

The deterministic jitter stays under the specification's 4 ps at every point
(2.75 ps worst, at 1/2). The peaking exceeds its 2 dB at a whole count
and just above it (3.32 dB worst, at +1/512 on draw 3), for the reason given in
the note on the exact carry and the lock grid. At fraction 1/4 on the nominal
units and seed 5 the edge-by-edge run gives 1.90 MHz and 0.51 dB, against
1.77 MHz and 1.06 dB from the closed form at 0.77 ps of effective jitter.

Every drift run kept lock, with no loss-of-lock event and no slip. The
smallest drift margin is 33.75 %, from the ramp from -40 C to 125 C with no
centre shift on draw 1, which keeps band 7, and the largest phase error is
3.16 ps.

The span of the phase error over a ramp from -40 C at 100 C per ms across seven
counts is given below against the skew of the fine word, from the calls of the
skew test with the dither delay at 0.2 ns and the fine delay raised from it,
random sources off (run on 2026-12-21).

.. list-table::
   :header-rows: 1

   * - Fine delay less dither delay
     - Phase error span (ps pp)
   * - 0
     - 3.68
   * - 0.5 ns
     - 4.36
   * - 1.5 ns
     - 5.63
   * - -0.5 ns (modulator's bit late)
     - 3.51

6. Results on plain loops
=========================

The figures below come from the model on plain loops at a 250 MHz reference
with a fine unit of 8 MHz, 48 kHz a proportional unit, a 100 ps divider delay
and a detector share of 0.15 of a cycle, not from any corner. They were made on
2026-12-21 with the calls of ``tests/test_model_plain_loop.py``.

With the integral path held, every random source off and word 32.0 (no
dither), the proportional path alone settles into one of two limit cycles.
Decision k moves the phase from edge k + D + 1 on, so the decisions come in
runs of 2D + 1 or 2D + 2. The pair acts a share of each cycle late, which is
0.15 plus the divider delay over the period (0.175 here), so a run of L spans
L - 0.35 proportional steps. From 20 start phases spread over one step, 7 reach
the longer cycle, which is the share 2 x 0.175. The table below gives the
figures, which were the same at N = 24, 32 and 40.

.. list-table::
   :header-rows: 1

   * - Pipeline D
     - Periods (reference cycles)
     - Spans (proportional steps)
   * - 0
     - 2 and 4
     - 0.65 and 1.65
   * - 1
     - 6 and 8
     - 2.65 and 3.65
   * - 2
     - 10 and 12
     - 4.65 and 5.65
   * - 3
     - 14 and 16
     - 6.65 and 7.65
   * - 4
     - 18 and 20
     - 8.65 and 9.65

The shorter period, 2(2D + 1), is also where the closed form's proportional
path reaches -180 degrees. A period of 2(D + 1) does not occur for D of 1 or
more.

With every random source on (0.3 ps detector and 0.2 ps divider jitter), lock
fraction 0.62 and seed 5, the jitter transfer compares with the closed form as
in the table below.

.. list-table::
   :header-rows: 1

   * - N
     - Latency (cycles)
     - Bandwidth, edge and closed form (MHz)
     - Peaking, edge and closed form (dB)
   * - 24
     - 0.15
     - 2.22 and 1.97
     - 1.82 and 0.92
   * - 24
     - 2.15
     - 2.56 and 2.19
     - 1.93 and 0.95
   * - 40
     - 0.15
     - 1.93 and 1.65
     - 1.62 and 1.08
   * - 40
     - 2.15
     - 2.09 and 1.80
     - 1.76 and 1.11

Over seeds 5 to 8 the edge-by-edge bandwidth lay between 1.13 and 1.29 times
the closed form and the peaking 0.54 to 1.37 dB above it. The closed form takes
the modulator's time error as random jitter at the detector, whereas the plain
fraction feed leaves a periodic first-order pattern, which the loop partly
tracks. The tests hold the bandwidth between 1.0 and 1.4 times the closed
form and the peaking 0.3 to 1.6 dB above it.

7. Approximations
=================

The 500 MHz tap and fb share one divider delay, although fb passes one more
TSPC stage. The detector latency is one figure from the reference edge to the
tank step, and the retiming flop reads the pair's state, so a decision that
resolves slowly inside the window is not carried beyond its random sign. The
DCO noise is white in frequency only, with no flicker corner, and it is held
over a reference cycle in the core and over a tap period in the plant. The
divider and detector jitter are added at the sample and do not move the
modulator's clock. The closed form takes the integral path three cycles after
its decision and ignores the pairing of decisions, so it is a guide to within
the tolerances of the tests, not a second model. It takes the dither's time
error as uniform over its span. Where the lock fraction is a simple ratio and
the modulator's step equals the fine unit, the modulator's pattern repeats within a
few reference cycles and the detector sees less of that span, so the
edge-by-edge bandwidth can lie well above the closed form. On the plain loops
of section 6 at fraction 1/4 it was 1.2 to 1.3 times the closed form in the
mean of seeds 5 to 8 at N = 24, 32 and 40, as the note on the closed form at a
quarter fraction describes.
