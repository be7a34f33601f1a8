* DELAY CELL
.subckt delay_cell in iin out outb vdd vss

* STARVING MIRROR
* The switch sits above the starving device, whose channel then stays formed between
* edges. Below it, the channel formed anew on every edge and its charge, about as large
* as the ramp charge, kicked the ramp node 130 mV above vdd.
xdiode iin iin vss vss sg13_lv_nmos w=10u l=1u ng=2 ; 10 um2 for 1.4 % gain matching, gm/I near 10 at 50 uA
xstarve starve_drain iin vss vss sg13_lv_nmos w=30u l=1u ng=6 ; three diodes wide, ramp current is 3 times the DAC current
xcap_mirror iin vss cap_cmim w=26u l=26u ; about 1 pF, holds the gate against the channel charge of xstarve and filters DAC noise

* STARVED STAGE
xpullup ramp in vdd vdd sg13_lv_pmos w=1u l=0.13u ; recharges the ramp node inside the low half period, small input load
xswitch ramp in starve_drain vss sg13_lv_nmos w=8u l=0.13u ng=4 ; keeps xstarve saturated down to the trip at slow_cold
xcap_ramp ramp vss cap_cmim w=8.7u l=8.7u ; about 115 fF, a ramp of about 550 ps at code 0 and 150 ps at code 255

* DETECTOR
* out is pulled up by a copy of the DAC current and held low by xdet_ramp until the
* ramp falls near the NMOS threshold. A trip set by the NMOS rather than by vdd - |Vtp|
* makes the ramp time grow with vdd, which offsets the faster logic stages. An inverter
* or NOR on the ramp trips near vdd - |Vtp| and gave -0.9 ps/mV at slow_cold. The copy
* is taken from iin, so a load cell with iin tied low draws no current.
xinv_p in_n in vdd vdd sg13_lv_pmos w=1u l=0.13u ; only drives the enable and reset gates
xinv_n in_n in vss vss sg13_lv_nmos w=1u l=0.2u ; 0.2 um for its lower threshold at slow_cold
xbias_n load_bias iin vss vss sg13_lv_nmos w=1.25u l=1u ; one eighth of xdiode, 6 to 22 uA
xbias_p load_bias load_bias vdd vdd sg13_lv_pmos w=1u l=0.5u ; diode for the load copy, long for low CLM
xdet_load det_src load_bias vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 ; eight times xbias_p, load current equal to the DAC current
xdet_en out in_n det_src vdd sg13_lv_pmos w=4u l=0.13u ; load on only while the phase is high
xdet_ramp out ramp vss vss sg13_lv_nmos w=3u l=0.2u ; wide against the load copy, so the trip sits just above the threshold
xdet_reset out in_n vss vss sg13_lv_nmos w=1u l=0.2u ; clears out on the falling phase, independent of the ramp

* KEEPER
xkeep out outb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; takes out to the rail at low codes, where the load copy is weak

* COMPLEMENT
xoutb_p outb out vdd vdd sg13_lv_pmos w=2u l=0.13u ; complement for the flip-flop
xoutb_n outb out vss vss sg13_lv_nmos w=1u l=0.2u ; complement for the flip-flop
xload_p load outb vdd vdd sg13_lv_pmos w=2u l=0.13u ; dummy, gives outb the gate load that out sees from xoutb
xload_n load outb vss vss sg13_lv_nmos w=1u l=0.2u ; dummy, gives outb the gate load that out sees from xoutb

.ends delay_cell
