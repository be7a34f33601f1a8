* TURNIP CHANNEL
* Slices sit in a row on the drawn slice's 28 um pitch (the slice is 150 um tall), slice 1 next to the early phase buffer and
* slice 5 at the far end. Wire loads are estimates of 0.2 fF/um on the second and
* third metal. Their resistance adds under 1 ps at these lengths, so only the
* capacitance is modelled.

.subckt turnip_channel phase_early phase_late hit ibias
+ code1_0 code1_1 code1_2 code1_3 code1_4 code1_5 code1_6 code1_7
+ code2_0 code2_1 code2_2 code2_3 code2_4 code2_5 code2_6 code2_7
+ code3_0 code3_1 code3_2 code3_3 code3_4 code3_5 code3_6 code3_7
+ code4_0 code4_1 code4_2 code4_3 code4_4 code4_5 code4_6 code4_7
+ code5_0 code5_1 code5_2 code5_3 code5_4 code5_5 code5_6 code5_7
+ therm0 therm1 therm2 therm3 therm4 hit_clk vdd vss

* PHASE BUFFERS
xbuf_early phase_early early vdd vss phase_buffer
xbuf_late phase_late late vdd vss phase_buffer
cw_early early vss 22f            ; wire estimate, 112 um along slices 1 to 4
cw_late late vss 22f              ; wire estimate, 112 um from slice 5 back to the dummies

* Three dummy cell inputs on the late net at the far slices, so the late net
* carries the same gate load and wire as the early one
xdummy2 late vdd vss cell_load
xdummy3 late vdd vss cell_load
xdummy4 late vdd vss cell_load

* BIAS
xbias ibias vbp vbc vdd vss bias_mirror
cw_vbp vbp vdd 28f                ; wire estimate, 140 um to five DACs
cw_vbc vbc vss 28f                ; wire estimate, 140 um to five DACs

* HIT TREE
xtree hit clk1 clk2 clk3 clk4 clk5 hit_clk vdd vss hit_tree

* SLICES
xslice1 early clk1 vbp vbc code1_0 code1_1 code1_2 code1_3 code1_4 code1_5 code1_6 code1_7
+ therm0 therm0_n vdd vss turnip_slice
xslice2 early clk2 vbp vbc code2_0 code2_1 code2_2 code2_3 code2_4 code2_5 code2_6 code2_7
+ therm1 therm1_n vdd vss turnip_slice
xslice3 early clk3 vbp vbc code3_0 code3_1 code3_2 code3_3 code3_4 code3_5 code3_6 code3_7
+ therm2 therm2_n vdd vss turnip_slice
xslice4 early clk4 vbp vbc code4_0 code4_1 code4_2 code4_3 code4_4 code4_5 code4_6 code4_7
+ therm3 therm3_n vdd vss turnip_slice
xslice5 late clk5 vbp vbc code5_0 code5_1 code5_2 code5_3 code5_4 code5_5 code5_6 code5_7
+ therm4 therm4_n vdd vss turnip_slice

* THERM ROUTING
cw_therm0 therm0 vss 10f          ; wire estimate, 50 um to the logic
cw_therm1 therm1 vss 10f
cw_therm2 therm2 vss 10f
cw_therm3 therm3 vss 10f
cw_therm4 therm4 vss 10f
.ends turnip_channel
