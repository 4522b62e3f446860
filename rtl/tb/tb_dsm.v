// tb_dsm.v -- Icarus bench of dsm_ef: plays x[] from +xin=<file> (one hex
// value per line, $readmemh), settings from +mode +order +a +n, writes
// "d ovf" per sample to +out=<file>. Comparison with the Tcl model is done by
// taf/dsm_check.tcl.
`timescale 1ns/1ps
module tb_dsm;
    parameter P = 13, K = 10, N = 4, F = 5, NMAX = 1 << 17;
    reg clk = 0, rst_n = 0;
    reg [P-1:0] x = 0;
    reg [2:0] mode; reg [1:0] order; reg [F+1:0] a;
    wire [N-1:0] d; wire ovf;
    reg [P-1:0] mem [0:NMAX-1];
    integer n, i, fo, av;
    reg [1023:0] fin, fout;
    dsm_ef #(.P(P), .K(K), .N(N), .F(F)) dut (.clk(clk), .rst_n(rst_n), .x(x),
        .mode(mode), .order(order), .a(a), .d(d), .ovf(ovf));
    always #1 clk = ~clk;
    initial begin
        if (!$value$plusargs("xin=%s", fin) || !$value$plusargs("out=%s", fout) ||
            !$value$plusargs("n=%d", n) || !$value$plusargs("mode=%d", mode) ||
            !$value$plusargs("order=%d", order) || !$value$plusargs("a=%d", av)) begin
            $display("tb_dsm: ERROR missing plusarg"); $finish_and_return(2);
        end
        if (n > NMAX) begin $display("tb_dsm: ERROR n > NMAX"); $finish_and_return(2); end
        a = av;
        $readmemh(fin, mem, 0, n - 1);
        fo = $fopen(fout, "w");
        @(negedge clk); @(negedge clk); rst_n = 1;
        for (i = 0; i < n; i = i + 1) begin
            x = mem[i];
            @(posedge clk); #0.1;
            $fwrite(fo, "%0d %0d\n", d, ovf);
            @(negedge clk);
        end
        $fclose(fo);
        $finish;
    end
endmodule
