// taf_mux64.v -- 64-to-1 multiplexer: y = d[sel].
module taf_mux64 (
    input  wire [63:0] d,
    input  wire [5:0]  sel,
    output wire        y
);
    assign y = d[sel];
endmodule
