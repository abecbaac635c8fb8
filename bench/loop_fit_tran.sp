* ==============================================================================
* loop_fit_tran.sp  Free-running transient of a fit point
* ==============================================================================
* A 0.4 pC differential kick puts about the running swing on the tank, so the
* amplitude settles within a few cycles.
ikick    tank_n tank_p  pulse(0 {kick} 1p 10p 10p 30p 1)

.options method=trap
.save {nets}
.tran {step} {stop} 0 {step}

.control
set wr_singlescale
set wr_vecnames
run
rusage totcputime
wrdata {wave} {nets}
.endc
