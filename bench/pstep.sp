* ==============================================================================
* pstep.sp  Tank admittance for the proportional step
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
cw_pd_q    pd_q    0  8f  $ wire estimate, 50 um detector to core
cw_pd_qb   pd_qb   0  8f  $ wire estimate, 50 um detector to core

* ------------------------------------------------------------------------------
* Static controls
* ------------------------------------------------------------------------------
* Each control is an ideal level behind 1 kohm, standing for the flop or latch
* that holds it.
{controls}

* ------------------------------------------------------------------------------
* Differential test current
* ------------------------------------------------------------------------------
iac      tank_n tank_p  dc 0 ac 1

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* Every state runs in this one deck so that all of them see the same mismatch
* sample.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{states}
.endc
.end
