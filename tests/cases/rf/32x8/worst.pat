# worst: 32x8 register-file pattern, written by tests/cases/rf/gen_patterns.tcl
# we waddr din re raddr expect
1 10 55 0 - -
1 21 AA 1 10 55
1 10 AA 1 21 AA
1 21 55 1 10 AA
0 - - 1 21 55
0 - - 1 10 AA
0 11 AA 0 11 AA
1 11 55 0 - AA
0 - - 1 11 55
0 10 55 1 10 AA
0 - - 1 21 55
0 - - 1 10 AA
