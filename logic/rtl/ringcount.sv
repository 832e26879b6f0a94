// ringcount: counts ring cycles over a window of reference cycles through the prescaler precnt.
//
// precnt is never cleared. While cnt_en is high it counts ring cycles in q (mod 16) and raises
// c16 at each wrap, and a counter clocked by c16 counts the wraps in its own domain. The window
// is cnt_en high for exactly LENGTH reference cycles. We read q and the wrap counter only while
// counting is stopped, so the window holds 16 (wraps) + q_end - q_start ring cycles. A request
// that comes while the counter is stopping waits for it, and clear drops the window in progress
// without a result.
module ringcount (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        c16,
    input  logic [3:0]  q,
    input  logic        go,
    input  logic        clear,
    input  logic [6:0]  length,
    output logic        cnt_en,
    output logic        done,
    output logic [11:0] count
);

    localparam int STOP_WAIT = 3;

    // Wrap counter in the c16 domain. c16 only toggles inside a window, long after reset, so the
    // reset is released without a synchroniser of its own.
    logic [7:0] wraps;

    always_ff @(posedge c16 or negedge rst_n) begin
        if (!rst_n)
            wraps <= '0;
        else
            wraps <= wraps + 8'd1;
    end

    // Both are static when read, so plain two-flop synchronisers are enough.
    logic [7:0] wraps_meta, wraps_sync;
    logic [3:0] q_meta, q_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wraps_meta <= '0;
            wraps_sync <= '0;
            q_meta     <= '0;
            q_sync     <= '0;
        end else begin
            wraps_meta <= wraps;
            wraps_sync <= wraps_meta;
            q_meta     <= q;
            q_sync     <= q_meta;
        end
    end

    // window control
    logic [6:0] timer;
    logic       stopping, pending, quiet;
    logic [7:0] wraps_start;
    logic [3:0] q_start;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cnt_en      <= 1'b0;
            stopping    <= 1'b0;
            pending     <= 1'b0;
            quiet       <= 1'b0;
            done        <= 1'b0;
            timer       <= '0;
            wraps_start <= '0;
            q_start     <= '0;
            count       <= '0;
        end else begin
            done <= 1'b0;
            if (clear) begin
                pending <= 1'b0;
                if (cnt_en || stopping) begin
                    cnt_en   <= 1'b0;
                    stopping <= 1'b1;
                    quiet    <= 1'b1;
                    timer    <= 7'(STOP_WAIT - 1);
                end
            end else if (cnt_en) begin
                pending <= pending | go;
                if (timer == 0) begin
                    cnt_en   <= 1'b0;
                    stopping <= 1'b1;
                    timer    <= 7'(STOP_WAIT - 1);
                end else begin
                    timer <= timer - 7'd1;
                end
            end else if (stopping) begin
                pending <= pending | go;
                if (timer == 0) begin
                    stopping <= 1'b0;
                    quiet    <= 1'b0;
                    done     <= !quiet;
                    count    <= {wraps_sync - wraps_start, 4'b0000} + {8'd0, q_sync} - {8'd0, q_start};
                end else begin
                    timer <= timer - 7'd1;
                end
            end else if (go || pending) begin
                pending     <= 1'b0;
                wraps_start <= wraps_sync;
                q_start     <= q_sync;
                cnt_en      <= 1'b1;
                timer       <= length - 7'd1;
            end
        end
    end

endmodule
