* Hand-set codes at the typical corner. code5 puts D5 about 85 ps above the cell minimum
* at typical, and code1 equals it. Codes 2 to 4 space the swept edges by 50 ps. They sit
* 5 to 14 ps closer in cell delay than 50 ps steps, because the flip-flops see the slower
* output edges of low codes late.
.param code1 = 145
.param code2 = 110
.param code3 = 83
.param code4 = 63
.param code5 = 145
