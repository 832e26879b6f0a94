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

Figures from one run of `.ci/run` on commit cea4058 in a clean clone with an empty HOME, held to
two cores (`taskset -c 0,1`), 2026-12-23 (the run named "CI cea4058"). Corners: tt; ss_cold 0.665
V -40 C; ss_hot 0.665 V 125 C; ff_cold 0.735 V -40 C; ff_hot 0.735 V 125 C, with R and C at +-20
%. Every row of the specification and of the project has a figure at each of its corners. All are
met but the stretch row frac_spur.

| Row | Limit | Figure (CI cea4058) | Source | Status |
|---|---|---|---|---|
| range_low (vco.f_low_ghz) | <= 5.0 GHz | tt 3.796, ss_cold 3.314, ss_hot 4.594, ff_cold 3.179, ff_hot 4.571 | transistors | met |
| range_high (vco.f_high_ghz) | >= 6.5 GHz | tt 8.126, ss_cold 7.516, ss_hot 8.079, ff_cold 7.374, ff_hot 8.787 | transistors | met |
| band_overlap (vco.overlap_min_pct) | >= 30 % | tt 528.1, ss_cold 508.9, ss_hot 404.6, ff_cold 554, ff_hot 546.2 | transistors | met |
| bw_low, bw_high (loop) | 7 .. 16 MHz | 9.428 (ss_hot) .. 11.78 (ff_hot), N = 20..26 after trim | model on this corner's blocks | met, met |
| peaking (loop.peaking_db) | <= 2 dB | tt 0.9299, ss_cold 0.7498, ss_hot 1.378, ff_cold 1, ff_hot 1.005 | model | met |
| rj_integer (loop.rj_int_ps) | <= 4 ps | 2.103 (tt) | model estimate from .noise and the ring's impulse sensitivity | met |
| rj_fractional (loop.rj_frac_ps) | <= 20 ps | 5.103 (tt) | model estimate | met |
| lock_time (loop.lock_time_us) | <= 5 us | tt 3.696, ss_cold 3.752, ss_hot 3.6, ff_cold 3.66, ff_hot 3.74 | event model replaying the logic | met |
| frac_spur (stretch) | <= -40 dBc | tt -35.28, ss_cold -34.72, ss_hot -32.11, ff_cold -36.91, ff_hot -34.60 | model | missed (stretch, listed frac-spur) |
| ref_spur (refspur.ref_spur_dbc) | <= -35 dBc | tt -69.59, ss_cold -72.61, ss_hot -75.48, ff_cold -74.82, ff_hot -68.60 (PFD, pump and filter without vwin, whose kickback on vctrl and load on ref are not included) | transistors | met |
| static_phase_error (pfdcp.spe_ps) | <= 20 ps | tt 8.267, ss_cold 10.62, ss_hot 10.46, ff_cold 10.49, ff_hot 6.946 (32 seeds, 0.20-0.45 V, PFD, pump and filter without vwin, whose kickback on vctrl and load on ref are not included) | transistors | met |
| power (power.total_mw) | <= 20 mW | 3.225 (tt, 6.5 GHz; logic not included) | transistors | met |
| lock_freq, lock_tt (lock.freq_error_ppm) | <= 100 ppm | tt 12.94, ss_cold 46.42, ss_hot 10.87, ff_cold 20.77, ff_hot 8.08 | whole transistor loop | met |
| model_match (lock.model_error_pct) | <= 20 % | tt 1.98, ss_cold 3.74, ss_hot 3.74, ff_cold 3.48, ff_hot 1.90 | model against the whole transistor loop | met |
| logic_failures (logic.failures) | 0 | 0 | Verilator and Icarus | met |
| flow_setup (flow.setup_slack_ns) | >= 0 ns | 0.2524 | OpenROAD, slow library corner, 5 % derate | met |
| flow_hold (flow.hold_slack_ns) | >= 0 ns | 0.0166 | OpenROAD, fast library corner, 5 % derate | met |
| flow_drc (flow.drc_violations) | 0 | 0 | OpenROAD detailed route | met |
| lock_drift (project, R11/R18/R19) | >= 20 mV | tt 90.3, ss_cold 64.8, ss_hot 30.5, ff_cold 59.1, ff_hot 54.5 | transistors | met |
| band_overlap_mm (project, second review C3) | >= 30 % | tt 510.4, ss_cold 491.8, ss_hot 377.8, ff_cold 521.7, ff_hot 521.8 | transistors, seeds 1001..1032 | met |
| ck_rail (project, R5) | >= 0.9 vdd | 1.012 (ff_hot) worst | transistors | met |
| mmd_static_p1, p14 (project, R5) | 0 | 0 (tt), 0 (tt) worst | transistors | met |
| mmd_mash_5g56, mmd_int_6g5 (project, R6) | 0 | 0, 0 (tt) | transistors | met |
| retime_setup, retime_hold (project, R6) | >= 0 ps | 37.52 / 36.93 (tt) | transistors | met |
| lock_p_sequence (project, R6) | 0 | 0 (tt) worst | whole transistor loop | met |
| icp_span, icp_step (project) | >= 6, <= 20 % | 6.436 (ss_hot), 15.36 (ss_cold) worst | transistors | met |
| icp_mismatch, icp_step_seed, icp_monotonic (project, R21) | <= 4 %, <= 20 %, 0 | 2.502 (ff_cold), 16.35 (ss_cold), 0 (tt) worst | transistors, seeds 1001..1032 | met |
| pfd_overlap (project) | <= 45 ps | tt 26, ss_cold 30, ss_hot 35, ff_cold 21, ff_hot 21 | transistors | met |
| pfd_missing_edge (project, R10) | 0 | 0 (tt) worst | transistors | met |
| precnt_two_window, precnt_gate_offset (project, C2) | 0 | 0 (tt), 0 (tt) worst | transistors | met |
| loop_gain_budget (project) | <= 20 % | tt 7.432, ss_cold 7.662, ss_hot 9.69, ff_cold 7.441, ff_hot 8.365 | model on this corner's blocks | met |
| ring_fom (project, R22) | >= -165 dBc/Hz | tt -157.51, ss_cold -157.39, ss_hot -158.94, ff_cold -157.02, ff_hot -158.23 | model estimate | met |
| vwin_offset, vwin_decisions (project, R27) | <= 15 mV, 0 | 7.25 (ss_hot), 0 (tt) worst | transistors, seeds 1001..1032 | met |

Only SIGNOFF PASS is signed off. CI cea4058 ended SIGNOFF PASS after 4612 s (76.9 min) on two
cores: spec 42 of 42 items (3796 s) and faults 4 of 4 caught (791 s). The stretch row frac_spur
gates nothing and is listed (signoff/pending, frac-spur).

The planted faults of signoff/pll.toml are tests/faults/pfd_reset_delay_long.patch (row
pfd_overlap), band_compare_flipped.patch (logic bench), lf_c1_tenth.patch (row peaking) and
flow_route_cut_short.patch (row flow_drc, a setting that ends detailed route after two passes).
CI cea4058 caught all four. pfd_overlap read 65 ps at ss_hot (38 to 55 at the other corners),
peaking 10.7 dB at ss_hot (6.957 to 8.525 at the others), the logic bench 496 failures, and the
flow 114 violations left after two route passes.

The logic's flow (`make flow`, bench flow) is the kit's stock OpenROAD flow on pll_ctrl with
mash111: synthesis at the slow library corner, repair and timing at the slow and fast corners
with a 5 % derate, 15 ps of hold margin, routed to 0 violations. flow/constraint.sdc holds p<3:0>
to the divider's load point (1080 ps after the fdiv edge at most; the mmd bench's p_setup_ps at
ss_cold stretched to the fastest ring the loop can present, less 50 ps for the P latch), and
times the reference, fdiv (2.25 ns) and c16 (1.5 ns) domains with their crossings. The block has
5481 cells without fill and taps in 646.0 um^2 (the flow bench in CI cea4058).

The datasheet is doc/datasheet.md.

### Wire loads and crossings

doc/wire-loads.md (`make wireload`, every bench at every corner with each local net's wire load
doubled) and doc/crossings.md (`make crossings`, the six combinations of the ranges that the
corners skip) hold runs on ca1085c, an earlier circuit, and have not been run again since.

### CPU time

Every ngspice run has one thread. pump, pfdcp, vco, drift and mmd run two decks side by side, the
other benches one at a time, and the flow runs OpenROAD on two threads. Each bench prints its own
CPU time (its own process and every simulator run it waited for) beside its wall time; `make
test` runs one bench a core and then prints both for every run and their sums
(benches/cpu_time.py). Wall minutes of each bench in CI cea4058 (two cores, two benches at a
time), with each bench's sums:

| bench | tt | ss_cold | ss_hot | ff_cold | ff_hot | sum | CPU sum |
|---|---|---|---|---|---|---|---|
| vco | 2.7 | 2.7 | 2.6 | 2.8 | 1.7 | 12.5 | 13.2 |
| mmd | 1.5 | - | - | - | - | 1.5 | 1.5 |
| pump | 1.3 | 1.1 | 0.9 | 1.0 | 0.9 | 5.3 | 4.7 |
| logic | 1.1 | - | - | - | - | 1.1 | 1.2 |
| lock | 6.9 | 6.3 | 7.2 | 7.0 | 7.3 | 34.6 | 34.1 |
| power | 1.0 | - | - | - | - | 1.0 | 1.0 |
| precnt | 0.5 | 0.5 | 0.5 | 0.5 | 0.5 | 2.5 | 2.5 |
| loop | 2.2 | 1.6 | 1.5 | 1.7 | 1.3 | 8.3 | 7.6 |
| vcomm | 1.2 | 1.3 | 1.3 | 1.4 | 1.6 | 6.8 | 6.5 |
| drift | 1.2 | 1.0 | 1.1 | 1.1 | 1.0 | 5.3 | 5.6 |
| pfdcp | 2.4 | 2.5 | 2.2 | 2.4 | 1.8 | 11.3 | 11.7 |
| icpmm | 1.6 | 2.0 | 0.8 | 2.0 | 1.1 | 7.5 | 7.5 |
| refspur | 0.8 | 0.8 | 0.7 | 0.8 | 0.7 | 3.8 | 3.8 |
| flow | 12.3 | - | - | - | - | 12.3 | 13.0 |
| vwin | 2.5 | 2.5 | 2.6 | 2.6 | 1.4 | 11.6 | 12.3 |

The sum is 125.5 core-minutes of wall time and 126.2 of CPU over the 59 runs of CI cea4058 (as
benches/cpu_time.py prints them), within the budget of 150 (design review R20). Every bench is
within its cap but the flow (12.3 against 3). The cost of a run rises with the runs that share the
machine, so these figures hold for two cores (signoff/pending, cpu-budget and lock-runtime).

### Plots

The lock transient at tt (vctrl, output frequency and the phase error of transistors and model)
is doc/plots/lock_tt.png, the tuning curves at tt are doc/plots/tuning_tt.png, and the phase noise
by source at tt is doc/plots/phase_noise.png, all from CI cea4058 (the lock and loop benches at
tt, and benches/plot_tuning.py on the vco bench's log at tt). The routed logic is
doc/plots/routed_logic.png (doc/plots/routed_logic.py on the routed GDS of the flow bench in CI
cea4058).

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
