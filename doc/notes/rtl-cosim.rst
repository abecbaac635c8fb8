Loop logic in d_cosim
=====================

1. Design
---------

The loop decks run the SystemVerilog of ``jasil_loop`` inside ngspice through
the XSPICE model d_cosim and its Icarus shim (``simulation="ivlng"``). The
shim loads ``libvvp.so`` and ``ivlng.vpi`` from the ngspice library folder
(``/usr/local/lib/ngspice`` here) and runs a compiled Icarus image of the top
module ``jasil_cosim``. The image is built from the project root by:

.. code-block:: sh

   make -C rtl cosim

The result is ``build/rtl/jasil_cosim.vvp``. Icarus must be the release that
built that ``libvvp.so`` (13.0 on this machine). The shim carries at most 32
bits in one port, so ``jasil_cosim`` has two input and three output vectors
instead of one of each. d_cosim joins the ports of one direction in the order
of declaration and takes each port msb first, so the deck sees one flat list
of 45 inputs and one of 83 outputs. All files carry ```timescale 1ns / 1ps``,
and the shim steps Icarus in 1 ps ticks.

2. Bit order
------------

The inputs are ordered as below. Index 0 is the first node in the d_cosim
input list, and each multi-bit field is taken msb first.

=========  ======================  =======================
Index      Vector bits             Signal
=========  ======================  =======================
0          ``control_in[28]``      ``rst_n``
1          ``control_in[27]``      ``fb``
2          ``control_in[26]``      ``dec``
3          ``control_in[25]``      ``manual``
4          ``control_in[24]``      ``ovr_frac_hold``
5 to 8     ``control_in[23:20]``   ``ovr_coarse[3:0]``
9 to 14    ``control_in[19:14]``   ``ovr_fine[5:0]``
15 to 19   ``control_in[13:9]``    ``ovr_kp[4:0]``
20 to 24   ``control_in[8:4]``     ``gear_kp[4:0]``
25 to 28   ``control_in[3:0]``     ``gear_ki_shift[3:0]``
29 to 44   ``fraction_in[15:0]``   ``ovr_frac[15:0]``
=========  ======================  =======================

The outputs are ordered as below, in the same way.

=========  ======================  =======================
Index      Vector bits             Signal
=========  ======================  =======================
0 to 3     ``control_out[18:15]``  ``coarse[3:0]``
4 to 8     ``control_out[14:10]``  ``kp[4:0]``
9 to 16    ``control_out[9:2]``    ``frac[7:0]``
17         ``control_out[1]``      ``load``
18         ``control_out[0]``      ``sdm_rst_b``
19 to 50   ``fine_high[31:0]``     ``fine[63:32]``
51 to 82   ``fine_low[31:0]``      ``fine[31:0]``
=========  ======================  =======================

``tb_cosim`` checks both tables with a walking one and with known codes.

3. Deck
-------

A deck places one d_cosim instance between two bridge instances, with the
models below. The thresholds sit at vdd/2 with no unknown band, and every
bridge has explicit 20 ps edges because the XSPICE default is 1 ns. The
d_cosim delay of 250 ps stands for the clock-to-output delay of a kit flop at
light load in the typical liberty.

.. code-block:: spice

   .model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
   .model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p
   .model jasil_logic d_cosim simulation="ivlng" sim_args=["build/rtl/jasil_cosim.vvp"] delay=250p

   abridge_in [rst_n fb dec ... ovr_frac0] [d_rst_n d_fb d_dec ... d_ovr_frac0] logic_in
   alogic [d_rst_n ... d_ovr_frac0] [d_coarse3 ... d_fine0] jasil_logic
   abridge_out [d_coarse3 ... d_fine0] [coarse3 ... fine0] logic_out

The path in ``sim_args`` is relative to the folder in which ngspice runs. A
bench script that runs its deck in ``$SIGNOFF_DIR`` must write the absolute
path of the image into the model line. ``bench/cosim_smoke.sp`` holds these
lines in full as the subcircuit ``jasil_logic_cosim``, whose ports are the 45
inputs followed by the 83 outputs, both in the order of section 2. The
``dac_bridge`` is an ideal source, so a deck that feeds IP blocks from it
should pass each output through a kit buffer on vdd to give the blocks a
real source impedance.

4. Start of a run
-----------------

d_cosim drives every output low at the operating point and for the first
250 ps, whatever the reset values of the image. In a run with ``RESET_FINE``
= 37, ``fine36`` was still at 0 V at 33 ps and at vdd at 306 ps. The reset
values then hold until OVERRIDE codes reach ``coarse``, ``kp`` and ``frac``
at the third rising edge of ``fb`` after ``rst_n`` rises and ``fine`` at the
fourth, about 14 ns into a run at 250 MHz. A deck that must start at its own
codes can build an image whose reset values are those codes, for example:

.. code-block:: sh

   make -C rtl cosim COSIM_IMAGE=build/rtl/ten_cycle.vvp \
       COSIM_PARAMETERS="-Pjasil_cosim.RESET_COARSE=8 -Pjasil_cosim.RESET_FINE=37 -Pjasil_cosim.RESET_KP=31"

5. Smoke run
------------

``bench/cosim_smoke.sp`` is run from the project root by
``ngspice -b bench/cosim_smoke.sp`` after the image is built. It drives
``fb`` at 250 MHz and releases ``rst_n`` at 11 ns. ``dec`` is low for one
``fb`` cycle in four. OVERRIDE holds coarse 10, fine 20, fraction 8000h and
kp 31 until ``manual`` falls at 148 ns, and the loop then integrates with
gear kp 3 and ki_shift 2 (one quarter of a fine unit per decision) until
400 ns. Sixteen late pairs are taken in that time, which gives 28.5 units.
``tests/test_rtl.py`` checks the figures below, which were also those of the
last run.

===============  =================  =======================================================
Figure           Expected           Meaning
===============  =================  =======================================================
``fine_count``   28                 units of ``fine`` high at 400 ns
``frac_code``    128                ``frac`` at 400 ns (fraction 8000h)
``coarse_code``  10                 ``coarse`` held after ``manual`` falls
``kp_code``      3                  ``kp`` from the gear after ``manual`` falls
``load_lag``     2.20 to 2.35 ns    ``load`` rise after the loop-clock edge at 302 ns
``sdm_release``  22.20 to 22.35 ns  ``sdm_rst_b`` rise at the first loop-clock edge (22 ns)
===============  =================  =======================================================

The last run printed ``load_lag`` = 2.281 ns and ``sdm_release`` =
22.283 ns and took 5.5 s of CPU time.
