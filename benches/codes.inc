* Hand-set codes at the typical corner. code5 keeps D5 at least 50 ps above the cell
* minimum at every corner (67 ps at typical, 52 ps at slow_cold), and cell k sits at
* D5 + (k - 1) x 50 ps, so the early edges fall 200, 150, 100 and 50 ps before the late one.
.param code1 = 145
.param code2 = 100
.param code3 = 70
.param code4 = 48
.param code5 = 145
