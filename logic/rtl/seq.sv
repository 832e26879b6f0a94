// seq: start-up and control sequencer of the synthesizer, in the reference clock domain.
//
// After reset it powers the ring and bias, waits, runs the band search and the pump trim with the
// loop held, closes the loop at an fdiv edge and waits for lock before it lets the output run.
// Loss of lock, a failed attempt, a ratio step larger than 4/64 or a change of the modulator's
// mode or order restarts at the band search with the output gated. Three failed attempts in a row
// stop it with an error flag until the next register write. A ratio step of at most 4/64 while
// locked is loaded closed-loop.
module seq #(
    parameter int W = 18
) (
    input  logic         clk,
    input  logic         rst_n,

    // registers
    input  logic [4:0]   nint,
    input  logic [5:0]   nfrac,
    input  logic         mode,
    input  logic [1:0]   order,
    input  logic [W-1:0] seed1,
    input  logic [W-1:0] seed2,
    input  logic [W-1:0] seed3,
    input  logic         band_override,
    input  logic [4:0]   band_value,
    input  logic         code_override,
    input  logic [3:0]   code_value,
    input  logic         ratio_written,
    input  logic         mode_changed,
    input  logic         any_written,
    output logic [3:0]   state,
    output logic         locked,
    output logic         set_calibration_error,
    output logic         set_lock_error,

    // the settings in use, handed to the fdiv domain by toggling load
    output logic [4:0]   run_nint,
    output logic [5:0]   run_nfrac,
    output logic         run_mode,
    output logic [1:0]   run_order,
    output logic [W-1:0] run_seed1,
    output logic [W-1:0] run_seed2,
    output logic [W-1:0] run_seed3,
    output logic [10:0]  ratio,
    output logic         load,
    input  logic         load_ack,       // fdiv domain
    output logic         close,
    input  logic         running,        // fdiv domain

    // calibration blocks
    output logic         clear,
    output logic         search_go,
    input  logic         search_done,
    input  logic         search_ok,
    input  logic [4:0]   search_band,
    output logic         trim_go,
    input  logic         trim_done,
    input  logic         trim_ok,
    input  logic [3:0]   trim_code,
    input  logic [1:0]   trim_vsel,
    output logic         lock_enable,
    input  logic         lock_seen,
    input  logic         lock_lost,
    input  logic         lock_timeout,

    // analog core
    output logic         osc_en,
    output logic [1:0]   vsel,
    output logic [4:0]   band,
    output logic [3:0]   icp
);

    localparam int BIAS_WAIT  = 50;
    localparam int CLOSE_WAIT = 100;
    localparam int ATTEMPTS   = 3;
    localparam int STEP_MAX   = 4;

    typedef enum logic [3:0] {
        BIAS = 4'd0, BAND = 4'd1, TRIM = 4'd2, CLOSE = 4'd3, LOCK = 4'd4, LOCKED = 4'd5,
        STEP = 4'd6, FAIL = 4'd7
    } state_t;
    state_t now;

    assign state = now;

    // fdiv-domain flags, synchronised
    logic [1:0] running_sync, ack_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running_sync <= '0;
            ack_sync     <= '0;
        end else begin
            running_sync <= {running_sync[0], running};
            ack_sync     <= {ack_sync[0], load_ack};
        end
    end

    // ratio steps
    logic [10:0] written_ratio;
    logic [11:0] step_size;
    logic        small_step;

    assign written_ratio = mode ? {nint, nfrac} : {nint, 6'd0};
    assign step_size     = written_ratio > ratio ? 12'(written_ratio - ratio) : 12'(ratio - written_ratio);
    assign small_step    = !mode_changed && step_size <= 12'(STEP_MAX);

    // events
    logic       failed, error_stop, restart, run_override_band, run_override_code;
    logic [4:0] run_band_value;
    logic [3:0] run_code_value;
    logic [1:0] attempts;
    logic [6:0] timer;

    always_comb begin
        failed  = (now == BAND && search_done && !search_ok)
               || (now == TRIM && trim_done && !trim_ok)
               || (now == LOCK && lock_timeout);
        error_stop = failed && attempts == 2'(ATTEMPTS - 1);
        restart = (failed && !error_stop)
               || ((now == LOCKED || now == STEP) && lock_lost)
               || (now == FAIL && any_written)
               || (now != BIAS && now != FAIL && mode_changed)
               || (now != BIAS && now != FAIL && ratio_written && !(now == LOCKED && small_step));
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            now                   <= BIAS;
            osc_en                <= 1'b0;
            timer                 <= '0;
            attempts              <= '0;
            locked                <= 1'b0;
            close                 <= 1'b0;
            load                  <= 1'b0;
            clear                 <= 1'b0;
            search_go             <= 1'b0;
            trim_go               <= 1'b0;
            lock_enable           <= 1'b0;
            set_calibration_error <= 1'b0;
            set_lock_error        <= 1'b0;
            run_nint              <= 5'd22;
            run_nfrac             <= 6'd16;
            run_mode              <= 1'b1;
            run_order             <= 2'd3;
            run_seed1             <= W'(1);
            run_seed2             <= '0;
            run_seed3             <= '0;
            ratio                 <= {5'd22, 6'd16};
            run_override_band     <= 1'b0;
            run_override_code     <= 1'b0;
            run_band_value        <= '0;
            run_code_value        <= '0;
        end else begin
            osc_en                <= 1'b1;
            clear                 <= 1'b0;
            search_go             <= 1'b0;
            trim_go               <= 1'b0;
            set_calibration_error <= 1'b0;
            set_lock_error        <= 1'b0;

            if (restart || (now == BIAS && timer == 7'(BIAS_WAIT - 1))) begin
                // Take the registers and start over at the band search, loop held, output gated.
                close             <= 1'b0;
                locked            <= 1'b0;
                lock_enable       <= 1'b0;
                clear             <= 1'b1;
                run_nint          <= nint;
                run_nfrac         <= nfrac;
                run_mode          <= mode;
                run_order         <= order;
                run_seed1         <= seed1;
                run_seed2         <= seed2;
                run_seed3         <= seed3;
                ratio             <= written_ratio;
                load              <= !load;
                run_override_band <= band_override;
                run_override_code <= code_override;
                run_band_value    <= band_value;
                run_code_value    <= code_value;
                timer             <= '0;
                if (!failed)
                    attempts <= '0;
                else
                    attempts <= attempts + 2'd1;
                if (!band_override) begin
                    search_go <= 1'b1;
                    now       <= BAND;
                end else if (!code_override) begin
                    trim_go <= 1'b1;
                    now     <= TRIM;
                end else begin
                    now <= CLOSE;
                end
            end else if (error_stop) begin
                close                 <= 1'b0;
                locked                <= 1'b0;
                lock_enable           <= 1'b0;
                clear                 <= 1'b1;
                set_calibration_error <= now != LOCK;
                set_lock_error        <= now == LOCK;
                now                   <= FAIL;
            end else begin
                case (now)
                    BIAS: timer <= timer + 7'd1;

                    BAND: if (search_done) begin
                        if (!run_override_code) begin
                            trim_go <= 1'b1;
                            now     <= TRIM;
                        end else begin
                            timer <= '0;
                            now   <= CLOSE;
                        end
                    end

                    TRIM: if (trim_done) begin
                        timer <= '0;
                        now   <= CLOSE;
                    end

                    // The fdiv domain releases hold and starts the modulator at its next edge.
                    CLOSE: begin
                        if (timer != 7'(CLOSE_WAIT - 1))
                            timer <= timer + 7'd1;
                        else
                            close <= 1'b1;
                        if (close && running_sync[1]) begin
                            lock_enable <= 1'b1;
                            now         <= LOCK;
                        end
                    end

                    LOCK: if (lock_seen) begin
                        locked   <= 1'b1;
                        attempts <= '0;
                        now      <= LOCKED;
                    end

                    LOCKED: if (ratio_written) begin
                        run_nint  <= nint;
                        run_nfrac <= nfrac;
                        run_seed1 <= seed1;
                        run_seed2 <= seed2;
                        run_seed3 <= seed3;
                        ratio     <= written_ratio;
                        load      <= !load;
                        now       <= STEP;
                    end

                    STEP: if (ack_sync[1] == load)
                        now <= LOCKED;

                    default: ;
                endcase
            end
        end
    end

    // outputs to the core
    assign vsel = now == TRIM ? trim_vsel : 2'b01;
    assign band = run_override_band ? run_band_value : search_band;
    assign icp  = run_override_code ? run_code_value : trim_code;

endmodule
