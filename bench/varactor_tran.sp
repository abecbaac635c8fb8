* ==============================================================================
* varactor_tran.sp  Large-signal step of one fine unit
* ==============================================================================

.param vcm={vdd/2}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vdd    vdd    0  {vdd}

* ------------------------------------------------------------------------------
* Arrays one unit apart, each driven from its own tank source
* ------------------------------------------------------------------------------
* The capacitance is taken from the node voltage and the series current, so the
* 20 ohm per side only needs to keep the swing near the source amplitude.

{arrays}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step} {stop} 0 {step}
linearize {vectors}
wrdata {wave} {vectors}
rusage time
.endc
.end
