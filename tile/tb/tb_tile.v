// tile/tb/tb_tile.v -- RTL bench of the tile (tile/rtl/taf_rf_tile.v) with the
// behavioural macro (tile/tb/rf_model.v) in each channel. Loads the 128-bit
// words of +pat=<file> (tests/cases/taf/*.tri.hex) row by row through each
// channel's load port in that channel's store layout, runs, and compares each
// channel's taf_h/taf_l streams with the pattern bits (slot i of word w:
// TAF_L = bit i, TAF_H = bit 64+i) over +periods=<k> pattern periods. Each
// stream must start within 8 cycles of run and match every slot; wrap must
// pulse once per period. With -DRF_B_MACRO channel B (WORDS_B x BITS_B) too.
// Prints "tb_tile: PASS ..." or "tb_tile: FAIL ..." lines.
`timescale 1ns/1ps
module tb_tile;
    parameter WORDS = 16, BITS = 16, ABITS = 4;
    parameter WORDS_B = 32, BITS_B = 8, ABITS_B = 5;
    // clock-to-out (ns) of channel A's / B's model: tile/rtl_check.tcl sets them from the macros'
    // Liberty; none given (-1) is refused
    parameter real TCO = -1.0, TCO_B = -1.0;
    localparam NW = WORDS * BITS / 128;
    localparam WB = (NW > 1) ? $clog2(NW) : 1;
    localparam R  = 64 / BITS;
    localparam NW_B = WORDS_B * BITS_B / 128;
    localparam WB_B = (NW_B > 1) ? $clog2(NW_B) : 1;
    localparam R_B  = 64 / BITS_B;
    reg clk = 0, rst_n = 0, run = 0, ld_we = 0;
    reg [ABITS-1:0] ld_addr = 0;
    reg [BITS-1:0]  ld_data = 0;
    reg [WB-1:0]    last = 0;
    wire taf_h, taf_l, wrap;
    reg ld_we_b = 0;
    reg [ABITS_B-1:0] ld_addr_b = 0;
    reg [BITS_B-1:0]  ld_data_b = 0;
    reg [WB_B-1:0]    last_b = 0;
    wire taf_h_b, taf_l_b, wrap_b;
    reg [127:0] mem [0:NW-1];
    reg [1023:0] fpat;
    integer nw, periods, w, h, r, k, n, d, ok, best, errs, wraps, P, ch, nch, bad, best_b, wraps_b;
    reg [0:4095] sh, sl, shb, slb;     // captured streams
`ifdef RF_B_MACRO
    taf_rf_tile #(.WORDS(WORDS), .BITS(BITS), .ABITS(ABITS), .WORDS_B(WORDS_B), .BITS_B(BITS_B), .ABITS_B(ABITS_B)) dut (
        .clk(clk), .rst_n(rst_n), .run(run),
        .ld_we(ld_we), .ld_addr(ld_addr), .ld_data(ld_data), .last(last),
        .taf_h(taf_h), .taf_l(taf_l), .wrap(wrap),
        .ld_we_b(ld_we_b), .ld_addr_b(ld_addr_b), .ld_data_b(ld_data_b), .last_b(last_b),
        .taf_h_b(taf_h_b), .taf_l_b(taf_l_b), .wrap_b(wrap_b));
    defparam dut.u_rf_b.WORDS = WORDS_B;
    defparam dut.u_rf_b.BITS = BITS_B;
    defparam dut.u_rf_b.ABITS = ABITS_B;
    defparam dut.u_rf_b.TCO = TCO_B;
    localparam NCH = 2;
`else
    taf_rf_tile #(.WORDS(WORDS), .BITS(BITS), .ABITS(ABITS)) dut (.clk(clk), .rst_n(rst_n), .run(run),
        .ld_we(ld_we), .ld_addr(ld_addr), .ld_data(ld_data), .last(last),
        .taf_h(taf_h), .taf_l(taf_l), .wrap(wrap));
    assign taf_h_b = 1'b0; assign taf_l_b = 1'b0; assign wrap_b = 1'b0;
    localparam NCH = 1;
`endif
    defparam dut.u_rf.WORDS = WORDS;
    defparam dut.u_rf.BITS = BITS;
    defparam dut.u_rf.ABITS = ABITS;
    defparam dut.u_rf.TCO = TCO;
    // the first offset d (0..8) from which every slot of the streams (h, l) matches, -1 if none
    function integer match_at(input [0:4095] th, input [0:4095] tl);
        integer dd, kk, good;
        begin
            match_at = -1;
            for (dd = 0; dd <= 8 && match_at < 0; dd = dd + 1) begin
                good = 1;
                for (kk = 0; kk < periods * P && good; kk = kk + 1)
                    if (tl[dd + kk] !== mem[(kk % P) / 64][kk % 64] || th[dd + kk] !== mem[(kk % P) / 64][64 + kk % 64]) good = 0;
                if (good) match_at = dd;
            end
        end
    endfunction
    always #2.5 clk = ~clk;          // 5 ns
    initial begin
        if (!$value$plusargs("pat=%s", fpat) || !$value$plusargs("words=%d", nw) ||
            !$value$plusargs("periods=%d", periods)) begin
            $display("tb_tile: FAIL missing plusarg (+pat +words +periods)"); $finish_and_return(2);
        end
        if (TCO <= 0.0 || (NCH > 1 && TCO_B <= 0.0)) begin
            $display("tb_tile: FAIL no clock-to-out given for the model (TCO %0.4f, TCO_B %0.4f)", TCO, TCO_B); $finish_and_return(2);
        end
        if (nw < 1 || nw > NW || (NCH > 1 && nw > NW_B)) begin
            $display("tb_tile: FAIL +words=%0d (allowed 1..%0d)", nw, (NCH > 1 && NW_B < NW) ? NW_B : NW); $finish_and_return(2);
        end
        $readmemh(fpat, mem, 0, nw - 1);
        last = nw - 1;
        last_b = nw - 1;
        P = 64 * nw;
        @(negedge clk); rst_n = 1;
        for (w = 0; w < nw; w = w + 1)
            for (h = 0; h < 2; h = h + 1)
                for (r = 0; r < R; r = r + 1) begin
                    ld_we = 1; ld_addr = w * 2 * R + h * R + r; ld_data = mem[w][64 * h + BITS * r +: BITS];
                    @(negedge clk);
                end
        ld_we = 0;
        if (NCH > 1)
            for (w = 0; w < nw; w = w + 1)
                for (h = 0; h < 2; h = h + 1)
                    for (r = 0; r < R_B; r = r + 1) begin
                        ld_we_b = 1; ld_addr_b = w * 2 * R_B + h * R_B + r; ld_data_b = mem[w][64 * h + BITS_B * r +: BITS_B];
                        @(negedge clk);
                    end
        ld_we_b = 0;
        @(negedge clk); @(negedge clk);
        run = 1;
        wraps = 0; wraps_b = 0;
        n = (periods + 1) * P;
        for (k = 0; k < n; k = k + 1) begin
            @(negedge clk);
            sh[k] = taf_h; sl[k] = taf_l;
            shb[k] = taf_h_b; slb[k] = taf_l_b;
            if (wrap === 1'b1) wraps = wraps + 1;
            if (wrap_b === 1'b1) wraps_b = wraps_b + 1;
        end
        best = match_at(sh, sl);
        if (NCH > 1) begin
            best_b = match_at(shb, slb);
            if (best_b < 0) begin
                $display("tb_tile: FAIL channel B (%0dx%0d): streams do not match the pattern at any latency 0..8", WORDS_B, BITS_B);
                $finish_and_return(1);
            end
            if (wraps_b < periods || wraps_b > periods + 1) begin
                $display("tb_tile: FAIL channel B: wrap pulsed %0d times in %0d cycles (pattern period %0d)", wraps_b, n, P);
                $finish_and_return(1);
            end
        end
        if (best < 0) begin
            errs = 0;
            for (k = 0; k < periods * P; k = k + 1)
                if (sl[4 + k] !== mem[(k % P) / 64][k % 64] || sh[4 + k] !== mem[(k % P) / 64][64 + k % 64]) errs = errs + 1;
            $display("tb_tile: FAIL channel A: streams do not match the pattern at any latency 0..8 (%0d of %0d slots wrong at the nominal latency 4)", errs, periods * P);
            $finish_and_return(1);
        end
        if (wraps < periods || wraps > periods + 1) begin
            $display("tb_tile: FAIL channel A: wrap pulsed %0d times in %0d cycles (pattern period %0d)", wraps, n, P);
            $finish_and_return(1);
        end
        if (NCH > 1)
            $display("tb_tile: PASS channels A %0dx%0d and B %0dx%0d, %0d pattern word(s), %0d slots x 2 streams each match over %0d periods, latency %0d / %0d cycles after run, wrap %0d / %0d",
                     WORDS, BITS, WORDS_B, BITS_B, nw, periods * P, periods, best, best_b, wraps, wraps_b);
        else
            $display("tb_tile: PASS %0dx%0d store, %0d pattern word(s), %0d slots x 2 streams match over %0d periods, latency %0d cycles after run, wrap %0d",
                     WORDS, BITS, nw, periods * P, periods, best, wraps);
        $finish;
    end
endmodule
