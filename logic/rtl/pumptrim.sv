// pumptrim: measures the ring's gain at the chosen band and sets the pump code to match it.
//
// The loop filter is preset to vlo and then to vhi, and the ring is counted for 75 reference
// cycles at each. The count difference d = n_hi - n_lo, divided by N once, picks the code so that
// Icp Kvco / N stays at its target. The division is folded into the thresholds: code is the number
// of k with 64 d 2^Q <= XQ[k] R (R = 64 N), tried one threshold a cycle. A count at vhi that is not
// above the count at vlo fails the calibration.
module pumptrim
    import trim_pkg::*;
(
    input  logic        clk,
    input  logic        rst_n,
    input  logic        go,
    input  logic        clear,
    input  logic [10:0] ratio,           // 64 NINT + NFRAC
    output logic [1:0]  vsel,
    output logic [3:0]  code,
    output logic        done,
    output logic        ok,

    // ring count
    output logic        count_go,
    output logic [6:0]  count_length,
    input  logic        count_done,
    input  logic [11:0] count
);

    localparam int SETTLE = 100;
    localparam int WINDOW = 75;

    localparam logic [1:0] VLO  = 2'b00;
    localparam logic [1:0] VMID = 2'b01;
    localparam logic [1:0] VHI  = 2'b10;

    typedef enum logic [2:0] {IDLE, SETTLING, COUNTING, COMPARE} state_t;
    state_t state;

    logic        at_high;
    logic [6:0]  timer;
    logic [11:0] n_lo;
    logic [11:0] difference;
    logic [3:0]  k;

    // one threshold a cycle
    logic [3:0]  index;
    logic [39:0] threshold, scaled;
    logic        below;

    assign index     = k == 4'(CODES - 1) ? 4'(CODES - 2) : k;
    assign threshold = 40'(xq(index)) * 40'(ratio);
    assign scaled    = 40'(difference) << (6 + Q);
    assign below     = scaled <= threshold;

    assign count_length = 7'(WINDOW);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            vsel       <= VMID;
            code       <= 4'd8;
            done       <= 1'b0;
            ok         <= 1'b0;
            count_go   <= 1'b0;
            at_high    <= 1'b0;
            timer      <= '0;
            n_lo       <= '0;
            difference <= '0;
            k          <= '0;
        end else begin
            done     <= 1'b0;
            count_go <= 1'b0;
            if (go) begin
                vsel    <= VLO;
                at_high <= 1'b0;
                timer   <= 7'(SETTLE - 1);
                state   <= SETTLING;
            end else if (clear) begin
                vsel  <= VMID;
                state <= IDLE;
            end else case (state)
                IDLE: vsel <= VMID;

                SETTLING: if (timer == 0) begin
                    count_go <= 1'b1;
                    state    <= COUNTING;
                end else begin
                    timer <= timer - 7'd1;
                end

                COUNTING: if (count_done) begin
                    if (!at_high) begin
                        n_lo    <= count;
                        vsel    <= VHI;
                        at_high <= 1'b1;
                        timer   <= 7'(SETTLE - 1);
                        state   <= SETTLING;
                    end else if (count > n_lo) begin
                        vsel       <= VMID;
                        difference <= count - n_lo;
                        k          <= '0;
                        state      <= COMPARE;
                    end else begin
                        vsel  <= VMID;
                        ok    <= 1'b0;
                        done  <= 1'b1;
                        state <= IDLE;
                    end
                end

                // XQ falls with k, so the first threshold that fails ends the count.
                COMPARE: if (k != 4'(CODES - 1) && below) begin
                    k <= k + 4'd1;
                end else begin
                    code  <= k;
                    ok    <= 1'b1;
                    done  <= 1'b1;
                    state <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
