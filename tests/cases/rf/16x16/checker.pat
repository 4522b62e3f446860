# checker: 16x16 register-file pattern, written by tests/cases/rf/gen_patterns.tcl
# we waddr din re raddr expect
1 0 5555 0 - -
1 1 AAAA 1 0 5555
1 2 5555 1 1 AAAA
1 3 AAAA 1 2 5555
1 4 5555 1 3 AAAA
1 5 AAAA 1 4 5555
1 6 5555 1 5 AAAA
1 7 AAAA 1 6 5555
1 8 5555 1 7 AAAA
1 9 AAAA 1 8 5555
1 10 5555 1 9 AAAA
1 11 AAAA 1 10 5555
1 12 5555 1 11 AAAA
1 13 AAAA 1 12 5555
1 14 5555 1 13 AAAA
1 15 AAAA 1 14 5555
0 - - 1 15 AAAA
