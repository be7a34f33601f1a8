TURNIP bias start-up: ibias switched on at t = 0 with the channel idle

.include $ROOT/benches/codes.inc

* SUPPLIES
vdd vdd 0 {vdd}

* PHASES AND HIT
* Held low, so only the bias moves. The hand-set codes load the mirror as in use.
vphase_early phase_early 0 0
vphase_late phase_late 0 0
vhit hit 0 0

* BIAS
* The reference turns on at t = 0 with a 40 ps edge, as a current switched into the pin.
ibias ibias 0 pwl(0 0 40p 20u)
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

.tran 1n 40u

.control
save time xchannel.vbp xchannel.vbc
run

* SETTLING
* Time after which each bias stays within 1 mV of its final value
let vbp = v(xchannel.vbp)
let vbc = v(xchannel.vbc)
let final_index = length(time) - 1
let vbp_final = vbp[final_index]
let vbc_final = vbc[final_index]
let vbp_error = abs(vbp - vbp_final)
let vbc_error = abs(vbc - vbc_final)
meas tran vbp_settle when vbp_error = 1m fall = last
meas tran vbc_settle when vbc_error = 1m fall = last
let vbp_settle_us = vbp_settle * 1e6
let vbc_settle_us = vbc_settle * 1e6
echo "vbp_settle_us = $&vbp_settle_us"
echo "vbc_settle_us = $&vbc_settle_us"
echo "vbp_final_v = $&vbp_final"
echo "vbc_final_v = $&vbc_final"
rusage time
quit
.endc
.end
