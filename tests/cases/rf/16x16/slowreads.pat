# slowreads: 16x16 register-file pattern, written by tests/cases/rf/gen_patterns.tcl
# we waddr din re raddr expect
1 0 5555 0 - -
1 1 0000 0 - -
1 2 AAAA 0 - -
1 3 0000 0 - -
0 - - 1 0 5555
0 - - 1 2 AAAA
0 - - 1 0 5555
