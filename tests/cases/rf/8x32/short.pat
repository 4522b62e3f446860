# short: 8x32 register-file pattern, written by tests/cases/rf/gen_patterns.tcl
# we waddr din re raddr expect
1 0 F0F0F0F0 0 - -
1 1 1E1E1E1E 1 0 F0F0F0F0
1 3 C3C3C3C3 0 - -
1 2 2D2D2D2D 1 3 C3C3C3C3
1 6 96969696 1 1 1E1E1E1E
1 7 78787878 1 6 96969696
1 5 A5A5A5A5 1 2 2D2D2D2D
1 4 4B4B4B4B 1 5 A5A5A5A5
0 - - 1 7 78787878
0 - - 0 - -
0 - - 1 4 4B4B4B4B
