Ten-cycle run: starting in lock
===============================

1. Failure
----------

No early run of the ten-cycle deck showed decisions of both signs. The last of
them, three cycles at tt with the modulator replaced by a resistor, counted 32
DCO cycles in every reference cycle, but its three decisions were all late.

2. Cause
--------

A bang-bang loop started in lock needs 32 f_ref between its early and late
frequencies (a kp 31 step of 1.5 to 1.6 MHz) and its first divided edge within
a picosecond or two of the detector's balance. The early deck missed both. It
placed the first edge at a balance of -8.5 ps taken from a coarse sweep at tt
and used it at every corner, set 32 f_ref half of a nominal step above the
early frequency, and read the free period in the first 12 ns, while the core's
bias still moved the frequency by over a megahertz. The reference driver's
delay came from a copy with an estimated load.

3. Fix
------

The bench measures everything it needs at its own corner, in this order:

1. A 10 ns settle run of the whole top at a 2.5 ps step, from a cold start, at
   band 8 and fine word 32. It gives the start state (see the note on the
   DCO's drift after a cold start), the free frequency and, from one reference edge at 8.5 ns, the delay of the
   reference driver into the detector's pin.
2. A search for the codes nearest 8.0 GHz by the tank's .ac admittance,
   offset by the difference between the settle run and the admittance at the
   first codes, and a second settle run from the first one's state when the
   fine word moves by more than two units.
3. The kp 31 step at the chosen codes from the tank's admittance with pd_q low
   and high (pd_q high raises the frequency, so pd_q low is the early state).
4. The detector's balance from the detector bench's balance function, with
   fb from the real dividers and ref through the same driver and loads as here.
5. The lock run at a fixed maximum step of the free DCO period over 50,
   started by .ic from the settle run's state with pd_q low. It stops at
   10 ns, reads the free period over the 30 DCO cycles before the stop, sets
   32 f_ref 0.2 of the step above that frequency and places the first
   reference edge so that the second divided edge after the start (see the
   note on the first divided edge) arrives 1.5 ps late of the balance at the
   pins.

The figures of the sign-off version at each corner are in the table below
(signoff sim of the ten-cycle bench, schematic, machine shared with other
runs). Every run counted 32 DCO cycles in every reference cycle and showed
decisions of both signs. The slow run was made before the bias core's nodes
(n1 and pgate) joined the start state and was not repeated with them. The free
frequency is read at the lock run's own step, where the trapezoidal rule's
phase lag makes it about 0.13 % (10 MHz) lower than at T/200.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Band and fine word
     - 8, 33
     - 8, 36
     - 8, 34
   * - Free (early) frequency read in the lock run at T/50
     - 7.99483 GHz
     - 7.98387 GHz
     - 7.97935 GHz
   * - Change of the free frequency over the 30-cycle window
     - 31 kHz
     - -3 kHz
     - 10 kHz
   * - kp 31 step (tank admittance)
     - 1579 kHz
     - 1524 kHz
     - 1642 kHz
   * - Reference frequency
     - 249.848 MHz
     - 249.505 MHz
     - 249.365 MHz
   * - Detector balance, fb minus ref
     - -19.6 ps
     - -29.5 ps
     - -13.7 ps
   * - First pin offset, fb minus ref
     - -18.6 ps
     - -28.8 ps
     - -12.3 ps
   * - DCO cycles in each reference cycle
     - 32 to 32
     - 32 to 32
     - 32 to 32
   * - Late and early decisions
     - 3 and 7
     - 1 and 9
     - 3 and 7
   * - Correction
     - 0.373 ps
     - 0.280 ps
     - 0.384 ps
   * - Supply power
     - 19.7 mW
     - 13.8 mW
     - 29.0 mW
   * - CPU of the whole bench
     - 1325 s
     - 1518 s
     - 1507 s

The first decision of every run came out early although the divided edge was
0.6 to 1.4 ps late of the balance. Later decisions changed sign between pin
offsets 0.6 to 0.7 ps apart that contain the measured balance at every corner,
so the sampler's first evaluation after the idle reference reads differently
from the running ones. Its cause, the sampler's tail node charged higher after
an idle reference, is measured in "bbpd: the first decision after an idle
reference".
