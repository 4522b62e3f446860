// tb_lomod.v -- Icarus bench of taf_lomod: loads the 128-bit words of
// +pat=<file> ($readmemh, the committed pattern format) through the 32-bit
// write port, runs +periods=<k> pattern periods with last = +words - 1 and
// writes "pos word taf_h taf_l wrap" per cycle to +out=<file>.
`timescale 1ns/1ps
module tb_lomod;
    parameter WORDS = 2;
    localparam WB = (WORDS > 1) ? $clog2(WORDS) : 1;
    reg clk = 0, rst_n = 0, run = 0, we = 0;
    reg [WB-1:0] last = 0;
    reg [WB+1:0] waddr = 0;
    reg [31:0] wdata = 0;
    wire taf_h, taf_l, wrap;
    wire [5:0] pos;
    wire [WB-1:0] word;
    reg [127:0] mem [0:WORDS-1];
    reg [1023:0] fpat, fout;
    integer nw, periods, i, l, fo;
    taf_lomod #(.WORDS(WORDS)) dut (.clk(clk), .rst_n(rst_n), .run(run), .last(last),
        .we(we), .waddr(waddr), .wdata(wdata), .taf_h(taf_h), .taf_l(taf_l),
        .pos(pos), .word(word), .wrap(wrap));
    always #1 clk = ~clk;
    initial begin
        if (!$value$plusargs("pat=%s", fpat) || !$value$plusargs("out=%s", fout) ||
            !$value$plusargs("words=%d", nw) || !$value$plusargs("periods=%d", periods)) begin
            $display("tb_lomod: ERROR missing plusarg"); $finish_and_return(2);
        end
        if (nw < 1 || nw > WORDS) begin $display("tb_lomod: ERROR words"); $finish_and_return(2); end
        $readmemh(fpat, mem, 0, nw - 1);
        last = nw - 1;
        @(negedge clk);
        for (i = 0; i < nw; i = i + 1)
            for (l = 0; l < 4; l = l + 1) begin
                we = 1; waddr = {i[WB-1:0], l[1:0]}; wdata = mem[i][32*l +: 32];
                @(negedge clk);
            end
        we = 0;
        @(negedge clk); rst_n = 1; run = 1;
        fo = $fopen(fout, "w");
        for (i = 0; i < periods * nw * 64; i = i + 1) begin
            $fwrite(fo, "%0d %0d %0d %0d %0d\n", pos, word, taf_h, taf_l, wrap);
            @(negedge clk);
        end
        $fclose(fo);
        $finish;
    end
endmodule
