TURNIP cell bench: one slice at 625 MHz over all 256 codes, and every fourth code again 10 mV above the supply

* TIMING
* Each code starts from its operating point and runs three phase periods. The mirror
* gate and the detector's load bias are kicked on every edge and creep from their
* operating point for several periods (see the settling bench), so the third rising
* edge is timed, and the falling edge one period before it. At typical the third edge
* still sits about 2 ps before the settled one at code 145 and 7 ps at code 52.
.param period = 1.6n
.param t_first = 0.2n

* SUPPLY
vdd vdd 0 {vdd}

* PHASE
* The kit inverter drives the phase pin, so the source is the inverted phase.
vphase_n phase_n 0 pulse({vdd} 0 {t_first - 20p} 40p 40p {period / 2 - 40p} {period})
xdrive phase phase_n vdd 0 sg13g2_inv_4
xbuffer phase early vdd 0 phase_buffer
cw_early early 0 16f              ; wire estimate, 80 um along four slices as in the channel

* Three more cell inputs on the buffer output, as on the early net of the channel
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
* The sense flop stays in precharge with its clock low, so out and outb see its input
* gates as they do between hits.
vclk clk_tie 0 0
rclk clk_tie clk 1k
.include $ROOT/circuits/turnip_slice.sp
xslice early clk vbp vbc b0 b1 b2 b3 b4 b5 b6 b7 therm therm_n vdd 0 turnip_slice

* THERM LOAD
rreset vdd reset_n 1k
xcapture capture capture_n clk therm reset_n vdd 0 sg13g2_dfrbp_1

.control
option noopiter
save phase xslice.out
let vnom = @vdd[dc]
let period = 1.6n
let t_first = 0.2n
let rise_start = t_first + 2 * period - 100p
let fall_start = t_first + period - 100p
echo "code vdd rise_ps fall_ps" > cell.txt

* Every code at the corner supply, then every fourth code and 255 one step above it
foreach pass 0 1
  let supply = vnom + 0.01 * $pass
  alter vdd dc = $&supply
  let half = supply / 2
  set last_rise = 0.8n
  let code = 0
  while code < 256
    let bit_index = 0
    while bit_index < 8
      let level = supply * (floor(code / 2^bit_index) - 2 * floor(code / 2^(bit_index + 1)))
      alter vcode$&bit_index dc = $&level
      let bit_index = bit_index + 1
    end
    * Delay falls as the code rises, so the run can stop just past the last code's edge
    let stop = t_first + 2 * period + $last_rise + 80p
    tran 10p $&stop

    let rise = -1
    let fall = -1
    meas tran rise trig v(phase) val=$&half rise=1 td=$&rise_start targ v(xslice.out) val=$&half rise=1 td=$&rise_start > meas.log
    meas tran fall trig v(phase) val=$&half fall=1 td=$&fall_start targ v(xslice.out) val=$&half fall=1 td=$&fall_start >> meas.log
    if rise > 0 & fall > 0
      let rise_ps = rise * 1e12
      let fall_ps = fall * 1e12
      echo "$&code $&supply $&rise_ps $&fall_ps" >> cell.txt
      set last_rise = "$&rise"
    else
      echo "$&code $&supply failed failed" >> cell.txt
    end
    destroy all

    if $pass = 0
      let code = code + 1
    else
      if code = 252
        let code = 255
      else
        let code = code + 4
      end
    end
  end
end

rusage time
quit
.endc
.end
