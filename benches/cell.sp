TURNIP cell bench: one slice at 625 MHz over all 256 codes, every fourth code again 10 mV above the supply, and a few anchor codes in the periodic state

* TIMING
* Every run starts from its operating point. The sweep times the first rising edge and
* the falling edge half a period later, about 1.7 s a code at typical, of which the
* operating point takes 0.6 s. The mirror gate and the detector's load bias are kicked
* on every edge and creep from their operating point for many periods (see the settling
* bench), so the first edge sits up to 41 ps away from the settled one. The anchor codes
* therefore run 20 periods at the corner supply, and the post adds their creep,
* interpolated over the delay, to the sweep. At typical the rising edge of code 0 still
* moved 0.22 ps from period 13 to 14 and 0.11 ps from 15 to 16, and on the drawn slice at
* fast_hot 0.24 ps from 16 to 17. A 25 ps time step left it 0.3 to 0.7 ps off, so the
* step stays at 10 ps.
.include $ROOT/benches/codes.inc
.csparam code5_anchor = {code5}
.param period = 1.6n
.param t_first = 50p

* SUPPLY
vdd vdd 0 {vdd}

* PHASE
* The kit inverter drives the phase pin, so the source is the inverted phase.
vphase_n phase_n 0 pulse({vdd} 0 {t_first - 20p} 40p 40p {period / 2 - 40p} {period})
xdrive phase phase_n vdd 0 sg13g2_inv_4
xbuffer phase early vdd 0 phase_buffer
cw_early early 0 22f              ; wire estimate, 112 um along four slices as in the channel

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
let t_first = 50p
let anchor_periods = 20
let rise_start = 0
let fall_start = t_first + period / 2 - 100p
let long_stop = t_first + 1.5 * period
echo "code vdd rise_ps fall_ps" > cell.txt
echo "code vdd first_ps periodic_ps settle_ps" > anchors.txt

* FIRST EDGE
* Every code at the corner supply, then every fourth code and 255 one step above it
foreach pass 0 1
  let supply = vnom + 0.01 * $pass
  alter vdd dc = $&supply
  let half = supply / 2
  set last_fall = 0.3n
  let code = 0
  while code < 256
    let bit_index = 0
    while bit_index < 8
      let level = supply * (floor(code / 2^bit_index) - 2 * floor(code / 2^(bit_index + 1)))
      alter vcode$&bit_index dc = $&level
      let bit_index = bit_index + 1
    end
    * The falling edge comes last and moves little with the code, so the run stops
    * just past the last code's one. A miss is run again over a whole period.
    let stop = t_first + period / 2 + $last_fall + 80p
    tran 10p $&stop
    let rise = -1
    let fall = -1
    meas tran rise trig v(phase) val=$&half rise=1 td=$&rise_start targ v(xslice.out) val=$&half rise=1 td=$&rise_start > meas.log
    meas tran fall trig v(phase) val=$&half fall=1 td=$&fall_start targ v(xslice.out) val=$&half fall=1 td=$&fall_start >> meas.log
    if rise < 0 | fall < 0
      destroy all
      tran 10p $&long_stop
      let rise = -1
      let fall = -1
      meas tran rise trig v(phase) val=$&half rise=1 td=$&rise_start targ v(xslice.out) val=$&half rise=1 td=$&rise_start >> meas.log
      meas tran fall trig v(phase) val=$&half fall=1 td=$&fall_start targ v(xslice.out) val=$&half fall=1 td=$&fall_start >> meas.log
    end
    if rise > 0 & fall > 0
      let rise_ps = rise * 1e12
      let fall_ps = fall * 1e12
      echo "$&code $&supply $&rise_ps $&fall_ps" >> cell.txt
      set last_fall = "$&fall"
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

* ANCHORS
* Spread in delay, with code5 added when it is not among them. Each runs from its
* operating point, and the rising edges of the last two periods show how far it still moves.
let anchor_codes = vector(9)
let anchor_codes[0] = 0
let anchor_codes[1] = 16
let anchor_codes[2] = 32
let anchor_codes[3] = 48
let anchor_codes[4] = 80
let anchor_codes[5] = 128
let anchor_codes[6] = 192
let anchor_codes[7] = 255
let anchor_codes[8] = code5_anchor
let anchor_count = 9
let index = 0
while index < 8
  if anchor_codes[index] = code5_anchor
    let anchor_count = 8
  end
  let index = index + 1
end

alter vdd dc = $&vnom
let half = vnom / 2
let last_start = t_first + (anchor_periods - 1) * period - 100p
let previous_start = last_start - period
let stop = t_first + (anchor_periods - 1) * period + 1n
let index = 0
while index < anchor_count
  let code = anchor_codes[index]
  let bit_index = 0
  while bit_index < 8
    let level = vnom * (floor(code / 2^bit_index) - 2 * floor(code / 2^(bit_index + 1)))
    alter vcode$&bit_index dc = $&level
    let bit_index = bit_index + 1
  end
  tran 10p $&stop

  let first = -1
  let previous = -1
  let last = -1
  meas tran first trig v(phase) val=$&half rise=1 td=$&rise_start targ v(xslice.out) val=$&half rise=1 td=$&rise_start > meas.log
  meas tran previous trig v(phase) val=$&half rise=1 td=$&previous_start targ v(xslice.out) val=$&half rise=1 td=$&previous_start >> meas.log
  meas tran last trig v(phase) val=$&half rise=1 td=$&last_start targ v(xslice.out) val=$&half rise=1 td=$&last_start >> meas.log
  if first > 0 & previous > 0 & last > 0
    let first_ps = first * 1e12
    let periodic_ps = last * 1e12
    let settle_ps = abs(last - previous) * 1e12
    echo "$&code $&vnom $&first_ps $&periodic_ps $&settle_ps" >> anchors.txt
  else
    echo "$&code $&vnom failed failed failed" >> anchors.txt
  end
  destroy all
  let index = index + 1
end

rusage time
quit
.endc
.end
