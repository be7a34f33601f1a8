* slice with its own bias
.include bias.sp
.subckt slice in out vdd vss
xbias nb vdd vss bias
xn out in nb vss sg13_lv_nmos w = 2u l = 0.13u m = 4
xp out in vdd vdd sg13_lv_pmos w={ 2 * 1u } l=0.13u
xinv outb out vdd vss sg13g2_inv_1
xres out mid vss rppd w=0.5u l=2u
xcap mid vss cap_cmim w=4u l=4u
.ends slice
