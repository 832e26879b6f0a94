// tb_mash111: self-checking bench of logic/rtl/mash111.sv, for Verilator (--binary --timing) and
// Icarus (-g2012). Known answers first (mean ratio over whole periods and swing in each order,
// held upper stages, integer mode, seeds, saturation, start value), then cycle-by-cycle agreement
// with model/mash111.py in every order through
// vec_w<W>.txt, written at bench time by gen_vectors.py into the run folder.
// Prints FAIL lines and, last, "tb_done W <w> checks <n> failures <m>" (no '=' anywhere: the
// bench's only figure line is printed by benches/logic.sh).
module tb_mash111;
    parameter int W = 6;
    parameter bit LONG = 1'b1;           // run the 2^(W+1)-edge means of the odd seeds
    localparam int NMAX = 4096;          // longest vector case

    logic         fdiv = 1'b0;
    logic         start = 1'b1;
    logic         mode = 1'b1;
    logic [1:0]   order = 2'd3;
    logic [4:0]   nint = 5'd22;
    logic [5:0]   nfrac = 6'd0;
    logic [W-1:0] seed1 = '0, seed2 = '0, seed3 = '0;
    logic [3:0]   p;
    logic         sat;

    mash111 #(.W(W)) dut (.fdiv(fdiv), .start(start), .mode(mode), .order(order), .nint(nint),
                          .nfrac(nfrac), .seed1(seed1), .seed2(seed2), .seed3(seed3), .p(p),
                          .sat(sat));

    int checks = 0;
    int failures = 0;
    int ymin [1:3] = '{99, 99, 99};      // swing seen over the in-range runs of each order
    int ymax [1:3] = '{-99, -99, -99};
    int ep [0:NMAX-1];                     // expected P, from the model
    int es [0:NMAX-1];                     // expected sat
    int seq [0:2][0:127];                  // sequences for the seed check

    // One fdiv cycle: rising edge, then falling edge; outputs are read and inputs changed after it.
    task automatic tick();
        #5 fdiv = 1'b1;
        #5 fdiv = 1'b0;
    endtask

    task automatic check(input bit ok, input string what);
        checks = checks + 1;
        if (!ok) begin
            failures = failures + 1;
            $display("FAIL %s", what);
        end
    endtask

    function automatic int clampp(input int v);
        return (v < 1) ? 1 : ((v > 14) ? 14 : v);
    endfunction

    // Start: two edges with start high, then released. P must hold sat(NINT - 16).
    // setting: 0 integer, else the order (1, 2 or 3).
    task automatic begin_run(input int ni, input int nf, input int setting,
                             input logic [W-1:0] a, input logic [W-1:0] b, input logic [W-1:0] c);
        nint = ni[4:0]; nfrac = nf[5:0]; mode = setting != 0; order = setting == 0 ? 2'd3 : 2'(setting);
        seed1 = a; seed2 = b; seed3 = c;
        start = 1'b1;
        tick();
        tick();
        check(int'(p) == clampp(ni - 16) && sat == (ni - 16 < 1 || ni - 16 > 14),
              $sformatf("start value: nint %0d p %0d sat %0d", ni, p, sat));
        start = 1'b0;
    endtask

    // Mean ratio over K = 2^(W+1) edges, a whole number of sequence periods (every MASH state
    // period here, in every order, is a power of two <= 2^(W+1)): sum of y must be K * NFRAC / 64
    // exactly. The stages above the order must hold their seeds and carry delays.
    // Seeds with the W - 6 low bits clear leave those bits clear, so the period is at most 128
    // and K = 128 covers it. The first 4 edges are skipped: the carry delays start at 0, off the
    // periodic orbit.
    task automatic mean_case(input int ni, input int nf, input int ord,
                             input logic [W-1:0] a, input logic [W-1:0] b, input logic [W-1:0] c);
        int k, y, sum, bad_range, bad_sat, moved, lo, hi;
        int kk;
        kk = ((a | b | c) & ((W'(1) << (W - 6)) - W'(1))) != '0 ? 1 << (W + 1) : 128;
        lo = ord == 1 ? 0 : (ord == 2 ? -1 : -3);
        hi = ord == 1 ? 1 : (ord == 2 ? 2 : 4);
        begin_run(ni, nf, ord, a, b, c);
        repeat (4) tick();
        sum = 0; bad_range = 0; bad_sat = 0; moved = 0;
        for (k = 0; k < kk; k = k + 1) begin
            tick();
            y = int'(p) - (ni - 16);
            sum = sum + y;
            if (y < lo || y > hi) bad_range = bad_range + 1;
            if (sat) bad_sat = bad_sat + 1;
            if (y < ymin[ord]) ymin[ord] = y;
            if (y > ymax[ord]) ymax[ord] = y;
            if (ord < 3 && (dut.acc3 != c || dut.c3d || dut.c3dd)) moved = moved + 1;
            if (ord < 2 && (dut.acc2 != b || dut.c2d)) moved = moved + 1;
        end
        check(sum * 64 == kk * nf, $sformatf("mean: order %0d nint %0d nfrac %0d seed1 %0d: sum y %0d over %0d, expected %0d/64 a cycle",
                                             ord, ni, nf, a, sum, kk, nf));
        check(bad_range == 0, $sformatf("swing: order %0d nint %0d nfrac %0d: %0d cycles with y outside %0d..%0d",
                                        ord, ni, nf, bad_range, lo, hi));
        check(bad_sat == 0, $sformatf("sat: order %0d nint %0d nfrac %0d: %0d cycles flagged in range", ord, ni, nf, bad_sat));
        check(moved == 0, $sformatf("hold: order %0d nint %0d nfrac %0d: a stage above the order moved on %0d cycles",
                                    ord, ni, nf, moved));
    endtask

    // Integer mode: P = NINT - 16 every cycle whatever NFRAC and the seeds.
    task automatic int_case(input int ni, input int nf);
        int k, bad;
        begin_run(ni, nf, 0, W'(5), W'(6), W'(7));
        bad = 0;
        for (k = 0; k < 200; k = k + 1) begin
            tick();
            if (int'(p) != clampp(ni - 16) || sat != (ni - 16 < 1 || ni - 16 > 14)) bad = bad + 1;
        end
        check(bad == 0, $sformatf("integer mode: nint %0d nfrac %0d: %0d cycles wrong", ni, nf, bad));
    endtask

    // Saturation: NINT out of range in MASH mode; every P in 1..14, each clamp flagged, and at
    // least one clamp seen. lo..hi is the span of P that NINT + y - 16 allows after the clamp.
    task automatic sat_case(input int ni, input int nf, input int ord, input int lo, input int hi,
                            input int edge_p);
        int k, nsat, bad;
        begin_run(ni, nf, ord, '0, '0, '0);
        nsat = 0; bad = 0;
        for (k = 0; k < 256; k = k + 1) begin
            tick();
            if (int'(p) < lo || int'(p) > hi) bad = bad + 1;
            if (sat) begin
                nsat = nsat + 1;
                if (int'(p) != edge_p) bad = bad + 1;
            end
        end
        check(bad == 0, $sformatf("saturation: order %0d nint %0d nfrac %0d: %0d cycles wrong", ord, ni, nf, bad));
        check(nsat > 0, $sformatf("saturation: order %0d nint %0d nfrac %0d: never flagged", ord, ni, nf));
    endtask

    // Any NINT in MASH mode (R7): P stays inside sat(NINT - 19)..sat(NINT - 12) and in 1..14, a
    // flagged cycle sits at a rail, and a NINT whose whole swing is out of range is always flagged.
    task automatic range_case(input int ni, input int nf);
        int k, bad, lo, hi;
        begin_run(ni, nf, 3, W'(1), '0, '0);
        lo = clampp(ni - 19); hi = clampp(ni - 12); bad = 0;
        for (k = 0; k < 256; k = k + 1) begin
            tick();
            if (int'(p) < lo || int'(p) > hi) bad = bad + 1;
            if (sat && p != 4'd1 && p != 4'd14) bad = bad + 1;
            if ((ni - 12 < 1 || ni - 19 > 14) && !sat) bad = bad + 1;
        end
        check(bad == 0, $sformatf("range: nint %0d nfrac %0d: %0d cycles wrong", ni, nf, bad));
    endtask

    // Different seeds give different sequences (NINT 22 + 1/64, 128 edges each).
    task automatic seed_check();
        int i, j, k, diff;
        logic [W-1:0] s1 [0:2];
        logic [W-1:0] s2 [0:2];
        logic [W-1:0] s3 [0:2];
        s1[0] = '0;          s2[0] = '0;          s3[0] = '0;
        s1[1] = W'(1);       s2[1] = '0;          s3[1] = '0;             // odd first seed
        s1[2] = W'(5) << (W - 6); s2[2] = W'(9) << (W - 6); s3[2] = W'(13) << (W - 6);
        for (i = 0; i < 3; i = i + 1) begin
            begin_run(22, 1, 3, s1[i], s2[i], s3[i]);
            for (k = 0; k < 128; k = k + 1) begin
                tick();
                seq[i][k] = int'(p);
            end
        end
        for (i = 0; i < 3; i = i + 1)
            for (j = i + 1; j < 3; j = j + 1) begin
                diff = 0;
                for (k = 0; k < 128; k = k + 1) if (seq[i][k] != seq[j][k]) diff = diff + 1;
                check(diff > 0, $sformatf("seeds: sets %0d and %0d give the same sequence", i, j));
            end
    endtask

    // Cycle-by-cycle agreement with the model's vectors.
    task automatic compare_run(input int n, input int ni, input int nf, output int mism);
        int k;
        mism = 0;
        for (k = 0; k < n; k = k + 1) begin
            tick();
            if (int'(p) != ep[k] || int'(sat) != es[k]) begin
                if (mism < 3)
                    $display("FAIL model: setting %0d nint %0d nfrac %0d edge %0d: p %0d sat %0d, model p %0d sat %0d",
                             mode ? int'(order) : 0, ni, nf, k + 1, p, sat, ep[k], es[k]);
                mism = mism + 1;
            end
        end
    endtask

    task automatic model_check();
        int fd, r, nc, ci, ni, nf, md, a, b, c, n, rs, k, pv, sv, mism, mism2;
        fd = $fopen($sformatf("vec_w%0d.txt", W), "r");
        if (fd == 0) begin
            check(1'b0, $sformatf("model: vec_w%0d.txt not found", W));
            return;
        end
        r = $fscanf(fd, "%d", nc);
        check(r == 1 && nc > 0, "model: vector file header");
        for (ci = 0; ci < nc; ci = ci + 1) begin
            r = $fscanf(fd, "%d %d %d %d %d %d %d %d", ni, nf, md, a, b, c, n, rs);
            if (r != 8 || n > NMAX) begin
                check(1'b0, $sformatf("model: case %0d header unreadable", ci));
                break;
            end
            for (k = 0; k < n; k = k + 1) begin
                r = $fscanf(fd, "%d %d", pv, sv);
                ep[k] = pv;
                es[k] = sv;
            end
            begin_run(ni, nf, md, W'(a), W'(b), W'(c));
            if (rs > 0) begin
                compare_run(rs, ni, nf, mism);
                start = 1'b1;                       // restart mid-run: seeds reloaded
                tick();
                check(int'(p) == clampp(ni - 16), $sformatf("restart value: nint %0d p %0d", ni, p));
                start = 1'b0;
            end else mism = 0;
            compare_run(n, ni, nf, mism2);
            check(mism + mism2 == 0, $sformatf("model: nint %0d nfrac %0d setting %0d seeds %0d %0d %0d: %0d of %0d edges differ",
                                               ni, nf, md, a, b, c, mism + mism2, n + rs));
        end
        $fclose(fd);
    endtask

    initial begin
        int i, ord;
        int fr [0:9];
        // Mean ratio in each order: NINT 22 over a spread of NFRAC (in MASH 1-1-1, 3 and 53 reach
        // y = -3 and +4; in MASH 1-1, 1 and 53 reach -1 and +2) with seeds 0, and an odd first seed
        // (the longest period, 2^(W+1)) at NFRAC 1, 2, 16 and 63.
        fr[0] = 0; fr[1] = 1; fr[2] = 16; fr[3] = 32; fr[4] = 63; fr[5] = 3; fr[6] = 53; fr[7] = 2;
        for (ord = 3; ord >= 1; ord = ord - 1) begin
            for (i = 0; i < 8; i = i + 1)
                mean_case(22, fr[i], ord, '0, '0, '0);
            if (LONG) begin
                mean_case(22, 1, ord, W'(1), '0, '0);
                mean_case(22, 2, ord, W'(1), '0, '0);
                mean_case(22, 16, ord, W'(1), '0, '0);
                mean_case(22, 63, ord, W'(1), '0, '0);
                mean_case(20, 63, ord, W'(1), '0, '0);
            end
            mean_case(20, 32, ord, '0, '0, '0);
        end
        mean_case(22, 16, 2, W'(5) << (W - 6), W'(9) << (W - 6), W'(13) << (W - 6));
        mean_case(22, 16, 1, W'(5) << (W - 6), W'(9) << (W - 6), W'(13) << (W - 6));
        check(ymin[3] == -3 && ymax[3] == 4, $sformatf("swing: order 3: y spans %0d..%0d, expected -3..4", ymin[3], ymax[3]));
        check(ymin[2] == -1 && ymax[2] == 2, $sformatf("swing: order 2: y spans %0d..%0d, expected -1..2", ymin[2], ymax[2]));
        check(ymin[1] == 0 && ymax[1] == 1, $sformatf("swing: order 1: y spans %0d..%0d, expected 0..1", ymin[1], ymax[1]));

        for (i = 20; i <= 26; i = i + 1) int_case(i, 37);
        int_case(31, 0);                    // P 15 clamps to 14
        int_case(30, 0);                    // P 14, no clamp
        int_case(17, 63);                   // P 1, no clamp
        int_case(16, 0);                    // P 0 clamps to 1
        int_case(0, 0);                     // P -16 clamps to 1
        int_case(19, 0);                    // P 3
        int_case(27, 0);                    // P 11

        range_case(0, 63);                  // the register values of R7 in MASH mode
        range_case(19, 63);
        range_case(26, 63);
        range_case(27, 0);
        range_case(31, 63);

        sat_case(27, 53, 3, 8, 14, 14);     // y = +4 gives P 15: clamp at 14
        sat_case(17, 3, 3, 1, 5, 1);        // y = -3 gives P -2: clamp at 1
        sat_case(29, 53, 2, 12, 14, 14);    // MASH 1-1: y = +2 gives P 15
        sat_case(17, 1, 2, 1, 3, 1);        // MASH 1-1: y = -1 gives P 0
        sat_case(30, 63, 1, 14, 14, 14);    // first order: y = +1 gives P 15

        seed_check();
        model_check();

        $display("tb_done W %0d checks %0d failures %0d", W, checks, failures);
        $finish;
    end
endmodule
