TURNIP power by block: the channel at the hand-set codes with a hit every cycle, each block on its own supply

.include $ROOT/benches/codes.inc

* TIMING
* Phases and hit at 625 MHz. The hit sits about 100 ps after edge 1, halfway to edge 5, at
* every corner, so the flip-flops decide both ways on every hit, as in the sweep. Power is averaged over
* eight periods after eight from the operating point.
.param period = 1.6n
.param hit_at = {vdd < 1.14 ? 590p : (vdd > 1.26 ? 480p : 520p)}
.param t_from = 12.8n
.param t_to = 25.6n

* SUPPLIES
* The channel's own pin carries only the bias and wire capacitors to vdd.
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vsupply_buf_early vdd_buf_early 0 {vdd}
vsupply_buf_late vdd_buf_late 0 {vdd}
vsupply_dummy2 vdd_dummy2 0 {vdd}
vsupply_dummy3 vdd_dummy3 0 {vdd}
vsupply_dummy4 vdd_dummy4 0 {vdd}
vsupply_bias vdd_bias 0 {vdd}
vsupply_tree vdd_tree 0 {vdd}
vsupply_slice1 vdd_slice1 0 {vdd}
vsupply_slice2 vdd_slice2 0 {vdd}
vsupply_slice3 vdd_slice3 0 {vdd}
vsupply_slice4 vdd_slice4 0 {vdd}
vsupply_slice5 vdd_slice5 0 {vdd}

* PHASES AND HIT
* Kit inverters drive the pins, as in the sweep
vphase_early_n phase_early_n 0 pulse({vdd} 0 0 40p 40p {period / 2 - 40p} {period})
vphase_late_n phase_late_n 0 pulse({vdd} 0 200p 40p 40p {period / 2 - 40p} {period})
xdrive_early phase_early phase_early_n vbench 0 sg13g2_inv_4
xdrive_late phase_late phase_late_n vbench 0 sg13g2_inv_4
vhit_n hit_n 0 pulse({vdd} 0 {hit_at} 40p 40p {period / 2 - 40p} {period})
xdrive_hit hit hit_n vbench 0 sg13g2_inv_4

* BIAS
ibias ibias 0 20u
rbias ibias 0 10meg
cbias ibias 0 1p

* CODES
.include $ROOT/benches/code_pins.inc

* CHANNEL
* build/power holds the channel with a supply pin for each block (make power writes it)
.include $ROOT/circuits/turnip_slice.sp
.include $ROOT/build/power/turnip_channel_split.sp
xchannel phase_early phase_late hit ibias
+ code1_0 code1_1 code1_2 code1_3 code1_4 code1_5 code1_6 code1_7
+ code2_0 code2_1 code2_2 code2_3 code2_4 code2_5 code2_6 code2_7
+ code3_0 code3_1 code3_2 code3_3 code3_4 code3_5 code3_6 code3_7
+ code4_0 code4_1 code4_2 code4_3 code4_4 code4_5 code4_6 code4_7
+ code5_0 code5_1 code5_2 code5_3 code5_4 code5_5 code5_6 code5_7
+ therm0 therm1 therm2 therm3 therm4 hit_clk vdd 0
+ vdd_buf_early vdd_buf_late vdd_dummy2 vdd_dummy3 vdd_dummy4 vdd_bias vdd_tree
+ vdd_slice1 vdd_slice2 vdd_slice3 vdd_slice4 vdd_slice5 turnip_channel_split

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

.tran 10p {t_to}

.control
save vdd#branch therm0 therm4
+ vsupply_buf_early#branch vsupply_buf_late#branch vsupply_dummy2#branch vsupply_dummy3#branch
+ vsupply_dummy4#branch vsupply_bias#branch vsupply_tree#branch vsupply_slice1#branch
+ vsupply_slice2#branch vsupply_slice3#branch vsupply_slice4#branch vsupply_slice5#branch
+ xchannel.early xchannel.late xchannel.clk1 xchannel.clk3 xchannel.clk5
run
let supply = @vdd[dc]
let t_from = 12.8n
let t_to = 25.6n

* CODE CHECK
* Edge 1 before the hit, edge 5 after it
let t_check = t_to - 0.1n
let therm0_end = -1
let therm4_end = -1
meas tran therm0_end find v(therm0) at=$&t_check
meas tran therm4_end find v(therm4) at=$&t_check
if therm0_end < 0.8 * supply | therm4_end < 0 | therm4_end > 0.2 * supply
  echo "power: the hit is not between edges 1 and 5"
  quit 1
end

* POWER BY BLOCK
* A failed measure keeps its old value, so each starts from a value no block gives.
let total = 0
foreach block buf_early buf_late dummy2 dummy3 dummy4 bias tree slice1 slice2 slice3 slice4 slice5
  set source = vsupply_{$block}#branch
  let current = -$source
  let average = 1
  meas tran average avg current from=$&t_from to=$&t_to
  if average = 1
    echo "power: measure of $block failed"
    quit 1
  end
  let mw = average * supply * 1e3
  echo "power_mw_$block = $&mw"
  let total = total + mw
end
echo "total_mw = $&total"

* EDGES
* The phase buffers and the hit tree trade their power against these edges, 20 to 80 %
* on the last period: the phase nets at the cells and the hit tree's leaves.
let low = 0.2 * supply
let high = 0.8 * supply
let slowest_phase = 0
let slowest_leaf = 0
foreach net early late
  let r20 = -1
  let r80 = -1
  let f80 = -1
  let f20 = -1
  meas tran r20 when v(xchannel.{$net})=$&low rise=last
  meas tran r80 when v(xchannel.{$net})=$&high rise=last
  meas tran f80 when v(xchannel.{$net})=$&high fall=last
  meas tran f20 when v(xchannel.{$net})=$&low fall=last
  if r20 < 0 | r80 < 0 | f80 < 0 | f20 < 0
    echo "power: edge measure failed on $net"
    quit 1
  end
  if (r80 - r20) * 1e12 > slowest_phase
    let slowest_phase = (r80 - r20) * 1e12
  end
  if (f20 - f80) * 1e12 > slowest_phase
    let slowest_phase = (f20 - f80) * 1e12
  end
end
foreach net clk1 clk3 clk5
  let r20 = -1
  let r80 = -1
  let f80 = -1
  let f20 = -1
  meas tran r20 when v(xchannel.{$net})=$&low rise=last
  meas tran r80 when v(xchannel.{$net})=$&high rise=last
  meas tran f80 when v(xchannel.{$net})=$&high fall=last
  meas tran f20 when v(xchannel.{$net})=$&low fall=last
  if r20 < 0 | r80 < 0 | f80 < 0 | f20 < 0
    echo "power: edge measure failed on $net"
    quit 1
  end
  if (r80 - r20) * 1e12 > slowest_leaf
    let slowest_leaf = (r80 - r20) * 1e12
  end
  if (f20 - f80) * 1e12 > slowest_leaf
    let slowest_leaf = (f20 - f80) * 1e12
  end
end
echo "phase_edge_ps = $&slowest_phase"
echo "leaf_edge_ps = $&slowest_leaf"
rusage time
quit
.endc
.end
