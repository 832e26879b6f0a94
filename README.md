# pontil-synth

pontil-synth is a fractional-N clock synthesizer IP for an SoC on ASAP7 (predictive 7 nm FinFET,
pre-layout): a 250 MHz reference in, one rail-to-rail 5.0 to 6.5 GHz clock out. It is a
charge-pump PLL with a static tri-state PFD of NAND set-reset latches and a delayed reset, a
current-steering pump with a 4-bit trim, a passive second-order filter with a preset ladder, a
V-to-I converter with a 5-bit band DAC fed from a supply-independent reference (the fine current
joins that reference, so the fine range is a fixed share of the frequency), a three-stage
current-starved ring, a four-cell 2/3 multimodulus divider (16..31) with its P register and a
ring-clocked retiming flop, and a third-order MASH 1-1-1 modulator with 18-bit accumulators and
preloaded seeds (first and second order can be selected too). The control logic (APB3 registers, sequencer, band search, pump trim, lock
detector) is SystemVerilog, and the modulator is co-simulated in ngspice through d_cosim and
Verilator. Every analog block is hand-written SPICE on the kit's BSIM-CMG devices. The
specification is the user's (its rows are in signoff/pll.limits.toml, a locked copy); the
technique follows "A Multiband Fractional-N Frequency Synthesizer for a MIMO WLAN Transceiver
RFIC" (Rogers et al.), Sections IV (MASH with precalculated seeds) and V (MMD, PFD, charge pump).

```
            +-----+ up/upb  +------+ vctrl  +-----+ ivco  +------+ ck   +------+ out
 ref ------>| pfd |-------->|  cp  |---+--->| vtoi|------>| ring |--+-->| obuf |----> clk_out
 250 MHz    |     |-------->| icp4 |   |    |band5|       | 3 st |  |   +------+  (+ next stage)
       +--->|     | dn/dnb  +------+   |    +-----+       +------+  |
       |    +-----+  ^          ^     [lf] R1-C1 || C2, preset ^     |
       |      reset  |ibp       |ibn   |  hold, vsel<1:0>      |     |
       |      delay  |        +------+ |                       |     v
       |             +--------| bias |-+-----------------------+  +---------------------+
       |                      +------+ (beta multiplier, iref,    | mmd: div23t, div23 x3|
       |                                V/R pump reference)       | ratio 16..31, P reg  |
       |   fdiv (retimed)        +-----------------------------+  +---------------------+
       +-------------------------| retime: flop clocked by ring |<--- mmd out      ^ p<3:0>
                                 +-----------------------------+                  |
                     ck (ring, restored to vdd) ---> precnt: gated /16 ripple, q<3:0>, c16
          logic (fdiv domain): mash111 (int, MASH 1..3, 18 bit) --------------------+
  APB --> logic (ref domain): regs, seq, bandsearch, pumptrim, lockdet (top: pll_ctrl)
```

## Results

Figures from one run of `.ci/run` on commit 57d2ac5 in a clean clone with an empty HOME on all 8
cores, 2026-12-21 (the run named "CI 57d2ac5"). Corners: tt; ss_cold 0.665 V -40 C; ss_hot 0.665 V
125 C; ff_cold 0.735 V -40 C; ff_hot 0.735 V 125 C, with R and C at +-20 %. Every row of the
specification and of the project has a figure at each of its corners; all are met but the stretch
row frac_spur. The commits after it change documents, the pending list, and model/calib.py's ratio for the lower modulator orders with its test; no bench or circuit.

| Row | Limit | Figure (CI 57d2ac5) | Source | Status |
|---|---|---|---|---|
| range_low (vco.f_low_ghz) | <= 5.0 GHz | tt 3.83, ss_cold 3.416, ss_hot 4.767, ff_cold 3.135, ff_hot 4.555 | transistors | met |
| range_high (vco.f_high_ghz) | >= 6.5 GHz | tt 8.171, ss_cold 7.7, ss_hot 8.682, ff_cold 7.243, ff_hot 8.727 | transistors | met |
| band_overlap (vco.overlap_min_pct) | >= 30 % | tt 535.1, ss_cold 499.2, ss_hot 437, ff_cold 557.1, ff_hot 568.1 | transistors | met |
| bw_low, bw_high (loop) | 7 .. 16 MHz | 9.946 (ss_cold) .. 12.56 (ff_hot), N = 20..26 after trim | model on this corner's blocks | met, met |
| peaking (loop.peaking_db) | <= 2 dB | tt 0.9265, ss_cold 0.7502, ss_hot 1.323, ff_cold 0.9477, ff_hot 0.9341 | model | met |
| rj_integer (loop.rj_int_ps) | <= 4 ps | 3.689 (tt) | model estimate from .noise and the ring's impulse sensitivity | met |
| rj_fractional (loop.rj_frac_ps) | <= 20 ps | 6.846 (tt) | model estimate | met |
| lock_time (loop.lock_time_us) | <= 5 us | tt 3.692, ss_cold 3.844, ss_hot 3.604, ff_cold 3.676, ff_hot 3.724 | event model replaying the logic | met |
| frac_spur (stretch) | <= -40 dBc | tt -36.32, ss_cold -36.99, ss_hot -33.22, ff_cold -35.07, ff_hot -34.8 | model | missed (stretch, listed frac-spur) |
| ref_spur (refspur.ref_spur_dbc) | <= -35 dBc | tt -69.2, ss_cold -80.6, ss_hot -75.44, ff_cold -79.28, ff_hot -71.86 | transistors | met |
| static_phase_error (pfdcp.spe_ps) | <= 20 ps | tt 7.548, ss_cold 11.7, ss_hot 8.489, ff_cold 6.715, ff_hot 7.383 (32 seeds, 0.20-0.45 V) | transistors | met |
| power (power.total_mw) | <= 20 mW | 1.149 (tt, 6.5 GHz; logic not included) | transistors | met |
| lock_freq, lock_tt (lock.freq_error_ppm) | <= 100 ppm | tt 14.45, ss_cold 43.9, ss_hot 18.38, ff_cold 16.75, ff_hot 10.98 | whole transistor loop | met |
| model_match (lock.model_error_pct) | <= 20 % | tt 3.23, ss_cold 4.16, ss_hot 4.67, ff_cold 1.63, ff_hot 1.83 | model against the whole transistor loop | met |
| logic_failures (logic.failures) | 0 | 0 | Verilator and Icarus | met |
| flow_setup (flow.setup_slack_ns) | >= 0 ns | 0.3432 | OpenROAD, slow library corner, 5 % derate | met |
| flow_hold (flow.hold_slack_ns) | >= 0 ns | 0.0168 | OpenROAD, fast library corner, 5 % derate | met |
| flow_drc (flow.drc_violations) | 0 | 0 | OpenROAD detailed route | met |
| lock_drift (project, R11/R18/R19) | >= 20 mV | tt 79.3, ss_cold 83.7, ss_hot 39.2, ff_cold 79.4, ff_hot 41.7 | transistors | met |
| band_overlap_mm (project, second review C3) | >= 30 % | tt 403.2, ss_cold 358.4, ss_hot 366.5, ff_cold 371.4, ff_hot 450.6 | transistors, seeds 1001..1032 | met |
| ck_rail (project, R5) | >= 0.9 vdd | 1.009 (ff_hot) worst | transistors | met |
| mmd_static_p1, p14 (project, R5) | 0 | 0 (tt), 0 (tt) worst | transistors | met |
| mmd_mash_5g56, mmd_int_6g5 (project, R6) | 0 | 0, 0 (tt) | transistors | met |
| retime_setup, retime_hold (project, R6) | >= 0 ps | 40.21 / 37.35 (tt) | transistors | met |
| lock_p_sequence (project, R6) | 0 | 0 (tt) worst | whole transistor loop | met |
| icp_span, icp_step (project) | >= 6, <= 20 % | 6.77 (ss_hot), 16.27 (ss_cold) worst | transistors | met |
| pfd_overlap (project) | <= 45 ps | tt 21, ss_cold 24, ss_hot 26, ff_cold 16, ff_hot 16 | transistors | met |
| pfd_missing_edge (project, R10) | 0 | 0 (tt) worst | transistors | met |
| precnt_two_window, precnt_gate_offset (project, C2) | 0 | 0 (tt), 0 (tt) worst | transistors | met |
| loop_gain_budget (project) | <= 20 % | tt 4.612, ss_cold 7.919, ss_hot 9.219, ff_cold 5.77, ff_hot 14.38 | model on this corner's blocks | met |

Only SIGNOFF PASS is signed off. CI 57d2ac5 ended SIGNOFF PASS after 3176 s (52.9 min) on 8 cores: spec 36 of 36 items (1998 s) and faults 4 of 4 caught (1138 s). The stretch row frac_spur gates nothing and is listed (signoff/pending, frac-spur).

The planted faults of signoff/pll.toml are tests/faults/pfd_reset_delay_long.patch (row
pfd_overlap), band_compare_flipped.patch (logic bench), lf_c1_tenth.patch (row peaking) and
flow_route_cut_short.patch (row flow_drc, a setting that ends detailed route after two passes).
CI 57d2ac5 caught all four: pfd_overlap read 50 ps at ss_hot (29 to 44 at the other corners), peaking 8.151 dB at tt, the logic bench 198 failures, and the flow 112 violations left after two route passes.

The logic's flow (`make flow`, bench flow) is the kit's stock OpenROAD flow on pll_ctrl with
mash111: synthesis at the slow library corner, repair and timing at the slow and fast corners
with a 5 % derate, 15 ps of hold margin, routed to 0 violations. flow/constraint.sdc holds p<3:0>
to the divider's load point (1080 ps after the fdiv edge at most; the mmd bench's p_setup_ps at
ss_cold stretched to the fastest ring the loop can present, less 50 ps for the P latch), and
times the reference, fdiv (2.25 ns) and c16 (1.5 ns) domains with their crossings. The block has
5502 cells without fill and taps in 650 um^2 (the flow bench in CI 57d2ac5), 561 of them flops
(doc/dev/flow-notes.md).

The datasheet is doc/datasheet.md.

### Wire loads and crossings

With each local net's wire load doubled (doc/wire-loads.md, `make wireload`: every bench at every
corner on ca1085c beside CI ca1085c) every row met at 1x is still met. The three rows that move
most are pfd_overlap (26 to 38 ps at ss_hot against 45, -63 % of its margin), lock_drift (41.7 to
34.6 mV at ff_hot, -33 %) and ref_spur (-79.28 to -67.61 dBc at ff_cold, -26 %). At the six
combinations of the ranges that the corners skip (doc/crossings.md, `make crossings` on ca1085c)
every row is met and every run gave its figures.

### CPU time

Every ngspice run has one thread. pump, pfdcp, vco, drift and mmd run two decks side by side, the
other benches one at a time, and the flow runs OpenROAD on two threads. Each bench prints its own
CPU time (its own process and every simulator run it waited for) beside its wall time; `make
test` runs one bench a core and then prints both for every run and their sums
(benches/cpu_time.py). The cost of a run depends on how many runs share the machine: the same
precnt bench (`signoff sim signoff/pll.toml precnt --corner tt` on af5077a, 2026-12-21) took 46
CPU-seconds alone, 56 with four copies and 70 with eight on this 8-core machine. Wall minutes of
each bench in CI 57d2ac5 (8 cores, eight at a time), with the sums of CI ca1085c (two cores, two at a
time):

| bench | tt | ss_cold | ss_hot | ff_cold | ff_hot | sum (8 cores) | sum (two cores, CI ca1085c) |
|---|---|---|---|---|---|---|---|
| vco | 4.5 | 4.7 | 4.6 | 4.7 | 4.7 | 23.2 | 27.8 |
| mmd | 1.9 | - | - | - | - | 1.9 | 3.2 |
| pump | 1.3 | 1.3 | 1.1 | 1.0 | 0.9 | 5.6 | 8.4 |
| logic | 2.0 | - | - | - | - | 2.0 | 2.2 |
| lock | 17.6 | 17.4 | 20.5 | 25.1 | 22.3 | 102.9 | 96.6 |
| power | 2.2 | - | - | - | - | 2.2 | 2.2 |
| precnt | 1.4 | 1.5 | 1.5 | 1.4 | 1.2 | 7.0 | 6.3 |
| loop | 4.6 | 3.8 | 3.8 | 3.4 | 2.5 | 18.1 | 14.3 |
| vcomm | 2.2 | 2.4 | 2.8 | 2.8 | 2.4 | 12.6 | 14.5 |
| drift | 1.7 | 1.2 | 1.5 | 1.8 | 1.4 | 7.6 | 10.2 |
| pfdcp | 3.4 | 4.6 | 4.2 | 4.2 | 4.0 | 20.4 | 28.3 |
| refspur | 2.3 | 2.5 | 2.2 | 3.5 | 2.4 | 12.9 | 10.8 |
| flow | 20.7 | - | - | - | - | 20.7 | - |

The sum is 237.3 core-minutes of wall time and 239.9 of CPU over the runs of CI 57d2ac5 (as benches/cpu_time.py prints them, the flow bench's 20.7 among them), over the budget of 150 (design review R20; signoff/pending, cpu-budget). CI ca1085c (held to two cores, before the flow was added) summed 225.1 and 223.9 and took 128.9 min on two cores, over CI's limit of 120 min for such a machine. Over their per-bench caps in CI 57d2ac5: vco (tt 4.5, ss_cold 4.7, ss_hot 4.6, ff_cold 4.7, ff_hot 4.7 against 4); lock (ss_hot 20.5, ff_cold 25.1, ff_hot 22.3 against 20); loop (tt 4.6 against 4); pfdcp (tt 3.4, ss_cold 4.6, ss_hot 4.2, ff_cold 4.2, ff_hot 4.0 against 3); refspur (ff_cold 3.5 against 3); flow (tt 20.7 against 3).

### Plots

The lock transient at tt (vctrl, output frequency and the phase error of transistors and model)
is doc/plots/lock_tt.png, the tuning curves at tt are doc/plots/tuning_tt.png, and the phase noise
by source at tt is doc/plots/phase_noise.png, all from CI 57d2ac5 (the lock and loop benches at tt, and
benches/plot_tuning.py on the vco bench's log at tt). The routed logic is
doc/plots/routed_logic.png (doc/plots/routed_logic.py on the routed GDS of the flow bench in CI 57d2ac5).

![lock at tt](doc/plots/lock_tt.png) ![tuning at tt](doc/plots/tuning_tt.png)
![phase noise at tt](doc/plots/phase_noise.png) ![routed logic](doc/plots/routed_logic.png)

## Commands

    make run     the whole transistor loop at tt (signoff's lock bench at one corner): prints the
                 lock figures and writes doc/plots/lock_tt.png
    make test    what CI runs (.ci/run): the Python tests, the pending list, `signoff run
                 signoff/pll.toml` over every row and corner (the logic bench among the benches),
                 the logic bench's listed misses, then each bench's wall and CPU time

Others: `make vco` (oscillator bench at tt and the tuning plot), `make behav` (the loop on the
behavioural views, integer mode), `make wireload` (outside CI: every bench at every corner with
each local net's wire load doubled, beside the 1x run of `make test`, into doc/wire-loads.md),
`make crossings` (outside CI: pump, drift, precnt and mmd at the six combinations of the ranges
that the corners skip, into doc/crossings.md), `make flow` (the logic through OpenROAD and the
picture of the routed block), `make modes` (the model's spur and jitter for each modulator
order), `make logic`, `make pytest`, `make cputime`, `make deps`.

## Tools

- **signoff** (required, on PATH): the project's sign-off. `signoff run signoff/pll.toml` runs
  every bench at every corner of the locked limits and judges each row. Its last line is the
  verdict: only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means all that failed is on
  signoff/pending, which CI prints.
- ngspice 45 (with XSPICE d_cosim and `ngspice vlnggen`), Verilator 5, Icarus Verilog 13, the
  ASAP7 kit under $PDK_ROOT (models/ngspice, models/osdi/bsimcmg.osdi), Python 3 with the packages
  in requirements.txt (`make deps` installs them).
- OpenROAD-flow-scripts at $FLOW_HOME (platform asap7) with openroad and yosys on PATH, for the
  logic's flow; KLayout's Python module ($PYTHON_EXE) for the picture of the routed block.

## Layout

    spice/            one block a file (pfd cp lf vtoi ring div23t div23 preg retime precnt obuf
                      bias), mmd.sp and pll.sp (levels above); spice/behav/ the behavioural views
    logic/rtl/        SystemVerilog, one module a file: regs, seq, ringcount, bandsearch, pumptrim
                      (trim_pkg.sv generated by logic/gen/trim_pkg.py), lockdet, fdivload, mash111,
                      pll_ctrl (top); logic/tb/ the testbenches and the behavioural core model;
                      logic/cosim/ the d_cosim wrapper
    benches/          signoff's benches: vco.py, vcomm.py, drift.py, mmd.py, precnt.py, pump.py,
                      pfdcp.py, refspur.py, loop.py (lock, loop, power), logic.sh, flow.py; their libraries
                      (spicerun, vcolib, mmdlib, pumplib, blocklib, noiselib, cosim, loopbench);
                      cpu_time.py (the CPU-time table), ring_table.py (the logic bench's tables)
    model/            mash111.py (bit-exact port of the modulator), loopmodel.py (the phase-domain
                      loop and the trim rule), calib.py (replay of the logic's calibration),
                      acquire.py (start-up and lock time), stepresp.py (the loop in time, for the
                      lock comparison), noise.py (jitter by source), spurs.py, measure.py
    flow/             run.sh (the stock OpenROAD flow on pll_ctrl), config.mk, constraint.sdc
    signoff/          pll.toml (configuration), pll.limits.toml (locked copy), pending
    doc/              datasheet.md, design_review.rst (the review table), failures.md (design
                      failures met), wire-loads.md, crossings.md, plots/, dev/ (block notes)
    tests/            Python tests (pytest); cases/ (inputs written here), faults/ (planted bugs)
