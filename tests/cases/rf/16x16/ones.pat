# ones: 16x16 register-file pattern, written by tests/cases/rf/gen_patterns.tcl
# we waddr din re raddr expect
1 0 FFFF 0 - -
1 1 FFFF 1 0 FFFF
1 2 FFFF 1 1 FFFF
1 3 FFFF 1 2 FFFF
1 4 FFFF 1 3 FFFF
1 5 FFFF 1 4 FFFF
1 6 FFFF 1 5 FFFF
1 7 FFFF 1 6 FFFF
1 8 FFFF 1 7 FFFF
1 9 FFFF 1 8 FFFF
1 10 FFFF 1 9 FFFF
1 11 FFFF 1 10 FFFF
1 12 FFFF 1 11 FFFF
1 13 FFFF 1 12 FFFF
1 14 FFFF 1 13 FFFF
1 15 FFFF 1 14 FFFF
0 - - 1 15 FFFF
