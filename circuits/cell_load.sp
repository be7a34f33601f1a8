* CELL LOAD
.subckt cell_load in vdd vss

* The delay cell's input gates, each with its channel tied to the rail it switches
* from. A delay cell with iin tied low left its switch's source floating and took 1.5 fF
* less than a running cell at slow_cold. A switch with its drain on a ramp node of its own
* took 3.7 fF more, because that node falls during the edge, and slowed the late net's
* edge to 40 ps. These gates take 13.6 fF against the running cell's 12.8 fF.
xpullup vdd in vdd vdd sg13_lv_pmos w=1u l=0.13u ; gate of the cell's xpullup
xswitch vss in vss vss sg13_lv_nmos w=6u l=0.13u ng=3 ; gate of the cell's xswitch
xinv_p in_n in vdd vdd sg13_lv_pmos w=1u l=0.13u ; as in delay_cell
xinv_n in_n in vss vss sg13_lv_nmos w=1u l=0.2u ; as in delay_cell

* GATES ON IN_N
xen_p vdd in_n vdd vdd sg13_lv_pmos w=4u l=0.13u ; gate of xdet_en
xreset_n vss in_n vss vss sg13_lv_nmos w=1u l=0.2u ; gate of xdet_reset

.ends cell_load
