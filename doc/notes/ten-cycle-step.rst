Ten-cycle run: maximum time step
================================

1. Comparison
-------------

The lock run was made at tt with a maximum step of the DCO period over 200 and
over 50, from the same settle run, codes (band 8, fine 32), kp 31 step
(1573 kHz) and detector balance (-20.0 ps). Each run reads its own free period
at its own step, so the trapezoidal rule's phase lag is taken out of the
reference in both. The figures are in the table below (signoff sim of the
ten-cycle bench, schematic, machine shared with other runs).

.. list-table::
   :header-rows: 1

   * - Figure
     - T/200
     - T/50
   * - Correction
     - 0.3672 ps
     - 0.3666 ps
   * - Late and early decisions
     - 4 and 6
     - 4 and 6
   * - DCO cycles in each reference cycle
     - 32
     - 32
   * - Power
     - 19.67 mW
     - 19.67 mW
   * - Time points of the lock run
     - 84,394
     - 21,137
   * - CPU of the whole bench
     - 4051 s
     - 1236 s

Both runs decided in the same order, and every phase advance agreed within
0.03 ps. The T/200 run had the 440-device modulator and the T/50 run the
earlier 1012-device one, which is held in reset in both and sets the CPU
only. The T/100 run was not made.

2. Choice
---------

The correction at T/50 lies within 0.2 % of the one at T/200, so the sign-off
bench runs its lock run at T/50.
