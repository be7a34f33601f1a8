* Hand-set codes at the typical corner. code5 keeps D5 at least 50 ps above the cell
* minimum at every corner (67 ps at typical, 52 ps at slow_cold), and code1 equals it.
* Codes 2 to 4 were moved from the cell bench's choice (100, 70, 48) to space the edges
* by 50 ps in the running channel, where cells at low codes settle later than their first
* edge from the operating point.
.param code1 = 145
.param code2 = 109
.param code3 = 82
.param code4 = 61
.param code5 = 145
