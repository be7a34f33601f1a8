TURNIP pins: input charge of the phase and hit pins, phase net crossings at the cells, power

.include $ROOT/benches/codes.inc

* TIMING
* Phases and hit run at 625 MHz, the hit 1 ns after the early phase so that no edges
* meet. Pin charge and net crossings are taken in the fourth period, power over the
* third to fifth, and the cells' delays in the eighth, once the cells run steadily.
.param period = 1.6n
.param t_first = 1n
.param t_hit = 1n
.param t_stop = {t_first + 8 * period}

* SUPPLIES
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vside vside 0 {vdd}

* PIN DRIVERS
* Kit inverters as in the sweep, each through a 0 V source that reads the pin current
vphase_early_n phase_early_n 0 pulse({vdd} 0 {t_first - 20p} 40p 40p {period / 2 - 40p} {period})
vphase_late_n phase_late_n 0 pulse({vdd} 0 {t_first + 180p} 40p 40p {period / 2 - 40p} {period})
vhit_n hit_n 0 pulse({vdd} 0 {t_first + t_hit - 20p} 40p 40p {period / 2 - 40p} {period})
xdrive_early drive_early phase_early_n vbench 0 sg13g2_inv_4
xdrive_late drive_late phase_late_n vbench 0 sg13g2_inv_4
xdrive_hit drive_hit hit_n vbench 0 sg13g2_inv_4
vpin_early drive_early phase_early 0
vpin_late drive_late phase_late 0
vpin_hit drive_hit hit 0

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

xcapture0 q0 q0_n hit_clk therm0 vbench vbench 0 sg13g2_dfrbp_1
xcapture1 q1 q1_n hit_clk therm1 vbench vbench 0 sg13g2_dfrbp_1
xcapture2 q2 q2_n hit_clk therm2 vbench vbench 0 sg13g2_dfrbp_1
xcapture3 q3 q3_n hit_clk therm3 vbench vbench 0 sg13g2_dfrbp_1
xcapture4 q4 q4_n hit_clk therm4 vbench vbench 0 sg13g2_dfrbp_1

* ONE CELL INPUT AND ONE LOAD INPUT
* Both are driven by the same phase buffer edge through their own 0 V sources, the
* cell with a DAC at code5 and its own mirror, on a supply of their own.
xside_drive side_drive phase_early_n vside 0 sg13g2_inv_4
xside_buffer side_drive side_net vside 0 phase_buffer
cside_net side_net 0 22f          ; wire estimate, as on the early net
vread_cell side_net cell_in 0
vread_load side_net load_in 0
iside_bias side_bias 0 20u
xside_bias side_bias side_vbp side_vbc vside 0 bias_mirror
.func side_bit(k) {vdd * (floor(code5 / 2**k) - 2 * floor(code5 / 2**(k + 1)))}
vside_code0 side_b0 0 {side_bit(0)}
vside_code1 side_b1 0 {side_bit(1)}
vside_code2 side_b2 0 {side_bit(2)}
vside_code3 side_b3 0 {side_bit(3)}
vside_code4 side_b4 0 {side_bit(4)}
vside_code5 side_b5 0 {side_bit(5)}
vside_code6 side_b6 0 {side_bit(6)}
vside_code7 side_b7 0 {side_bit(7)}
xside_dac side_b0 side_b1 side_b2 side_b3 side_b4 side_b5 side_b6 side_b7 side_vbp side_vbc
+ side_iin vside 0 current_dac
xside_cell cell_in side_iin side_out side_outb vside 0 delay_cell
xside_load load_in vside 0 cell_load
xside_loads side_net vside 0 cell_load
xside_loads2 side_net vside 0 cell_load

.tran 10p {t_stop}

.control
save vdd phase_early phase_late hit xchannel.early xchannel.late side_net
+ xchannel.xslice1.out xchannel.xslice2.out xchannel.xslice3.out xchannel.xslice4.out xchannel.xslice5.out
+ vdd#branch vpin_early#branch vpin_late#branch vpin_hit#branch vread_cell#branch vread_load#branch
run
let supply = v(vdd)[0]
let half = supply / 2
let period = 1.6n
let t_first = 1n
let t_hit = 1n

* PIN CHARGE
* Charge into each pin over its fourth rising edge, read as capacitance over the swing
let t_early = t_first + 3 * period
let t_late = t_early + 200p
let t_hit_edge = t_early + t_hit
let a = t_early - 60p
let b = t_early + 340p
meas tran q_early integ vpin_early#branch from=$&a to=$&b
let a = t_late - 60p
let b = t_late + 340p
meas tran q_late integ vpin_late#branch from=$&a to=$&b
let a = t_hit_edge - 60p
let b = t_hit_edge + 340p
meas tran q_hit integ vpin_hit#branch from=$&a to=$&b
let a = t_early - 60p
let b = t_early + 340p
meas tran q_cell integ vread_cell#branch from=$&a to=$&b
meas tran q_load integ vread_load#branch from=$&a to=$&b
let phase_early_ff = q_early / supply * 1e15
let phase_late_ff = q_late / supply * 1e15
let hit_ff = q_hit / supply * 1e15
let cell_input_ff = q_cell / supply * 1e15
let load_input_ff = q_load / supply * 1e15

* NET CROSSINGS
* Each phase net's rising crossing after its own pin's, in the fourth period
meas tran pin_early when v(phase_early)=$&half rise=4
meas tran net_early when v(xchannel.early)=$&half rise=4
meas tran pin_late when v(phase_late)=$&half rise=4
meas tran net_late when v(xchannel.late)=$&half rise=4
meas tran fpin_early when v(phase_early)=$&half fall=4
meas tran fnet_early when v(xchannel.early)=$&half fall=4
meas tran fpin_late when v(phase_late)=$&half fall=4
meas tran fnet_late when v(xchannel.late)=$&half fall=4
let early_delay_ps = (net_early - pin_early) * 1e12
let late_delay_ps = (net_late - pin_late) * 1e12
let net_skew_ps = late_delay_ps - early_delay_ps
let net_skew_fall_ps = ((fnet_late - fpin_late) - (fnet_early - fpin_early)) * 1e12
let low = 0.2 * supply
let high = 0.8 * supply
meas tran early20 when v(xchannel.early)=$&low rise=4
meas tran early80 when v(xchannel.early)=$&high rise=4
meas tran late20 when v(xchannel.late)=$&low rise=4
meas tran late80 when v(xchannel.late)=$&high rise=4
let early_edge_ps = (early80 - early20) * 1e12
let late_edge_ps = (late80 - late20) * 1e12

* CELL DELAYS IN THE CHANNEL
* Each cell's rising output after its own phase pin, eighth period
meas tran cell1_at when v(xchannel.xslice1.out)=$&half rise=8
meas tran cell2_at when v(xchannel.xslice2.out)=$&half rise=8
meas tran cell3_at when v(xchannel.xslice3.out)=$&half rise=8
meas tran cell4_at when v(xchannel.xslice4.out)=$&half rise=8
meas tran cell5_at when v(xchannel.xslice5.out)=$&half rise=8
meas tran early_at when v(phase_early)=$&half rise=8
meas tran late_at when v(phase_late)=$&half rise=8
let cell1_ps = (cell1_at - early_at) * 1e12
let cell2_ps = (cell2_at - early_at) * 1e12
let cell3_ps = (cell3_at - early_at) * 1e12
let cell4_ps = (cell4_at - early_at) * 1e12
let cell5_ps = (cell5_at - late_at) * 1e12

* POWER
* Three whole periods with a hit in each, an estimate of the sweep's power row
let a = t_first + 2 * period
let b = t_first + 5 * period
meas tran supply_avg avg vdd#branch from=$&a to=$&b
let power_mw = -supply_avg * supply * 1e3

if (phase_early_ff > 0) & (phase_late_ff > 0) & (hit_ff > 0) & (cell_input_ff > 0) & (load_input_ff > 0) & (early_delay_ps > 0) & (late_delay_ps > 0) & (early_edge_ps > 0) & (late_edge_ps > 0) & (power_mw > 0) & (cell1_ps > 0) & (cell4_ps > 0) & (cell5_ps > 0)
  echo "phase_early_ff = $&phase_early_ff"
  echo "phase_late_ff = $&phase_late_ff"
  echo "hit_ff = $&hit_ff"
  echo "cell_input_ff = $&cell_input_ff"
  echo "load_input_ff = $&load_input_ff"
  echo "early_delay_ps = $&early_delay_ps"
  echo "late_delay_ps = $&late_delay_ps"
  echo "net_skew_ps = $&net_skew_ps"
  echo "net_skew_fall_ps = $&net_skew_fall_ps"
  echo "early_edge_ps = $&early_edge_ps"
  echo "late_edge_ps = $&late_edge_ps"
  echo "power_mw = $&power_mw"
  echo "cell1_ps = $&cell1_ps"
  echo "cell2_ps = $&cell2_ps"
  echo "cell3_ps = $&cell3_ps"
  echo "cell4_ps = $&cell4_ps"
  echo "cell5_ps = $&cell5_ps"
else
  echo "pins: a charge, crossing or supply measure failed"
  quit 1
end
rusage time
quit
.endc
.end
