TURNIP jitter: the cell 4 path, .noise per stage over its edge slew

.include $ROOT/benches/codes.inc

* Each stage is held in the state it is in during its edge by a noiseless source
* on its input, engaged through a 1 mOhm resistor and parked at 1 TOhm otherwise.
* Noise counts from 1 kHz, because slower noise shows as skew drift in a record.

* SUPPLIES
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* PHASE
vphase_n phase_n 0 pulse({vdd} 0 1n 40p 40p 760p 1.6n)
xdrive phase phase_n vbench 0 sg13g2_inv_4
xbuffer phase early vdd 0 phase_buffer
cw_early early 0 16f              ; wire estimate, as in the channel

* Three more cell inputs on the early net, as in the channel
xload1 early 0 load1_out load1_outb vdd 0 delay_cell
xload2 early 0 load2_out load2_outb vdd 0 delay_cell
xload3 early 0 load3_out load3_outb vdd 0 delay_cell

* BIAS
ibias ibias 0 20u
rbias ibias 0 10meg
cbias ibias 0 1p
xbias ibias vbp vbc vdd 0 bias_mirror

* CELL 4 CODE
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
hsense sense 0 vhold_ramp 1  ; ramp current noise read as 1 V/A

.control
set wr_singlescale
set wr_vecnames
echo "stage kind slew_v_per_s ramp_s current_a" > stages.txt

* EDGES
* One rising phase edge with every hold parked
tran 1p 3n
let half = v(vdd)[0] / 2
set half = "$&half"
let supply = v(vdd)[0]
set supply = "$&supply"
let dmid = deriv(v(xbuffer.mid))
let dearly = deriv(v(early))
let dout = deriv(v(xslice.out))
let doutb = deriv(v(xslice.outb))
meas tran slew_mid find dmid when v(xbuffer.mid)=$half fall=1
meas tran slew_early find dearly when v(early)=$half rise=1
meas tran slew_out find dout when v(xslice.out)=$half rise=1
meas tran slew_outb find doutb when v(xslice.outb)=$half fall=1
meas tran t_in when v(early)=$half rise=1
set slew_mid = "$&slew_mid"
set slew_early = "$&slew_early"
set slew_out = "$&slew_out"
set slew_outb = "$&slew_outb"
set t_in = "$&t_in"

* STAGE 1, BUFFER INPUT INVERTER
alter rhold_in resistance = 1m
dc vhold_in 0 1.4 1m
meas dc trip_in find v(hold_in) when v(xbuffer.mid)=$half
alter vhold_in dc = $&trip_in
noise v(xbuffer.mid) vhold_in dec 50 1k 10G
setplot previous
wrdata noise_buffer1.txt onoise_spectrum
echo "buffer1 inverter $slew_mid 0 0" >> stages.txt

* STAGE 2, BUFFER OUTPUT INVERTER
alter rhold_in resistance = 1e12
alter rhold_mid resistance = 1m
dc vhold_mid 0 1.4 1m
meas dc trip_mid find v(hold_mid) when v(early)=$half
alter vhold_mid dc = $&trip_mid
noise v(early) vhold_mid dec 50 1k 10G
setplot previous
wrdata noise_buffer2.txt onoise_spectrum
echo "buffer2 inverter $slew_early 0 0" >> stages.txt

* STAGE 3, STARVED RAMP
* The phase is held high so the pull-up is off, and the ramp node sits at the
* detector's trip. The source then carries the starving branch's current and noise.
alter rhold_mid resistance = 1e12
alter rhold_in resistance = 1m
alter vhold_in dc = $supply
alter rhold_ramp resistance = 1m
dc vhold_ramp 0 1.4 1m
meas dc trip_ramp find v(hold_ramp) when v(xslice.out)=$half
set trip_ramp = "$&trip_ramp"
alter vhold_ramp dc = $trip_ramp
op
let ramp_current = abs(i(vhold_ramp))
set ramp_current = "$&ramp_current"
noise v(sense) vhold_ramp dec 50 1k 10G
setplot previous
wrdata noise_ramp.txt onoise_spectrum

* STAGE 4, DETECTOR
* Same held state; the noise is read at out.
noise v(xslice.out) vhold_ramp dec 50 1k 10G
setplot previous
wrdata noise_detector.txt onoise_spectrum
echo "detector inverter $slew_out 0 0" >> stages.txt

* STAGE 5, COMPLEMENT INVERTER
alter rhold_ramp resistance = 1e12
alter rhold_out resistance = 1m
dc vhold_out 0 1.4 1m
meas dc trip_out find v(hold_out) when v(xslice.outb)=$half
alter vhold_out dc = $&trip_out
noise v(xslice.outb) vhold_out dec 50 1k 10G
setplot previous
wrdata noise_complement.txt onoise_spectrum
echo "complement inverter $slew_outb 0 0" >> stages.txt

* RAMP TIME
* From the cell input's crossing to the ramp reaching the detector's trip
alter rhold_out resistance = 1e12
alter rhold_in resistance = 1e12
tran 1p 3n
meas tran t_trip when v(xslice.xcell.ramp)=$trip_ramp fall=1
let ramp_time = t_trip - $t_in
echo "ramp ramp 0 $&ramp_time $ramp_current" >> stages.txt
rusage time
quit
.endc
.end
