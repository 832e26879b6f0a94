// mash111: MASH delta-sigma modulator of order 1, 2 (MASH 1-1) or 3 (MASH 1-1-1) and the
// divider word P.
//
// Bit-exact with model/mash111.py (one fdiv cycle a step):
//   s_k = acc_k + in_k        in_1 = x (NFRAC in the top 6 bits), in_2 = new acc_1, in_3 = new acc_2
//   c_k = s_k >> W, acc_k = s_k mod 2^W
//   y   = c1                                                 order 1, y in 0..+1
//       + (c2 - c2[-1])                                      order 2, y in -1..+2
//       + (c3 - 2 c3[-1] + c3[-2])                           order 3, y in -3..+4
//   P   = NINT + y - 16, saturated to 1..14 (sat = 1 when clamped)  integer mode: y = 0
//
// The stages above the order hold their accumulator and carry delays, so they do not toggle.
//
// Start is synchronous and active high: at each rising fdiv edge with start = 1 the accumulators
// load SEED1..3, the carry delays clear and P loads sat(NINT - 16). The first rising edge with
// start = 0 computes step 1, so P after edge k (counted from the release) is the model's P[k-1].
// Inputs are read at the rising edge (the fdiv-domain register that feeds them is the caller's).
// In integer mode every accumulator holds its state and y = 0.
module mash111 #(
    parameter int W = 18                 // accumulator width (>= 6); NFRAC sits in the top 6 bits
) (
    input  logic         fdiv,           // divider output, rising edge
    input  logic         start,          // synchronous start: load seeds, clear the delays
    input  logic         mode,           // 0 integer, 1 fractional
    input  logic [1:0]   order,          // 1 first order, 2 MASH 1-1, 0 or 3 MASH 1-1-1
    input  logic [4:0]   nint,           // integer part, 20..26 expected
    input  logic [5:0]   nfrac,          // fractional part in 1/64
    input  logic [W-1:0] seed1,          // accumulator preloads, loaded at each start
    input  logic [W-1:0] seed2,
    input  logic [W-1:0] seed3,
    output logic [3:0]   p,              // divider word: ratio - 16, 1..14
    output logic         sat             // P was clamped this cycle
);

    // State: three accumulators and the carry delays of the differentiators.
    logic [W-1:0] acc1, acc2, acc3;
    logic         c2d, c3d, c3dd;

    // One step, combinational from the state. Stage 2 adds the new acc1, stage 3 the new acc2.
    logic [W:0]   s1, s2, s3;            // W-bit sums plus carry
    logic [W-1:0] x;
    assign x  = W'(nfrac) << (W - 6);
    assign s1 = {1'b0, acc1} + {1'b0, x};
    assign s2 = {1'b0, acc2} + {1'b0, s1[W-1:0]};
    assign s3 = {1'b0, acc3} + {1'b0, s2[W-1:0]};

    // stages in use
    logic use2, use3;
    assign use2 = order != 2'd1;
    assign use3 = order != 2'd1 && order != 2'd2;

    // y = c1 + c2 - c2d + c3 - 2 c3d + c3dd, signed, -3..+4 (4-bit two's complement).
    logic signed [3:0] y1, y2, y3, y;
    assign y1 = $signed({3'b000, s1[W]});
    assign y2 = use2 ? $signed({3'b000, s2[W]}) - $signed({3'b000, c2d}) : 4'sd0;
    assign y3 = use3 ? $signed({3'b000, s3[W]}) - $signed({2'b00, c3d, 1'b0})
                       + $signed({3'b000, c3dd}) : 4'sd0;
    assign y  = mode ? y1 + y2 + y3 : 4'sd0;

    // P before the clamp, signed: NINT + y - 16 spans -19..+19 for any 5-bit NINT.
    logic signed [6:0] praw;
    logic signed [6:0] ynext;
    assign ynext = start ? 7'sd0 : 7'(y);
    assign praw  = $signed({2'b00, nint}) + ynext - 7'sd16;

    logic       lo, hi;
    logic [3:0] pnext;
    assign lo    = praw < 7'sd1;
    assign hi    = praw > 7'sd14;
    assign pnext = lo ? 4'd1 : (hi ? 4'd14 : praw[3:0]);

    always_ff @(posedge fdiv) begin
        if (start) begin
            acc1 <= seed1;
            acc2 <= seed2;
            acc3 <= seed3;
            c2d  <= 1'b0;
            c3d  <= 1'b0;
            c3dd <= 1'b0;
        end else if (mode) begin
            acc1 <= s1[W-1:0];
            if (use2) begin
                acc2 <= s2[W-1:0];
                c2d  <= s2[W];
            end
            if (use3) begin
                acc3 <= s3[W-1:0];
                c3d  <= s3[W];
                c3dd <= c3d;
            end
        end
        p   <= pnext;
        sat <= lo | hi;
    end

`ifndef SYNTHESIS
    // synthesis translate_off
    // Simulation only. The clamp must hold P in 1..14 (an error if not); a clamp itself means
    // NINT outside the range the registers allow, reported as a warning.
    always @(posedge fdiv) begin
        assert (pnext >= 4'd1 && pnext <= 4'd14)
            else $error("mash111: P %0d outside 1..14", pnext);
        assert (!(lo | hi))
            else $warning("mash111: P saturated (NINT %0d, y %0d)", nint, ynext);
    end
    // synthesis translate_on
`endif

endmodule
