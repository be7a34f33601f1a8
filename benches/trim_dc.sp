TURNIP trim bench: DAC bit currents of the five slices from the channel's supply current

@CIRCUIT@

* SWEEP
* Point 0 holds every cell at the reference code. Point n toggles one bit of one cell
* (cell 1 bit 0 at point 1, cell 5 bit 7 at point 40), so its supply current against
* point 0 is that bit's current with the detector's load copy, which scales with it.
vselect select 0 0

.control
dc vselect 0 @POINTS@ 1
let supply = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata @OUTPUT@ supply
rusage time
quit
.endc
.end
