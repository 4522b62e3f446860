// dsm_ef.v -- multimode error-feedback delta-sigma modulator (paper Fig. 3 and
// Fig. 21, NTF modes of eq. (1)). Bit-exact with taf/dsm_model.tcl, which
// documents the arithmetic. P-bit unsigned input, K LSBs removed by rounding,
// N-bit output code with offset 2^(N-1) - 2^(P-K-1); ovf flags a code outside
// 0..2^N-1. Registered output: d and ovf at an edge belong to x at that edge.
//
// mode: 0 lp (1-z^-1)^n  1 hp (1+z^-1)^n  (order n = 1..3)
//       2 bp (1+a z^-1+z^-2)^m (order m = 1..2; 3 acts as 2)
//       3 dual (1-z^-1)(1+a z^-1+z^-2)   4 dual (1+z^-1)(1+a z^-1+z^-2)
//       5..7 or order 0: no shaping (plain rounding)
// a   : signed A, a = A/2^F, |A| <= 2^F; multiplied by shift-and-add.
module dsm_ef #(
    parameter P = 13,
    parameter K = 10,
    parameter N = 4,
    parameter F = 5
) (
    input  wire             clk,
    input  wire             rst_n,
    input  wire [P-1:0]     x,
    input  wire [2:0]       mode,
    input  wire [1:0]       order,
    input  wire [F+1:0]     a,
    output reg  [N-1:0]     d,
    output reg              ovf
);
    localparam S  = 2 * F;                        // feedback fraction bits
    localparam W  = (P + 2 > K + S + 8) ? P + 2 : K + S + 8;  // every datapath word
    localparam OFF = (1 << (N - 1)) - (1 << (P - K - 1));

    // section types: 0 bypass, 1 (1-z^-1), 2 (1+z^-1), 3 (1+a z^-1+z^-2)
    reg [1:0] s0, s1, s2;
    always @* begin
        s0 = 0; s1 = 0; s2 = 0;
        if (order != 0) case (mode)
            3'd0, 3'd1: begin
                s0 = (mode == 0) ? 2'd1 : 2'd2;
                s1 = (order >= 2) ? s0 : 2'd0;
                s2 = (order >= 3) ? s0 : 2'd0;
            end
            3'd2: begin s0 = 3; s1 = (order >= 2) ? 2'd3 : 2'd0; end
            3'd3: begin s0 = 3; s1 = 1; end
            3'd4: begin s0 = 3; s1 = 2; end
            default: ;
        endcase
    end

    reg  signed [W-1:0] d1_0, d1_1, d1_2, d2_0, d2_1, d2_2;  // e_i[n-1], e_i[n-2]
    wire signed [W-1:0] am0, am1;
    dsm_amul #(.W(W), .F(F)) u_am0 (.x(d1_0), .a(a), .y(am0));
    dsm_amul #(.W(W), .F(F)) u_am1 (.x(d1_1), .a(a), .y(am1));

    function signed [W-1:0] term(input [1:0] s, input signed [W-1:0] p1,
                                 input signed [W-1:0] p2, input signed [W-1:0] am);
        case (s)
            2'd1: term = -p1;
            2'd2: term = p1;
            2'd3: term = am + p2;
            default: term = 0;
        endcase
    endfunction

    wire signed [W-1:0]  t0 = term(s0, d1_0, d2_0, am0);
    wire signed [W-1:0]  t1 = term(s1, d1_1, d2_1, am1);
    wire signed [W-1:0]  t2 = term(s2, d1_2, d2_2, {W{1'b0}});
    wire signed [W-1:0]  tt = t0 + t1 + t2;
    wire signed [W-1:0]  nt = -tt;
    wire signed [W-1:0]  f  = nt >>> S;                 // floor(-T / 2^2F)
    wire signed [W-1:0] u  = $signed({{(W - P){1'b0}}, x}) + f;
    wire signed [W-1:0] y  = (u + (1 <<< (K - 1))) >>> K;
    wire signed [W-1:0] e  = u - (y <<< K);            // in [-2^(K-1), 2^(K-1))
    wire signed [W-1:0]  e0 = e <<< S;
    wire signed [W-1:0]  e1 = e0 + t0;
    wire signed [W-1:0]  e2 = e1 + t1;
    wire signed [W-1:0] dd = y + OFF;

    always @(posedge clk) begin
        if (!rst_n) begin
            d1_0 <= 0; d1_1 <= 0; d1_2 <= 0;
            d2_0 <= 0; d2_1 <= 0; d2_2 <= 0;
            d <= 0; ovf <= 0;
        end else begin
            d2_0 <= d1_0; d2_1 <= d1_1; d2_2 <= d1_2;
            d1_0 <= e0;   d1_1 <= e1;   d1_2 <= e2;
            d   <= dd[N-1:0];
            ovf <= (dd < 0) || (dd > (1 << N) - 1);
        end
    end
endmodule
