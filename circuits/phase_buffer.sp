* PHASE BUFFER
.subckt phase_buffer in out vdd vss

xn1 mid in vss vss sg13_lv_nmos w=5u l=0.13u ng=2 ; fan-out of about 3 into the second stage
xp1 mid in vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; twice the NMOS for a centred trip point
xn2 out mid vss vss sg13_lv_nmos w=13u l=0.13u ng=4 ; falling edge of 30 ps at slow_cold into four 9 um cell inputs and wire
xp2 out mid vdd vdd sg13_lv_pmos w=26u l=0.13u ng=4 ; rising edge of 31 ps at slow_cold, the edge the cells time from

.ends phase_buffer
