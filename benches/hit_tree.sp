hit_tree block bench: leaf edges and skew into five sense_flop clocks

vdd vdd 0 {vdd}

* HIT
* The kit inverter inverts, so the source is the inverted hit, high for 40 % of the period.
vhit_n hit_n 0 pulse({vdd} 0 400p 40p 40p 600p 1.6n)
xdrive hit hit_n vdd 0 sg13g2_inv_4

xdut hit clk1 clk2 clk3 clk4 clk5 clk_cal vdd 0 hit_tree

* FLIP-FLOP LOADS
* Inputs are tied through 1 kOhm, three flip-flops deciding high and two low.
rhigh in_high vdd 1k
rlow in_low 0 1k
xflop1 in_high in_low clk1 q1 qn1 vdd 0 sense_flop
xflop2 in_high in_low clk2 q2 qn2 vdd 0 sense_flop
xflop3 in_high in_low clk3 q3 qn3 vdd 0 sense_flop
xflop4 in_low in_high clk4 q4 qn4 vdd 0 sense_flop
xflop5 in_low in_high clk5 q5 qn5 vdd 0 sense_flop

* CALIBRATION CLOCK AND THERM CAPTURE
rreset reset_b vdd 1k
xcal_buf cal_clk clk_cal vdd 0 sg13g2_buf_2
xcap1 c1 cn1 cal_clk q1 reset_b vdd 0 sg13g2_dfrbp_1
xcap2 c2 cn2 cal_clk q2 reset_b vdd 0 sg13g2_dfrbp_1
xcap3 c3 cn3 cal_clk q3 reset_b vdd 0 sg13g2_dfrbp_1
xcap4 c4 cn4 cal_clk q4 reset_b vdd 0 sg13g2_dfrbp_1
xcap5 c5 cn5 cal_clk q5 reset_b vdd 0 sg13g2_dfrbp_1

.option noinit

.control
set errors = 0
save v(vdd) v(hit) v(clk1) v(clk2) v(clk3) v(clk4) v(clk5) v(clk_cal) v(q1) v(q4)
tran 2p 3.6n
let last = length(v(vdd)) - 1
let vd = v(vdd)[last]
let half = 0.5*vd
let low = 0.2*vd
let high = 0.8*vd

* SECOND HIT
meas tran t_hit when v(hit)=$&half rise=2
meas tran t_hit_fall when v(hit)=$&half fall=2
set leaves = ( clk1 clk2 clk3 clk4 clk5 )
let rise_first = 1
let rise_last = 0
let fall_first = 1
let fall_last = 0
let edge_max = 0
foreach leaf $leaves
  meas tran t_rise when v($leaf)=$&half rise=2
  meas tran t_fall when v($leaf)=$&half fall=2
  meas tran r20 when v($leaf)=$&low rise=2
  meas tran r80 when v($leaf)=$&high rise=2
  meas tran f80 when v($leaf)=$&high fall=2
  meas tran f20 when v($leaf)=$&low fall=2
  let rise_ps = (r80 - r20)*1e12
  let fall_ps = (f20 - f80)*1e12
  if (rise_ps < 1) | (fall_ps < 1) | (t_rise < t_hit) | (t_fall < t_hit_fall)
    echo "error: edge measure failed on $leaf"
    set errors = 1
  end
  if rise_ps > edge_max
    let edge_max = rise_ps
  end
  if fall_ps > edge_max
    let edge_max = fall_ps
  end
  if t_rise < rise_first
    let rise_first = t_rise
  end
  if t_rise > rise_last
    let rise_last = t_rise
  end
  if t_fall < fall_first
    let fall_first = t_fall
  end
  if t_fall > fall_last
    let fall_last = t_fall
  end
end
meas tran t_cal when v(clk_cal)=$&half rise=2
meas tran cal20 when v(clk_cal)=$&low rise=2
meas tran cal80 when v(clk_cal)=$&high rise=2

let leaf_edge_ps = edge_max
let skew_rise_ps = (rise_last - rise_first)*1e12
let skew_fall_ps = (fall_last - fall_first)*1e12
let leaf_skew_ps = skew_rise_ps
if skew_fall_ps > skew_rise_ps
  let leaf_skew_ps = skew_fall_ps
end
let hit_to_leaf_ps = (rise_last - t_hit)*1e12
let cal_edge_ps = (cal80 - cal20)*1e12
let cal_after_leaf_ps = (t_cal - rise_last)*1e12

* Flip-flops must have decided as their inputs say, else the loads were not working.
let q1_end = v(q1)[last]
let q4_end = v(q4)[last]
if (q1_end < 0.9*vd) | (q4_end > 0.1*vd)
  echo "error: flip-flop loads did not decide"
  set errors = 1
end
if (cal_edge_ps < 1) | (t_cal < t_hit)
  echo "error: clk_cal measure failed"
  set errors = 1
end

* REPORT
if $errors = 0
  echo "leaf_edge_ps = $&leaf_edge_ps"
  echo "leaf_skew_ps = $&leaf_skew_ps"
  echo "hit_to_leaf_ps = $&hit_to_leaf_ps"
  echo "cal_edge_ps = $&cal_edge_ps"
  echo "cal_after_leaf_ps = $&cal_after_leaf_ps"
else
  echo "hit_tree bench failed"
end
rusage time
quit
.endc

.end
