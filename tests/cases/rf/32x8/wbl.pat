# wbl: 32x8 register-file pattern, written by tests/cases/rf/gen_patterns.tcl
# we waddr din re raddr expect
1 0 55 0 - -
1 31 AA 1 0 55
0 - - 1 31 AA
