TURNIP trim bench: the channel in the running state at fixed codes, one hit a period placed by the control block

@CIRCUIT@

.control
save phase_early phase_late hit therm0 therm1 therm2 therm3 therm4
+ xchannel.xslice1.out xchannel.xslice2.out xchannel.xslice3.out xchannel.xslice4.out xchannel.xslice5.out
+ xchannel.xslice1.xflop_sense_p xchannel.xslice1.xflop_sense_n
+ xchannel.xslice2.xflop_sense_p xchannel.xslice2.xflop_sense_n
+ xchannel.xslice3.xflop_sense_p xchannel.xslice3.xflop_sense_n
+ xchannel.xslice4.xflop_sense_p xchannel.xslice4.xflop_sense_n
+ xchannel.xslice5.xflop_sense_p xchannel.xslice5.xflop_sense_n
@CONTROL@
rusage time
quit
.endc
.end
