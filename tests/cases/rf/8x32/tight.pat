# tight: 8x32 register-file pattern, written by tests/cases/rf/gen_patterns.tcl
# we waddr din re raddr expect
1 0 F0F0F0F0 0 - -
1 1 1E1E1E1E 1 0 F0F0F0F0
1 3 C3C3C3C3 1 1 1E1E1E1E
1 7 78787878 1 3 C3C3C3C3
0 3 - 1 7 78787878
0 - - 1 3 C3C3C3C3
