# corners: 32x8 register-file pattern, written by tests/cases/rf/gen_patterns.tcl
# we waddr din re raddr expect
1 0 F0 0 - -
1 1 1E 1 0 F0
1 3 C3 0 - -
1 2 2D 1 3 C3
1 6 96 1 1 1E
1 7 78 1 6 96
1 5 A5 1 2 2D
1 30 1E 1 7 78
1 26 A5 1 5 A5
1 27 4B 1 30 1E
1 31 F0 1 30 1E
1 29 2D 1 26 A5
1 17 E1 1 27 4B
1 19 3C 1 31 F0
1 18 D2 1 29 2D
1 16 0F 1 17 E1
0 - - 1 19 3C
0 - - 0 - -
0 - - 1 16 0F
