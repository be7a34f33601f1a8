* TURNIP SLICE
.subckt turnip_slice phase clk vbp vbc b0 b1 b2 b3 b4 b5 b6 b7 therm therm_n vdd vss

xdac b0 b1 b2 b3 b4 b5 b6 b7 vbp vbc iin vdd vss current_dac
xcell phase iin out outb vdd vss delay_cell
xflop out outb clk therm therm_n vdd vss sense_flop

.ends turnip_slice
