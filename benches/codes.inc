* Hand-set codes at the typical corner, from the cell bench's running-state delays.
* code5 puts D5 about 68 ps above the cell minimum at typical, code1 equals it, and
* codes 2 to 4 space the edges by 50 ps.
.param code1 = 145
.param code2 = 99
.param code3 = 68
.param code4 = 46
.param code5 = 145
