// fdivload: hands the sequencer's settings and its close request to the fdiv clock domain.
//
// A toggle of load, synchronised to fdiv, copies the settings, which the sequencer holds still
// until the toggle is acknowledged. The close request, synchronised the same way, sets running at
// an fdiv edge, which releases hold and the modulator's start together. A load while running
// restarts the modulator with its seeds for one edge, so a small ratio step reloads the seeds.
module fdivload #(
    parameter int W = 18
) (
    input  logic         fdiv,
    input  logic         rst_n,
    input  logic         close,
    input  logic         load,
    input  logic [4:0]   run_nint,
    input  logic [5:0]   run_nfrac,
    input  logic         run_mode,
    input  logic [1:0]   run_order,
    input  logic [W-1:0] run_seed1,
    input  logic [W-1:0] run_seed2,
    input  logic [W-1:0] run_seed3,
    output logic         running,
    output logic         load_ack,
    output logic         start,
    output logic [4:0]   nint,
    output logic [5:0]   nfrac,
    output logic         mode,
    output logic [1:0]   order,
    output logic [W-1:0] seed1,
    output logic [W-1:0] seed2,
    output logic [W-1:0] seed3
);

    // fdiv runs only after the ring is on, long after reset, so the reset needs no synchroniser.
    logic [1:0] close_sync, load_sync;
    logic       reload;

    always_ff @(posedge fdiv or negedge rst_n) begin
        if (!rst_n) begin
            close_sync <= '0;
            load_sync  <= '0;
            load_ack   <= 1'b0;
            running    <= 1'b0;
            reload     <= 1'b0;
            nint       <= 5'd22;
            nfrac      <= 6'd16;
            mode       <= 1'b1;
            order      <= 2'd3;
            seed1      <= W'(1);
            seed2      <= '0;
            seed3      <= '0;
        end else begin
            close_sync <= {close_sync[0], close};
            load_sync  <= {load_sync[0], load};
            running    <= close_sync[1];
            reload     <= 1'b0;
            if (load_sync[1] != load_ack) begin
                load_ack <= load_sync[1];
                nint     <= run_nint;
                nfrac    <= run_nfrac;
                mode     <= run_mode;
                order    <= run_order;
                seed1    <= run_seed1;
                seed2    <= run_seed2;
                seed3    <= run_seed3;
                reload   <= running;
            end
        end
    end

    assign start = !running || reload;

endmodule
