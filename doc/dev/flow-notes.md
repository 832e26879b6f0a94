# Logic flow notes

The control logic (pll_ctrl with mash111, logic/rtl) goes through the stock
OpenROAD-flow-scripts at $FLOW_HOME on platform asap7 by one script, flow/run.sh. The script
runs the flow's own Makefile with flow/config.mk and flow/constraint.sdc into a work folder
(build/flow/run by hand, $SIGNOFF_DIR/flow/run under signoff) and never writes into $FLOW_HOME.
Bench flow (benches/flow.py, row flow_setup, flow_hold and flow_drc) runs the script on two cores
and reads its figures from the flow's reports.

## Settings

| Setting | Value | Why |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL uses packages and SystemVerilog types; read_slang is built into yosys |
| CORNER | WC | synthesis maps against the slow library (the flow's default is the fast one) |
| CORNERS | slow fast | placement, tree and repair see both: SLOW_LIB_FILES = WC_NLDM_LIB_FILES, FAST_LIB_FILES = BC_NLDM_LIB_FILES |
| HOLD_SLACK_MARGIN | 15 ps | hold repair aims 15 ps past zero at the fast corner |
| CORE_UTILIZATION, PLACE_DENSITY | 40 %, 0.55 | see Routing below |
| CELL_PAD_IN_SITES_GLOBAL/DETAIL_PLACEMENT | 2, 1 | room for pin access on M1/M2 |
| ABC_AREA | 1 | timing has room, and fewer cells route faster |
| POST_FINAL_REPORT_TCL | flow/corner_slack.tcl | writes the worst setup slack at the slow corner and the worst hold slack at the fast corner after extraction (6_corner_slack.rpt) |

The SDC carries the 5 % derate (`set_timing_derate -early 0.95`, `-late 1.05`, cells and nets)
and the flow keeps it through every step (it is in 4_cts.sdc and the later copies). The final
report extracts the routed block with the platform's RCX rules and times both corners in one
session. The make target `lvs` fails as installed and is not used. The GDS is merged only for the
picture.

The kit's fast SIMPLE library has non-unate arcs on its XOR, XNOR and half-adder cells that the
slow library lacks, so OpenSTA warns (STA-1111) when it links the fast corner to the slow one.
Those cells keep their positive and negative unate arcs at both corners.

## Clocks

| Clock | Period | Reason |
|---|---|---|
| ref_clk | 4000 ps | the 250 MHz reference, which also clocks APB |
| fdiv | 2250 ps | the shortest divider period while the modulator runs (below) |
| c16 | 1500 ps | the ring over 16 at 1.2 x its highest frequency (below) |

fdiv. The modulator only runs with the loop closed, so the ring is then at its target of at most
6.5 GHz, moved by no more than the control window allows. The band search leaves vctrl within half
a band step of the window's middle, so at the window's top the ring runs at most F/2 + S/2 above
the target. The vco bench's widest fine share is 24.18 % (tt, 55ec0f1) and ff_cold's least is
24.33 % (CI e5cab68), so we allow F = 30 %, and S/2 is 1.1 % (architecture, drift budget). That
gives 6.5 GHz x 1.161 = 7.55 GHz. The shortest ratio the modulator gives is 17 (NINT 20 with y =
-3), so the shortest period is 17 / 7.55 GHz = 2.252 ns. Ratio 17 only comes with NINT = 20
(near 5.0 GHz), so 2250 ps holds with room.

c16. The ring's highest frequency over the corners is 8.726 GHz (band 31 at the window's top,
ff_hot, CI e5cab68). The architecture's divider row asks for 1.2 x that, 10.47 GHz, and c16 is
that over 16, 654 MHz or 1528 ps. We set 1500 ps.

## Ports

| Ports | Budget | Reason |
|---|---|---|
| psel, penable, pwrite, paddr, pwdata, presetn | input -max 1600, -min 50 ps from ref_clk | the APB master's flop and the SoC's wiring take 40 % of the period |
| prdata, pready, pslverr, error | output -max 1600, -min 0 ps | the master's setup and the wiring back take 40 % |
| band, icp, vsel, osc_en, cnt_en | output -max 2000, -min 0 ps from ref_clk | no clock reads them in the core, so settling within half a reference period keeps each code step and cnt_en's two edges in the cycle that made them |
| hold, pfd_en, out_en | max delay 1000 ps from any clock, no hold check | they join close and locked (ref_clk) with running (fdiv); the filter's switch and the PFD's enable move together well inside the 2.25 ns before the next fdiv edge |
| p<3:0> | output -max 1170, -min 538 ps from fdiv | the divider's load point (below) |
| q<3:0> | max delay 4000 ps into ref_clk, no hold check | static while read (ringcount's synchroniser) |

Every input drives like a BUFx2 and every output sees 3 fF.

### p<3:0> against the divider's load point

The divider's P register (spice/preg.sp) is four latches that close at the rising edge of mo3. P
may change at any time after a rising fdiv edge and must have settled at the latch by that close
(doc/dev/div-notes.md, the logic's window, and the second review's case 4, C4 in
doc/design_review.rst).

Setup. The mmd bench measures the time from a rising fdiv edge to the rising mo3 as p_setup_ps at
12 GHz: 739.9 ps at ss_cold and 744.8 ps at ss_hot (signoff sim on 6437602, div-notes). That is
8.88 periods of 83.3 ps. We count 8 of them as ring cycles (the rest is the cells' own delay), so
at the ring's fastest period with the modulator running, 132.5 ps (7.55 GHz, as for fdiv), the
window is 739.9 + 8 x (132.5 - 83.3) = 1133 ps. The latch's setup was measured by hand at ss_hot
(0.665 V, 125 C, a dev deck of preg driven through two inverters on each input): P captured when it
crossed vdd/2 12.7 ps before ld, missed at 8.6 ps, for rising and falling data. We take 50 ps for
the setup and the wire from the logic's port to the latch, so p has 1080 ps from the fdiv edge at
the logic's port: `set_output_delay -max [expr {2250 - 1080}] -clock fdiv`.

Hold. The latch has closed p_hold_ps before the next rising fdiv edge, 588.4 ps at ss_hot at 12 GHz
and more at any slower ring. P launched at that fdiv edge must not reach the latch before its
close plus its hold, which any path does. With 50 ps for the hold, the bound is `-min 538`, that is
p may change 538 ps before the fdiv edge at the earliest.

## Crossings

| From | To | Constraint | Reason |
|---|---|---|---|
| c16 | ref_clk | max delay 4000 ps, clock latency ignored, no hold | ringcount's wrap count is read only with counting stopped, three reference cycles after its last c16 edge, through a two-flop synchroniser |
| q<3:0> | ref_clk | max delay 4000 ps, no hold | the same synchroniser; precnt's q is static while read |
| fdiv | ref_clk | max delay 2250 ps, clock latency ignored, no hold | lockdet's Gray count (each bit lands within one fdiv period, so a sample is one count off at most), seq's running and load_ack synchronisers |
| ref_clk | fdiv | max delay 2250 ps, clock latency ignored, no hold | fdivload's close and load synchronisers, and the settings, which seq holds still from before the load toggle until load_ack returns |
| presetn | fdiv, c16 | false path | the ring, and so fdiv and c16, is stopped whenever presetn moves |

The ports take their budgets from the clock's source at the port, not from the mean arrival at
the registers, because the analog core's own edges (fdiv at the retime flop, the reference) are
what the ports face. signoff does not time this block (the configuration is of kind models), so
the flow's extracted timing is the judge.

## Results

`signoff sim signoff/pll.toml flow` on 3780806 (RTL of track/modes merged at ef86c3c),
2026-12-21, two cores under `taskset -c 2-4` on a shared machine. The figures are the flow's
own, on the routed block after extraction.

| Figure | Value | Where |
|---|---|---|
| setup_slack_ns (slow corner) | 0.3432 | prdata[8], the APB read from paddr |
| hold_slack_ns (fast corner) | 0.0168 | lockdet's Gray counter, the 15 ps hold margin plus a little |
| drc_violations | 0 | detailed route: 976, 112, then 0 after its later passes |
| cells | 5502 without 9940 fill and 358 tap cells | 561 flops, 514 tie cells, 265 repair buffers (112 of them for hold) |
| cell area | 650 um^2, 44 % of the core | die about 42.8 um square |
| wall and CPU time | 1153 s, 1956 s | detailed route 769 s of the flow's 1106 s |

On the same layout (a session by hand on the run of 44196c9, with the same libraries, SDC and
SPEF), p<3:0> leaves the logic 307-327 ps after the fdiv edge against its 1060 ps (1080 less
the uncertainty), 732 ps of slack, and its earliest change is 115 ps after the edge against the
hold bound of -528 ps. mash111's own path ends 408 ps inside the 2250 ps fdiv period, hold,
pfd_en and out_en reach their ports within 390 ps of 1000, and band and cnt_en within 474 ps of
1980. The picture doc/plots/routed_logic.png shows the routing layers of this run
(doc/plots/routed_logic.py on its GDS).

## Routing

The block is about 5500 cells without fill and taps, of which ~510 are tie cells (ASAP7's reset
flop also has an asynchronous set, and each unused one gets its own tie cell) and ~560 are flops.
Detailed route sets the run time. On two threads its first pass leaves about a thousand
violations around pin access and takes about 5 minutes, the second pass takes another 5 and
leaves about a hundred, and the remaining passes clear them in under 2 minutes. The first
floorplan (45 %, density 0.65, no padding) left 1074 after its first pass, which took 10.8
CPU-minutes, and its second pass was still at 331 at 80 % when the run was stopped
(doc/dev/failures-flow.md). Two single-thread trials with padding, at 40 % and 0.55 and at 30 % and
0.45, left 951 and 1005 after the first pass, so 40 % was kept for its smaller die.

## Layout fault

tests/faults/flow_route_cut_short.patch leaves `DETAILED_ROUTE_END_ITERATION = 1` in
flow/config.mk, a setting that is handy while trying floorplans. Detailed route then ends after
its second pass (passes count from 0) and the flow still completes. On a copy of 53e596a with the
patch applied, `signoff sim signoff/pll.toml flow` (2026-12-21, two cores) printed
drc_violations = 112 and `row flow_drc, missed: 112 (at most 0)`, in 1113 s of wall time and 1872
CPU-seconds. That copy still had the slack report in seconds (its slacks read 0), which the
commit after it mended. The fault saves little time, because the second pass is as long as the
first.
