* run at tt, 1.2 V, 27 C
.lib /nonexistent/models/cornerMOSlv.lib mos_tt
.include /nonexistent/models/sg13g2_bondpad.lib
.param vdd=1.2
.include cells.spice
.include $ROOT/blocks/slice.sp
vdd vdd 0 {vdd}
xslice1 a t1 vdd 0 slice
xslice2 a t2 vdd 0
* a comment between a card and its continuation
+ slice ; continued card
xdrive a a_n vdd 0 sg13g2_inv_1 $ kit inverter
rload t1 0 10k
cwire t2 0 2f
.control
xfake a b c d sg13_lv_nmos
run
.endc
.end
xafter a b c d sg13_lv_nmos
