# clk_low: 32x8 register-file pattern, written by tests/cases/rf/gen_patterns.tcl
# we waddr din re raddr expect
1 0 00 0 31 -
1 25 55 0 - -
1 26 AA 0 - -
1 27 55 0 - -
1 28 AA 0 - -
1 29 55 0 - -
1 30 AA 0 - -
1 31 FF 0 - -
0 0 00 0 0 -
0 31 FF 1 31 FF
0 - - 1 0 00
1 0 FF 1 31 FF
0 - - 1 0 FF
0 - - 1 31 FF
