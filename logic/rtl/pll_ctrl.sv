// pll_ctrl: the synthesizer's control logic, driving the analog core's digital interface.
//
// The APB3 registers, the sequencer and the calibration blocks run on the reference clock. The
// modulator runs on fdiv and takes its settings through fdivload. The ring count crosses from the
// c16 domain inside ringcount, and the lock count from the fdiv domain and vctrl's window
// comparators (vhi, vlo) inside lockdet. hold, pfd_en and out_en combine the sequencer's close
// request with the fdiv domain's running flag, so hold rises as soon as the sequencer drops the
// request and out_en is low whenever hold is high.
module pll_ctrl #(
    parameter int W = 18
) (
    input  logic        ref_clk,
    input  logic        presetn,

    // APB3, clocked by ref_clk
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    // analog core
    output logic [4:0]  band,
    output logic [3:0]  icp,
    output logic [3:0]  p,
    output logic        hold,
    output logic [1:0]  vsel,
    output logic        pfd_en,
    output logic        osc_en,
    output logic        cnt_en,
    output logic        out_en,
    input  logic        fdiv,
    input  logic        c16,
    input  logic [3:0]  q,
    input  logic        vhi,             // vctrl above 9/14 of vdd, sampled on ref_clk
    input  logic        vlo,             // vctrl below 4/14 of vdd, sampled on ref_clk

    // any error flag set
    output logic        error
);

    // registers
    logic [4:0]   nint, run_nint, mash_nint;
    logic [5:0]   nfrac, run_nfrac, mash_nfrac;
    logic         mode, run_mode, mash_mode;
    logic [1:0]   order, run_order, mash_order;
    logic [W-1:0] seed1, seed2, seed3, run_seed1, run_seed2, run_seed3;
    logic [W-1:0] mash_seed1, mash_seed2, mash_seed3;
    logic         band_override, code_override;
    logic [4:0]   band_value;
    logic [3:0]   code_value;
    logic         ratio_written, mode_changed, any_written;
    logic [3:0]   state;
    logic         locked, set_calibration_error, set_lock_error;
    logic [2:0]   errors;

    regs #(.W(W)) u_regs (
        .clk(ref_clk), .rst_n(presetn),
        .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
        .nint, .nfrac, .mode, .order, .seed1, .seed2, .seed3,
        .band_override, .band_value, .code_override, .code_value,
        .ratio_written, .mode_changed, .any_written,
        .state, .locked, .band, .code(icp), .set_calibration_error, .set_lock_error, .errors);

    // sequencer
    logic [10:0] ratio;
    logic        load, load_ack, close, running, clear;
    logic        search_go, search_done, search_ok;
    logic [4:0]  search_band;
    logic        trim_go, trim_done, trim_ok;
    logic [3:0]  trim_code;
    logic [1:0]  trim_vsel;
    logic        lock_enable, lock_seen, lock_lost, lock_timeout;

    seq #(.W(W)) u_seq (
        .clk(ref_clk), .rst_n(presetn),
        .nint, .nfrac, .mode, .order, .seed1, .seed2, .seed3,
        .band_override, .band_value, .code_override, .code_value,
        .ratio_written, .mode_changed, .any_written,
        .state, .locked, .set_calibration_error, .set_lock_error,
        .run_nint, .run_nfrac, .run_mode, .run_order, .run_seed1, .run_seed2, .run_seed3,
        .ratio, .load, .load_ack, .close, .running,
        .clear, .search_go, .search_done, .search_ok, .search_band,
        .trim_go, .trim_done, .trim_ok, .trim_code, .trim_vsel,
        .lock_enable, .lock_seen, .lock_lost, .lock_timeout,
        .osc_en, .vsel, .band, .icp);

    // ring count, shared by the band search and the trim
    logic        search_count_go, trim_count_go, count_done;
    logic [6:0]  search_length, trim_length;
    logic [11:0] count;

    ringcount u_count (
        .clk(ref_clk), .rst_n(presetn), .c16, .q,
        .go(search_count_go || trim_count_go), .clear,
        .length(trim_count_go ? trim_length : search_length),
        .cnt_en, .done(count_done), .count);

    bandsearch u_search (
        .clk(ref_clk), .rst_n(presetn), .go(search_go), .clear, .ratio,
        .band(search_band), .done(search_done), .ok(search_ok),
        .count_go(search_count_go), .count_length(search_length),
        .count_done(count_done && state == 4'd1), .count);

    pumptrim u_trim (
        .clk(ref_clk), .rst_n(presetn), .go(trim_go), .clear, .ratio,
        .vsel(trim_vsel), .code(trim_code), .done(trim_done), .ok(trim_ok),
        .count_go(trim_count_go), .count_length(trim_length),
        .count_done(count_done && state == 4'd2), .count);

    lockdet u_lock (
        .clk(ref_clk), .rst_n(presetn), .fdiv, .vhi, .vlo, .enable(lock_enable),
        .locked(lock_seen), .lost(lock_lost), .timeout(lock_timeout));

    // fdiv domain
    logic mash_start;
    logic unused_sat;

    fdivload #(.W(W)) u_load (
        .fdiv, .rst_n(presetn), .close, .load,
        .run_nint, .run_nfrac, .run_mode, .run_order, .run_seed1, .run_seed2, .run_seed3,
        .running, .load_ack, .start(mash_start),
        .nint(mash_nint), .nfrac(mash_nfrac), .mode(mash_mode), .order(mash_order),
        .seed1(mash_seed1), .seed2(mash_seed2), .seed3(mash_seed3));

    logic [3:0] mash_p;
    logic       mash_valid;

    mash111 #(.W(W)) u_mash (
        .fdiv, .start(mash_start), .mode(mash_mode), .order(mash_order), .nint(mash_nint),
        .nfrac(mash_nfrac), .seed1(mash_seed1), .seed2(mash_seed2), .seed3(mash_seed3),
        .p(mash_p), .sat(unused_sat));

    // mash111 has no reset, so P shows the start value of 22 until its first fdiv edge.
    always_ff @(posedge fdiv or negedge presetn) begin
        if (!presetn)
            mash_valid <= 1'b0;
        else
            mash_valid <= 1'b1;
    end

    assign p = mash_valid ? mash_p : 4'd6;

    // loop gates
    assign pfd_en = close && running;
    assign hold   = !pfd_en;
    assign out_en = pfd_en && locked;
    assign error  = |errors;

endmodule
