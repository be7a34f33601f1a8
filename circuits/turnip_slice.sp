* TURNIP SLICE
.subckt turnip_slice phase clk vbp vbc b0 b1 b2 b3 b4 b5 b6 b7 therm therm_n vdd vss

xdac b0 b1 b2 b3 b4 b5 b6 b7 vbp vbc iin vdd vss current_dac
xcell phase iin out outb vdd vss delay_cell
xflop out outb clk therm therm_n vdd vss sense_flop

* WIRE ESTIMATES
cw_iin iin vss 4f                 ; wire estimate, 20 um from the DAC output to the cell diode
cw_out out vss 2f                 ; wire estimate, 10 um to the flip-flop input
cw_outb outb vss 2f               ; wire estimate, 10 um to the flip-flop input, routed beside out
.ends turnip_slice
