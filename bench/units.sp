* ==============================================================================
* units.sp  Running DCO at the fine counts of the unit steps
* ==============================================================================
{includes}

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vcore    vdda   0  {vdd}
vbias    vddb   0  {vdd}
vdig     vdd    0  {vdd}
xbias    vddb ibias ibias_div ibias_buf vddb 0  bias_cgm

* ------------------------------------------------------------------------------
* Oscillator
* ------------------------------------------------------------------------------
xcoil    tank_p tank_n 0  coil
xdut     tank_p tank_n coarse3 coarse2 coarse1 coarse0 kp4 kp3 kp2 kp1 kp0 pd_q pd_qb
+        ibias vdda 0  dco_core
* The retiming gates of the fine word stand open with fb low and fb_b high.
xfine    tank_p tank_n
+ {fine_nets}
+ dither 0 vdd vdd 0  varactor_array

* ------------------------------------------------------------------------------
* Tank loads
* ------------------------------------------------------------------------------
{loads}

cw_tank_p  tank_p  0  3f  $ wire estimate, 20 um to buffer and divider
cw_tank_n  tank_n  0  3f  $ wire estimate, 20 um to buffer and divider

* ------------------------------------------------------------------------------
* Static controls
* ------------------------------------------------------------------------------
* Each control is an ideal level behind 1 kohm, standing for the flop that
* holds it. The levels follow the parameters so that one deck serves every
* point through alterparam, and every point keeps the sample's mismatch.
* Constant levels set no breakpoint, which would shift the tank's phase
* inside a read.
{controls}

* ------------------------------------------------------------------------------
* Start
* ------------------------------------------------------------------------------
ikick    tank_n tank_p  pulse(0 {kick} 0 2p 2p 20p 1)

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{points}
rusage time
.endc
.end
