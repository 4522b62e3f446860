# clk_low: 8x32 register-file pattern, written by tests/cases/rf/gen_patterns.tcl
# we waddr din re raddr expect
1 0 00000000 0 7 -
1 1 55555555 0 - -
1 2 AAAAAAAA 0 - -
1 3 55555555 0 - -
1 4 AAAAAAAA 0 - -
1 5 55555555 0 - -
1 6 AAAAAAAA 0 - -
1 7 FFFFFFFF 0 - -
0 0 00000000 0 0 -
0 7 FFFFFFFF 1 7 FFFFFFFF
0 - - 1 0 00000000
1 0 FFFFFFFF 1 7 FFFFFFFF
0 - - 1 0 FFFFFFFF
0 - - 1 7 FFFFFFFF
