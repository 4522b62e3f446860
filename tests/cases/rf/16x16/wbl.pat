# wbl: 16x16 register-file pattern, written by tests/cases/rf/gen_patterns.tcl
# we waddr din re raddr expect
1 0 5555 0 - -
1 15 AAAA 1 0 5555
0 - - 1 15 AAAA
