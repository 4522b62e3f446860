# checker_inv: 8x32 register-file pattern, written by tests/cases/rf/gen_patterns.tcl
# we waddr din re raddr expect
1 0 AAAAAAAA 0 - -
1 1 55555555 1 0 AAAAAAAA
1 2 AAAAAAAA 1 1 55555555
1 3 55555555 1 2 AAAAAAAA
1 4 AAAAAAAA 1 3 55555555
1 5 55555555 1 4 AAAAAAAA
1 6 AAAAAAAA 1 5 55555555
1 7 55555555 1 6 AAAAAAAA
0 - - 1 7 55555555
