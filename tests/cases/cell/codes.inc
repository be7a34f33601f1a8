* Hand-set codes of the channel
.param code1 = 12 code2 = 77
.param code3 = 130
.param code4=181
.param code5 = 200
