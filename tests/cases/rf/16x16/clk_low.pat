# clk_low: 16x16 register-file pattern, written by tests/cases/rf/gen_patterns.tcl
# we waddr din re raddr expect
1 0 0000 0 15 -
1 9 5555 0 - -
1 10 AAAA 0 - -
1 11 5555 0 - -
1 12 AAAA 0 - -
1 13 5555 0 - -
1 14 AAAA 0 - -
1 15 FFFF 0 - -
0 0 0000 0 0 -
0 15 FFFF 1 15 FFFF
0 - - 1 0 0000
1 0 FFFF 1 15 FFFF
0 - - 1 0 FFFF
0 - - 1 15 FFFF
