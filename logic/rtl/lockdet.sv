// lockdet: lock and loss of lock from the number of fdiv edges in 32-cycle reference windows,
// and from vctrl's window.
//
// A Gray-coded counter in the fdiv domain counts divider edges, and the reference domain samples
// it at each window boundary. Four windows in a row with exactly 32 edges declare lock. Once
// locked, a window off by two or more, or two windows in a row off by one, is a loss, and so are
// 64 reference cycles in a row with vctrl outside 4/14 to 9/14 of vdd (vhi or vlo from the
// analog core's window comparators). Without lock 64 windows after enable, the attempt times out.
module lockdet (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fdiv,
    input  logic       vhi,
    input  logic       vlo,
    input  logic       enable,
    output logic       locked,
    output logic       lost,
    output logic       timeout
);

    localparam int WINDOW   = 32;
    localparam int NEEDED   = 4;
    localparam int DEADLINE = 64;

    // A phase step of a whole reference period keeps vctrl more than 20 mV from its lock point
    // for at most 22 cycles in the event model (47 beyond 5 mV), and the MASH ripple stays within
    // 6 mV. 64 in a row is therefore a drift out of the window, not the loop's own response.
    localparam int OUTSIDE  = 64;

    // Gray counter in the fdiv domain. fdiv runs only once the ring is on, after reset.
    logic [7:0] edges, edges_gray;

    always_ff @(posedge fdiv or negedge rst_n) begin
        if (!rst_n) begin
            edges      <= '0;
            edges_gray <= '0;
        end else begin
            edges      <= edges + 8'd1;
            edges_gray <= (edges + 8'd1) ^ ((edges + 8'd1) >> 1);
        end
    end

    // In lock the fdiv edges sit on the rising reference edge, so the first synchroniser flop
    // samples on the falling edge, half a period away from them.
    logic [7:0] gray_meta, gray_sync, sampled;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            gray_meta <= '0;
        else
            gray_meta <= edges_gray;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            gray_sync <= '0;
        else
            gray_sync <= gray_meta;
    end

    always_comb begin
        for (int i = 0; i < 8; i++)
            sampled[i] = ^(gray_sync >> i);
    end

    // The comparators latch on the rising reference edge and hold until the next, so the first
    // flop takes them on the falling edge, as for the Gray count. A comparator left undecided
    // near its threshold gets a further half period to resolve.
    logic [1:0] window_meta, window_sync;
    logic       outside_now;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            window_meta <= '0;
        else
            window_meta <= {vhi, vlo};
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            window_sync <= '0;
        else
            window_sync <= window_meta;
    end

    assign outside_now = |window_sync;

    // windows
    logic [4:0] timer;
    logic [6:0] windows;
    logic [2:0] good;
    logic       off_by_one;
    logic [7:0] previous, window_count;
    logic [7:0] error;
    logic [5:0] outside;

    assign window_count = sampled - previous;
    assign error        = window_count > 8'(WINDOW) ? window_count - 8'(WINDOW) : 8'(WINDOW) - window_count;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            timer      <= '0;
            windows    <= '0;
            good       <= '0;
            off_by_one <= 1'b0;
            previous   <= '0;
            outside    <= '0;
            locked     <= 1'b0;
            lost       <= 1'b0;
            timeout    <= 1'b0;
        end else begin
            lost    <= 1'b0;
            timeout <= 1'b0;
            if (!enable) begin
                timer      <= '0;
                windows    <= '0;
                good       <= '0;
                off_by_one <= 1'b0;
                outside    <= '0;
                locked     <= 1'b0;
                previous   <= sampled;
            end else begin
                timer <= timer + 5'd1;

                // out-of-window samples in a row, counted only while locked
                outside <= locked && outside_now ? outside + 6'd1 : '0;
                if (locked && outside_now && outside == 6'(OUTSIDE - 1)) begin
                    locked <= 1'b0;
                    lost   <= 1'b1;
                end

                if (timer == 5'(WINDOW - 1)) begin
                    previous   <= sampled;
                    if (!locked) begin
                        windows <= windows + 7'd1;
                        if (error == 0 && good == 3'(NEEDED - 1)) begin
                            locked     <= 1'b1;
                            off_by_one <= 1'b0;
                        end else if (windows == 7'(DEADLINE - 1)) begin
                            timeout <= 1'b1;
                        end
                        good <= error == 0 ? good + 3'd1 : '0;
                    end else begin
                        if (error >= 2 || (error == 1 && off_by_one)) begin
                            locked <= 1'b0;
                            lost   <= 1'b1;
                        end
                        off_by_one <= error == 1;
                    end
                end
            end
        end
    end

endmodule
