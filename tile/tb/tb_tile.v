// tile/tb/tb_tile.v -- RTL bench of the tile (tile/rtl/taf_rf_tile.v) with the
// behavioural macro (tile/tb/rf_model.v). Loads the 128-bit words of
// +pat=<file> (tests/cases/taf/*.tri.hex) row by row through the load port in
// the store layout of the tile, runs, and compares the taf_h/taf_l streams
// with the pattern bits (slot i of word w: TAF_L = bit i, TAF_H = bit 64+i)
// over +periods=<k> pattern periods. The stream must start within 8 cycles of
// run and match every slot; wrap must pulse once per period.
// Prints "tb_tile: PASS ..." or "tb_tile: FAIL ..." lines.
`timescale 1ns/1ps
module tb_tile;
    parameter WORDS = 16, BITS = 16, ABITS = 4;
    parameter real TCO = 2.2;
    localparam NW = WORDS * BITS / 128;
    localparam WB = (NW > 1) ? $clog2(NW) : 1;
    localparam R  = 64 / BITS;
    reg clk = 0, rst_n = 0, run = 0, ld_we = 0;
    reg [ABITS-1:0] ld_addr = 0;
    reg [BITS-1:0]  ld_data = 0;
    reg [WB-1:0]    last = 0;
    wire taf_h, taf_l, wrap;
    reg [127:0] mem [0:NW-1];
    reg [1023:0] fpat;
    integer nw, periods, w, h, r, k, n, d, ok, best, errs, wraps, P;
    reg [0:4095] sh, sl;     // captured streams
    taf_rf_tile #(.WORDS(WORDS), .BITS(BITS), .ABITS(ABITS)) dut (.clk(clk), .rst_n(rst_n),
        .ld_we(ld_we), .ld_addr(ld_addr), .ld_data(ld_data), .run(run), .last(last),
        .taf_h(taf_h), .taf_l(taf_l), .wrap(wrap));
    defparam dut.u_rf.WORDS = WORDS;
    defparam dut.u_rf.BITS = BITS;
    defparam dut.u_rf.ABITS = ABITS;
    defparam dut.u_rf.TCO = TCO;
    always #2.5 clk = ~clk;          // 5 ns
    initial begin
        if (!$value$plusargs("pat=%s", fpat) || !$value$plusargs("words=%d", nw) ||
            !$value$plusargs("periods=%d", periods)) begin
            $display("tb_tile: FAIL missing plusarg (+pat +words +periods)"); $finish_and_return(2);
        end
        if (nw < 1 || nw > NW) begin $display("tb_tile: FAIL +words=%0d (allowed 1..%0d)", nw, NW); $finish_and_return(2); end
        $readmemh(fpat, mem, 0, nw - 1);
        last = nw - 1;
        P = 64 * nw;
        @(negedge clk); rst_n = 1;
        for (w = 0; w < nw; w = w + 1)
            for (h = 0; h < 2; h = h + 1)
                for (r = 0; r < R; r = r + 1) begin
                    ld_we = 1; ld_addr = w * 2 * R + h * R + r; ld_data = mem[w][64 * h + BITS * r +: BITS];
                    @(negedge clk);
                end
        ld_we = 0;
        @(negedge clk); @(negedge clk);
        run = 1;
        wraps = 0;
        n = (periods + 1) * P;
        for (k = 0; k < n; k = k + 1) begin
            @(negedge clk);
            sh[k] = taf_h; sl[k] = taf_l;
            if (wrap === 1'b1) wraps = wraps + 1;
        end
        // the first offset d (0..8) from which every slot matches
        best = -1;
        for (d = 0; d <= 8 && best < 0; d = d + 1) begin
            ok = 1;
            for (k = 0; k < periods * P && ok; k = k + 1)
                if (sl[d + k] !== mem[(k % P) / 64][k % 64] || sh[d + k] !== mem[(k % P) / 64][64 + k % 64]) ok = 0;
            if (ok) best = d;
        end
        if (best < 0) begin
            errs = 0;
            for (k = 0; k < periods * P; k = k + 1)
                if (sl[4 + k] !== mem[(k % P) / 64][k % 64] || sh[4 + k] !== mem[(k % P) / 64][64 + k % 64]) errs = errs + 1;
            $display("tb_tile: FAIL streams do not match the pattern at any latency 0..8 (%0d of %0d slots wrong at the nominal latency 4)", errs, periods * P);
            $finish_and_return(1);
        end
        if (wraps < periods || wraps > periods + 1) begin
            $display("tb_tile: FAIL wrap pulsed %0d times in %0d cycles (pattern period %0d)", wraps, n, P);
            $finish_and_return(1);
        end
        $display("tb_tile: PASS %0dx%0d store, %0d pattern word(s), %0d slots x 2 streams match over %0d periods, latency %0d cycles after run, wrap %0d",
                 WORDS, BITS, nw, periods * P, periods, best, wraps);
        $finish;
    end
endmodule
