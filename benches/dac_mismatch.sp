current_dac over mismatch: the current of every code into the cell's diode

vdd vdd 0 {vdd}

* BIAS
ibias ibias 0 20u
rbias ibias 0 10meg
cbias ibias 0 1p
xbias ibias vbp vbc vdd 0 bias_mirror

* CODE PINS
* One swept level sets all eight bits, so a single DC sweep steps through the codes.
vcode code 0 0
bbit0 bit0 0 v = {vdd} * (floor((v(code) + 0.5)/1) - 2*floor((v(code) + 0.5)/2))
bbit1 bit1 0 v = {vdd} * (floor((v(code) + 0.5)/2) - 2*floor((v(code) + 0.5)/4))
bbit2 bit2 0 v = {vdd} * (floor((v(code) + 0.5)/4) - 2*floor((v(code) + 0.5)/8))
bbit3 bit3 0 v = {vdd} * (floor((v(code) + 0.5)/8) - 2*floor((v(code) + 0.5)/16))
bbit4 bit4 0 v = {vdd} * (floor((v(code) + 0.5)/16) - 2*floor((v(code) + 0.5)/32))
bbit5 bit5 0 v = {vdd} * (floor((v(code) + 0.5)/32) - 2*floor((v(code) + 0.5)/64))
bbit6 bit6 0 v = {vdd} * (floor((v(code) + 0.5)/64) - 2*floor((v(code) + 0.5)/128))
bbit7 bit7 0 v = {vdd} * (floor((v(code) + 0.5)/128) - 2*floor((v(code) + 0.5)/256))
rbit0 bit0 b0 1k
rbit1 bit1 b1 1k
rbit2 bit2 b2 1k
rbit3 bit3 b3 1k
rbit4 bit4 b4 1k
rbit5 bit5 b5 1k
rbit6 bit6 b6 1k
rbit7 bit7 b7 1k

* DAC INTO THE CELL
* The phase input is held low, and the DAC current flows through vsense into the
* cell's diode as in the slice.
xdac b0 b1 b2 b3 b4 b5 b6 b7 vbp vbc iout vdd 0 current_dac
vsense iout iin 0
rphase phase 0 1k
xcell phase iin out outb vdd 0 delay_cell
cw_iin iin 0 4f                   ; wire estimate, as in the slice

.control
set wr_singlescale
set wr_vecnames
option noopiter
dc vcode 0 255 1
let current = i(vsense)
wrdata dac.txt current

let last = length(current) - 1
let lsb = (current[last] - current[0])/last
let step = current[1,last] - current[0,last - 1]
let dnl = step/lsb - 1
let min_step_lsb = vecmin(step)/lsb
let max_dnl_lsb = vecmax(abs(dnl))
let current_0_ua = current[0]*1e6
let current_255_ua = current[last]*1e6
let lsb_na = lsb*1e9
echo "current_0_ua = $&current_0_ua"
echo "current_255_ua = $&current_255_ua"
echo "lsb_na = $&lsb_na"
echo "min_step_lsb = $&min_step_lsb"
echo "max_dnl_lsb = $&max_dnl_lsb"
let carry = 2
while carry < 256
  let dnl_carry = dnl[carry - 1]
  echo "dnl_carry_$&carry = $&dnl_carry"
  let carry = carry*2
end
rusage time
quit
.endc

.end
