// tb_pll_ctrl: pll_ctrl closed around core_model, self-checking. It prints FAIL lines, the
// calibration record for logic/tb/check_calib.py and, last, "tb_done checks <n> failures <m>
// misses <k>" (misses: checks of a case listed as a known miss, printed as MISS lines).
module tb_pll_ctrl;
    logic        ref_clk;
    logic        presetn;
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    logic [31:0] prdata;
    logic        pready, pslverr;
    logic [4:0]  band;
    logic [3:0]  icp, p, q;
    logic        hold, pfd_en, osc_en, cnt_en, out_en, fdiv, c16, vhi, vlo, error;
    logic [1:0]  vsel;

    localparam logic [7:0] A_RATIO = 8'h00, A_MODE = 8'h04, A_SEED1 = 8'h08, A_OVERRIDE = 8'h14,
                           A_STATUS = 8'h18, A_ERROR = 8'h1C;
    localparam int OUTSIDE = 64;         // lockdet's loss count of out-of-window samples
    localparam logic [3:0] BAND = 4'd1, TRIM = 4'd2, LOCKED = 4'd5, FAIL = 4'd7;

    core_model core (.ref_clk, .band, .icp, .p, .hold, .vsel, .pfd_en, .osc_en, .cnt_en,
                     .fdiv, .c16, .q, .vhi, .vlo);

    pll_ctrl dut (.ref_clk, .presetn, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready,
                  .pslverr, .band, .icp, .p, .hold, .vsel, .pfd_en, .osc_en, .cnt_en, .out_en,
                  .fdiv, .c16, .q, .vhi, .vlo, .error);

    int    checks = 0, failures = 0, misses = 0;
    string table_name = "none";
    int    attempt = 0;
    string tables [0:2] = '{"tt", "ss_cold", "ff_hot"};

    // checks made while listed is set belong to a case on the list of known misses: printed as
    // MISS and counted apart from failures
    bit listed = 1'b0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (ok)
            return;
        if (listed) begin
            misses++;
            $display("MISS %s", what);
        end else begin
            failures++;
            $display("FAIL %s", what);
        end
    endtask

    // monitors
    int gate_errors = 0, p_errors = 0, searches = 0, windows_on = 0;

    // the divider word's swing about NINT - 16, seen at the core while span_on is set
    bit span_on = 1'b0;
    int span_lo = 99, span_hi = -99, span_base = 6;

    always @(posedge fdiv) begin
        if (span_on) begin
            if (int'(p) - span_base < span_lo) span_lo = int'(p) - span_base;
            if (int'(p) - span_base > span_hi) span_hi = int'(p) - span_base;
        end
    end

    always @(posedge ref_clk) begin
        if (out_en && hold) gate_errors++;
        if (presetn && (p < 4'd1 || p > 4'd14)) p_errors++;
    end

    always @(posedge dut.u_seq.clear) attempt++;
    always @(posedge cnt_en) windows_on++;

    // Reference cycles from each preset change to the Kvco window it settles for, for
    // logic/tb/check_wait.py.
    int   since_vsel = 0;
    logic last_cnt_en = 1'b0;
    logic [1:0] last_vsel = 2'b01;

    always @(posedge ref_clk) begin
        since_vsel = vsel != last_vsel ? 0 : since_vsel + 1;
        if (cnt_en && !last_cnt_en && dut.state == TRIM)
            $display("PRESETWAIT %0d %0d %0d", attempt, vsel, since_vsel);
        last_vsel   = vsel;
        last_cnt_en = cnt_en;
    end

    // which rule made the last loss of lock: the window (1) or the fdiv count (0)
    bit window_trip = 1'b0, loss_by_window = 1'b0;

    always @(posedge ref_clk) begin
        if (dut.lock_lost) begin
            loss_by_window = window_trip;
            $display("INFO loss of lock at attempt %0d by %s", attempt,
                     window_trip ? "vctrl's window" : "the fdiv count");
        end
        window_trip = dut.u_lock.locked && dut.u_lock.outside_now
                      && dut.u_lock.outside == 6'(OUTSIDE - 1);
    end

    // the longest run of out-of-window samples while out_en is high
    int outside_run = 0, outside_longest = 0;

    always @(posedge ref_clk) begin
        outside_run = out_en && (vhi || vlo) ? outside_run + 1 : 0;
        if (outside_run > outside_longest)
            outside_longest = outside_run;
    end

    // reference cycles from each restart to the close request and to lock
    int since_restart = 0;
    logic close_seen = 1'b0, lock_seen = 1'b0;

    always @(posedge ref_clk) begin
        since_restart = dut.u_seq.clear ? 0 : since_restart + 1;
        if (dut.u_seq.close && !close_seen)
            $display("CLOSE %0d %0d", attempt, since_restart);
        if (dut.u_seq.locked && !lock_seen)
            $display("LOCKED %0d %0d", attempt, since_restart);
        close_seen = dut.u_seq.close;
        lock_seen  = dut.u_seq.locked;
    end

    always @(posedge ref_clk) begin
        if (dut.count_done)
            $display("COUNT %0d %0d %0d %0d", attempt, dut.state, band, dut.count);
        if (dut.u_seq.search_go)
            searches++;
        if (dut.search_done)
            $display("BANDPICK %0d %s %0d %0d %0d %0d %0d %0d", attempt, table_name, dut.u_seq.run_nint,
                     dut.u_seq.run_nfrac, dut.u_seq.run_mode, $rtoi(core.scale * 1000.0 + 0.5),
                     dut.search_band, dut.search_ok);
        if (dut.trim_done)
            $display("TRIMPICK %0d %0d %0d", attempt, dut.trim_code, dut.trim_ok);
    end

    // APB3, driven on the falling edge
    task automatic apb_write(input logic [7:0] a, input logic [31:0] d, output logic err);
        @(negedge ref_clk);
        psel = 1'b1; pwrite = 1'b1; paddr = a; pwdata = d;
        @(negedge ref_clk);
        penable = 1'b1;
        @(posedge ref_clk);
        err = pslverr;
        @(negedge ref_clk);
        psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
    endtask

    task automatic apb_read(input logic [7:0] a, output logic [31:0] d);
        @(negedge ref_clk);
        psel = 1'b1; pwrite = 1'b0; paddr = a;
        @(negedge ref_clk);
        penable = 1'b1;
        @(posedge ref_clk);
        d = prdata;
        @(negedge ref_clk);
        psel = 1'b0; penable = 1'b0;
    endtask

    task automatic write(input logic [7:0] a, input logic [31:0] d);
        logic err;
        apb_write(a, d, err);
        check(!err, $sformatf("write %h to %h refused", d, a));
    endtask

    task automatic ratio(input int ni, input int nf);
        write(A_RATIO, (ni << 8) | nf);
    endtask

    task automatic cycles(input int n);
        repeat (n) @(posedge ref_clk);
    endtask

    // Waits for lock; returns the reference cycles it took, or -1. Three failed attempts take
    // about 7500 cycles, and a lock about 600.
    // out_en held high over n reference cycles
    task automatic watch_out_en(input int n, inout bit kept);
        for (int k = 0; k < n; k++) begin
            @(posedge ref_clk);
            kept &= out_en;
        end
    endtask

    task automatic wait_lock(input int limit, output int took);
        took = -1;
        cycles(4);
        for (int k = 0; k < limit; k++) begin
            @(posedge ref_clk);
            if (dut.state == LOCKED && out_en) begin
                took = k;
                return;
            end
        end
    endtask

    task automatic cold_start(input string t, input int ni, input int nf, input int md);
        table_name = t;
        core.load($sformatf("core_%s.txt", t));
        core.scale = 1.0;
        presetn = 1'b0;
        cycles(4);
        presetn = 1'b1;
        cycles(2);
        ratio(ni, nf);
        write(A_MODE, md);
    endtask

    // Ring cycles over 1024 reference cycles against N: the modulator's pattern stays within a
    // few ring cycles of the mean, so a lock at the wrong ratio misses by hundreds.
    task automatic check_ratio(input int ni, input int nf, input int md, input string what);
        real start_theta, ring, expected;
        cycles(1);
        start_theta = core.theta;
        cycles(1024);
        ring = core.theta - start_theta;
        expected = 1024.0 * (ni + (md != 0 ? nf : 0) / 64.0);
        check(ring > expected - 8.0 && ring < expected + 8.0,
              $sformatf("%s: %0.1f ring cycles in 1024 reference cycles, expected %0.1f", what, ring, expected));
    endtask

    task automatic lock_case(input string t, input int ni, input int nf, input int md);
        int took;
        cold_start(t, ni, nf, md);
        wait_lock(8000, took);
        check(took > 0, $sformatf("%s %0d+%0d/64 mode %0d: no lock", t, ni, nf, md));
        if (took > 0) begin
            $display("INFO lock %s %0d+%0d/64 mode %0d: %0d reference cycles, band %0d, code %0d",
                     t, ni, nf, md, took, band, icp);
            check_ratio(ni, nf, md, $sformatf("%s %0d+%0d/64", t, ni, nf));
            check(out_en && dut.state == LOCKED, $sformatf("%s %0d+%0d/64: lock not held", t, ni, nf));
        end
    endtask

    // cases
    // presetn starts unknown and falls, as at power-up.
    task automatic reset_case();
        logic [31:0] d;
        bit known;
        #1 presetn = 1'b0;
        cycles(3);
        known = !$isunknown({band, icp, p, hold, vsel, pfd_en, osc_en, cnt_en, out_en, prdata,
                             pready, pslverr, error});
        check(known, "reset: an output is X or Z during reset");
        check(hold && !out_en && !osc_en && !cnt_en && !pfd_en, "reset: outputs not at their reset values");
        presetn = 1'b1;
        cycles(3);
        known = !$isunknown({band, icp, p, hold, vsel, pfd_en, osc_en, cnt_en, out_en, prdata,
                             pready, pslverr, error});
        check(known, $sformatf("reset: an output is X or Z after reset: band %b icp %b p %b hold %b vsel %b pfd_en %b osc_en %b cnt_en %b out_en %b prdata %h pready %b pslverr %b error %b",
                               band, icp, p, hold, vsel, pfd_en, osc_en, cnt_en, out_en, prdata, pready, pslverr, error));
        apb_read(A_RATIO, d);
        check(d == 32'h1610, $sformatf("reset: RATIO reads %h, expected 00001610", d));
        apb_read(A_MODE, d);
        check(d == 32'h1, "reset: MODE not mash3");
        apb_read(A_SEED1, d);
        check(d == 32'h1, "reset: SEED1 not 1");
    endtask

    task automatic unreachable_case();
        logic [31:0] d;
        int took, earlier, after, first;
        cold_start("tt", 26, 0, 1);
        core.scale = 0.5;
        first = searches;
        for (int k = 0; k < 40000 && dut.state != FAIL; k++)
            @(posedge ref_clk);
        check(dut.state == FAIL, "unreachable: calibration did not stop");
        check(searches - first == 3, $sformatf("unreachable: %0d band searches before the stop, expected 3",
                                               searches - first));
        apb_read(A_ERROR, d);
        check(d[1] && !d[2], $sformatf("unreachable: error flags %b, expected calibration", d[2:0]));
        check(error, "unreachable: error output low");
        earlier = windows_on;
        cycles(5000);
        after = windows_on;
        check(dut.state == FAIL && after == earlier && !out_en && hold,
              "unreachable: the sequencer did not wait for a register write");

        // a write starts it again
        core.scale = 1.0;
        write(A_ERROR, 32'h7);
        ratio(22, 16);
        wait_lock(8000, took);
        check(took > 0, "unreachable: no lock after the new write");
        apb_read(A_ERROR, d);
        check(d[2:0] == 0, "unreachable: error flags not cleared by writing 1");
    endtask

    task automatic refused_case(input int md);
        int refused_writes [0:5][0:1];
        logic err;
        logic [31:0] d;
        int n;
        refused_writes = '{'{0, 0}, '{19, 63}, '{27, 0}, '{31, 63}, '{26, 63}, '{26, 1}};
        n = md != 0 ? 6 : 5;
        for (int k = 0; k < n; k++) begin
            apb_write(A_RATIO, (refused_writes[k][0] << 8) | refused_writes[k][1], err);
            check(err, $sformatf("refused: %0d+%0d/64 mode %0d accepted", refused_writes[k][0],
                                 refused_writes[k][1], md));
            apb_read(A_RATIO, d);
            check(d == 32'h1610, $sformatf("refused: RATIO reads %h after %0d+%0d/64", d,
                                           refused_writes[k][0], refused_writes[k][1]));
            apb_read(A_ERROR, d);
            check(d[0], "refused: error flag not set");
            write(A_ERROR, 32'h1);
            apb_read(A_ERROR, d);
            check(!d[0], "refused: error flag not cleared");
        end
        check(out_en && dut.state == LOCKED, $sformatf("refused: lock lost in mode %0d", md));
    endtask

    task automatic step_case();
        int took, earlier;
        bit kept;
        cold_start("tt", 22, 16, 1);
        wait_lock(8000, took);
        check(took > 0, "steps: no lock at 22+16/64");

        // 1/64, then 4/64: closed loop, no search, out_en kept
        earlier = windows_on;
        kept = 1'b1;
        ratio(22, 17);
        watch_out_en(1000, kept);
        ratio(22, 21);
        watch_out_en(1000, kept);
        check(kept, "steps: out_en fell on a step of 4/64 or less");
        check(windows_on == earlier, "steps: a step of 4/64 or less started a search");
        check_ratio(22, 21, 1, "steps: after 1/64 and 4/64");

        // 5/64: restart with the output gated
        earlier = searches;
        ratio(22, 26);
        cycles(2);
        check(!out_en && hold, "steps: out_en not gated at once on a step of 5/64");
        wait_lock(8000, took);
        check(took > 0 && searches == earlier + 1, "steps: 5/64 did not restart and lock");
        check_ratio(22, 26, 1, "steps: after 5/64");

        // to 26: restart
        ratio(26, 0);
        wait_lock(8000, took);
        check(took > 0 && searches == earlier + 2, "steps: 26 did not restart and lock");
        check_ratio(26, 0, 1, "steps: at 26");
    endtask

    // P's swing over 1024 reference cycles must stay inside the order's own (0..1, -1..2 or
    // -3..4) and, above the first order, reach past the next lower order's. At 22 + 17/64 and
    // 22 + 21/64 the model reaches every end of its order's swing but +4 within 1000 steps.
    task automatic span_check(input int ni, input int ord, input string what);
        int lo, hi, below_lo, below_hi;
        lo = ord == 1 ? 0 : (ord == 2 ? -1 : -3);
        hi = ord == 1 ? 1 : (ord == 2 ? 2 : 4);
        below_lo = ord == 3 ? -1 : 0;
        below_hi = ord == 3 ? 2 : 1;
        span_base = ni - 16;
        span_lo = 99;
        span_hi = -99;
        span_on = 1'b1;
        cycles(1024);
        span_on = 1'b0;
        check(span_lo >= lo && span_hi <= hi, $sformatf("%s: P swings %0d..%0d about NINT - 16, outside the order's %0d..%0d",
                                                        what, span_lo, span_hi, lo, hi));
        if (ord == 1)
            check(span_lo == 0 && span_hi == 1, $sformatf("%s: P swings %0d..%0d, expected 0..1", what, span_lo, span_hi));
        else
            check(span_lo < below_lo || span_hi > below_hi, $sformatf("%s: P swings only %0d..%0d, as a lower order would",
                                                                      what, span_lo, span_hi));
    endtask

    // An order write restarts like a mode write; a write that leaves the modulator's setting as
    // it is (ORDER 0 for 3, or ORDER while integer) does not. A ratio step of 4/64 stays closed
    // loop in every order.
    task automatic order_restart(input int value, input int ni, input int nf, input int md,
                                 input int ord, input string what);
        int took, earlier;
        logic [31:0] d;
        earlier = searches;
        write(A_MODE, value);
        cycles(2);
        check(!out_en && hold, $sformatf("%s: out_en not gated at once on writing MODE %h", what, value));
        wait_lock(8000, took);
        check(took > 0 && searches == earlier + 1, $sformatf("%s: MODE %h did not restart and lock", what, value));
        apb_read(A_MODE, d);
        check(d == 32'(value), $sformatf("%s: MODE reads %h after writing %h", what, d, value));
        check(dut.mash_mode == (md != 0) && (md == 0 || int'(dut.mash_order) == ord),
              $sformatf("%s: the modulator runs mode %0d order %0d", what, dut.mash_mode, dut.mash_order));
        check_ratio(ni, nf, md, what);
        if (md != 0)
            span_check(ni, ord, what);
    endtask

    task automatic order_kept(input int value, input string what);
        int earlier_searches, earlier_windows;
        bit kept;
        earlier_searches = searches;
        earlier_windows = windows_on;
        kept = 1'b1;
        write(A_MODE, value);
        watch_out_en(500, kept);
        check(kept && searches == earlier_searches && windows_on == earlier_windows,
              $sformatf("%s: writing MODE %h restarted", what, value));
    endtask

    task automatic order_step(input int ord, input string what);
        int earlier;
        bit kept;
        earlier = windows_on;
        kept = 1'b1;
        ratio(22, 21);
        watch_out_en(1000, kept);
        check(kept && windows_on == earlier, $sformatf("%s: a step of 4/64 left the loop or searched", what));
        check_ratio(22, 21, 1, $sformatf("%s: after 4/64", what));
        span_check(22, ord, $sformatf("%s: after 4/64", what));
        ratio(22, 17);
        cycles(1000);
    endtask

    task automatic order_case();
        int took;
        cold_start("tt", 22, 17, 1);
        wait_lock(8000, took);
        check(took > 0, "order: no lock at 22+17/64 in MASH 1-1-1");
        span_check(22, 3, "order: MASH 1-1-1 after reset");
        order_restart(32'h21, 22, 17, 1, 2, "order: MASH 1-1");
        order_step(2, "order: MASH 1-1");
        order_restart(32'h11, 22, 17, 1, 1, "order: first order");
        order_step(1, "order: first order");
        order_restart(32'h31, 22, 17, 1, 3, "order: MASH 1-1-1 as ORDER 3");
        order_kept(32'h01, "order: ORDER 0 after ORDER 3");
        order_step(3, "order: MASH 1-1-1");
        order_restart(32'h20, 22, 17, 0, 2, "order: integer with ORDER 2");
        order_kept(32'h10, "order: integer with ORDER 1");
        order_restart(32'h11, 22, 17, 1, 1, "order: first order from integer");
        order_restart(32'h01, 22, 17, 1, 3, "order: back to the reset setting");
    endtask

    task automatic mode_case();
        int took, earlier;
        cold_start("tt", 22, 16, 1);
        wait_lock(8000, took);
        refused_case(1);
        earlier = searches;
        write(A_MODE, 0);
        cycles(2);
        check(!out_en && hold, "mode: out_en not gated at once on a mode write");
        wait_lock(8000, took);
        check(took > 0 && searches == earlier + 1, "mode: integer mode did not restart and lock");
        check_ratio(22, 16, 0, "mode: integer");
        refused_case(0);
        write(A_MODE, 1);
        wait_lock(8000, took);
        check(took > 0 && searches == earlier + 2, "mode: back to mash3 did not lock");
        check_ratio(22, 16, 1, "mode: mash3 again");
    endtask

    // vctrl as the comparators see it leaves the window: one sample fewer than the loss count,
    // then that again twice with one sample inside between the runs, and then exactly the count.

    task automatic window_case();
        int took, earlier, first_band, k;
        bit kept;
        cold_start("tt", 22, 16, 1);
        wait_lock(8000, took);
        check(took > 0, "window: no lock at 22+16/64");
        first_band = int'(band);
        earlier = searches;

        kept = 1'b1;
        core.kick_high = OUTSIDE - 1;
        watch_out_en(OUTSIDE + 200, kept);
        check(kept && searches == earlier, $sformatf("window: %0d samples above the window lost lock", OUTSIDE - 1));

        // The kernel takes a kick at the step before each reference edge, so a kick set just
        // after an edge starts at the next one.
        kept = 1'b1;
        core.kick_high = OUTSIDE - 1;
        watch_out_en(OUTSIDE, kept);
        core.kick_low = OUTSIDE - 1;
        watch_out_en(OUTSIDE + 200, kept);
        check(kept && searches == earlier, $sformatf("window: two runs of %0d samples, one sample apart, lost lock", OUTSIDE - 1));

        kept = 1'b1;
        core.kick_low = OUTSIDE;
        watch_out_en(OUTSIDE, kept);
        check(kept, $sformatf("window: lock lost within %0d samples below the window", OUTSIDE));
        for (k = 0; k < 20 && out_en; k++)
            @(posedge ref_clk);
        check(!out_en && hold && loss_by_window, $sformatf("window: %0d samples below the window did not lose lock", OUTSIDE));
        wait_lock(8000, took);
        check(took > 0 && searches == earlier + 1 && int'(band) == first_band,
              $sformatf("window: relock at band %0d from %0d after the loss", band, first_band));
    endtask

    // The lock point drifts to 20 mV under the window's top, and then a divider phase step of
    // 8 ring cycles (1.4 ns) throws vctrl out of the window for fewer samples than the count.
    task automatic edge_step_case();
        int took, earlier, k;
        bit kept;
        real start, finish;
        cold_start("tt", 22, 16, 1);
        wait_lock(8000, took);
        check(took > 0, "edge step: no lock at 22+16/64");
        earlier = searches;
        kept = 1'b1;
        start = core.scale;
        finish = start * 5.5625e9 / core.ring_f(band, 0.43);
        for (k = 1; k <= 40; k++) begin
            core.scale = start + (finish - start) * k / 40.0;
            watch_out_en(50, kept);
        end
        watch_out_en(1000, kept);
        check(kept && searches == earlier && core.v2 > 0.42 && core.v2 < 0.44,
              $sformatf("edge step: lock not held on the drift to 0.43 V (vctrl %.3f V)", core.v2));
        outside_longest = 0;
        core.rise_at = core.rise_at + 8.0;
        watch_out_en(1000, kept);
        $display("INFO edge step: vctrl out of the window for %0d samples in a row", outside_longest);
        check(kept && searches == earlier, "edge step: the phase step lost lock");
        check(outside_longest > 0 && outside_longest < OUTSIDE,
              $sformatf("edge step: %0d samples in a row out of the window, expected 1 to %0d",
                        outside_longest, OUTSIDE - 1));
    endtask

    // The ring's speed drifts towards `to` in 100 steps over 4000 cycles, slowly enough for the
    // loop to follow, until lock is lost. The search after the loss then sees `to` itself.
    task automatic drift(input real to);
        real from;
        from = core.scale;
        for (int k = 1; k <= 4000 && out_en; k++) begin
            if (k % 40 == 0)
                core.scale = from + (to - from) * k / 4000.0;
            @(posedge ref_clk);
        end
        for (int k = 0; k < 2000 && out_en; k++)
            @(posedge ref_clk);
        core.scale = to;
    endtask

    task automatic loss_case(input real slow);
        int took, first_band;
        cold_start("tt", 22, 16, 1);
        wait_lock(8000, took);
        first_band = int'(band);

        // The ring slows, so vctrl rises out of the window, and the search takes a higher band.
        drift(slow);
        check(!out_en && loss_by_window, $sformatf("loss: lock not lost by vctrl's window with the ring slowing to %.2f of its speed", slow));
        wait_lock(8000, took);
        check(took > 0 && int'(band) > first_band, $sformatf("loss: relock at band %0d from %0d", band, first_band));
        check_ratio(22, 16, 1, "loss: relocked");
        drift(1.0);
        check(!out_en && loss_by_window, "loss: lock not lost by vctrl's window with the ring back at speed");
        wait_lock(8000, took);
        check(took > 0 && int'(band) == first_band, $sformatf("loss: relock at band %0d, expected %0d", band, first_band));
    endtask

    task automatic override_case();
        int took, earlier, chosen_band, chosen_code;
        cold_start("tt", 22, 16, 1);
        wait_lock(8000, took);
        chosen_band = int'(band);
        chosen_code = int'(icp);
        cold_start("tt", 22, 16, 1);
        write(A_OVERRIDE, (1 << 24) | (chosen_code << 16) | (1 << 8) | chosen_band);
        earlier = windows_on;
        wait_lock(8000, took);
        check(took > 0 && windows_on == earlier && int'(band) == chosen_band && int'(icp) == chosen_code,
              "override: did not lock on the given band and code without counting");
    endtask

    initial begin
        reset_case();
        foreach (tables[i]) begin
            lock_case(tables[i], 20, 0, 1);
            lock_case(tables[i], 22, 16, 1);
            lock_case(tables[i], 26, 0, 1);
        end
        step_case();
        mode_case();
        order_case();
        // At 0.85 the tt ring still reaches 5.5625 GHz at band 10 above the window, and at 0.75
        // the band found slow reaches the target near 0 V once the ring is back at speed. Only
        // vctrl's window loses lock in these two.
        loss_case(0.85);
        loss_case(0.75);
        window_case();
        edge_step_case();
        override_case();
        unreachable_case();
        check(gate_errors == 0, $sformatf("out_en high while hold high on %0d cycles", gate_errors));
        check(p_errors == 0, $sformatf("P outside 1..14 on %0d cycles", p_errors));
        $display("tb_done checks %0d failures %0d misses %0d", checks, failures, misses);
        $finish;
    end

endmodule
