// tile/rtl/taf_rf_tile.v -- the real client of the register file (issue 14):
// the TAF side of the LO modulator (paper Fig. 16) with its pattern store in
// one register-file macro. The macro is named by `RF_MACRO and sized by
// `RF_WORDS x `RF_BITS (`RF_ABITS address bits); tile/tile.tcl sets them from
// the variant, so any variant with 4 <= bits <= 32 and words*bits >= 128 fits.
//
// Store (tests/cases/taf/README): a 128-bit pattern word w occupies 2R rows,
// R = 64/BITS: row 2Rw + r holds TAF_L bits [BITS*r +: BITS] (grid slots
// BITS*r ..), row 2Rw + R + r the same slots of TAF_H.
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
module taf_rf_tile #(
    parameter WORDS = `RF_WORDS,
    parameter BITS  = `RF_BITS,
    parameter ABITS = `RF_ABITS,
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
    output wire             wrap
);
    localparam R  = 64 / BITS;          // rows per half word
    localparam SB = $clog2(BITS);       // slot bits within a row
    localparam GB = 6 - SB;             // segment (row) bits

    // ---- write port: the load interface, registered ------------------------
    reg             we_q;
    reg [ABITS-1:0] waddr_q;
    reg [BITS-1:0]  din_q;
    always @(posedge clk) begin
        we_q    <= rst_n & ld_we;
        waddr_q <= ld_addr;
        din_q   <= ld_data;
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

    // ---- the macro -------------------------------------------------------------
    wire [BITS-1:0] dout;
    `RF_MACRO u_rf (
        .CLK(clk), .WE(we_q), .WADDR(waddr_q), .DIN(din_q),
        .RE(rd), .RADDR(row[ABITS-1:0]), .DOUT(dout));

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
