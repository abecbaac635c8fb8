* ==============================================================================
* ten_cycle.sp  Whole analog top on transistors, started in lock
* ==============================================================================
.include {root}/spice/jasil_analog.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdda   vdda  0  {vdd}
vddd   vdd   0  {vdd}
vbench vbench 0 {vdd}

* ------------------------------------------------------------------------------
* Analog top
* ------------------------------------------------------------------------------
xchip vdda vdd 0 ref_clk out_p out_n bias_en
+ {control_nets}
+ dec fb  jasil_analog

* lane load
cload_p out_p 0 150f
cload_n out_n 0 150f

* logic inputs on dec and fb
cdec_logic dec 0 3f   $ flop input and 20 um of wire
cfb_logic  fb  0 3f   $ flop input and 20 um of wire

* ------------------------------------------------------------------------------
* Static controls
* ------------------------------------------------------------------------------
* Manual mode holds every code in a flop; 1 kOhm stands for the flop's output.
{controls}

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------
* The edge times are set at the stop once the divided clock's phase is known.
* The gate opens a quarter period before the first rising edge, where the
* shape is at its low rail.
vt0    ref_t0    0 0
vtref  ref_tref  0 4
vton   ref_ton   0 1000
bref   ref_shape 0 V = {vdd}*0.5*(1+tanh(20*sin(2*pi*(time-v(ref_t0)*1e-9)/(v(ref_tref)*1e-9))))*(time > v(ref_ton)*1e-9)
rref   ref_shape ref_in 2k
xref1  ref_mid ref_in  0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xref2  ref_mid ref_in  vbench vbench sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xref3  ref_clk ref_mid 0 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xref4  ref_clk ref_mid vbench vbench sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* copy of the driver into an estimate of the detector's clock input, for its delay
bprobe probe_shape 0 V = {vdd}*0.5*(1+tanh(20*sin(2*pi*(time-1e-9)/4e-9)))
rprobe probe_shape probe_in 2k
xprobe1 probe_mid probe_in  0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xprobe2 probe_mid probe_in  vbench vbench sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xprobe3 probe_out probe_mid 0 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xprobe4 probe_out probe_mid vbench vbench sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
cprobe  probe_out 0 {probe_load}

* ------------------------------------------------------------------------------
* Start
* ------------------------------------------------------------------------------
.ic v(xchip.tank_p)={tank_high} v(xchip.tank_n)={tank_low} v(xchip.pd_q)=0 v(xchip.pd_qb)={vdd}

* The CML dividers are exactly symmetric in simulation and would sit in their
* balanced state, so each starts from one side. The TSPC stages get a start state.
.ic v(xchip.div4_p)={vdd} v(xchip.div4_n)={vdd-0.2} v(xchip.div2_p)={vdd} v(xchip.div2_n)={vdd-0.2}
.nodeset v(xchip.xdiv1g.s3)=0 v(xchip.xdiv500.s3)=0 v(xchip.xdiv250.s3)=0
.options method=trap
.save v(xchip.tank_p) v(xchip.tank_n) v(ref_clk) v(xchip.pd_q) v(fb) v(dec) i(vdda) i(vddd) v(probe_shape) v(probe_out)
.tran {step} {stop} 0 {maxstep}

.control
set wr_singlescale
set wr_vecnames
stop when time = {settle}n
run

* frequency of the free DCO and the last divided edge
let tank_difference = v(xchip.tank_p) - v(xchip.tank_n)
meas tran dco_period trig tank_difference val=0 rise=1 td={measure_from}n targ tank_difference val=0 rise=33 td={measure_from}n
meas tran fb_edge when v(fb)={half} rise=last
meas tran chain_delay trig v(probe_shape) val={half} rise=1 targ v(probe_out) val={half} rise=1
let tdco = dco_period/32
let tfb = 32*tdco
let tref = 32/(1/tdco + {half_step_hz})
let first = fb_edge + tfb*ceil(({settle}n + 0.25*tref + chain_delay + 0.2n - fb_edge)/tfb)
let t0 = first - chain_delay - ({balance})
let ton = t0 - 0.25*tref
alter vt0 dc = t0*1e9
alter vtref dc = tref*1e9
alter vton dc = ton*1e9
echo "first_ref = $&first"
echo "ref_period = $&tref"
echo "dco_period_free = $&tdco"
resume
wrdata {wave} v(xchip.tank_p) v(xchip.tank_n) v(ref_clk) v(xchip.pd_q) v(fb) i(vdda) i(vddd)
.endc
