* ==============================================================================
* loop_fit_dco.sp  Transistor DCO point for the behavioural fit
* ==============================================================================
{includes}

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vdda     vdda  0  {vdd}
vddd     vdd   0  {vdd}
xbias    vdda ibias_dco ibias_div ibias_buf vdda 0  bias_cgm

* ------------------------------------------------------------------------------
* Oscillator
* ------------------------------------------------------------------------------
xcoil    tank_p tank_n 0  coil
xcore    tank_p tank_n coarse3 coarse2 coarse1 coarse0 kp4 kp3 kp2 kp1 kp0 pd_q pd_qb
+        ibias_dco vdda 0  dco_core
* The retiming gates of the fine word stand open with fb low and fb_b high.
xfine    tank_p tank_n
+ {fine_nets}
+ dither 0 vdd vdd 0  varactor_array

* ------------------------------------------------------------------------------
* Tank loads
* ------------------------------------------------------------------------------
xdiv4g   tank_p tank_n div4_p div4_n ibias_div vdda 0  div_cml
xdiv2g   div4_p div4_n div2_p div2_n ibias_div vdda 0  div_cml
xbuffer  tank_p tank_n out_p out_n ibias_buf vdda 0  cml_buffer
cload_p  out_p  0  150f  $ lane load
cload_n  out_n  0  150f  $ lane load

* Wire estimates, as in jasil_analog
cw_tank_p   tank_p  0  3f  $ wire estimate, 20 um to buffer and divider
cw_tank_n   tank_n  0  3f  $ wire estimate, 20 um to buffer and divider
cw_div4_p   div4_p  0  3f  $ wire estimate, 20 um
cw_div4_n   div4_n  0  3f  $ wire estimate, 20 um
cw_div2_p   div2_p  0  3f  $ wire estimate, 20 um
cw_div2_n   div2_n  0  3f  $ wire estimate, 20 um
cw_pd_q     pd_q    0  8f  $ wire estimate, 50 um detector to core
cw_dither   dither  0  5f  $ wire estimate, 30 um to array

{chain}

* ------------------------------------------------------------------------------
* Static controls
* ------------------------------------------------------------------------------
* 1 kohm stands for the flop or latch that holds each control.
{controls}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
{run}

.end
