# addr: 16x16 register-file pattern, written by tests/cases/rf/gen_patterns.tcl
# we waddr din re raddr expect
1 0 F0F0 0 - -
1 1 E1E1 1 0 F0F0
1 2 D2D2 1 1 E1E1
1 3 C3C3 1 2 D2D2
1 4 B4B4 1 3 C3C3
1 5 A5A5 1 4 B4B4
1 6 9696 1 5 A5A5
1 7 8787 1 6 9696
1 8 7878 1 7 8787
1 9 6969 1 8 7878
1 10 5A5A 1 9 6969
1 11 4B4B 1 10 5A5A
1 12 3C3C 1 11 4B4B
1 13 2D2D 1 12 3C3C
1 14 1E1E 1 13 2D2D
1 15 0F0F 1 14 1E1E
0 - - 1 15 0F0F
