# checker_inv: 16x16 register-file pattern, written by tests/cases/rf/gen_patterns.tcl
# we waddr din re raddr expect
1 0 AAAA 0 - -
1 1 5555 1 0 AAAA
1 2 AAAA 1 1 5555
1 3 5555 1 2 AAAA
1 4 AAAA 1 3 5555
1 5 5555 1 4 AAAA
1 6 AAAA 1 5 5555
1 7 5555 1 6 AAAA
1 8 AAAA 1 7 5555
1 9 5555 1 8 AAAA
1 10 AAAA 1 9 5555
1 11 5555 1 10 AAAA
1 12 AAAA 1 11 5555
1 13 5555 1 12 AAAA
1 14 AAAA 1 13 5555
1 15 5555 1 14 AAAA
0 - - 1 15 5555
