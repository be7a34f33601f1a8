* run at tt, 1.2 V, 27 C
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.param vdd=1.2
.subckt starved in out vdd vss
xn1 out in mid vss sg13_lv_nmos w=1u l=0.13u
xn2 mid bias vss vss sg13_lv_nmos w=2u l=1u m=2
xp1 out in vdd vdd sg13_lv_pmos w=2u l=0.13u
xload out vss cap_cmim w=5u l=5u
.ends
vdd vdd 0 {vdd}
xcell1 a b vdd 0 starved
xcell2 b c vdd 0 starved
.end
