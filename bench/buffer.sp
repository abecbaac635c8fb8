* ==============================================================================
* buffer.sp  Output buffer driven by the DCO tank
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The buffer has a supply source of its own so that its power is read alone.

vdda   vdda   0  {vdd}
vbuf   vbuf   0  {vdd}
vdd    vdd    0  {vdd}

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

ren    en     vdd  1k
xbias  en ibias_dco ibias_div ibias_buf vdda 0 bias_cgm
cwire_ibias_buf ibias_buf 0 45f   $ wire estimate, 300 um to the buffer

* ------------------------------------------------------------------------------
* Oscillator at band {band}, fine word {word}
* ------------------------------------------------------------------------------
* Controls are static CMOS levels, each behind 1 kohm.

xcoil  tank_p tank_n 0 coil
xcore  tank_p tank_n {coarse_ports} kp4 kp3 kp2 kp1 kp0 pd_q pd_qb ibias_dco vdda 0 dco_core
* The retiming gates of the fine word stand open with fb low and fb_b high.
xfine  tank_p tank_n {fine_ports} dither 0 vdd vdd 0 varactor_array

{controls}

cwire_tank_p tank_p 0 3f   $ wire estimate, 20 um to buffer and divider
cwire_tank_n tank_n 0 3f   $ wire estimate, 20 um to buffer and divider

* ------------------------------------------------------------------------------
* First divider on the tank
* ------------------------------------------------------------------------------

{divider}

* ------------------------------------------------------------------------------
* Buffer and lane load
* ------------------------------------------------------------------------------

xdut   tank_p tank_n out_p out_n ibias_buf vbuf 0 cml_buffer
cload_p out_p 0 150f
cload_n out_n 0 150f

* ------------------------------------------------------------------------------
* Start
* ------------------------------------------------------------------------------
* A small differential kick about the operating point starts the DCO at once.
* A larger one leaves a differential charge on the buffer's coupling capacitors
* that takes several nanoseconds to leak away.

{initial}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{analysis}
rusage time
.endc
.end
