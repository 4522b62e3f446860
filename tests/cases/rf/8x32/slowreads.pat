# slowreads: 8x32 register-file pattern, written by tests/cases/rf/gen_patterns.tcl
# we waddr din re raddr expect
1 0 55555555 0 - -
1 1 00000000 0 - -
1 2 AAAAAAAA 0 - -
1 3 00000000 0 - -
0 - - 1 0 55555555
0 - - 1 2 AAAAAAAA
0 - - 1 0 55555555
