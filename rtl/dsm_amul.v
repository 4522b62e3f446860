// dsm_amul.v -- y = a * x with a = A / 2^F, A in [-2^F, 2^F], by shift-and-add
// (no multiplier): the sum of x << i over the set bits i of |A|, negated when
// A < 0, then divided by 2^F (arithmetic shift). In the modulator the low F
// bits of the sum are always zero, so the shift is exact.
module dsm_amul #(
    parameter W = 24,          // width of x and y
    parameter F = 5            // fractional bits of a
) (
    input  wire signed [W-1:0] x,
    input  wire signed [F+1:0] a,   // A, two's complement
    output wire signed [W-1:0] y
);
    wire        neg = a[F+1];
    wire [F+1:0] mag = neg ? -a : a;   // |A| <= 2^F
    reg  signed [W+F+1:0] acc;
    reg  signed [W+F+1:0] xe;
    integer i;
    always @* begin
        xe  = {{(F + 2){x[W-1]}}, x};    // sign extension
        acc = 0;
        for (i = 0; i <= F; i = i + 1)
            if (mag[i]) acc = acc + (xe <<< i);
        if (neg) acc = -acc;
    end
    assign y = acc[W+F-1:F];             // acc >>> F, fits in W bits
endmodule
