// tile/tb/rf_model.v -- behavioural register file for the tile's RTL bench
// only (not a view of the macro): the port behaviour of the datasheet
// (datasheets/rf16x16.md, "Function"): WE/WADDR/DIN and RE/RADDR captured at
// the rising CLK edge; DOUT changes TCO after the edge of a read and holds
// until the next read; a read of the row written in the same cycle is X.
`timescale 1ns/1ps
module rf_model #(parameter WORDS = 16, BITS = 16, ABITS = 4, parameter real TCO = 2.2) (
    input  wire             CLK,
    input  wire             WE,
    input  wire [ABITS-1:0] WADDR,
    input  wire [BITS-1:0]  DIN,
    input  wire             RE,
    input  wire [ABITS-1:0] RADDR,
    output reg  [BITS-1:0]  DOUT
);
    reg [BITS-1:0] mem [0:WORDS-1];
    reg [BITS-1:0] q;
    always @(posedge CLK) begin
        if (RE) begin
            q = (WE && WADDR == RADDR) ? {BITS{1'bx}} : mem[RADDR];
            DOUT <= #(0.3) {BITS{1'bx}};
            DOUT <= #(TCO) q;
        end
        if (WE) mem[WADDR] <= DIN;
    end
endmodule
