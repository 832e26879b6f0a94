// bandsearch: picks the ring's band for a ratio, with the loop filter held at vmid.
//
// Five binary steps, MSB first, try band | bit and keep the bit when the ring count of a 16-cycle
// window is at most the target 16 N. The pick is then compared with its upper neighbour, whose
// count the steps may already hold, and the one nearer the target wins (a tie keeps the lower).
// The search fails when it ends on band 31 more than 1/32 below the target, or on band 0 more
// than 1/32 above it.
module bandsearch (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        go,
    input  logic        clear,
    input  logic [10:0] ratio,           // 64 NINT + NFRAC
    output logic [4:0]  band,
    output logic        done,
    output logic        ok,

    // ring count
    output logic        count_go,
    output logic [6:0]  count_length,
    input  logic        count_done,
    input  logic [11:0] count
);

    localparam int SETTLE = 4;
    localparam int WINDOW = 16;

    typedef enum logic [1:0] {IDLE, SETTLING, COUNTING, DECIDE} state_t;
    state_t state;

    logic [2:0]  step;                   // 0..4 binary steps, 5 the neighbour
    logic [4:0]  pick, trial;
    logic [1:0]  timer;
    logic        band_known, upper_known, kept_any;
    logic [11:0] band_count, upper_count;

    // Compared in quarters: 64 count against 16 R is 4 count against R.
    function automatic logic signed [15:0] miss(input logic [11:0] n, input logic [10:0] r);
        return $signed({2'b00, n, 2'b00}) - $signed({5'd0, r});
    endfunction

    function automatic logic [15:0] magnitude(input logic signed [15:0] x);
        return x < 0 ? 16'(-x) : 16'(x);
    endfunction

    logic signed [15:0] miss_count, miss_band, miss_upper;
    logic               kept;
    logic [18:0]        band_scaled, short_limit, over_limit;

    assign miss_count  = miss(count, ratio);
    assign miss_band   = miss(band_count, ratio);
    assign miss_upper  = miss(upper_count, ratio);
    assign kept        = miss_count <= 0;
    assign band_scaled = {band_count, 7'd0};
    assign short_limit = 19'(ratio) * 19'd31;
    assign over_limit  = 19'(ratio) * 19'd33;

    assign count_length = 7'(WINDOW);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            band        <= '0;
            pick        <= '0;
            trial       <= '0;
            step        <= '0;
            timer       <= '0;
            done        <= 1'b0;
            ok          <= 1'b0;
            count_go    <= 1'b0;
            band_known  <= 1'b0;
            upper_known <= 1'b0;
            kept_any    <= 1'b0;
            band_count  <= '0;
            upper_count <= '0;
        end else begin
            done     <= 1'b0;
            count_go <= 1'b0;
            if (go) begin
                pick     <= '0;
                trial    <= 5'b10000;
                band     <= 5'b10000;
                step     <= '0;
                kept_any <= 1'b0;
                timer    <= 2'(SETTLE - 1);
                state    <= SETTLING;
            end else if (clear) begin
                state <= IDLE;
            end else case (state)
                IDLE: ;

                SETTLING: if (timer == 0) begin
                    count_go <= 1'b1;
                    state    <= COUNTING;
                end else begin
                    timer <= timer - 2'd1;
                end

                COUNTING: if (count_done) begin
                    if (step == 3'd5) begin
                        if (trial == pick)
                            band_count <= count;
                        else
                            upper_count <= count;
                    end else if (kept) begin
                        pick       <= trial;
                        band_count <= count;
                        kept_any   <= 1'b1;
                    end else begin
                        upper_count <= count;
                    end
                    if (step == 3'd4) begin
                        band_known  <= kept || kept_any;
                        upper_known <= !kept;
                    end
                    state <= DECIDE;
                end

                // After step 4 the last trial was pick | 1. If it was kept, the upper neighbour
                // is unknown. If it was refused, it was the upper neighbour, and the pick is
                // known unless no bit was ever kept.
                DECIDE: begin
                    if (step < 3'd4) begin
                        step  <= step + 3'd1;
                        trial <= pick | (5'b01000 >> step);
                        band  <= pick | (5'b01000 >> step);
                        timer <= 2'(SETTLE - 1);
                        state <= SETTLING;
                    end else if (step == 3'd4 && pick != 5'd31 && !(band_known && upper_known)) begin
                        step        <= 3'd5;
                        trial       <= band_known ? pick + 5'd1 : pick;
                        band        <= band_known ? pick + 5'd1 : pick;
                        band_known  <= 1'b1;
                        upper_known <= 1'b1;
                        timer       <= 2'(SETTLE - 1);
                        state       <= SETTLING;
                    end else begin
                        if (pick != 5'd31 && magnitude(miss_upper) < magnitude(miss_band)) begin
                            band <= pick + 5'd1;
                            ok   <= 1'b1;
                        end else begin
                            band <= pick;
                            ok   <= !((pick == 5'd31 && band_scaled < short_limit)
                                      || (pick == 5'd0 && band_scaled > over_limit));
                        end
                        done  <= 1'b1;
                        state <= IDLE;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
