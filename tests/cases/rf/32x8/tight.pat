# tight: 32x8 register-file pattern, written by tests/cases/rf/gen_patterns.tcl
# we waddr din re raddr expect
1 0 F0 0 - -
1 31 0F 0 - -
1 1 E1 1 0 F0
1 30 1E 1 31 0F
0 - - 1 1 E1
0 - - 1 30 1E
0 - - 1 0 F0
