Divider input load on the tank
==============================

1. Load
-------

The first div_cml instance hangs on the tank through a 60 fF cap_cmim on
each side (xccp, xccn), behind which sit the gates of two clocked tail
transistors and the bias feed. The tank therefore sees a capacitance of about
24 fF on each side, with a small loss in parallel. The DCO tank must be sized
with this capacitance included.

The values below are for a differential drive at a 0.6 V common mode, both
instances connected as in the loop. They come from an .ac run at the idle
bias point and were checked against the fundamental of the input current in
an 8 GHz transient with 0.5 V peak on each side (22.3 fF and 19 kohm at tt).

.. list-table::
   :header-rows: 1

   * - Corner
     - Capacitance on each side (fF)
     - Parallel resistance at 8 GHz (kohm)
   * - tt
     - 23.6
     - 16.5
   * - slow
     - 23.2
     - 13.1
   * - fast
     - 23.5
     - 18.6

2. Drive needed
---------------

The divider is specified for about 0.5 V peak on each tank side (1 V peak
differential). It still divides from 7.0 to 9.0 GHz with 0.35 V peak on each
side at the slow and fast corners. The common mode of the tank does not
matter to the divider, because the clock is AC-coupled.
