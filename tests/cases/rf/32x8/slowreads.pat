# slowreads: 32x8 register-file pattern, written by tests/cases/rf/gen_patterns.tcl
# we waddr din re raddr expect
1 0 55 0 - -
1 1 00 0 - -
1 2 AA 0 - -
1 3 00 0 - -
0 - - 1 0 55
0 - - 1 2 AA
0 - - 1 0 55
