// taf_counter.v -- wraparound counter of the LO modulator (paper Fig. 16).
// pos walks the 64 bit positions of a stored 128-bit word; after position 63
// the word index advances, and after word 'last' (<= WORDS-1) it wraps to 0:
// a pattern of (last+1)*64 grid points is read cyclically. wrap is high in
// the cycle of the last position of the last word (one pattern period done).
module taf_counter #(
    parameter WORDS = 2,                           // stored words (1..)
    parameter WB    = (WORDS > 1) ? $clog2(WORDS) : 1
) (
    input  wire          clk,
    input  wire          rst_n,    // synchronous, active low
    input  wire          en,
    input  wire [WB-1:0] last,     // last word of the walk
    output reg  [5:0]    pos,
    output reg  [WB-1:0] word,
    output wire          wrap
);
    localparam integer LAST_I = WORDS - 1;
    localparam [WB-1:0] LASTW = LAST_I[WB-1:0];
    wire at_last = (word == last) || (word == LASTW);
    assign wrap = (pos == 6'd63) && at_last;
    always @(posedge clk) begin
        if (!rst_n) begin
            pos  <= 6'd0;
            word <= {WB{1'b0}};
        end else if (en) begin
            pos <= pos + 6'd1;
            if (pos == 6'd63) word <= at_last ? {WB{1'b0}} : word + 1'b1;
        end
    end
endmodule
