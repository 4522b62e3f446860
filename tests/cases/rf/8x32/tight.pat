# tight: 8x32 register-file pattern, written by tests/cases/rf/gen_patterns.tcl
# we waddr din re raddr expect
1 0 F0F0F0F0 0 - -
1 7 0F0F0F0F 0 - -
1 1 E1E1E1E1 1 0 F0F0F0F0
1 6 1E1E1E1E 1 7 0F0F0F0F
0 - - 1 1 E1E1E1E1
0 - - 1 6 1E1E1E1E
0 - - 1 0 F0F0F0F0
