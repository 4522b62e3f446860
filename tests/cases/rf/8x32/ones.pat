# ones: 8x32 register-file pattern, written by tests/cases/rf/gen_patterns.tcl
# we waddr din re raddr expect
1 0 FFFFFFFF 0 - -
1 1 FFFFFFFF 1 0 FFFFFFFF
1 2 FFFFFFFF 1 1 FFFFFFFF
1 3 FFFFFFFF 1 2 FFFFFFFF
1 4 FFFFFFFF 1 3 FFFFFFFF
1 5 FFFFFFFF 1 4 FFFFFFFF
1 6 FFFFFFFF 1 5 FFFFFFFF
1 7 FFFFFFFF 1 6 FFFFFFFF
0 - - 1 7 FFFFFFFF
