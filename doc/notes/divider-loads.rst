==============================
Divider input load on the tank
==============================

1. Load
=======

The first div_cml instance hangs on the tank through a 60 fF cap_cmim on each side (xccp,
xccn), behind which sit the gates of two clocked tail transistors and the bias feed. The tank
therefore sees about 26 fF on each side, with a small loss in parallel. The DCO tank must be
sized with this capacitance included.

The values below come from the .ac run of the div_cml testbench, with both sides driven in
antiphase at vdd/2, both instances connected and the second one loaded by cml2cmos. They hold
at the idle bias point of the divider.

======  ==============================  ====================================
Corner  Capacitance on each side (fF)   Parallel resistance at 8 GHz (kohm)
======  ==============================  ====================================
tt      26.6                            17.9
slow    26.3                            15.2
fast    26.2                            19.3
======  ==============================  ====================================

The capacitance moves by less than 0.1 fF from 7 to 9 GHz. At the crossings it ranges from
24.5 fF (ss with res_bcs and cap_bcs at 125 C) to 28.4 fF (ff with res_wcs and cap_wcs at
-40 C).

2. Drive needed
===============

Both div_cml stages divide from 7.0 to 9.0 GHz with 0.5 V peak on each tank side at every
corner and at the four crossings. With 0.35 V peak they still divide at 8.0 and 8.2 GHz at the
slow corner and at 8.2 GHz at ss with res_bcs, but not at 9.0 GHz at the slow corner. The
common mode of the tank does not matter to the divider, because the clock is AC-coupled.
