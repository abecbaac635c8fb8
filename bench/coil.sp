* ==============================================================================
* coil.sp  Coil admittance, differential and common mode
* ==============================================================================

* ------------------------------------------------------------------------------
* Differential drive, 1 V between the ends
* ------------------------------------------------------------------------------
vdp      dp  0  dc 0 ac 0.5
vdn      dn  0  dc 0 ac 0.5 180
xdiff    dp dn 0  coil

* ------------------------------------------------------------------------------
* Common-mode drive, both ends at 1 V
* ------------------------------------------------------------------------------
vcp      cp  0  dc 0 ac 1
vcn      cn  0  dc 0 ac 1
xcommon  cp cn 0  coil

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin {points} {f_low} {f_high}

* source currents are positive into the source, so the coil takes their negative
let yd = -(i(vdp) - i(vdn)) / 2
let ycm = -(i(vcp) + i(vcn))
let yd_re = real(yd)
let yd_im = imag(yd)
let ycm_re = real(ycm)
let ycm_im = imag(ycm)
wrdata {wave} yd_re yd_im ycm_re ycm_im
.endc
.end
