* ==============================================================================
* ten_cycle.sp  Whole analog top on transistors, started in lock
* ==============================================================================
.include {root}/spice/jasil_analog.spice
.include {root}/bench/ref_driver.sp

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdda   vdda   0  {vdd}
vddd   vdd    0  {vdd}
vbench vbench 0  {vdd}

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
* The rising edges of the shape cross mid-supply at t0 + k tref. The gate opens
* a quarter period before an edge and closes a quarter period after a falling
* one, where the shape sits at its low rail. The lock run sets the edge times at
* its stop, once the divided clock's phase is known.
vt0    ref_t0    0 {t0}
vtref  ref_tref  0 {tref}
vton   ref_ton   0 {ton}
vtoff  ref_toff  0 {toff}
bref   ref_shape 0 V = {vdd}*0.5*(1+tanh(20*sin(2*pi*(time-v(ref_t0)*1e-9)/(v(ref_tref)*1e-9))))
+ *(time > v(ref_ton)*1e-9)*(time < v(ref_toff)*1e-9)
xref   ref_shape ref_clk vbench 0  ref_driver

* ------------------------------------------------------------------------------
* Start
* ------------------------------------------------------------------------------
{start}

* The CML dividers are exactly symmetric in simulation and would sit in their
* balanced state, so each starts from one side. The TSPC stages get a start state.
.ic v(xchip.div4_p)={vdd} v(xchip.div4_n)={divider_low} v(xchip.div2_p)={vdd} v(xchip.div2_n)={divider_low}
.ic v(xchip.pd_q)=0 v(xchip.pd_qb)={vdd}
.nodeset v(xchip.xdiv1g.s3)=0 v(xchip.xdiv500.s3)=0 v(xchip.xdiv250.s3)=0

.options method=trap
.save {saves}
.tran {step} {stop} 0 {maxstep}

{control}
