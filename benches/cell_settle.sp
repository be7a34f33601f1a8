TURNIP cell settling: one slice held at a code for twelve phase periods from its operating point

* Every period's rising-edge delay is printed, for the hand-set codes and both ends of
* the range, so the creep from the operating point to the running state can be read.

.include $ROOT/benches/codes.inc
.csparam hand1 = {code1}
.csparam hand2 = {code2}
.csparam hand3 = {code3}
.csparam hand4 = {code4}

* SUPPLY
vdd vdd 0 {vdd}

* PHASE
vphase_n phase_n 0 pulse({vdd} 0 180p 40p 40p 760p 1.6n)
xdrive phase phase_n vdd 0 sg13g2_inv_4
xbuffer phase early vdd 0 phase_buffer
cw_early early 0 22f              ; wire estimate, 112 um as in the channel
xload2 early vdd 0 cell_load
xload3 early vdd 0 cell_load
xload4 early vdd 0 cell_load

* BIAS
ibias ibias 0 20u
rbias ibias 0 10meg
cbias ibias 0 1p
xbias ibias vbp vbc vdd 0 bias_mirror

* CODE PINS
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 0
vcode6 code6 0 0
vcode7 code7 0 0
rcode0 code0 b0 1k
rcode1 code1 b1 1k
rcode2 code2 b2 1k
rcode3 code3 b3 1k
rcode4 code4 b4 1k
rcode5 code5 b5 1k
rcode6 code6 b6 1k
rcode7 code7 b7 1k

* SLICE
vclk clk_tie 0 0
rclk clk_tie clk 1k
.include $ROOT/circuits/turnip_slice.sp
xslice early clk vbp vbc b0 b1 b2 b3 b4 b5 b6 b7 therm therm_n vdd 0 turnip_slice
vreset reset_tie 0 {vdd}
rreset reset_tie reset_n 1k
xcapture capture capture_n clk therm reset_n vdd 0 sg13g2_dfrbp_1

.control
save phase xslice.out
let supply = @vdd[dc]
let half = supply / 2
let codes = vector(6)
let codes[0] = 0
let codes[1] = hand4
let codes[2] = hand3
let codes[3] = hand2
let codes[4] = hand1
let codes[5] = 255
echo "code period rise_ps" > settle.txt
let index = 0
while index < 6
  let code = codes[index]
  let bit_index = 0
  while bit_index < 8
    let level = supply * (floor(code / 2^bit_index) - 2 * floor(code / 2^(bit_index + 1)))
    alter vcode$&bit_index dc = $&level
    let bit_index = bit_index + 1
  end
  tran 10p 19.4n
  let edge = 1
  while edge <= 12
    let rise = -1
    meas tran rise trig v(phase) val=$&half rise=$&edge targ v(xslice.out) val=$&half rise=$&edge > meas.log
    if rise > 0
      let rise_ps = rise * 1e12
      echo "$&code $&edge $&rise_ps" >> settle.txt
    else
      echo "cell_settle: edge $&edge at code $&code not found"
      quit 1
    end
    let edge = edge + 1
  end
  destroy all
  let index = index + 1
end
rusage time
quit
.endc
.end
