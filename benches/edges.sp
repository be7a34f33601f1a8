TURNIP channel edges: hand-set codes, the hit stepped 1 ps at a time across each of the five edges in the running state

.include $ROOT/benches/codes.inc

* TIMING
* The phases and a hit every period run settle_periods periods first, so that the
* starving mirror gates reach their running level. Then for each edge hits_per_edge hits
* step 1 ps a period across its expected place. Places are hit pin offsets from
* phase_early at its pin at tt, from earlier runs of this bench and the cell bench, and
* may need moving after the slice is extracted again. The post names any edge that its
* hits do not bracket. hit_lag is how much later the hit pin crosses than the phase pin
* for equal source times.
.param period = 1.6n
.param t_start = 100p
.param settle_periods = 16
.param hits_per_edge = 11
.param settle_offset = 300p
.param edge1 = 400.9p
.param edge2 = 444.3p
.param edge3 = 487.7p
.param edge4 = 528.8p
.param edge5 = 601.6p
.param hit_lag = 9p
.param group_length = {hits_per_edge * period}
.param first_group = {t_start + settle_periods * period - (hits_per_edge - 1) / 2 * 1p - hit_lag}
.param t_stop = {t_start + (settle_periods + 5 * hits_per_edge) * period + 1n}

* SUPPLIES
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* PHASES
vphase_early_n phase_early_n 0 pulse({vdd} 0 {t_start} 40p 40p {period / 2 - 40p} {period})
vphase_late_n phase_late_n 0 pulse({vdd} 0 {t_start + 200p} 40p 40p {period / 2 - 40p} {period})
xdrive_early phase_early phase_early_n vbench 0 sg13g2_inv_4
xdrive_late phase_late phase_late_n vbench 0 sg13g2_inv_4

* HIT
* One pulse train for the settling periods and one for each edge, in series. Each edge's
* train has a period 1 ps longer than the phase, so its hits step 1 ps a period.
vhit_top hit_top 0 {vdd}
vhit_settle hit_a hit_top pulse(0 {-vdd} {t_start + settle_offset - hit_lag} 40p 40p {period / 2 - 40p} {period} {settle_periods})
vhit_edge1 hit_b hit_a pulse(0 {-vdd} {first_group + edge1} 40p 40p {period / 2 - 40p} {period + 1p} {hits_per_edge})
vhit_edge2 hit_c hit_b pulse(0 {-vdd} {first_group + group_length + edge2} 40p 40p {period / 2 - 40p} {period + 1p} {hits_per_edge})
vhit_edge3 hit_d hit_c pulse(0 {-vdd} {first_group + 2 * group_length + edge3} 40p 40p {period / 2 - 40p} {period + 1p} {hits_per_edge})
vhit_edge4 hit_e hit_d pulse(0 {-vdd} {first_group + 3 * group_length + edge4} 40p 40p {period / 2 - 40p} {period + 1p} {hits_per_edge})
vhit_edge5 hit_n hit_e pulse(0 {-vdd} {first_group + 4 * group_length + edge5} 40p 40p {period / 2 - 40p} {period + 1p} {hits_per_edge})
xdrive_hit hit hit_n vbench 0 sg13g2_inv_4

* BIAS
ibias ibias 0 20u
rbias ibias 0 10meg
cbias ibias 0 1p

* CODES
.include $ROOT/benches/code_pins.inc

* CHANNEL
.include $ROOT/circuits/turnip_slice.sp
.include $ROOT/circuits/turnip_channel.sp
xchannel phase_early phase_late hit ibias
+ code1_0 code1_1 code1_2 code1_3 code1_4 code1_5 code1_6 code1_7
+ code2_0 code2_1 code2_2 code2_3 code2_4 code2_5 code2_6 code2_7
+ code3_0 code3_1 code3_2 code3_3 code3_4 code3_5 code3_6 code3_7
+ code4_0 code4_1 code4_2 code4_3 code4_4 code4_5 code4_6 code4_7
+ code5_0 code5_1 code5_2 code5_3 code5_4 code5_5 code5_6 code5_7
+ therm0 therm1 therm2 therm3 therm4 hit_clk vdd 0 turnip_channel

* THERM CAPTURE
* The routed logic's input cells and a falling-edge capture, as in the sweep
xroot_clk root_clk hit_clk vbench 0 sg13g2_buf_16
xcapture_clk capture_clk root_clk vbench 0 sg13g2_inv_2
xhold0 d0 therm0 vbench 0 sg13g2_buf_1
xhold1 d1 therm1 vbench 0 sg13g2_buf_1
xhold2 d2 therm2 vbench 0 sg13g2_buf_1
xhold3 d3 therm3 vbench 0 sg13g2_buf_1
xhold4 d4 therm4 vbench 0 sg13g2_buf_1
xcapture0 q0 q0_n capture_clk d0 vbench vbench 0 sg13g2_dfrbp_1
xcapture1 q1 q1_n capture_clk d1 vbench vbench 0 sg13g2_dfrbp_1
xcapture2 q2 q2_n capture_clk d2 vbench vbench 0 sg13g2_dfrbp_1
xcapture3 q3 q3_n capture_clk d3 vbench vbench 0 sg13g2_dfrbp_1
xcapture4 q4 q4_n capture_clk d4 vbench vbench 0 sg13g2_dfrbp_1

* KLU solves the same equations faster, as in the sweep
.option klu

.tran 10p {t_stop}

.control
* The pair gates are named as in the extracted slice, which signoff does not rename
* inside the channel.
save time phase_early phase_late hit therm0 therm1 therm2 therm3 therm4
+ xchannel.clk1 xchannel.clk2 xchannel.clk3 xchannel.clk4 xchannel.clk5
+ xchannel.xslice1.out xchannel.xslice2.out xchannel.xslice3.out xchannel.xslice4.out xchannel.xslice5.out
+ xchannel.xslice1.xflop_sense_p xchannel.xslice1.xflop_sense_n
+ xchannel.xslice2.xflop_sense_p xchannel.xslice2.xflop_sense_n
+ xchannel.xslice3.xflop_sense_p xchannel.xslice3.xflop_sense_n
+ xchannel.xslice4.xflop_sense_p xchannel.xslice4.xflop_sense_n
+ xchannel.xslice5.xflop_sense_p xchannel.xslice5.xflop_sense_n
run

* WAVEFORMS FOR THE POST
let phase = v(phase_early)
let late = v(phase_late)
let hit = v(hit)
let therm0 = v(therm0)
let therm1 = v(therm1)
let therm2 = v(therm2)
let therm3 = v(therm3)
let therm4 = v(therm4)
let clk1 = v(xchannel.clk1)
let clk2 = v(xchannel.clk2)
let clk3 = v(xchannel.clk3)
let clk4 = v(xchannel.clk4)
let clk5 = v(xchannel.clk5)
let out1 = v(xchannel.xslice1.out)
let out2 = v(xchannel.xslice2.out)
let out3 = v(xchannel.xslice3.out)
let out4 = v(xchannel.xslice4.out)
let out5 = v(xchannel.xslice5.out)
let sense1 = v(xchannel.xslice1.xflop_sense_p) - v(xchannel.xslice1.xflop_sense_n)
let sense2 = v(xchannel.xslice2.xflop_sense_p) - v(xchannel.xslice2.xflop_sense_n)
let sense3 = v(xchannel.xslice3.xflop_sense_p) - v(xchannel.xslice3.xflop_sense_n)
let sense4 = v(xchannel.xslice4.xflop_sense_p) - v(xchannel.xslice4.xflop_sense_n)
let sense5 = v(xchannel.xslice5.xflop_sense_p) - v(xchannel.xslice5.xflop_sense_n)
set wr_singlescale
set wr_vecnames
wrdata edges.txt phase late hit therm0 therm1 therm2 therm3 therm4 clk1 clk2 clk3 clk4 clk5 out1 out2 out3 out4 out5 sense1 sense2 sense3 sense4 sense5
rusage time
quit
.endc
.end
