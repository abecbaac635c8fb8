* ==============================================================================
* varactor_ac.sp  Array capacitance at 8 GHz for three fine words
* ==============================================================================

.param vcm={vdd/2}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vdd    vdd    0  {vdd}

* ------------------------------------------------------------------------------
* Arrays, one per fine word, each on its own tank sources
* ------------------------------------------------------------------------------

{arrays}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 3 7.5e9 8.5e9
{measures}
wrdata {wave} {vectors}
.endc
.end
