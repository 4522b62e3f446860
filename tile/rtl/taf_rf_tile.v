// tile/rtl/taf_rf_tile.v -- the real client of the register files: the TAF
// side of the LO modulator (paper Fig. 16) with its pattern stores in
// register-file macros, one per channel (module taf_rf_chan). Channel A's
// macro is named by `RF_MACRO and sized by `RF_WORDS x `RF_BITS (`RF_ABITS
// address bits); with `RF_B_MACRO (sized by `RF_B_WORDS, `RF_B_BITS,
// `RF_B_ABITS) a second channel B with its own macro, load port and outputs
// plays beside it on the same clock and run. tile/tile.tcl sets them from the
// variants, so any variant with 4 <= bits <= 32 and words*bits >= 128 fits.
//
// Store of a channel (tests/cases/taf/README): a 128-bit pattern word w
// occupies 2R rows, R = 64/BITS: row 2Rw + r holds TAF_L bits
// [BITS*r +: BITS] (grid slots BITS*r ..), row 2Rw + R + r the same slots
// of TAF_H.
// Load: ld_we/ld_addr/ld_data are registered and drive the write port
//   (WE, WADDR, DIN): one row per cycle.
// Play (run high): first the rows of word 0, segment 0 are read (prime, 4
//   cycles), then the wraparound counter (rtl/taf_counter.v) walks the 64
//   slots of each word and wraps after word 'last'. While segment s plays,
//   the read port fetches the TAF_L row (slot 0) and the TAF_H row (slot 1) of
//   the next segment; DOUT is captured one cycle after each read (slots 1, 2)
//   and the rows move into the playing registers at the last slot of s.
//   taf_h/taf_l: registered, the bit of the current slot (one cycle after pos).
`ifndef RF_MACRO
`define RF_MACRO rf16x16
`endif
`ifndef RF_WORDS
`define RF_WORDS 16
`endif
`ifndef RF_BITS
`define RF_BITS 16
`endif
`ifndef RF_ABITS
`define RF_ABITS 4
`endif
module taf_rf_chan #(
    parameter WORDS = 16,
    parameter BITS  = 16,
    parameter ABITS = 4,
    parameter NW    = WORDS * BITS / 128,               // 128-bit pattern words stored
    parameter WB    = (NW > 1) ? $clog2(NW) : 1
) (
    input  wire             clk,
    input  wire             rst_n,     // synchronous, active low
    input  wire             ld_we,
    input  wire [ABITS-1:0] ld_addr,
    input  wire [BITS-1:0]  ld_data,
    input  wire             run,
    input  wire [WB-1:0]    last,      // last pattern word of the walk
    output reg              taf_h,
    output reg              taf_l,
    output wire             wrap,
    // the channel's macro
    output reg              rf_we,
    output reg  [ABITS-1:0] rf_waddr,
    output reg  [BITS-1:0]  rf_din,
    output wire             rf_re,
    output wire [ABITS-1:0] rf_raddr,
    input  wire [BITS-1:0]  rf_dout
);
    localparam R  = 64 / BITS;          // rows per half word
    localparam SB = $clog2(BITS);       // slot bits within a row
    localparam GB = 6 - SB;             // segment (row) bits

    // ---- write port: the load interface, registered ------------------------
    always @(posedge clk) begin
        rf_we    <= rst_n & ld_we;
        rf_waddr <= ld_addr;
        rf_din   <= ld_data;
    end

    // ---- play control ----------------------------------------------------------
    wire go = rst_n & run;
    reg  running;
    reg  [1:0] ps;                      // prime step 0..3
    wire [5:0]    pos;
    wire [WB-1:0] word;
    taf_counter #(.WORDS(NW), .WB(WB)) u_cnt (.clk(clk), .rst_n(go & running), .en(running),
        .last(last), .pos(pos), .word(word), .wrap(wrap));

    wire [SB-1:0] slot = pos[SB-1:0];
    wire [GB-1:0] seg  = pos[5:SB];
    // the row pair to fetch: the next segment, or segment 0 of the next word
    wire          last_seg = (seg == R - 1);
    wire          at_last  = (word == last) || (word == NW - 1);
    wire [WB-1:0] nword    = last_seg ? (at_last ? {WB{1'b0}} : word + 1'b1) : word;
    wire [GB-1:0] nseg     = last_seg ? {GB{1'b0}} : seg + 1'b1;
    wire [WB-1:0] tw       = running ? nword : {WB{1'b0}};
    wire [GB-1:0] ts       = running ? nseg  : {GB{1'b0}};
    // read phase: 0 read TAF_L, 1 read TAF_H + capture TAF_L, 2 capture TAF_H
    wire [SB-1:0] ph       = running ? slot : ps;
    wire          rd       = go & ((ph == 0) | (ph == 1));
    wire [ABITS+WB+1:0] row = tw * (2 * R) + (ph == 1 ? R : 0) + ts;

    // ---- the macro's read port ---------------------------------------------------
    assign rf_re    = rd;
    assign rf_raddr = row[ABITS-1:0];
    wire [BITS-1:0] dout = rf_dout;

    // ---- fetched and playing rows ------------------------------------------
    reg [BITS-1:0] nxt_l, nxt_h, cur_l, cur_h;
    wire swap = running ? (slot == BITS - 1) : (ps == 2'd3);
    always @(posedge clk) begin
        if (!go) begin
            running <= 1'b0;
            ps      <= 2'd0;
            taf_h   <= 1'b0;
            taf_l   <= 1'b0;
        end else begin
            if (!running) ps <= ps + 2'd1;
            if (ph == 1) nxt_l <= dout;
            if (ph == 2) nxt_h <= dout;
            if (swap) begin
                cur_l   <= nxt_l;
                cur_h   <= nxt_h;
                running <= 1'b1;
            end
            taf_h <= running & cur_h[slot];
            taf_l <= running & cur_l[slot];
        end
    end
endmodule

// the tile: channel A (`RF_MACRO, instance u_rf) and, with `RF_B_MACRO,
// channel B (instance u_rf_b)
module taf_rf_tile #(
    parameter WORDS = `RF_WORDS,
    parameter BITS  = `RF_BITS,
    parameter ABITS = `RF_ABITS,
    parameter NW    = WORDS * BITS / 128,
    parameter WB    = (NW > 1) ? $clog2(NW) : 1
`ifdef RF_B_MACRO
    ,
    parameter WORDS_B = `RF_B_WORDS,
    parameter BITS_B  = `RF_B_BITS,
    parameter ABITS_B = `RF_B_ABITS,
    parameter NW_B    = WORDS_B * BITS_B / 128,
    parameter WB_B    = (NW_B > 1) ? $clog2(NW_B) : 1
`endif
) (
    input  wire             clk,
    input  wire             rst_n,     // synchronous, active low
    input  wire             run,
    input  wire             ld_we,
    input  wire [ABITS-1:0] ld_addr,
    input  wire [BITS-1:0]  ld_data,
    input  wire [WB-1:0]    last,      // last pattern word of the walk
    output wire             taf_h,
    output wire             taf_l,
    output wire             wrap
`ifdef RF_B_MACRO
    ,
    input  wire               ld_we_b,
    input  wire [ABITS_B-1:0] ld_addr_b,
    input  wire [BITS_B-1:0]  ld_data_b,
    input  wire [WB_B-1:0]    last_b,
    output wire               taf_h_b,
    output wire               taf_l_b,
    output wire               wrap_b
`endif
);
    wire             we_a, re_a;
    wire [ABITS-1:0] wa_a, ra_a;
    wire [BITS-1:0]  din_a, dout_a;
    taf_rf_chan #(.WORDS(WORDS), .BITS(BITS), .ABITS(ABITS)) u_chan (.clk(clk), .rst_n(rst_n),
        .ld_we(ld_we), .ld_addr(ld_addr), .ld_data(ld_data), .run(run), .last(last),
        .taf_h(taf_h), .taf_l(taf_l), .wrap(wrap),
        .rf_we(we_a), .rf_waddr(wa_a), .rf_din(din_a), .rf_re(re_a), .rf_raddr(ra_a), .rf_dout(dout_a));
    `RF_MACRO u_rf (
        .CLK(clk), .WE(we_a), .WADDR(wa_a), .DIN(din_a),
        .RE(re_a), .RADDR(ra_a), .DOUT(dout_a));
`ifdef RF_B_MACRO
    wire               we_b, re_b;
    wire [ABITS_B-1:0] wa_b, ra_b;
    wire [BITS_B-1:0]  din_b, dout_b;
    taf_rf_chan #(.WORDS(WORDS_B), .BITS(BITS_B), .ABITS(ABITS_B)) u_chan_b (.clk(clk), .rst_n(rst_n),
        .ld_we(ld_we_b), .ld_addr(ld_addr_b), .ld_data(ld_data_b), .run(run), .last(last_b),
        .taf_h(taf_h_b), .taf_l(taf_l_b), .wrap(wrap_b),
        .rf_we(we_b), .rf_waddr(wa_b), .rf_din(din_b), .rf_re(re_b), .rf_raddr(ra_b), .rf_dout(dout_b));
    `RF_B_MACRO u_rf_b (
        .CLK(clk), .WE(we_b), .WADDR(wa_b), .DIN(din_b),
        .RE(re_b), .RADDR(ra_b), .DOUT(dout_b));
`endif
endmodule
