// lockdet: lock and loss of lock from the number of fdiv edges in 32-cycle reference windows.
//
// A Gray-coded counter in the fdiv domain counts divider edges, and the reference domain samples
// it at each window boundary. Four windows in a row with exactly 32 edges declare lock. Once
// locked, a window off by two or more, or two windows in a row off by one, is a loss. Without
// lock 64 windows after enable, the attempt times out.
module lockdet (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fdiv,
    input  logic       enable,
    output logic       locked,
    output logic       lost,
    output logic       timeout
);

    localparam int WINDOW   = 32;
    localparam int NEEDED   = 4;
    localparam int DEADLINE = 64;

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

    // windows
    logic [4:0] timer;
    logic [6:0] windows;
    logic [2:0] good;
    logic       off_by_one;
    logic [7:0] previous, window_count;
    logic [7:0] error;

    assign window_count = sampled - previous;
    assign error        = window_count > 8'(WINDOW) ? window_count - 8'(WINDOW) : 8'(WINDOW) - window_count;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            timer      <= '0;
            windows    <= '0;
            good       <= '0;
            off_by_one <= 1'b0;
            previous   <= '0;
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
                locked     <= 1'b0;
                previous   <= sampled;
            end else begin
                timer <= timer + 5'd1;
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
