# worst: 16x16 register-file pattern, written by tests/cases/rf/gen_patterns.tcl
# we waddr din re raddr expect
1 10 5555 0 - -
1 5 AAAA 1 10 5555
1 10 AAAA 1 5 AAAA
1 5 5555 1 10 AAAA
0 - - 1 5 5555
0 - - 1 10 AAAA
0 11 AAAA 0 11 AAAA
1 11 5555 0 - AAAA
0 - - 1 11 5555
0 10 5555 1 10 AAAA
0 - - 1 5 5555
0 - - 1 10 AAAA
