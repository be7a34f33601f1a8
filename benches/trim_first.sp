TURNIP trim bench: first rising edge of every cell from its operating point, over several code sets

@CIRCUIT@

* Each code set starts from its own operating point with the hit low, and runs until
* every cell's pair gates have crossed after its first rising edge. The step stays at
* 10 ps, as in the cell bench.
.control
option noopiter
save phase_early phase_late
+ xchannel.xslice1.out xchannel.xslice2.out xchannel.xslice3.out xchannel.xslice4.out xchannel.xslice5.out
+ xchannel.xslice1.xflop_sense_p xchannel.xslice1.xflop_sense_n
+ xchannel.xslice2.xflop_sense_p xchannel.xslice2.xflop_sense_n
+ xchannel.xslice3.xflop_sense_p xchannel.xslice3.xflop_sense_n
+ xchannel.xslice4.xflop_sense_p xchannel.xslice4.xflop_sense_n
+ xchannel.xslice5.xflop_sense_p xchannel.xslice5.xflop_sense_n
@RUNS@
rusage time
quit
.endc
.end
