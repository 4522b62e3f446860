# tight: 32x8 register-file pattern, written by tests/cases/rf/gen_patterns.tcl
# we waddr din re raddr expect
1 0 F0 0 - -
1 1 1E 1 0 F0
1 3 C3 1 1 1E
1 7 78 1 3 C3
1 15 0F 1 7 78
1 31 F0 1 15 0F
0 15 - 1 31 F0
0 - - 1 15 0F
