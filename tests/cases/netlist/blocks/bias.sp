.subckt bias nb vdd vss
xd nb nb vss vss sg13_lv_nmos w=1u l=1u
xr vdd nb vss rhigh w=0.5u l=10u
.ends
