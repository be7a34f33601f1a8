TURNIP jitter: the cell 4 path, .noise per stage over its edge slew

* Each stage is held in the state it is in during its edge by a noiseless source
* on its input, engaged through a 1 Ohm resistor and parked at 1 TOhm otherwise.
* With 1 mOhm the operating point of a hold could fail to solve (the extracted slice
* at slow_cold), and 1 Ohm is still far below every held node's impedance.
* Noise counts from 1 kHz, because slower noise shows as skew drift in a record.
* Cell 4 is set to the top of its 260 ps calibrated window at the run's corner, found
* by a search on transient delays, which bounds every code that calibration can give it.

* SUPPLIES
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* PHASE
vphase_n phase_n 0 pulse({vdd} 0 200p 40p 40p 760p 1.6n)
xdrive phase phase_n vbench 0 sg13g2_inv_4
xbuffer phase early vdd 0 phase_buffer
cw_early early 0 22f              ; wire estimate, 112 um as in the channel

* Three more cell inputs on the early net, as in the channel
xload1 early vdd 0 cell_load
xload2 early vdd 0 cell_load
xload3 early vdd 0 cell_load

* BIAS
ibias ibias 0 20u
rbias ibias 0 10meg
cbias ibias 0 1p
xbias ibias vbp vbc vdd 0 bias_mirror

* CELL 4 CODE
.param code4 = 255
.func bit(code, k) {vdd * (floor(code / 2**k) - 2 * floor(code / 2**(k + 1)))}
vc4_0 c4_0 0 {bit(code4, 0)}
vc4_1 c4_1 0 {bit(code4, 1)}
vc4_2 c4_2 0 {bit(code4, 2)}
vc4_3 c4_3 0 {bit(code4, 3)}
vc4_4 c4_4 0 {bit(code4, 4)}
vc4_5 c4_5 0 {bit(code4, 5)}
vc4_6 c4_6 0 {bit(code4, 6)}
vc4_7 c4_7 0 {bit(code4, 7)}
rc4_0 c4_0 code4_0 1k
rc4_1 c4_1 code4_1 1k
rc4_2 c4_2 code4_2 1k
rc4_3 c4_3 code4_3 1k
rc4_4 c4_4 code4_4 1k
rc4_5 c4_5 code4_5 1k
rc4_6 c4_6 code4_6 1k
rc4_7 c4_7 code4_7 1k

* The pair integrates its input for less than its clock-to-q time at any corner (84 ps
* at fast_hot). A shorter window gives more noise, so 20 ps overstates it.
.param pair_window = 20p
vpair_window pair_window_level 0 {pair_window}
rpair_window pair_window_level 0 1k

* SLICE 4
* The hit is held low, so the flip-flop loads the cell in its precharge state.
vclk_n clk_n 0 {vdd}
xclk clk clk_n vbench 0 sg13g2_inv_1
.include $ROOT/circuits/turnip_slice.sp
xslice early clk vbp vbc code4_0 code4_1 code4_2 code4_3 code4_4 code4_5 code4_6 code4_7
+ therm therm_n vdd 0 turnip_slice
xcapture q q_n clk therm vbench vbench 0 sg13g2_dfrbp_1

* STAGE HOLDS
vhold_in hold_in 0 0 ac 1
rhold_in phase hold_in 1e12 noisy=0
vhold_mid hold_mid 0 0 ac 1
rhold_mid xbuffer.mid hold_mid 1e12 noisy=0
vhold_ramp hold_ramp 0 0 ac 1
rhold_ramp xslice.xcell.ramp hold_ramp 1e12 noisy=0
vhold_out hold_out 0 0 ac 1
rhold_out xslice.out hold_out 1e12 noisy=0
vhold_flop1 hold_flop1 0 0 ac 1
rhold_flop1 xslice.xflop.inp_b hold_flop1 1e12 noisy=0
vhold_outb hold_outb 0 0 ac 1
rhold_outb xslice.outb hold_outb 1e12 noisy=0
vhold_flop1n hold_flop1n 0 0 ac 1
rhold_flop1n xslice.xflop.inn_b hold_flop1n 1e12 noisy=0
vhold_sense_p hold_sense_p 0 0 ac 1
rhold_sense_p xslice.xflop.sense_p hold_sense_p 1e12 noisy=0
vhold_sense_n hold_sense_n 0 0
rhold_sense_n xslice.xflop.sense_n hold_sense_n 1e12 noisy=0
vhold_latch_p hold_latch_p 0 0
rhold_latch_p xslice.xflop.out_p hold_latch_p 1e12 noisy=0
vhold_latch_n hold_latch_n 0 0
rhold_latch_n xslice.xflop.out_n hold_latch_n 1e12 noisy=0
hpair_p pair_p 0 vhold_latch_p 1
hpair_n pair_diff pair_p vhold_latch_n -1  ; difference of the two drain currents, 1 V/A
hsense sense 0 vhold_ramp 1  ; ramp current noise read as 1 V/A

* The starving mirror's gate carries the DAC and mirror noise into both the ramp
* current and the detector's load copy. Engaging this capacitor shorts that noise
* alone, and the difference is the part the two stages share.
rquiet xslice.iin quiet 1e12 noisy=0
cquiet quiet 0 1

.control
set wr_singlescale
set wr_vecnames
option noopiter
echo "stage kind slew_v_per_s ramp_s current_a shared" > stages.txt

* CODE SEARCH
* Delay from the phase pin to out at code 255, the cell's minimum, then a bisection
* for the lowest code whose delay is within 260 ps of it
let supply = @vdd[dc]
let half = supply/2
let pair_window = @vpair_window[dc]
set half = "$&half"
set supply = "$&supply"
set pair_window = "$&pair_window"
let code = 255
let low_code = 0
let high_code = 255
let delay_min = 0
let step = 0
while step < 9
  alterparam code4 = $&code
  reset
  tran 10p 1.3n
  * A code too low for out to rise before the phase falls counts as too slow.
  meas tran t_in when v(phase)=$half rise=1
  meas tran out_max max v(xslice.out)
  let delay = 1
  if out_max > $half
    meas tran t_out when v(xslice.out)=$half rise=1
    let delay = t_out - t_in
  end
  if step = 0
    let delay_min = delay
  else
    if delay - delay_min > 260e-12
      let low_code = code
    else
      let high_code = code
    end
  end
  let code = floor((low_code + high_code)/2)
  let step = step + 1
end
echo "code4 = $&high_code"
alterparam code4 = $&high_code
reset

* EDGES
* One rising phase edge with every hold parked. Its plot is kept for the ramp time.
tran 1p 1.3n
set edges = $curplot
let dmid = deriv(v(xbuffer.mid))
let dearly = deriv(v(early))
let dout = deriv(v(xslice.out))
let doutb = deriv(v(xslice.outb))
let dflop1 = deriv(v(xslice.xflop.inp_b))
let dsense = deriv(v(xslice.xflop.sense_p) - v(xslice.xflop.sense_n))
meas tran slew_mid find dmid when v(xbuffer.mid)=$half fall=1
meas tran slew_early find dearly when v(early)=$half rise=1
meas tran slew_out find dout when v(xslice.out)=$half rise=1
meas tran slew_outb find doutb when v(xslice.outb)=$half fall=1
meas tran slew_flop1 find dflop1 when v(xslice.xflop.inp_b)=$half fall=1
meas tran slew_pair find dsense when v(xslice.xflop.sense_p)=v(xslice.xflop.sense_n) rise=1
meas tran sense_cross find v(xslice.xflop.sense_p) when v(xslice.xflop.sense_p)=v(xslice.xflop.sense_n) rise=1
meas tran t_in when v(early)=$half rise=1
set slew_mid = "$&slew_mid"
set slew_early = "$&slew_early"
set slew_out = "$&slew_out"
set slew_outb = "$&slew_outb"
set slew_flop1 = "$&slew_flop1"
set slew_pair = "$&slew_pair"
set sense_cross = "$&sense_cross"
set t_in = "$&t_in"

let dflop1n = deriv(v(xslice.xflop.inn_b))
let dsense_p = deriv(v(xslice.xflop.sense_p))
let dsense_n = deriv(v(xslice.xflop.sense_n))
meas tran slew_flop1n find dflop1n when v(xslice.xflop.inn_b)=$half rise=1
meas tran slew_flop2 find dsense_p when v(xslice.xflop.sense_p)=$half rise=1
meas tran slew_flop2n find dsense_n when v(xslice.xflop.sense_n)=$half fall=1
set slew_flop1n = "$&slew_flop1n"
set slew_flop2 = "$&slew_flop2"
set slew_flop2n = "$&slew_flop2n"

* STAGE 1, BUFFER INPUT INVERTER
alter rhold_in resistance = 1
dc vhold_in 0 $supply 5m
meas dc trip_in find v(hold_in) when v(xbuffer.mid)=$half
alter vhold_in dc = $&trip_in
noise v(xbuffer.mid) vhold_in dec 20 1k 10G
setplot previous
wrdata noise_buffer1.txt onoise_spectrum
echo "buffer1 inverter $slew_mid 0 0 -" >> stages.txt

* STAGE 2, BUFFER OUTPUT INVERTER
alter rhold_in resistance = 1e12
alter rhold_mid resistance = 1
dc vhold_mid 0 $supply 5m
meas dc trip_mid find v(hold_mid) when v(early)=$half
alter vhold_mid dc = $&trip_mid
noise v(early) vhold_mid dec 20 1k 10G
setplot previous
wrdata noise_buffer2.txt onoise_spectrum
echo "buffer2 inverter $slew_early 0 0 -" >> stages.txt

* STAGE 3, STARVED RAMP
* The phase is held high so the pull-up is off, and the ramp node sits at the
* detector's trip. The source then carries the starving branch's current and noise.
alter rhold_mid resistance = 1e12
alter rhold_in resistance = 1
alter vhold_in dc = $supply
alter rhold_ramp resistance = 1
dc vhold_ramp 0 $supply 1m
meas dc trip_ramp find v(hold_ramp) when v(xslice.out)=$half
set trip_ramp = "$&trip_ramp"
alter vhold_ramp dc = $trip_ramp
op
let ramp_current = abs(i(vhold_ramp))
set ramp_current = "$&ramp_current"
noise v(sense) vhold_ramp dec 20 1k 10G
setplot previous
wrdata noise_ramp.txt onoise_spectrum

* STAGE 4, DETECTOR
* Same held state; the noise is read at out.
noise v(xslice.out) vhold_ramp dec 20 1k 10G
setplot previous
wrdata noise_detector.txt onoise_spectrum
echo "detector inverter $slew_out 0 0 mirror" >> stages.txt

* The same two with the mirror gate's noise shorted
alter rquiet resistance = 1m
noise v(sense) vhold_ramp dec 20 1k 10G
setplot previous
wrdata noise_ramp_quiet.txt onoise_spectrum
noise v(xslice.out) vhold_ramp dec 20 1k 10G
setplot previous
wrdata noise_detector_quiet.txt onoise_spectrum
alter rquiet resistance = 1e12

* STAGE 5, COMPLEMENT INVERTER
alter rhold_ramp resistance = 1e12
alter rhold_out resistance = 1
dc vhold_out 0 $supply 5m
meas dc trip_out find v(hold_out) when v(xslice.outb)=$half
alter vhold_out dc = $&trip_out
noise v(xslice.outb) vhold_out dec 20 1k 10G
setplot previous
wrdata noise_complement.txt onoise_spectrum
echo "complement inverter $slew_outb 0 0 -" >> stages.txt

* STAGES 6 AND 7, FLIP-FLOP INPUT INVERTERS
* The pair's gates cross near the top of sense_p's swing, so the crossing follows
* sense_n as much as sense_p, and the inverters of both inputs are counted in full.
dc vhold_out 0 $supply 5m
meas dc trip_flop1 find v(hold_out) when v(xslice.xflop.inp_b)=$half
alter vhold_out dc = $&trip_flop1
noise v(xslice.xflop.inp_b) vhold_out dec 20 1k 10G
setplot previous
wrdata noise_flop1.txt onoise_spectrum
echo "flop1 inverter $slew_flop1 0 0 -" >> stages.txt

alter rhold_out resistance = 1e12
alter rhold_flop1 resistance = 1
dc vhold_flop1 0 $supply 5m
meas dc trip_flop2 find v(hold_flop1) when v(xslice.xflop.sense_p)=$half
alter vhold_flop1 dc = $&trip_flop2
noise v(xslice.xflop.sense_p) vhold_flop1 dec 20 1k 10G
setplot previous
wrdata noise_flop2.txt onoise_spectrum
echo "flop2 inverter $slew_flop2 0 0 -" >> stages.txt

alter rhold_flop1 resistance = 1e12
alter rhold_outb resistance = 1
dc vhold_outb 0 $supply 5m
meas dc trip_flop1n find v(hold_outb) when v(xslice.xflop.inn_b)=$half
alter vhold_outb dc = $&trip_flop1n
noise v(xslice.xflop.inn_b) vhold_outb dec 20 1k 10G
setplot previous
wrdata noise_flop1n.txt onoise_spectrum
echo "flop1n inverter $slew_flop1n 0 0 -" >> stages.txt

alter rhold_outb resistance = 1e12
alter rhold_flop1n resistance = 1
dc vhold_flop1n 0 $supply 5m
meas dc trip_flop2n find v(hold_flop1n) when v(xslice.xflop.sense_n)=$half
alter vhold_flop1n dc = $&trip_flop2n
noise v(xslice.xflop.sense_n) vhold_flop1n dec 20 1k 10G
setplot previous
wrdata noise_flop2n.txt onoise_spectrum
echo "flop2n inverter $slew_flop2n 0 0 -" >> stages.txt
alter rhold_flop1n resistance = 1e12

* STAGE 8, INPUT PAIR
* Clock high, both gates held at their crossing level and both latch nodes held at
* the rail, as at the start of evaluation. The difference of the drain currents,
* referred to the input, is integrated over a window of pair_window and divided by
* the charge that the input's differential slew gives over the same window.
alter vclk_n dc = 0
alter vhold_sense_p dc = $sense_cross
alter vhold_sense_n dc = $sense_cross
alter vhold_latch_p dc = $supply
alter vhold_latch_n dc = $supply
alter rhold_sense_p resistance = 1
alter rhold_sense_n resistance = 1
alter rhold_latch_p resistance = 1
alter rhold_latch_n resistance = 1
noise v(pair_diff) vhold_sense_p dec 20 1k 10G
setplot previous
wrdata noise_pair.txt inoise_spectrum
echo "pair pair $slew_pair $pair_window 0 -" >> stages.txt
alter rhold_sense_p resistance = 1e12
alter rhold_sense_n resistance = 1e12
alter rhold_latch_p resistance = 1e12
alter rhold_latch_n resistance = 1e12
alter vclk_n dc = $supply

* RAMP TIME
* From the cell input's crossing to the ramp reaching the detector's trip
setplot $edges
meas tran t_trip when v(xslice.xcell.ramp)=$trip_ramp fall=1
let ramp_time = t_trip - $t_in
echo "ramp ramp 0 $&ramp_time $ramp_current mirror" >> stages.txt
rusage time
quit
.endc
.end
