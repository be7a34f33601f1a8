* Hand-set codes, one set for the three corners. code5 puts D5 about 90 ps above the cell
* minimum at typical, and code1 equals it, so edges 1 and 5 stay 200 ps apart. Codes 2
* to 4 split the 200 ps into bins of 45, 40, 45 and 70 ps at typical on the drawn slice,
* and every bin stays at 40 ps or more at slow_cold and fast_hot.
.param code1 = 145
.param code2 = 116
.param code3 = 93
.param code4 = 75
.param code5 = 145
