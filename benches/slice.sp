TURNIP drawn slice bench: the extracted slice at codes 0 and 255 in the periodic state

* The phase buffer, the bias mirror and the load cells around the slice are the
* channel's schematics; only the slice is drawn.
.include $ROOT/circuits/phase_buffer.sp
.include $ROOT/circuits/bias_mirror.sp
.include $ROOT/circuits/cell_load.sp

* SUPPLY
vdd vdd 0 {vdd}

* PHASE
* The kit inverter drives the phase pin at 625 MHz, so the source is the inverted
* phase. The first rise is 40 ps in and every later one a period after.
vphase_n phase_n 0 pulse({vdd} 0 20p 40p 40p 760p 1.6n)
xdrive phase phase_n vdd 0 sg13g2_inv_4
xbuffer phase early vdd 0 phase_buffer
cw_early early 0 22f              ; wire estimate, 112 um along four slices at the drawn 28 um pitch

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
* The hit is held low, so the sense flop stays in precharge and loads out and outb as
* it does between hits.
vclk clk_tie 0 0
rclk clk_tie clk 1k
xslice early clk vbp vbc b0 b1 b2 b3 b4 b5 b6 b7 therm therm_n vdd 0 turnip_slice

* THERM LOAD
vreset reset_tie 0 {vdd}
rreset reset_tie reset_n 1k
xcapture capture capture_n clk therm reset_n vdd 0 sg13g2_dfrbp_1

* Sixteen periods. From the operating point the code-0 delay creeps up by about a
* quarter less every period, still 1 ps a period at the tenth rise, so the delay is
* taken on the sixteenth and the fifteenth shows the step that is left.
* KLU solves the same equations faster. At tt it left both delays unchanged to 0.01 ps
* and the carry step 0.02 ps off (commit 97bd42d).
.option klu

.tran 10p 25.6n

.control
* The direct Newton attempt at the operating point is skipped, as in the cell bench.
option noopiter
save phase xslice.out xslice.iin
let half = @vdd[dc] / 2
echo "code delay_ps previous_ps iin_v" > slice.txt

foreach code 0 255
  let bit_index = 0
  while bit_index < 8
    let level = 2 * half * (floor($code / 2^bit_index) - 2 * floor($code / 2^(bit_index + 1)))
    alter vcode$&bit_index dc = $&level
    let bit_index = bit_index + 1
  end
  run

  let last = -1
  let previous = -1
  meas tran last trig v(phase) val=$&half rise=16 targ v(xslice.out) val=$&half rise=16 > meas.log
  meas tran previous trig v(phase) val=$&half rise=15 targ v(xslice.out) val=$&half rise=15 >> meas.log
  meas tran gate find v(xslice.iin) at=24n >> meas.log
  if last > 0 & previous > 0
    let last_ps = last * 1e12
    let previous_ps = previous * 1e12
    echo "$code $&last_ps $&previous_ps $&gate" >> slice.txt
  else
    echo "$code failed failed failed" >> slice.txt
  end
  setplot const
  destroy all
end

* CARRY STEPS
* One edge from the operating point at each side of six carries in the calibrated
* window. The periodic creep is smooth in the code, so a step between neighbours needs no
* periodic run.
echo "code delay_ps" > carry.txt
foreach code 71 72 79 80 95 96 127 128 159 160 191 192
  let bit_index = 0
  while bit_index < 8
    let level = 2 * half * (floor($code / 2^bit_index) - 2 * floor($code / 2^(bit_index + 1)))
    alter vcode$&bit_index dc = $&level
    let bit_index = bit_index + 1
  end
  tran 10p 1.25n

  let first = -1
  meas tran first trig v(phase) val=$&half rise=1 targ v(xslice.out) val=$&half rise=1 >> meas.log
  if first > 0
    let first_ps = first * 1e12
    echo "$code $&first_ps" >> carry.txt
  else
    echo "$code failed" >> carry.txt
  end
  setplot const
  destroy all
end

rusage time
quit
.endc
.end
