turnip_slice over mismatch: delay from the phase pin to out at a few codes

* SUPPLY
vdd vdd 0 {vdd}

* PHASE
vphase_n phase_n 0 pwl(0 {vdd} 20p {vdd} 60p 0 820p 0 860p {vdd})
xdrive phase phase_n vdd 0 sg13g2_inv_4
xbuffer phase early vdd 0 phase_buffer
cw_early early 0 22f              ; wire estimate, 112 um along four slices as in the channel
xload2 early 0 load2_out load2_outb vdd 0 delay_cell
xload3 early 0 load3_out load3_outb vdd 0 delay_cell
xload4 early 0 load4_out load4_outb vdd 0 delay_cell

* BIAS
ibias ibias 0 20u
rbias ibias 0 10meg
cbias ibias 0 1p
xbias ibias vbp vbc vdd 0 bias_mirror

* CODE PINS
.param code = 255
.func bit(code, k) {vdd * (floor(code / 2**k) - 2 * floor(code / 2**(k + 1)))}
vcode0 code0 0 {bit(code, 0)}
vcode1 code1 0 {bit(code, 1)}
vcode2 code2 0 {bit(code, 2)}
vcode3 code3 0 {bit(code, 3)}
vcode4 code4 0 {bit(code, 4)}
vcode5 code5 0 {bit(code, 5)}
vcode6 code6 0 {bit(code, 6)}
vcode7 code7 0 {bit(code, 7)}
rcode0 code0 b0 1k
rcode1 code1 b1 1k
rcode2 code2 b2 1k
rcode3 code3 b3 1k
rcode4 code4 b4 1k
rcode5 code5 b5 1k
rcode6 code6 b6 1k
rcode7 code7 b7 1k

* SLICE
* The sense flop stays in precharge with its clock low.
vclk clk_tie 0 0
rclk clk_tie clk 1k
.include $ROOT/circuits/turnip_slice.sp
xslice early clk vbp vbc b0 b1 b2 b3 b4 b5 b6 b7 therm therm_n vdd 0 turnip_slice

.control
* The direct Newton attempt never converges on this netlist, so it is skipped.
option noopiter
save phase xslice.out
let half = @vdd[dc]/2
foreach code 48 96 160 255
  alterparam code = $code
  reset
  tran 5p 1.2n
  meas tran delay trig v(phase) val=$&half rise=1 targ v(xslice.out) val=$&half rise=1
  let delay_ps = delay*1e12
  echo "delay_ps_c$code = $&delay_ps"
end
rusage time
quit
.endc

.end
