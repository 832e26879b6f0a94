# pll_ctrl on ASAP7 (ps, fF)
current_design pll_ctrl

# clocks
create_clock -name ref_clk -period 4000 [get_ports ref_clk]
create_clock -name fdiv -period 2250 [get_ports fdiv]
create_clock -name c16 -period 1500 [get_ports c16]
set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]

# derate, early and late, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set data_inputs [get_ports {presetn psel penable pwrite paddr[*] pwdata[*] q[*]}]
set apb_outputs [get_ports {prdata[*] pready pslverr error}]
set analog_settings [get_ports {band[*] icp[*] vsel[*] osc_en cnt_en}]
set loop_gates [get_ports {hold pfd_en out_en}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $data_inputs
set_load 3 [all_outputs]

# APB
set_input_delay -max 1600 -clock ref_clk [get_ports {presetn psel penable pwrite paddr[*] pwdata[*]}]
set_input_delay -min 50 -clock ref_clk [get_ports {presetn psel penable pwrite paddr[*] pwdata[*]}]
set_output_delay -max 1600 -clock ref_clk $apb_outputs
set_output_delay -min 0 -clock ref_clk $apb_outputs

# The analog core takes its codes and enables without a clock. Settling within half a reference
# period keeps every code step and cnt_en's two edges in the reference cycle that made them.
set_output_delay -max 2000 -clock ref_clk $analog_settings
set_output_delay -min 0 -clock ref_clk $analog_settings

# hold, pfd_en and out_en join close and locked (ref_clk) with running (fdiv). A bound of 1 ns
# from either clock lets the filter's switch and the PFD's enable move together, well inside
# the 2.25 ns before the next fdiv edge. Nothing samples them, so they have no hold check.
set_max_delay 1000 -to $loop_gates
set_false_path -hold -to $loop_gates

# The divider's P register closes at the rising edge of mo3, at least 1133 ps after a rising
# fdiv edge at the slow corner (the mmd bench's 740 ps at 12 GHz plus 8 ring cycles grown to
# 132.5 ps). Less 50 ps for the latch's setup (13 ps at ss_hot) and the wire to it, p has 1080 ps.
# The latch closed 588 ps before the fdiv edge that launches the next P, less 50 ps for its hold.
set_output_delay -max [expr {2250 - 1080}] -clock fdiv [get_ports {p[*]}]
set_output_delay -min 538 -clock fdiv [get_ports {p[*]}]

# precnt's q comes from the same ripple counter as c16, so it is timed from c16.
set_input_delay 0 -clock c16 [get_ports {q[*]}]

# vwin latches vctrl at the rising ref edge and settles vhi and vlo within 1.5 ns, and lockdet takes them at the falling edge.
set_input_delay -max 1500 -clock ref_clk [get_ports {vhi vlo}]
set_input_delay -min 0 -clock ref_clk [get_ports {vhi vlo}]

# The wrap count and q cross into ref_clk in ringcount's two-flop synchronisers and are read
# only with counting stopped, three reference cycles after the last c16 edge.
set_max_delay 4000 -ignore_clock_latency -from [get_clocks c16] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks c16] -to [get_clocks ref_clk]

# fdiv to ref_clk: lockdet's Gray count and seq's running and load_ack synchronisers. Each Gray
# bit must land within one fdiv period, so a sample is at most one count off.
set_max_delay 2250 -ignore_clock_latency -from [get_clocks fdiv] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks fdiv] -to [get_clocks ref_clk]

# ref_clk to fdiv: fdivload's close and load synchronisers, and the settings, which the
# sequencer holds still from before the load toggle until load_ack returns.
set_max_delay 2250 -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks fdiv]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks fdiv]

# The ring and so fdiv and c16 are stopped whenever presetn moves.
set_false_path -from [get_ports presetn] -to [get_clocks {fdiv c16}]
