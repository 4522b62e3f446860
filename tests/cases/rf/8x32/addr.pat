# addr: 8x32 register-file pattern, written by tests/cases/rf/gen_patterns.tcl
# we waddr din re raddr expect
1 0 F0F0F0F0 0 - -
1 1 E1E1E1E1 1 0 F0F0F0F0
1 2 D2D2D2D2 1 1 E1E1E1E1
1 3 C3C3C3C3 1 2 D2D2D2D2
1 4 B4B4B4B4 1 3 C3C3C3C3
1 5 A5A5A5A5 1 4 B4B4B4B4
1 6 96969696 1 5 A5A5A5A5
1 7 87878787 1 6 96969696
0 - - 1 7 87878787
