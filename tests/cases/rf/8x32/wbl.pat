# wbl: 8x32 register-file pattern, written by tests/cases/rf/gen_patterns.tcl
# we waddr din re raddr expect
1 0 55555555 0 - -
1 7 AAAAAAAA 1 0 55555555
0 - - 1 7 AAAAAAAA
