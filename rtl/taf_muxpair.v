// taf_muxpair.v -- the two 64-to-1 muxes of the LO modulator: one stored
// 128-bit word, TAF_H in bits [127:64] and TAF_L in [63:0], bit i of a half
// = grid slot i. The halves come in as 32-bit ports (d_cosim takes at most
// 32 bits per port). Both muxes take the counter's position as their select.
module taf_muxpair (
    input  wire [31:0] h_hi,   // word bits [127:96]
    input  wire [31:0] h_lo,   // word bits [95:64]
    input  wire [31:0] l_hi,   // word bits [63:32]
    input  wire [31:0] l_lo,   // word bits [31:0]
    input  wire [5:0]  sel,
    output wire        taf_h,
    output wire        taf_l
);
    taf_mux64 u_h (.d({h_hi, h_lo}), .sel(sel), .y(taf_h));
    taf_mux64 u_l (.d({l_hi, l_lo}), .sel(sel), .y(taf_l));
endmodule
