# worst: 8x32 register-file pattern, written by tests/cases/rf/gen_patterns.tcl
# we waddr din re raddr expect
1 2 55555555 0 - -
1 5 AAAAAAAA 1 2 55555555
1 2 AAAAAAAA 1 5 AAAAAAAA
1 5 55555555 1 2 AAAAAAAA
0 - - 1 5 55555555
0 - - 1 2 AAAAAAAA
0 3 AAAAAAAA 0 3 AAAAAAAA
1 3 55555555 0 - AAAAAAAA
0 - - 1 3 55555555
0 2 55555555 1 2 AAAAAAAA
0 - - 1 5 55555555
0 - - 1 2 AAAAAAAA
