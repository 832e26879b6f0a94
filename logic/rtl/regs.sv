// regs: APB3 register block of the synthesizer, in the reference clock domain.
//
// Writes take effect in the access phase with no wait states. A ratio write outside NINT 20..26,
// or NINT 26 with a fraction, is refused: the old value stays, PSLVERR is asserted and the sticky
// REFUSED flag is set. The sequencer gets a one-cycle strobe for every accepted write it acts on.
// MODE keeps bit 0 as the fractional enable, so a write of 1 still selects MASH 1-1-1. Its ORDER
// field reads back as written, and an ORDER of 0 acts as 3 for the same reason. mode_changed
// strobes only when the modulator's effective setting (integer, order 1, 2 or 3) changes.
module regs #(
    parameter int W = 18
) (
    input  logic         clk,
    input  logic         rst_n,

    // APB3
    input  logic         psel,
    input  logic         penable,
    input  logic         pwrite,
    input  logic [7:0]   paddr,
    input  logic [31:0]  pwdata,
    output logic [31:0]  prdata,
    output logic         pready,
    output logic         pslverr,

    // settings
    output logic [4:0]   nint,
    output logic [5:0]   nfrac,
    output logic         mode,
    output logic [1:0]   order,
    output logic [W-1:0] seed1,
    output logic [W-1:0] seed2,
    output logic [W-1:0] seed3,
    output logic         band_override,
    output logic [4:0]   band_value,
    output logic         code_override,
    output logic [3:0]   code_value,

    // strobes to the sequencer
    output logic         ratio_written,
    output logic         mode_changed,
    output logic         any_written,

    // status
    input  logic [3:0]   state,
    input  logic         locked,
    input  logic [4:0]   band,
    input  logic [3:0]   code,
    input  logic         set_calibration_error,
    input  logic         set_lock_error,
    output logic [2:0]   errors
);

    localparam logic [7:0] A_RATIO    = 8'h00;
    localparam logic [7:0] A_MODE     = 8'h04;
    localparam logic [7:0] A_SEED1    = 8'h08;
    localparam logic [7:0] A_SEED2    = 8'h0C;
    localparam logic [7:0] A_SEED3    = 8'h10;
    localparam logic [7:0] A_OVERRIDE = 8'h14;
    localparam logic [7:0] A_STATUS   = 8'h18;
    localparam logic [7:0] A_ERROR    = 8'h1C;

    logic       write;
    logic [4:0] new_nint;
    logic [5:0] new_nfrac;
    logic       ratio_ok;
    logic [1:0] order_field, new_order;

    // modulator setting: 0 integer, else the order
    function automatic logic [1:0] setting(input logic frac, input logic [1:0] field);
        return frac ? (field == 2'd0 ? 2'd3 : field) : 2'd0;
    endfunction

    assign write     = psel && penable && pwrite;
    assign new_nint  = pwdata[12:8];
    assign new_nfrac = pwdata[5:0];
    assign new_order = pwdata[5:4];
    assign order     = order_field == 2'd0 ? 2'd3 : order_field;
    assign ratio_ok  = new_nint >= 5'd20 && new_nint <= 5'd26 && !(new_nint == 5'd26 && new_nfrac != 6'd0);
    assign pready    = 1'b1;
    assign pslverr   = write && paddr == A_RATIO && !ratio_ok;

    // writable registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            nint          <= 5'd22;
            nfrac         <= 6'd16;
            mode          <= 1'b1;
            order_field   <= 2'd0;
            seed1         <= W'(1);
            seed2         <= '0;
            seed3         <= '0;
            band_override <= 1'b0;
            band_value    <= '0;
            code_override <= 1'b0;
            code_value    <= '0;
            ratio_written <= 1'b0;
            mode_changed  <= 1'b0;
            any_written   <= 1'b0;
        end else begin
            ratio_written <= 1'b0;
            mode_changed  <= 1'b0;
            any_written   <= 1'b0;
            if (write) begin
                case (paddr)
                    A_RATIO: if (ratio_ok) begin
                        nint          <= new_nint;
                        nfrac         <= new_nfrac;
                        ratio_written <= 1'b1;
                        any_written   <= 1'b1;
                    end
                    A_MODE: begin
                        mode         <= pwdata[0];
                        order_field  <= new_order;
                        mode_changed <= setting(pwdata[0], new_order) != setting(mode, order_field);
                        any_written  <= 1'b1;
                    end
                    A_SEED1: begin
                        seed1       <= pwdata[W-1:0];
                        any_written <= 1'b1;
                    end
                    A_SEED2: begin
                        seed2       <= pwdata[W-1:0];
                        any_written <= 1'b1;
                    end
                    A_SEED3: begin
                        seed3       <= pwdata[W-1:0];
                        any_written <= 1'b1;
                    end
                    A_OVERRIDE: begin
                        band_value    <= pwdata[4:0];
                        band_override <= pwdata[8];
                        code_value    <= pwdata[19:16];
                        code_override <= pwdata[24];
                        any_written   <= 1'b1;
                    end
                    default: ;
                endcase
            end
        end
    end

    // sticky error flags, cleared by writing 1
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            errors <= '0;
        end else begin
            if (write && paddr == A_ERROR)
                errors <= errors & ~pwdata[2:0];
            if (pslverr)
                errors[0] <= 1'b1;
            if (set_calibration_error)
                errors[1] <= 1'b1;
            if (set_lock_error)
                errors[2] <= 1'b1;
        end
    end

    logic unused_pwdata;
    assign unused_pwdata = ^{pwdata[31:25], pwdata[23:20]};

    // read back
    always_comb begin
        prdata = '0;
        case (paddr)
            A_RATIO:    prdata = {19'd0, nint, 2'd0, nfrac};
            A_MODE:     prdata = {26'd0, order_field, 3'd0, mode};
            A_SEED1:    prdata = 32'(seed1);
            A_SEED2:    prdata = 32'(seed2);
            A_SEED3:    prdata = 32'(seed3);
            A_OVERRIDE: prdata = {7'd0, code_override, 4'd0, code_value, 7'd0, band_override, 3'd0, band_value};
            A_STATUS:   prdata = {12'd0, code, 3'd0, band, 3'd0, locked, state};
            A_ERROR:    prdata = {29'd0, errors};
            default:    prdata = '0;
        endcase
    end

endmodule
