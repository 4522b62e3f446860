# short_taf: 8x32 register-file pattern, written by tests/cases/rf/gen_patterns.tcl
# we waddr din re raddr expect
1 0 FFFF0F01 0 - -
1 1 010FFFFF 1 0 FFFF0F01
1 3 000007FF 0 - -
1 2 FF070000 1 3 000007FF
1 6 96969696 1 1 010FFFFF
1 7 78787878 1 6 96969696
1 5 A5A5A5A5 1 2 FF070000
1 4 4B4B4B4B 1 5 A5A5A5A5
0 - - 1 7 78787878
0 - - 0 - -
0 - - 1 4 4B4B4B4B
