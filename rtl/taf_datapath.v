// taf_datapath.v -- digital side of the TAF datapath (benches/cosim, second
// chained run): the pattern register, the wraparound counter and the two
// 64-to-1 muxes (taf_lomod), the LO mixing DFFs of Fig. 16, the two
// error-feedback modulators (I and Q, dsm_ef) and the DAC mixing DFFs that
// combine the modulated LOs with the modulator's output (section IV-B/C).
// Its four outputs drive the split mixing latches of the I and Q slices.
//
// Only the words the first run's digital side captured from the transistor-
// level DOUT enter here (pattern.hex, written by taf_rfread); they are sent
// into the pattern register 32 bits at a time after reset, as the paper's
// patterns are "sequentially sent into the on-chip DFF array".
//
// Cycle c = after the c-th rising CLK edge with rst_n high (c = 0: reset state).
//   cycles 0 .. 4*NW-1 : store load (lane c), counter held
//   cycle c >= 4*NW    : step s = c - 4*NW; pos = s mod 64, word = (s div 64) mod NW
//                        taf_h = TAF_H[word][pos], taf_l = TAF_L[word][pos]
//                        LO phase s mod 4: loi = 1100.., loq = 0110.. (LOq lags by 90 deg)
//   modulators         : x sampled at every edge from reset on; in cycle c the
//                        output d = D[c-1] (taf/dsm_model.tcl over x[0], x[1], ...)
//   LO mixing DFF      : in cycle c+1: m_h = taf_h(c) XNOR lo(c), m_l likewise
//                        (product of +-1 values: the modulated LOs LO_mod1, LO_mod2)
//   DAC mixing DFF     : in cycle c+2: h = m_h XNOR d[DBIT], l = m_l XNOR d[DBIT]
//                        with d = D[c] (the modulator bit of that step)
//   output register    : on the falling edge of cycle c+2 (half a cycle of set-up
//                        before the slices' latches sample on the next rising edge)
//   slice current      : in cycle c+3, (h + l - 1) * I: +I, 0, -I
// Parameters: MODE/ORDER/A select the NTF of eq. (1) (dsm_ef encoding, A =
// a*2^F); DBIT the modulator output bit that drives the unit slice.
// Trace (trace.hex, $writememh at every rising edge, entry c = the values of
// cycle c, 64 bits, for the first TMAX cycles):
//   [63:48] c  [47:40] pos  [39:32] word  [31:24] d_i  [23:16] d_q
//   [10] wrap [9] taf_h [8] taf_l [7] loi [6] loq [5] ovf_i [4] ovf_q
//   [3] h_i [2] l_i [1] h_q [0] l_q
// (No $fopen/$fwrite: the ngspice shim frees the Verilator context after
// set-up, and file handles live in it; $readmemh/$writememh do not use it.)
module taf_datapath #(
    parameter NW     = 1,
    parameter MODE   = 2,
    parameter ORDER  = 2,
    parameter A      = 10,
    parameter DBIT   = 0,
    parameter TMAX   = 512,
    parameter P = 13, K = 10, N = 4, F = 5
) (
    input  wire         clk,
    input  wire         rst_n,
    input  wire [P-1:0] xi,
    input  wire [P-1:0] xq,
    output reg          hi,
    output reg          li,
    output reg          hq,
    output reg          lq
);
    localparam WB = (NW > 1) ? $clog2(NW) : 1;
    localparam integer LAST_I = NW - 1;
    localparam [WB-1:0] LASTW = LAST_I[WB-1:0];
    localparam integer MODE_I = MODE, ORDER_I = ORDER, A_I = A;
    localparam [2:0] MODE_C = MODE_I[2:0];
    localparam [1:0] ORDER_C = ORDER_I[1:0];
    localparam signed [F+1:0] A_C = A_I[F+1:0];

    reg [127:0] mem [0:NW-1];
    reg [31:0]  c;
    reg [63:0]  tr [0:TMAX-1];
    integer i;
    initial begin
        $readmemh("pattern.hex", mem);
        c = 0;
        hi = 1'b0; li = 1'b0; hq = 1'b0; lq = 1'b0;
        for (i = 0; i < TMAX; i = i + 1) tr[i] = 64'd0;
    end

    // load phase, then run
    wire          loading = (c < 4 * NW);
    wire          run     = rst_n && !loading;
    wire [WB+1:0] waddr   = c[WB+1:0];
    wire [127:0]  wword   = mem[c[WB+1:2]];
    wire [31:0]   wdata   = wword[32 * c[1:0] +: 32];

    wire       taf_h, taf_l, wrap;
    wire [5:0] pos;
    wire [WB-1:0] word;
    taf_lomod #(.WORDS(NW), .WB(WB)) u_lomod (
        .clk(clk), .rst_n(rst_n), .run(run), .last(LASTW), .we(rst_n && loading),
        .waddr(waddr), .wdata(wdata), .taf_h(taf_h), .taf_l(taf_l),
        .pos(pos), .word(word), .wrap(wrap));

    // uniform LOs from a 2-bit phase counter (the multiphase clocks)
    reg  [1:0] ph;
    wire loi = (ph == 2'd0) || (ph == 2'd1);
    wire loq = (ph == 2'd1) || (ph == 2'd2);

    // modulators, I and Q
    wire [N-1:0] d_i, d_q;
    wire ovf_i, ovf_q;
    dsm_ef #(.P(P), .K(K), .N(N), .F(F)) u_dsm_i (.clk(clk), .rst_n(rst_n), .x(xi),
        .mode(MODE_C), .order(ORDER_C), .a(A_C), .d(d_i), .ovf(ovf_i));
    dsm_ef #(.P(P), .K(K), .N(N), .F(F)) u_dsm_q (.clk(clk), .rst_n(rst_n), .x(xq),
        .mode(MODE_C), .order(ORDER_C), .a(A_C), .d(d_q), .ovf(ovf_q));

    // LO mixing DFFs (Fig. 16) and DAC mixing DFFs
    reg m_hi, m_li, m_hq, m_lq;
    reg h_i, l_i, h_q, l_q;
    always @(posedge clk) begin
        if (!rst_n) begin
            c <= 0; ph <= 2'd0;
            {m_hi, m_li, m_hq, m_lq} <= 4'b0;
            {h_i, l_i, h_q, l_q} <= 4'b0;
        end else begin
            if (c < TMAX) begin
                /* verilator lint_off BLKSEQ */
                tr[c[$clog2(TMAX)-1:0]] = {c[15:0], 2'b0, pos, {(8 - WB){1'b0}}, word,
                    {(8 - N){1'b0}}, d_i, {(8 - N){1'b0}}, d_q,
                    5'b0, wrap, taf_h, taf_l, loi, loq, ovf_i, ovf_q, h_i, l_i, h_q, l_q};
                /* verilator lint_on BLKSEQ */
                $writememh("trace.hex", tr);
            end
            c <= c + 1;
            if (run) ph <= ph + 2'd1;
            m_hi <= taf_h ~^ loi;  m_li <= taf_l ~^ loi;
            m_hq <= taf_h ~^ loq;  m_lq <= taf_l ~^ loq;
            h_i <= m_hi ~^ d_i[DBIT];  l_i <= m_li ~^ d_i[DBIT];
            h_q <= m_hq ~^ d_q[DBIT];  l_q <= m_lq ~^ d_q[DBIT];
        end
    end
    always @(negedge clk) begin
        hi <= h_i; li <= l_i; hq <= h_q; lq <= l_q;
    end
endmodule
