* Every trim deck holds these lines unchanged and in this order, so that ngspice draws
* the same device mismatch in each of them. The decks differ only in source values.

.include @HEADER@
.include @NETLIST@
.include @STDCELLS@
.include @ROOT@/circuits/turnip_channel.sp

* SUPPLIES
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* PHASES
* Kit inverters drive the pins, so the sources are the inverted phases.
vphase_early_n phase_early_n 0 pulse({vdd} 0 @T_START@ 40p 40p 760p 1.6n)
vphase_late_n phase_late_n 0 pulse({vdd} 0 @T_LATE@ 40p 40p 760p 1.6n)
xdrive_early phase_early phase_early_n vbench 0 sg13g2_inv_4
xdrive_late phase_late phase_late_n vbench 0 sg13g2_inv_4

* HIT
vhit_n hit_n 0 @HIT@
xdrive_hit hit hit_n vbench 0 sg13g2_inv_4

* BIAS
ibias ibias 0 20u
rbias ibias 0 10meg
cbias ibias 0 1p

* CODE PINS
@CODES@

* CHANNEL
xchannel phase_early phase_late hit ibias
+ code1_0 code1_1 code1_2 code1_3 code1_4 code1_5 code1_6 code1_7
+ code2_0 code2_1 code2_2 code2_3 code2_4 code2_5 code2_6 code2_7
+ code3_0 code3_1 code3_2 code3_3 code3_4 code3_5 code3_6 code3_7
+ code4_0 code4_1 code4_2 code4_3 code4_4 code4_5 code4_6 code4_7
+ code5_0 code5_1 code5_2 code5_3 code5_4 code5_5 code5_6 code5_7
+ therm0 therm1 therm2 therm3 therm4 hit_clk vdd 0 turnip_channel

* THERM CAPTURE
* therm and hit_clk carry the input pins of the routed calibration logic (make flow):
* each therm bit a kit buf_1, the hold buffer the flow puts first (2.26 fF), and hit_clk
* the buf_16 at the root of its clock tree (17.05 fF), the pin capacitance of the kit's
* typical Liberty (7 % less at slow, 8 % more at fast). The wire to the logic is in the
* channel. Kit flip-flops in their place cost about 40 % more CPU a run at tt; the sweep
* bench keeps flip-flops, as it checks the capture itself.
ccapture0 therm0 0 2.26f
ccapture1 therm1 0 2.26f
ccapture2 therm2 0 2.26f
ccapture3 therm3 0 2.26f
ccapture4 therm4 0 2.26f
ccapture_clk hit_clk 0 17.05f

.option klu
