* Hand-set codes, one set for the three corners. code5 puts D5 about 85 ps above the cell
* minimum at typical, and code1 equals it, so edges 1 and 5 stay 200 ps apart. The drawn
* slice spreads the other edges 1.3 times wider at slow_cold than at fast_hot, so codes 2
* to 4 split the 200 ps into bins of about 45, 45, 45 and 65 ps at typical. That keeps
* every bin near 40 ps or more at slow_cold (bin 4) and fast_hot (bins 1 to 3).
.param code1 = 145
.param code2 = 116
.param code3 = 93
.param code4 = 75
.param code5 = 145
