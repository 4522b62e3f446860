// taf_rfread.v -- digital side of the register-file read-out (benches/cosim,
// first chained run): it issues the reads of the transistor-level register
// file and captures DOUT as logic values (through adc_bridge) at a strobe.
//
// Cycle c = the c-th rising CLK edge with rst_n high (c = 0 first). RE and
// RADDR for edge c are set on the falling edge before it: the read of word
// c - LAG in cycles LAG .. LAG+NREAD-1 (the schedule of taf/loader.tcl's
// taf.pat, whose write port the bench drives). The read issued at edge c is
// captured at the next rising edge of CAP, which the bench places at the
// sampling point of the datasheet (after the clock-to-out, before the next
// read can change DOUT; inside the cycle). Word a of DOUT goes into the
// pattern register at bits [a*BITS +: BITS] (the loader's address map).
//
// Files (in the simulator's working folder), written with $writememh at the
// strobe that captures the last word:
//   pattern.hex  the captured pattern words, one 128-bit word per line: the
//                only hand-off to the second run;
//   capture.hex  one line per read in read order: {cycle[15:0], addr[15:0],
//                DOUT as captured, zero-extended to 32 bits}.
// (No $fopen/$fwrite: the ngspice shim frees the Verilator context after
// set-up, and file handles, which live in it, crash the simulator.)
module taf_rfread #(
    parameter BITS  = 16,
    parameter AB    = 4,
    parameter NREAD = 8,          // words that hold the pattern
    parameter NW    = 1,          // 128-bit pattern words
    parameter LAG   = 1
) (
    input  wire            clk,
    input  wire            cap,
    input  wire            rst_n,
    input  wire [BITS-1:0] dout,
    output reg             re,
    output reg  [AB-1:0]   raddr
);
    localparam PB = NREAD * BITS;
    localparam CB = (NREAD > 1) ? $clog2(NREAD) : 1;
    reg  [31:0]   c;              // rising edges seen with rst_n high
    reg           rd_v;           // a read was issued at the last edge
    reg  [AB-1:0] rd_a;
    reg  [15:0]   rd_c;
    reg  [PB-1:0] pat;
    reg  [31:0]   ncap;
    reg  [127:0]  pw [0:NW-1];
    reg  [63:0]   cl [0:NREAD-1];
    integer w;

    initial begin
        re = 1'b0; raddr = {AB{1'b0}}; c = 0; rd_v = 1'b0; rd_a = {AB{1'b0}}; rd_c = 0;
        pat = {PB{1'b0}}; ncap = 0;
    end

    always @(posedge clk) begin
        if (!rst_n) begin
            c <= 0; rd_v <= 1'b0;
        end else begin
            c    <= c + 1;
            rd_v <= re;
            rd_a <= raddr;
            rd_c <= c[15:0];
        end
    end

    // read of word c - LAG at edge c
    /* verilator lint_off UNUSEDSIGNAL */
    wire [31:0] ra = c - LAG;
    /* verilator lint_on UNUSEDSIGNAL */
    always @(negedge clk) begin
        re    <= rst_n && (c >= LAG) && (c < LAG + NREAD);
        raddr <= ra[AB-1:0];
    end

    // capture at the strobe; the files at the strobe of the last capture
    wire [15:0] ca = {{(16 - AB){1'b0}}, rd_a};
    wire [31:0] cd = {{(32 - BITS){1'b0}}, dout};
    reg  [PB-1:0] pn;
    always @(posedge cap) begin
        if (rd_v && ncap < NREAD) begin
            /* verilator lint_off BLKSEQ */
            pn = pat;
            pn[rd_a * BITS +: BITS] = dout;
            cl[ncap[CB-1:0]] = {rd_c, ca, cd};
            /* verilator lint_on BLKSEQ */
            pat  <= pn;
            ncap <= ncap + 1;
            if (ncap == NREAD - 1) begin
                /* verilator lint_off BLKSEQ */
                for (w = 0; w < NW; w = w + 1) pw[w] = pn[w * 128 +: 128];
                /* verilator lint_on BLKSEQ */
                $writememh("pattern.hex", pw);
                $writememh("capture.hex", cl);
            end
        end
    end
endmodule
