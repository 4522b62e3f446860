# taf: TAF pattern case 'default' on a 32x8 register file, written by taf/loader.tcl
# TAF_L slot i -> word floor(i/8), bit i mod 8; TAF_H slot i -> bit 64+i likewise; cycle c writes word c, reads word c-1
# we waddr din re raddr expect
1 0 01 0 - -
1 1 0F 1 0 01
1 2 FF 1 1 0F
1 3 FF 1 2 FF
1 4 FF 1 3 FF
1 5 FF 1 4 FF
1 6 0F 1 5 FF
1 7 01 1 6 0F
1 8 00 1 7 01
1 9 00 1 8 00
1 10 07 1 9 00
1 11 FF 1 10 07
1 12 FF 1 11 FF
1 13 07 1 12 FF
1 14 00 1 13 07
1 15 00 1 14 00
0 - - 1 15 00
