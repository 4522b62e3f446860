# tight: 16x16 register-file pattern, written by tests/cases/rf/gen_patterns.tcl
# we waddr din re raddr expect
1 0 F0F0 0 - -
1 1 1E1E 1 0 F0F0
1 3 C3C3 1 1 1E1E
1 7 7878 1 3 C3C3
1 15 0F0F 1 7 7878
0 7 - 1 15 0F0F
0 - - 1 7 7878
