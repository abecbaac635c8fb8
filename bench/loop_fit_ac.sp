* ==============================================================================
* loop_fit_ac.sp  Tank admittance of a fit point near resonance
* ==============================================================================
* One ampere of differential current is injected, so the admittance is the
* inverse of the tank voltage.
iinject  tank_n tank_p  dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
ac lin 3 {f_low} {f_high}
let vd = v(tank_p) - v(tank_n)
let yre = real(1/vd)
let yim = imag(1/vd)
wrdata {wave} yre yim
.endc
