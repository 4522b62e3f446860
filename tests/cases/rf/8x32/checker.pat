# checker: 8x32 register-file pattern, written by tests/cases/rf/gen_patterns.tcl
# we waddr din re raddr expect
1 0 55555555 0 - -
1 1 AAAAAAAA 1 0 55555555
1 2 55555555 1 1 AAAAAAAA
1 3 AAAAAAAA 1 2 55555555
1 4 55555555 1 3 AAAAAAAA
1 5 AAAAAAAA 1 4 55555555
1 6 55555555 1 5 AAAAAAAA
1 7 AAAAAAAA 1 6 55555555
0 - - 1 7 AAAAAAAA
