* Static code pins tied through 1 kOhm to the levels of the hand-set codes
.func bit(code, k) {vdd * (floor(code / 2**k) - 2 * floor(code / 2**(k + 1)))}
vc1_0 c1_0 0 {bit(code1, 0)}
vc1_1 c1_1 0 {bit(code1, 1)}
vc1_2 c1_2 0 {bit(code1, 2)}
vc1_3 c1_3 0 {bit(code1, 3)}
vc1_4 c1_4 0 {bit(code1, 4)}
vc1_5 c1_5 0 {bit(code1, 5)}
vc1_6 c1_6 0 {bit(code1, 6)}
vc1_7 c1_7 0 {bit(code1, 7)}
vc2_0 c2_0 0 {bit(code2, 0)}
vc2_1 c2_1 0 {bit(code2, 1)}
vc2_2 c2_2 0 {bit(code2, 2)}
vc2_3 c2_3 0 {bit(code2, 3)}
vc2_4 c2_4 0 {bit(code2, 4)}
vc2_5 c2_5 0 {bit(code2, 5)}
vc2_6 c2_6 0 {bit(code2, 6)}
vc2_7 c2_7 0 {bit(code2, 7)}
vc3_0 c3_0 0 {bit(code3, 0)}
vc3_1 c3_1 0 {bit(code3, 1)}
vc3_2 c3_2 0 {bit(code3, 2)}
vc3_3 c3_3 0 {bit(code3, 3)}
vc3_4 c3_4 0 {bit(code3, 4)}
vc3_5 c3_5 0 {bit(code3, 5)}
vc3_6 c3_6 0 {bit(code3, 6)}
vc3_7 c3_7 0 {bit(code3, 7)}
vc4_0 c4_0 0 {bit(code4, 0)}
vc4_1 c4_1 0 {bit(code4, 1)}
vc4_2 c4_2 0 {bit(code4, 2)}
vc4_3 c4_3 0 {bit(code4, 3)}
vc4_4 c4_4 0 {bit(code4, 4)}
vc4_5 c4_5 0 {bit(code4, 5)}
vc4_6 c4_6 0 {bit(code4, 6)}
vc4_7 c4_7 0 {bit(code4, 7)}
vc5_0 c5_0 0 {bit(code5, 0)}
vc5_1 c5_1 0 {bit(code5, 1)}
vc5_2 c5_2 0 {bit(code5, 2)}
vc5_3 c5_3 0 {bit(code5, 3)}
vc5_4 c5_4 0 {bit(code5, 4)}
vc5_5 c5_5 0 {bit(code5, 5)}
vc5_6 c5_6 0 {bit(code5, 6)}
vc5_7 c5_7 0 {bit(code5, 7)}
rc1_0 c1_0 code1_0 1k
rc1_1 c1_1 code1_1 1k
rc1_2 c1_2 code1_2 1k
rc1_3 c1_3 code1_3 1k
rc1_4 c1_4 code1_4 1k
rc1_5 c1_5 code1_5 1k
rc1_6 c1_6 code1_6 1k
rc1_7 c1_7 code1_7 1k
rc2_0 c2_0 code2_0 1k
rc2_1 c2_1 code2_1 1k
rc2_2 c2_2 code2_2 1k
rc2_3 c2_3 code2_3 1k
rc2_4 c2_4 code2_4 1k
rc2_5 c2_5 code2_5 1k
rc2_6 c2_6 code2_6 1k
rc2_7 c2_7 code2_7 1k
rc3_0 c3_0 code3_0 1k
rc3_1 c3_1 code3_1 1k
rc3_2 c3_2 code3_2 1k
rc3_3 c3_3 code3_3 1k
rc3_4 c3_4 code3_4 1k
rc3_5 c3_5 code3_5 1k
rc3_6 c3_6 code3_6 1k
rc3_7 c3_7 code3_7 1k
rc4_0 c4_0 code4_0 1k
rc4_1 c4_1 code4_1 1k
rc4_2 c4_2 code4_2 1k
rc4_3 c4_3 code4_3 1k
rc4_4 c4_4 code4_4 1k
rc4_5 c4_5 code4_5 1k
rc4_6 c4_6 code4_6 1k
rc4_7 c4_7 code4_7 1k
rc5_0 c5_0 code5_0 1k
rc5_1 c5_1 code5_1 1k
rc5_2 c5_2 code5_2 1k
rc5_3 c5_3 code5_3 1k
rc5_4 c5_4 code5_4 1k
rc5_5 c5_5 code5_5 1k
rc5_6 c5_6 code5_6 1k
rc5_7 c5_7 code5_7 1k
