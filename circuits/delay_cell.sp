* DELAY CELL
.subckt delay_cell in iin out outb vdd vss

* STARVING MIRROR
* The starving device's channel charge changes on every edge, as its drain steps from
* vss into saturation and back, and the kick lifts iin for the length of the ramp. The
* node finds its running level 15 to 20 periods after the operating point, so the cell
* bench times its anchor codes in the running state. Without the MIM the creep was
* shorter, but the DAC and mirror noise reached the ramp unfiltered and the path jitter
* rose to 1.64 ps at slow_cold.
xdiode iin iin vss vss sg13_lv_nmos w=5u l=1u ; 20 to 70 uA from the DAC
xstarve starve_drain iin vss vss sg13_lv_nmos w=15u l=1u ng=3 ; three diodes wide, gain 3, about 2 % gain matching
xcap_mirror iin vss cap_cmim w=26u l=26u ; about 1 pF, filters the DAC and mirror noise

* STARVED STAGE
xpullup ramp in vdd vdd sg13_lv_pmos w=1u l=0.13u ; recharges the ramp node inside the low half period, small input load
xswitch ramp in starve_drain vss sg13_lv_nmos w=6u l=0.13u ng=3 ; low drop at slow_cold, narrower moves the top-code supply slope there past -0.35 ps/mV
xcap_ramp ramp vss cap_cmim w=4.0u l=4.0u ; about 24 fF, with about 25 fF of devices and 7 fF of wire

* DETECTOR
* out is pulled up by a copy of the DAC current and held low by xdet_ramp until the
* ramp falls near the NMOS threshold. A trip set by the NMOS rather than by vdd - |Vtp|
* makes the ramp time grow with vdd, which offsets the faster logic stages. An inverter
* or NOR on the ramp trips near vdd - |Vtp| and gave -0.9 ps/mV at slow_cold.
* xdet_load's channel kicks load_bias on every edge in the same way. The load copy
* runs at a quarter of the load current so that node settles in about five periods,
* against more than ten at a sixteenth.
xinv_p in_n in vdd vdd sg13_lv_pmos w=1u l=0.13u ; only drives the enable and reset gates
xinv_n in_n in vss vss sg13_lv_nmos w=1u l=0.2u ; 0.2 um for its lower threshold at slow_cold
xbias_n load_bias iin vss vss sg13_lv_nmos w=1.25u l=0.5u ; static, 7.7 uA at code 51 at slow_cold
xbias_p load_bias load_bias vdd vdd sg13_lv_pmos w=4u l=0.5u ; diode for the load copy, long for low CLM
xdet_load det_src load_bias vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 ; four times xbias_p, so about the DAC current

* The lift adds pull-up current once the ramp is below vdd - |Vtp|. At fast_hot that
* is well above the NMOS trip, so the trip follows vdd in part and the worst supply
* slope there is 0.29 ps/mV instead of 0.42. At slow_cold it barely conducts before the
* trip, where the slope is already low.
xdet_lift det_src ramp vdd vdd sg13_lv_pmos w=1u l=0.13u ; sets the fast_hot supply slope, then holds out at the rail once the ramp is low

* xdet_ramp was doubled from 3 um for a sharper out edge at the trip. Its lower trip
* makes every ramp longer, so the ramp MIM went from 34 to 24 fF to keep the delays.
* With the shorter out wire of the drawing they took the slow_cold path jitter of the
* drawn slice from 1.61 to 1.36 ps.
xdet_en out in_n det_src vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; load on only while the phase is high, one drain on out
xdet_ramp out ramp vss vss sg13_lv_nmos w=6u l=0.2u ng=2 ; trip just above the threshold, one drain on out
xdet_reset out in_n vss vss sg13_lv_nmos w=1u l=0.2u ; clears out on the falling phase, independent of the ramp

* There is no keeper on out. Its positive feedback at the trip made the .noise estimate
* of the detector grow to 13 ps at fast_hot, and the lift already holds out at the rail.

* COMPLEMENT
xoutb_p outb out vdd vdd sg13_lv_pmos w=2u l=0.13u ; complement for the flip-flop
xoutb_n outb out vss vss sg13_lv_nmos w=1u l=0.2u ; complement for the flip-flop
xload_p load outb vdd vdd sg13_lv_pmos w=2u l=0.13u ; dummy, gives outb the gate load that out sees from xoutb
xload_n load outb vss vss sg13_lv_nmos w=1u l=0.2u ; dummy, gives outb the gate load that out sees from xoutb

.ends delay_cell
