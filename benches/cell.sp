TURNIP cell bench: one slice at 625 MHz over all 256 codes, the calibrated window again 10 mV above the supply, and anchor codes in the periodic state

* TIMING
* Every code starts from its own operating point and its first rising edge at out is
* timed. The mirror gate and the detector's load bias are kicked on every edge and creep
* from their operating point for many periods (see the settling bench), so the first edge
* sits up to 50 ps before the running one. Anchor codes therefore run at the corner
* supply until their edge repeats, and the post adds their creep, interpolated over the
* first-edge delay, to every code. Anchors are also timed where the flip-flop decides,
* the crossing of its pair gates (sense_p against sense_n), which comes about 200 ps after
* out and later for the slower out edge of a low code.
* A 25 ps time step left edges 0.3 to 0.7 ps off, so the step stays at 10 ps, also in the
* short runs, whose default step would be finer and move an edge by 0.2 ps.
.include $ROOT/benches/codes.inc
.csparam code1_anchor = {code1}
.csparam code2_anchor = {code2}
.csparam code3_anchor = {code3}
.csparam code4_anchor = {code4}
.csparam code5_anchor = {code5}
* The edge bench's comparison runs this bench with hand_anchors=1, which adds the other
* hand-set codes to the anchors, so their delays are timed rather than interpolated.
.param hand_anchors = 0
.csparam hand_anchor_flag = {hand_anchors}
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
save phase xslice.out xslice.xflop.sense_p xslice.xflop.sense_n
let vnom = @vdd[dc]
let period = 1.6n
let t_first = 50p
let window = 260p
let window_margin = 10p
let stop_margin = 45p
let long_stop = t_first + period / 2 + 300p
let delays = vector(256)
echo "code vdd rise_ps" > cell.txt

* FIRST EDGE
* Every code at the corner supply, from code 0 up. The delay falls as the code rises, so
* each run stops just past the edge of the code before, and a miss runs again to
* long_stop. Then every fourth code and 255 one step above the supply where their first
* edge lies in the calibrated window. That holds every code of the running window unless
* a code creeps more than window_margin below the fastest one, which the post would
* report as a missing code.
let last_rise = 0
let minimum = 0
let wanted = 0
foreach pass 0 1
  let supply = vnom + 0.01 * $pass
  alter vdd dc = $&supply
  let half = supply / 2
  let code = 0
  while code < 256
    let wanted = 1
    if $pass = 1
      let wanted = 0
      if code - 4 * floor(code / 4) = 0 | code = 255
        if delays[code] <= minimum + window + window_margin
          let wanted = 1
        end
      end
    end
    if wanted
      let bit_index = 0
      while bit_index < 8
        let level = supply * (floor(code / 2^bit_index) - 2 * floor(code / 2^(bit_index + 1)))
        alter vcode$&bit_index dc = $&level
        let bit_index = bit_index + 1
      end
      if $pass = 0
        let stop = long_stop
        if last_rise > 0
          let stop = t_first + last_rise + stop_margin
        end
      else
        let stop = t_first + delays[code] + stop_margin
      end
      tran 10p $&stop 0 10p
      let rise = -1
      if vecmax(v(xslice.out)) > half
        meas tran rise trig v(phase) val=$&half rise=1 targ v(xslice.out) val=$&half rise=1 > meas.log
      end
      if rise < 0
        destroy all
        tran 10p $&long_stop 0 10p
        let rise = -1
        if vecmax(v(xslice.out)) > half
          meas tran rise trig v(phase) val=$&half rise=1 targ v(xslice.out) val=$&half rise=1 >> meas.log
        end
      end
      if rise > 0
        let rise_ps = rise * 1e12
        echo "$&code $&supply $&rise_ps" >> cell.txt
        if $pass = 0
          let delays[code] = rise
          let last_rise = rise
        end
      else
        echo "$&code $&supply failed" >> cell.txt
        let last_rise = 0
        if $pass = 0
          let delays[code] = long_stop
        end
      end
      destroy all
    end
    let code = code + 1
  end
  let minimum = vecmin(delays)
end

* ANCHORS
* Spread in delay, with code5 among them. Each runs from its operating point until its
* last two periods agree within settle_target at out and at the pair gates, checked
* from min_periods on, and its falling edge is timed in the last period.
let anchor_codes = vector(9)
let anchor_codes[0] = 0
let anchor_codes[1] = 48
let anchor_codes[2] = 192
let anchor_codes[3] = 255
let anchor_codes[4] = code5_anchor
let anchor_codes[5] = code1_anchor
let anchor_codes[6] = code2_anchor
let anchor_codes[7] = code3_anchor
let anchor_codes[8] = code4_anchor
let anchor_count = 5
if hand_anchor_flag > 0.5
  let anchor_count = 9
end
let settle_target = 0.1p
let min_periods = 6
let max_periods = 24

alter vdd dc = $&vnom
let half = vnom / 2
echo "code vdd periods first_ps periodic_ps settle_ps first_decision_ps decision_ps decision_settle_ps fall_ps" > anchors.txt
let index = 0
while index < anchor_count
  * csparam can give a hair under the integer, so the code is rounded
  let code = floor(anchor_codes[index] + 0.5)

  * Each code once
  let repeated = 0
  let other = 0
  while other < index
    if floor(anchor_codes[other] + 0.5) = code
      let repeated = 1
    end
    let other = other + 1
  end

  if repeated = 0
    let bit_index = 0
    while bit_index < 8
      let level = vnom * (floor(code / 2^bit_index) - 2 * floor(code / 2^(bit_index + 1)))
      alter vcode$&bit_index dc = $&level
      let bit_index = bit_index + 1
    end

    * Periods end 1.3 ns after their phase edge, past every falling edge
    let periods = min_periods
    let check = t_first + (periods - 1) * period + 1.3n
    let stop = t_first + (max_periods - 1) * period + 1.3n
    stop when time > $&check
    tran 10p $&stop 0 10p
    let settled = 0
    while settled = 0
      let sense = v(xslice.xflop.sense_p) - v(xslice.xflop.sense_n)
      let last_start = t_first + (periods - 1) * period - 100p
      let previous_start = last_start - period
      let fall_start = last_start + period / 2
      let first = -1
      let previous = -1
      let last = -1
      let first_decision = -1
      let previous_decision = -1
      let last_decision = -1
      let fall = -1

      * Each crossing is measured only where its window holds one, because a failed
      * measure voids the run. The pair gates never cross at the lowest codes, whose
      * out is reset by the falling phase first.
      let inside = time lt (t_first + period - 100p)
      if vecmax(v(xslice.out) * inside) > half
        meas tran first trig v(phase) val=$&half rise=1 targ v(xslice.out) val=$&half rise=1 > meas.log
      end
      if vecmax(sense * inside - 2 * (1 - inside)) > 0
        meas tran first_decision trig v(phase) val=$&half rise=1 targ sense val=0 rise=1 >> meas.log
      end
      let inside = (time gt previous_start) * (time lt last_start)
      if vecmax(v(xslice.out) * inside) > half
        meas tran previous trig v(phase) val=$&half rise=1 td=$&previous_start targ v(xslice.out) val=$&half rise=1 td=$&previous_start >> meas.log
      end
      if vecmax(sense * inside - 2 * (1 - inside)) > 0
        meas tran previous_decision trig v(phase) val=$&half rise=1 td=$&previous_start targ sense val=0 rise=1 td=$&previous_start >> meas.log
      end
      let inside = time gt last_start
      if vecmax(v(xslice.out) * inside) > half
        meas tran last trig v(phase) val=$&half rise=1 td=$&last_start targ v(xslice.out) val=$&half rise=1 td=$&last_start >> meas.log
        meas tran fall trig v(phase) val=$&half fall=1 td=$&fall_start targ v(xslice.out) val=$&half fall=1 td=$&fall_start >> meas.log
      end
      if vecmax(sense * inside - 2 * (1 - inside)) > 0
        meas tran last_decision trig v(phase) val=$&half rise=1 td=$&last_start targ sense val=0 rise=1 td=$&last_start >> meas.log
      end
      let change = abs(last - previous)
      let decision_change = abs(last_decision - previous_decision)
      if first < 0 | previous < 0 | last < 0
        let settled = 1
      else
        if change <= settle_target & decision_change <= settle_target
          let settled = 1
        end
        if previous_decision < 0 | last_decision < 0
          if change <= settle_target
            let settled = 1
          end
        end
      end
      if periods >= max_periods
        let settled = 1
      end
      if settled = 0
        let periods = periods + 1
        let check = check + period
        delete all
        stop when time > $&check
        resume
      end
    end
    delete all

    if first > 0 & previous > 0 & last > 0 & fall > 0
      let first_ps = first * 1e12
      let periodic_ps = last * 1e12
      let settle_ps = change * 1e12
      let fall_ps = fall * 1e12
      if first_decision > 0 & previous_decision > 0 & last_decision > 0
        let first_decision_ps = first_decision * 1e12
        let decision_ps = last_decision * 1e12
        let decision_settle_ps = decision_change * 1e12
      else
        let first_decision_ps = -1
        let decision_ps = -1
        let decision_settle_ps = -1
      end
      echo "$&code $&vnom $&periods $&first_ps $&periodic_ps $&settle_ps $&first_decision_ps $&decision_ps $&decision_settle_ps $&fall_ps" >> anchors.txt
    else
      echo "$&code $&vnom $&periods failed failed failed failed failed failed failed" >> anchors.txt
    end
    destroy all
  end
  let index = index + 1
end

rusage time
quit
.endc
.end
