* run at tt, 1.2 V, 27 C
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.temp 27
.param vdd=1.2
.include cells.spice
vdd vdd 0 {vdd}
vphase phase_n 0 pulse({vdd} 0 1n 40p 40p 760p 1.6n)
vhit hit_n 0 pulse({vdd} 0 1n 40p 40p 762.5p 1.605n)
xdrive_phase phase_pin phase_n vdd 0 sg13g2_inv_1
xdrive_hit hit hit_n vdd 0 sg13g2_inv_1
xbuffer phase_pin phase vdd 0 phase_buffer
cwire phase 0 5f
.tran 10p 140n
.control
run
wrdata sweep.txt phase hit therm0 therm1 therm2 therm3 therm4
rusage time
quit
.endc
.end
