* ==============================================================================
* bbpd.sp  Detector between the divider, reference driver and DCO core
* ==============================================================================
{cells}
.include {root}/bench/ref_driver.sp

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The small series resistor keeps the detector's supply current from stalling
* the time step at its edges.
vdut     vdut_src  0  {vdd}
rdut     vdut_src  vdut  0.2
vdiv     vdiv      0  {vdd}
vcore    vdda      0  {vdd}
vbench   vbench    0  {vdd}

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------
* The control script moves each rising edge by v(shift) picoseconds while the
* shape sits at its low rail, a quarter period ahead of the edge. The shape
* opens at its low rail a quarter period before the first edge.
vshift   shift     0  0
bref     ref_shape 0  V = {vdd}*0.5*(1+tanh(20*sin(2*pi*(time-{ref_first}-v(shift)*1e-12)/{period})))*(time > {ref_on})
xrefdrv  ref_shape ref  vbench 0  ref_driver

* ------------------------------------------------------------------------------
* Divider
* ------------------------------------------------------------------------------
* A 1 GHz pulse behind 200 ohm and a kit inverter stands for the first TSPC
* stage's output, which drives clk1g in the chip.
vclk     clk_src   0  pulse({vdd} 0 0 30p 30p 470p 1n)
rclk     clk_src   clk_in  200
xclkdrv  clk1g     clk_in  vbench 0  sg13g2_inv_1
xdiv500  clk1g     clk500 clk500_b vdiv 0  div_tspc
xbuf250  clk500 clk500_d vdiv 0  clk_buf
xdiv250  clk500_d    fb     fb_b     vdiv 0  div_tspc
xmodclk  ck_idle   clk500 vbench 0  sg13g2_buf_4

* Both stages start with their clocks low, where every node but s3 follows
* s3. With s3 set, the divided phase is the same at every corner. A nodeset
* let the first stage start a clock period apart at the fast corner.
.ic v(xdiv500.s3)=0 v(xdiv250.s3)=0

* ------------------------------------------------------------------------------
* Detector
* ------------------------------------------------------------------------------
xdut     ref fb fb_b q qb dec vdut 0  bbpd

* ------------------------------------------------------------------------------
* DCO core as the load on q and qb
* ------------------------------------------------------------------------------
* The tank is held at its rest common mode (0.51 V at tt) and the tail is left
* off. The proportional units see the tank only through their series
* capacitors, so their drive and switching are those of the running core.
vtank_p  tank_p    0  {vdd*0.425}
vtank_n  tank_n    0  {vdd*0.425}
xcore    tank_p tank_n coarse3 coarse2 coarse1 coarse0 kp4 kp3 kp2 kp1 kp0 q qb
+        ibias vdda 0  dco_core
ribias   ibias     0  1k

* Band 8 and kp 31, every proportional group selected. Each level sits behind
* 1 kohm, standing for the flop that holds it.
{controls}

* ------------------------------------------------------------------------------
* Wire estimates and logic inputs
* ------------------------------------------------------------------------------
cw_ref      ref     0  8f  $ wire estimate, 50 um from the reference input
cw_fb       fb      0  8f  $ wire estimate, 50 um to detector and logic
cw_fb_b     fb_b    0  8f  $ wire estimate, 50 um to detector
cw_pd_q     q       0  8f  $ wire estimate, 50 um detector to core
cw_pd_qb    qb      0  8f  $ wire estimate, 50 um detector to core
cw_clk1g    clk1g   0  1f  $ wire estimate, abutted stages
cw_clk500   clk500  0  5f  $ wire estimate, 30 um to modulator
cfb_logic   fb      0  3f  $ flop input and 20 um of wire in the logic
cdec_logic  dec     0  3f  $ flop input and 20 um of wire in the logic

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.options method=trap
.save {saved}
.tran {step} {stop} 0 {maxstep}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{script}
wrdata {data} {saved}
.endc
