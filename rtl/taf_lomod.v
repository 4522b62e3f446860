// taf_lomod.v -- pattern store, wraparound counter and the two 64-to-1 muxes
// (paper Fig. 16, without the analog mixing DFF). The store holds WORDS
// 128-bit words, written 32 bits at a time: waddr = {word, lane}, lane 0 =
// bits [31:0] ... lane 3 = bits [127:96]. With run high, the streams taf_h and
// taf_l give, in the cycle after each edge, bit pos of the current word.
module taf_lomod #(
    parameter WORDS = 2,
    parameter WB    = (WORDS > 1) ? $clog2(WORDS) : 1
) (
    input  wire          clk,
    input  wire          rst_n,
    input  wire          run,
    input  wire [WB-1:0] last,
    input  wire          we,
    input  wire [WB+1:0] waddr,
    input  wire [31:0]   wdata,
    output wire          taf_h,
    output wire          taf_l,
    output wire [5:0]    pos,
    output wire [WB-1:0] word,
    output wire          wrap
);
    reg [127:0] store [0:WORDS-1];
    always @(posedge clk)
        if (we) case (waddr[1:0])
            2'd0: store[waddr[WB+1:2]][31:0]   <= wdata;
            2'd1: store[waddr[WB+1:2]][63:32]  <= wdata;
            2'd2: store[waddr[WB+1:2]][95:64]  <= wdata;
            2'd3: store[waddr[WB+1:2]][127:96] <= wdata;
        endcase

    taf_counter #(.WORDS(WORDS), .WB(WB)) u_cnt (.clk(clk), .rst_n(rst_n), .en(run),
        .last(last), .pos(pos), .word(word), .wrap(wrap));

    wire [127:0] cur = store[word];
    taf_muxpair u_mux (.h_hi(cur[127:96]), .h_lo(cur[95:64]), .l_hi(cur[63:32]),
        .l_lo(cur[31:0]), .sel(pos), .taf_h(taf_h), .taf_l(taf_l));
endmodule
