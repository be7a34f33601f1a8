sense_flop in a slice: timing offset, decision window and regeneration with the cell's own edges

* The hit pin rises at thit and stays high for 640 ps, the shortest high time of a
* hit at 625 MHz. The phase pin rises at 40 ps and falls half a period later.
.param thit = 3n
.param hit_high = 640p

* RUN CHOICES
* Codes of -1 are found by the search below. With window_runs = 0 the bench stops
* after the offset, which is all a mismatch sample needs.
.param code_bottom = -1
.param code_top = -1
.param window_runs = 1
vchoice_bottom choice_bottom 0 {code_bottom}
vchoice_top choice_top 0 {code_top}
vchoice_window choice_window 0 {window_runs}
rchoice_bottom choice_bottom 0 1k
rchoice_top choice_top 0 1k
rchoice_window choice_window 0 1k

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

* HIT AND TREE
* The other four leaves carry flip-flops with tied inputs, so the leaf edge is the
* channel's.
vhit_n hit_n 0 pwl(0 {vdd} {thit - 20p} {vdd} {thit + 20p} 0 {thit + hit_high - 20p} 0
+ {thit + hit_high + 20p} {vdd})
xdrive_hit hit hit_n vdd 0 sg13g2_inv_4
xtree hit clk1 clk2 clk3 clk4 clk5 clk_cal vdd 0 hit_tree
rhigh in_high vdd 1k
rlow in_low 0 1k
xflop1 in_high in_low clk1 q1 qn1 vdd 0 sense_flop
xflop2 in_high in_low clk2 q2 qn2 vdd 0 sense_flop
xflop3 in_low in_high clk3 q3 qn3 vdd 0 sense_flop
xflop5 in_low in_high clk5 q5 qn5 vdd 0 sense_flop

* SLICE UNDER TEST
.include $ROOT/circuits/turnip_slice.sp
xslice early clk4 vbp vbc b0 b1 b2 b3 b4 b5 b6 b7 therm therm_n vdd 0 turnip_slice

* THERM CAPTURE
* therm is registered on the falling edge of the calibration clock, as in the logic.
rreset reset_b vdd 1k
xcapture_clk capture_clk clk_cal vdd 0 sg13g2_inv_2
xcapture captured captured_n capture_clk therm reset_b vdd 0 sg13g2_dfrbp_1

* The output latch starts low, as after a hit that found the sub-phase low. A nodeset
* does not hold it there, since both states solve the operating point.
.ic v(therm)=0 v(therm_n)={vdd}

.control
* The direct Newton attempt never converges on this netlist, so it is skipped.
option noopiter
set errors = 0
save v(vdd) v(phase) v(hit) v(clk4) v(xslice.out) v(xslice.outb) v(therm) v(xslice.xflop.out_p) v(xslice.xflop.out_n)
let supply = @vdd[dc]
let half = supply/2
let rail_low = 0.1*supply
let rail_high = 0.9*supply

* Vectors made before the first analysis live in the constant plot and so outlive
* every run. Values carried from one run to the next are all made here.
let t_early = 0
let t_late = 0
let flip = 0
let kick = 0
let unresolved_early = 0
let unresolved_late = 0
let flipped = 0
let sum_x = 0
let sum_y = 0
let sum_xx = 0
let sum_xy = 0
let fit_points = 0
let rail_worst = 0
let index = 0
let delay_ps = 0
let slew_v_per_ns = 0
let offset_ps = 0
let resolution_ps = 0
let kick_ps = 0
let tau_ps = 0
let bound_early = 0
let bound_late = 0
let hit_try = 0
let t_try = 0
let t_stop = 0
let hit_to_clk = 0
let distance = 0

* A mismatch sample needs the offset only, to about 0.2 ps, in a narrower bracket.
let tran_step = 2e-12
let resolution_needed = 0.01
let bracket_low = -50e-12
let bracket_high = 200e-12
set offset_steps = 15
if @vchoice_window[dc] = 0
  let tran_step = 5e-12
  let resolution_needed = 0.25
  let bracket_low = 20e-12
  let bracket_high = 140e-12
  set offset_steps = 9
end

* DISTANCES FROM THE DECISION POINT
let distances = vector(16)
let distances[0] = -10e-12
let distances[1] = -3e-12
let distances[2] = -1e-12
let distances[3] = -0.5e-12
let distances[4] = -0.2e-12
let distances[5] = -0.1e-12
let distances[6] = -0.03e-12
let distances[7] = -0.01e-12
let distances[8] = 0.01e-12
let distances[9] = 0.03e-12
let distances[10] = 0.1e-12
let distances[11] = 0.2e-12
let distances[12] = 0.5e-12
let distances[13] = 1e-12
let distances[14] = 3e-12
let distances[15] = 10e-12
let failed = vector(16)*0

* CODE SEARCH
* Delay from the phase pin to out for code 255, then a bisection for the lowest code
* within 50 ps of that minimum and the lowest within 260 ps, the two ends of the
* calibrated window.
alterparam thit = 3n
let above = vector(2)
let above[0] = 50e-12
let above[1] = 260e-12
let codes = vector(2)
let code = 255
let search = -1
let target_index = 0
let codes[0] = @vchoice_bottom[dc]
let codes[1] = @vchoice_top[dc]
if (codes[0] >= 0) & (codes[1] >= 0)
  let target_index = 2
end
let low_code = 0
let high_code = 255
let delay_min = 0
while target_index < 2
  alterparam code = $&code
  reset
  tran 10p 1.3n
  * A code too low for out to rise before the phase falls counts as too slow.
  meas tran t_phase when v(phase)=$&half rise=1
  meas tran out_max max v(xslice.out)
  let delay = 1
  if out_max > half
    meas tran t_out when v(xslice.out)=$&half rise=1
    let delay = t_out - t_phase
  end
  if search < 0
    let delay_min = delay
    let search = 0
    let code = 127
  else
    if delay - delay_min > above[target_index]
      let low_code = code
    else
      let high_code = code
    end
    let search = search + 1
    if search = 8
      let codes[target_index] = high_code
      let target_index = target_index + 1
      let search = 0
      let low_code = 0
      let high_code = 255
    end
    let code = floor((low_code + high_code)/2)
  end
end

* PER CODE
* A reference run with the hit parked gives the undisturbed crossing of out and outb.
* A bisection on the hit time then finds the decision point to under 0.01 ps, and runs
* on either side of it, from 10 ps down to 0.01 ps away, give the window and the
* regeneration time constant. Every run is judged 600 ps after the clock edge, and
* again after precharge, which must leave therm where the evaluation left it.
foreach position 0 1
  let code = codes[$position]
  set label = bottom
  if $position = 1
    set label = top
  end
  alterparam code = $&code

  * Reference
  alterparam thit = 3n
  reset
  tran 2p 1.3n
  meas tran t_phase when v(phase)=$&half rise=1
  meas tran t_out_ref when v(xslice.out)=$&half rise=1
  meas tran t_outb_ref when v(xslice.outb)=$&half fall=1
  meas tran t_cross when v(xslice.out)=v(xslice.outb) cross=1 td=100p
  let dout = deriv(v(xslice.out))
  meas tran slew find dout when v(xslice.out)=$&half rise=1
  set t_cross = $&t_cross
  set t_out_ref = $&t_out_ref
  set t_outb_ref = $&t_outb_ref
  let delay_ps = (t_out_ref - t_phase)*1e12
  let slew_v_per_ns = slew*1e-9

  * Hit-pin to clock delay, from a hit well before the edge
  let hit_try = t_cross - 400e-12
  alterparam thit = $&hit_try
  reset
  tran 2p 1.3n
  meas tran t_clk when v(clk4)=$&half rise=1
  let hit_to_clk = t_clk - hit_try

  * Bisection on the clock time. The flip-flop decides about 60 to 80 ps after the
  * crossing at its pins, the delay of its input inverters.
  let t_early = $t_cross + bracket_low
  let t_late = $t_cross + bracket_high
  let kick = 0
  repeat $offset_steps
    let t_try = (t_early + t_late)/2
    let hit_try = t_try - hit_to_clk
    let t_stop = t_try + 650e-12
    alterparam thit = $&hit_try
    reset
    tran $&tran_step $&t_stop
    meas tran t_clk when v(clk4)=$&half rise=1
    let sample_at = t_clk + 600e-12
    meas tran q_late find v(therm) at=$&sample_at
    if q_late > half
      let t_late = t_try
    else
      let t_early = t_try
    end
    * Kickback moves the later of the two edges, outb, most.
    meas tran t_out when v(xslice.out)=$&half rise=1
    meas tran t_outb when v(xslice.outb)=$&half fall=1
    let kick_now = max(abs(t_out - $t_out_ref), abs(t_outb - $t_outb_ref))
    if kick_now > kick
      let kick = kick_now
    end
  end
  let flip = (t_early + t_late)/2
  let offset_ps = (flip - $t_cross)*1e12
  let resolution_ps = (t_late - t_early)*1e12
  let kick_ps = kick*1e12
  if resolution_ps > resolution_needed
    echo "error: decision point not found to $&resolution_needed ps at code $&code"
    set errors = 1
  end

  if (flip - $t_cross < bracket_low + 1e-12) | (flip - $t_cross > bracket_high - 1e-12)
    echo "error: decision point at the edge of the search bracket at code $&code"
    set errors = 1
  end

  * Distances from the decision point
  let unresolved_early = 0
  let unresolved_late = 0
  let flipped = 0
  let sum_x = 0
  let sum_y = 0
  let sum_xx = 0
  let sum_xy = 0
  let fit_points = 0
  let rail_worst = 0
  let index = 0
  if @vchoice_window[dc] = 0
    let index = 16
  end
  while index < 16
    let distance = distances[index]
    let hit_try = flip + distance - hit_to_clk
    let t_stop = hit_try + 1.4e-9
    alterparam thit = $&hit_try
    reset
    tran $&tran_step $&t_stop
    meas tran t_clk when v(clk4)=$&half rise=1
    meas tran t_hit_fall when v(hit)=$&half fall=1
    let sample_at = t_clk + 600e-12
    let held_at = t_hit_fall + 450e-12
    meas tran q_sample find v(therm) at=$&sample_at
    meas tran q_held find v(therm) at=$&held_at
    let spread = abs(v(xslice.xflop.out_p) - v(xslice.xflop.out_n))
    let resolved_at = 0
    meas tran resolved_at when spread=$&half rise=1 td=$&t_clk
    let resolve_time = resolved_at - t_clk

    let settled = (q_sample lt rail_low) | (q_sample gt rail_high)
    let held = ((q_sample gt half) & (q_held gt half)) | ((q_sample lt half) & (q_held lt half))
    let failed[index] = (settled eq 0) | (held eq 0)
    if (settled = 0) | (held = 0)
      if distance < 0
        if abs(distance) > unresolved_early
          let unresolved_early = abs(distance)
        end
      else
        if distance > unresolved_late
          let unresolved_late = distance
        end
      end
    end
    if held = 0
      let flipped = flipped + 1
    end
    if resolve_time > 0
      let x = -ln(abs(distance))
      let sum_x = sum_x + x
      let sum_y = sum_y + resolve_time
      let sum_xx = sum_xx + x*x
      let sum_xy = sum_xy + x*resolve_time
      let fit_points = fit_points + 1
    end
    * therm starts low, so only the rising decision has a time to full rail.
    if distance > 9e-12
      let t_rail = t_clk + 1
      meas tran t_rail when v(therm)=$&rail_high rise=1 td=$&t_clk
      let rail_worst = (t_rail - t_clk)*1e12
    end
    let index = index + 1
  end

  * Resolution time against -ln(distance) has the time constant as its slope.
  if @vchoice_window[dc] = 1
    if fit_points < 3
      echo "error: fewer than three resolved runs for the time constant at code $&code"
      set errors = 1
    else
      let tau = (fit_points*sum_xy - sum_x*sum_y)/(fit_points*sum_xx - sum_x*sum_x)
      let tau_ps = tau*1e12
    end
  end

  * The window's edge on each side lies between its farthest failing run and the next
  * run out, so the sum of those next distances bounds it from above. A side with no
  * failing run is bounded by its nearest distance, 0.01 ps.
  let bound_early = 0.01e-12
  let bound_late = 0.01e-12
  let index = 0
  while index < 16
    let distance = distances[index]
    if (distance < 0) & (abs(distance) > unresolved_early) & (failed[index] = 0)
      if (bound_early = 0.01e-12) | (abs(distance) < bound_early)
        let bound_early = abs(distance)
      end
    end
    if (distance > 0) & (distance > unresolved_late) & (failed[index] = 0)
      if (bound_late = 0.01e-12) | (distance < bound_late)
        let bound_late = distance
      end
    end
    let index = index + 1
  end
  if (failed[0] = 1) | (failed[15] = 1)
    echo "error: the window reaches 10 ps at code $&code"
    set errors = 1
  end
  let window_ps = (bound_early + bound_late)*1e12

  if $errors = 0
    echo "code_$label = $&code"
    echo "delay_ps_$label = $&delay_ps"
    echo "slew_v_per_ns_$label = $&slew_v_per_ns"
    echo "offset_ps_$label = $&offset_ps"
    echo "offset_resolution_ps_$label = $&resolution_ps"
    echo "kickback_ps_$label = $&kick_ps"
    if @vchoice_window[dc] = 1
      echo "window_ps_$label = $&window_ps"
      echo "tau_ps_$label = $&tau_ps"
      echo "flipped_by_precharge_$label = $&flipped"
      echo "clk_to_rail_ps_$label = $&rail_worst"
    end
  end
end

if $errors = 1
  echo "flop slice bench failed"
end
rusage time
quit
.endc

.end
