TURNIP channel sweep: hand-set codes, hit sliding 5 ps a cycle across the five edges

.include $ROOT/benches/codes.inc

* Sweep timing. The hit period is 5 ps longer than the phase period, so each hit
* lands 5 ps later against phase_early than the one before. The first hit sits
* hit_start after the early phase at its pin and the last one hit_stop after it.
* hit_duty is the share of the hit period that the hit pin is high.
.param period = 1.6n
.param step = 5p
* The window holds the five edges with 50 ps to spare at each locked corner, which the
* supply names here. Edges sit at 401 to 601 ps at tt, about 451 to 655 ps at slow_cold and
* 384 to 584 ps at fast_hot (extracted slice, hand-set codes, commit cd9482c).
.param hit_start = {vdd < 1.14 ? 385p : (vdd > 1.26 ? 325p : 340p)}
.param hit_stop = {hit_start + 305p}
.param cycles = {floor((hit_stop - hit_start) / step) + 1}
* The phases run four periods before the first hit. From the operating point the first
* edges at slow_cold come tens of picoseconds off their running place, and a first hit
* there read 10000 at the start of the window.
.param settle_periods = 4
.param t_first = 9.6n
.param hit_duty = 0.5
.param t_stop = {t_first + cycles * (period + step) + 1n}

* SUPPLIES
* The channel has its own supply so that power is the channel's alone.
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* PHASES
* Kit inverters drive the channel pins, so the sources are inverted phases.
* Pin edges lag the sources by one inverter delay, equal for both phases.
vphase_early_n phase_early_n 0 pulse({vdd} 0 {t_first - 800p - settle_periods * period} 40p 40p {period / 2 - 40p} {period})
vphase_late_n phase_late_n 0 pulse({vdd} 0 {t_first - 600p - settle_periods * period} 40p 40p {period / 2 - 40p} {period})
xdrive_early phase_early phase_early_n vbench 0 sg13g2_inv_4
xdrive_late phase_late phase_late_n vbench 0 sg13g2_inv_4

* HIT
* One warm-up hit 5 ps before the window, a phase period ahead of its first hit. The
* flip-flops' first decision after the operating point can be wrong (10000 at slow_cold),
* so the post drops it (--warmup 1).
vhit_n hit_n 0 pulse({vdd} 0 {t_first - 800p + hit_start - period - step} 40p 40p {(period + step) * hit_duty - 40p} {period + step})
xdrive_hit hit hit_n vbench 0 sg13g2_inv_4

* BIAS
* 20 uA drawn out of the ibias pin, with the reference's own resistance and capacitance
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

* LOGIC INPUT CELLS
* therm and hit_clk meet the routed calibration logic's input cells (make flow): a buf_1
* hold buffer on each therm bit and a buf_16 at the root of the clock tree. The post reads
* therm at these pins, and the logic's falling-edge register behind the cells is timed by
* the flow, so no flip-flop is simulated here. Kit flip-flops behind the cells changed no
* bin and no power figure, and cost 21 % of the run at tt (signoff sim sweep at tt on the
* tree of commit 28d18b9, 713 against 561 CPU s).
xroot_clk root_clk hit_clk vbench 0 sg13g2_buf_16
xhold0 d0 therm0 vbench 0 sg13g2_buf_1
xhold1 d1 therm1 vbench 0 sg13g2_buf_1
xhold2 d2 therm2 vbench 0 sg13g2_buf_1
xhold3 d3 therm3 vbench 0 sg13g2_buf_1
xhold4 d4 therm4 vbench 0 sg13g2_buf_1

* KLU solves the same equations 15 % faster here. On 14 periods of the channel at tt it
* moved no cell's edge by 0.01 ps (commit 97bd42d). It breaks .noise, so only the
* transient benches take it.
.option klu

.tran 10p {t_stop}

.control
save time vdd phase_early hit therm0 therm1 therm2 therm3 therm4 vdd#branch
run

* POWER
* Sixty whole phase periods from the first hit, all inside the sweep
let vsupply = v(vdd)
let isupply = -vdd#branch
meas tran supply_avg avg isupply from=9.6n to=105.6n
if supply_avg > 0
  let power_mw = supply_avg * vsupply[0] * 1e3
  echo "power_mw = $&power_mw"
else
  echo "sweep: supply current measure failed" 
  quit 1
end

* WAVEFORMS FOR THE POST
let phase = v(phase_early)
let hit = v(hit)
let therm0 = v(therm0)
let therm1 = v(therm1)
let therm2 = v(therm2)
let therm3 = v(therm3)
let therm4 = v(therm4)
set wr_singlescale
set wr_vecnames
wrdata sweep.txt phase hit therm0 therm1 therm2 therm3 therm4
rusage time
quit
.endc
.end
