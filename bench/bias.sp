* ==============================================================================
* bias.sp  Bias start-up from a rising enable
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vdda   vdda   0  {vdd}
vlogic vlogic 0  {vdd}
vload  vload  0  {vdd}

* ------------------------------------------------------------------------------
* Enable through a kit inverter
* ------------------------------------------------------------------------------

.include {stdcells}

ven    en_drive 0 pulse({vdd} 0 {enable_ns}n 50p 50p 1 2)
xinv   en en_drive vlogic 0 sg13g2_inv_1
cwire_en en 0 15f   $ wire estimate, 100 um from the logic

* ------------------------------------------------------------------------------
* Bias block and its mirrors
* ------------------------------------------------------------------------------

xdut   en ibias_dco ibias_div ibias_buf vdda 0 bias_cgm

* Each mirror stands for its block's tail, with drains on their own supply so
* that vdda carries the bias current only.
xmdco  vload ibias_dco 0 0 sg13_lv_nmos w=10u l=0.5u ng=1 m={m_dco} as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmdiv  vload ibias_div 0 0 sg13_lv_nmos w=10u l=0.5u ng=1 m={m_div} as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmbuf  vload ibias_buf 0 0 sg13_lv_nmos w=10u l=0.5u ng=1 m={m_buf} as=3.4p ad=3.4p ps=20.68u pd=20.68u
cwire_dco ibias_dco 0 45f   $ wire estimate, 300 um to the core
cwire_div ibias_div 0 60f   $ wire estimate, 400 um to both dividers
cwire_buf ibias_buf 0 45f   $ wire estimate, 300 um to the buffer

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* Gear integration, because trap rings on the large mirror gates and leaves a
* drifting supply current of a few uA.
.options method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(en) v(ibias_dco) v(ibias_div) v(ibias_buf) i(vdda)
+ @n.xdut.xmndco.nsg13_lv_nmos[ids] @n.xdut.xmn1.nsg13_lv_nmos[ids]
tran 0.2n {stop_ns}n 0 {max_step_ns}n
wrdata {wave} v(en) v(ibias_dco) v(ibias_div) v(ibias_buf) i(vdda)
+ @n.xdut.xmndco.nsg13_lv_nmos[ids] @n.xdut.xmn1.nsg13_lv_nmos[ids]
rusage time
.endc
.end
