// core_model: behavioural analog core for the logic testbench (ring, PFD and pump, filter,
// divider, precnt, window comparators), stepped every 250 ps with exact event times inside each
// step.
//
// The ring frequency is f(band, vctrl) interpolated from a table of the transistor ring, times
// scale. The PFD is tri-state on the rising edges of ref and of the divider, and its pump current
// icp(code) charges R1 C1 with C2 across. hold forces both filter nodes to the preset vsel
// selects. The divider rises every 16 + p ring cycles, p taken at its rising edge. precnt counts
// ring cycles while cnt_en is high (q = count mod 16, c16 = not q3). vhi and vlo compare vctrl
// with 0.6429 and 0.2857 of vdd at each rising ref edge and hold until the next. Times are
// integers in ps.
module core_model (
    output logic       ref_clk,
    input  logic [4:0] band,
    input  logic [3:0] icp,
    input  logic [3:0] p,
    input  logic       hold,
    input  logic [1:0] vsel,
    input  logic       pfd_en,
    input  logic       osc_en,
    input  logic       cnt_en,
    output logic       fdiv,
    output logic       c16,
    output logic [3:0] q,
    output logic       vhi,
    output logic       vlo
);
    localparam real DT = 250e-12;        // kernel step
    localparam real R1 = 4e3;            // spice/lf.sp at rfac = cfac = 1
    localparam real C1 = 45e-12;
    localparam real C2 = 1.41e-12;
    localparam real WINDOW_HI = 0.6429;  // vwin's thresholds over vdd
    localparam real WINDOW_LO = 0.2857;

    real vdd, preset_lo, preset_mid, preset_hi;
    real v_table [0:4];
    real f_table [0:159];
    real i_table [0:15];
    real scale = 1.0;

    real    theta = 0.0;                 // ring phase, cycles
    real    v1, v2;                      // C1 node and vctrl
    real    rise_at, fall_at;            // ring phase of the next divider edges
    logic   up = 1'b0, dn = 1'b0;
    longint counted = 0;                 // precnt's ring count
    longint step = 0;
    logic   loaded = 1'b0;

    // The testbench sets these to make the comparators read vctrl above (or below) the window at
    // the next n samples, whatever vctrl is.
    int     kick_high = 0, kick_low = 0;
    logic   above = 1'b0, below = 1'b0;

    // table
    task automatic load(input string path);
        int fd, r, b, k;
        real v, f;
        fd = $fopen(path, "r");
        if (fd == 0) begin
            $display("FAIL core model: %s not found", path);
            loaded = 1'b0;
            return;
        end
        r = $fscanf(fd, "%f %f %f %f", vdd, preset_lo, preset_mid, preset_hi);
        for (k = 0; k < 16; k++)
            r = r + $fscanf(fd, "%f", i_table[k]);
        for (k = 0; k < 160; k++) begin
            r = r + $fscanf(fd, "%d %f %f", b, v, f);
            f_table[k] = f;
            if (b == 0) v_table[k % 5] = v;
        end
        $fclose(fd);
        loaded = r == 4 + 16 + 3 * 160;
        if (!loaded)
            $display("FAIL core model: %s unreadable (%0d values)", path, r);
    endtask

    function automatic real ring_f(input logic [4:0] band_code, input real v);
        int j, b;
        real vc;
        b = int'(band_code);
        vc = v < 0.0 ? 0.0 : (v > vdd ? vdd : v);
        j = 1;
        while (j < 4 && vc > v_table[j])
            j++;
        return scale * (f_table[5 * b + j - 1] + (f_table[5 * b + j] - f_table[5 * b + j - 1])
                        * (vc - v_table[j - 1]) / (v_table[j] - v_table[j - 1]));
    endfunction

    function automatic real preset(input logic [1:0] s);
        return s == 2'b00 ? preset_lo : (s == 2'b10 ? preset_hi : preset_mid);
    endfunction

    // reference, 250 MHz: rising edges at 2000 + 4000 m ps
    initial begin
        ref_clk = 1'b0;
        forever #2000 ref_clk = ~ref_clk;
    end

    // Kernel steps start 125 ps after a multiple of 250 ps, so no step boundary meets a reference
    // edge and the logic's outputs are settled when a step reads them.
    initial begin
        real t, t_next, f, current, earlier, ref_at;
        int  event_kind;
        logic ref_due, rising;
        fdiv = 1'b0;
        c16  = 1'b1;
        q    = 4'd0;
        vhi  = 1'b0;
        vlo  = 1'b0;
        v1   = 0.0;
        v2   = 0.0;
        rise_at = 16.0;
        fall_at = 8.0;
        #125;
        forever begin
            t = 0.0;
            ref_due = step % 16 == 7;
            ref_at  = 125e-12;
            rising  = fdiv;
            while (t < DT) begin
                current = (pfd_en && !hold) ? i_table[icp] * ((up ? 1.0 : 0.0) - (dn ? 1.0 : 0.0)) : 0.0;
                f = (osc_en && loaded) ? ring_f(band, v2) : 0.0;
                t_next = DT;
                event_kind = 0;
                if (ref_due && ref_at < t_next) begin
                    t_next = ref_at;
                    event_kind = 1;
                end
                if (f > 0.0 && t + (rise_at - theta) / f < t_next) begin
                    t_next = t + (rise_at - theta) / f;
                    event_kind = 2;
                end
                if (f > 0.0 && fall_at > theta && t + (fall_at - theta) / f < t_next) begin
                    t_next = t + (fall_at - theta) / f;
                    event_kind = 3;
                end

                earlier = theta;
                theta = theta + f * (t_next - t);
                if (cnt_en)
                    counted = counted + (longint'($floor(theta)) - longint'($floor(earlier)));
                if (hold) begin
                    v1 = preset(vsel);
                    v2 = v1;
                end else begin
                    v2 = v2 + (current - (v2 - v1) / R1) * (t_next - t) / C2;
                    v1 = v1 + (v2 - v1) / R1 * (t_next - t) / C1;
                end
                t = t_next;

                case (event_kind)
                    1: begin
                        ref_due = 1'b0;
                        if (kick_high > 0) begin
                            above = 1'b1;
                            below = 1'b0;
                            kick_high--;
                        end else if (kick_low > 0) begin
                            above = 1'b0;
                            below = 1'b1;
                            kick_low--;
                        end else begin
                            above = v2 > WINDOW_HI * vdd;
                            below = v2 < WINDOW_LO * vdd;
                        end
                        if (pfd_en && !hold) begin
                            if (dn) dn = 1'b0;
                            else up = 1'b1;
                        end
                    end
                    2: begin
                        theta   = rise_at;
                        rising  = 1'b1;
                        fall_at = rise_at + (16.0 + p) / 2.0;
                        rise_at = rise_at + 16.0 + p;
                        if (pfd_en && !hold) begin
                            if (up) up = 1'b0;
                            else dn = 1'b1;
                        end
                    end
                    3: begin
                        theta  = fall_at;
                        rising = 1'b0;
                    end
                    default: ;
                endcase
                if (!pfd_en || hold) begin
                    up = 1'b0;
                    dn = 1'b0;
                end
            end
            step++;
            #250;
            fdiv = rising;
            q    = 4'(counted % 16);
            c16  = !q[3];
            vhi  = above;
            vlo  = below;
        end
    end

endmodule
