# taf: TAF pattern case 'default' on a 8x32 register file, written by taf/loader.tcl
# TAF_L slot i -> word floor(i/32), bit i mod 32; TAF_H slot i -> bit 64+i likewise; cycle c writes word c, reads word c-1
# we waddr din re raddr expect
1 0 FFFF0F01 0 - -
1 1 010FFFFF 1 0 FFFF0F01
1 2 FF070000 1 1 010FFFFF
1 3 000007FF 1 2 FF070000
0 - - 1 3 000007FF
