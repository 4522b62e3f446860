# corners: 16x16 register-file pattern, written by tests/cases/rf/gen_patterns.tcl
# we waddr din re raddr expect
1 0 F0F0 0 - -
1 1 1E1E 1 0 F0F0
1 3 C3C3 0 - -
1 2 2D2D 1 3 C3C3
1 15 0F0F 1 1 1E1E
1 13 D2D2 1 2 2D2D
1 12 3C3C 1 15 0F0F
1 14 E1E1 1 15 0F0F
1 10 5A5A 1 13 D2D2
1 9 6969 1 12 3C3C
1 11 B4B4 1 14 E1E1
1 8 8787 1 9 6969
0 - - 1 11 B4B4
0 - - 0 - -
0 - - 1 8 8787
