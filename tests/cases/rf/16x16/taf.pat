# taf: TAF pattern case 'default' on a 16x16 register file, written by taf/loader.tcl
# TAF_L slot i -> word floor(i/16), bit i mod 16; TAF_H slot i -> bit 64+i likewise; cycle c writes word c, reads word c-1
# we waddr din re raddr expect
1 0 0F01 0 - -
1 1 FFFF 1 0 0F01
1 2 FFFF 1 1 FFFF
1 3 010F 1 2 FFFF
1 4 0000 1 3 010F
1 5 FF07 1 4 0000
1 6 07FF 1 5 FF07
1 7 0000 1 6 07FF
0 - - 1 7 0000
