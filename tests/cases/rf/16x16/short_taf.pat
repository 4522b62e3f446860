# short_taf: 16x16 register-file pattern, written by tests/cases/rf/gen_patterns.tcl
# we waddr din re raddr expect
1 0 0F01 0 - -
1 1 FFFF 1 0 0F01
1 3 010F 0 - -
1 2 FFFF 1 3 010F
1 6 07FF 1 1 FFFF
1 7 0000 1 6 07FF
1 5 FF07 1 2 FFFF
1 4 0000 1 5 FF07
1 12 3C3C 1 7 0000
1 13 D2D2 1 12 3C3C
1 15 0F0F 1 4 0000
1 14 E1E1 1 15 0F0F
1 10 5A5A 1 13 D2D2
1 11 B4B4 1 10 5A5A
1 9 6969 1 14 E1E1
1 8 8787 1 9 6969
0 - - 1 11 B4B4
0 - - 0 - -
0 - - 1 8 8787
