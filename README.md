# pontil-synth

pontil-synth is a fractional-N clock synthesizer IP for an SoC on ASAP7 (predictive 7 nm FinFET,
pre-layout): a 250 MHz reference in, one rail-to-rail 5.0 to 6.5 GHz clock out. It is a
charge-pump PLL with a static tri-state PFD of NAND set-reset latches and a delayed reset, a
current-steering pump with a 4-bit trim, a passive second-order filter with a preset ladder, a
V-to-I converter with a 5-bit band DAC fed from a supply-independent reference (the fine current
joins that reference, so the fine range is a fixed share of the frequency), a three-stage
current-starved ring, a four-cell 2/3 multimodulus divider (16..31) with its P register and a
ring-clocked retiming flop, and a third-order MASH 1-1-1 modulator with 18-bit accumulators and
preloaded seeds. The control logic (APB3 registers, sequencer, band search, pump trim, lock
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
          logic (fdiv domain): mash111 (int | MASH3, 18 bit) -----------------------+
  APB --> logic (ref domain): regs, seq, bandsearch, pumptrim, lockdet (top: pll_ctrl)
```

## Results

Figures from one run of `.ci/run` on commit 05c634f in a clean clone with an empty HOME,
2026-12-21 (the run named "CI 05c634f": its spec check took 31 min on the 8 cores, one bench a
core). Corners: tt; ss_cold 0.665 V -40 C; ss_hot 0.665 V 125 C; ff_cold 0.735 V -40 C; ff_hot
0.735 V 125 C, with R and C at +-20 %. Every row of the specification and of the project has a
figure at each of its corners; all are met but the three flow rows (no flow yet) and the stretch
row frac_spur. The commits after it change documents, notes, the logic testbench's check task
(its bench gave failures = 0 with the same listed misses) and one shared retry of a stopped deck
for the lock, power and precnt benches (spicerun.run_ladder, in place of three copies).

| Row | Limit | Figure (CI 05c634f) | Source | Status |
|---|---|---|---|---|
| range_low (vco.f_low_ghz) | <= 5.0 GHz | tt 3.878, ss_cold 3.522, ss_hot 4.758, ff_cold 3.215, ff_hot 4.509 | transistors | met |
| range_high (vco.f_high_ghz) | >= 6.5 GHz | tt 7.928, ss_cold 7.532, ss_hot 8.493, ff_cold 7.044, ff_hot 8.385 | transistors | met |
| band_overlap (vco.overlap_min_pct) | >= 30 % | tt 501.1, ss_cold 456.1, ss_hot 432, ff_cold 513.4, ff_hot 561.3 | transistors | met |
| bw_low, bw_high (loop) | 7 .. 16 MHz | 9.926 (ss_cold) .. 12.05 (ff_hot), N = 20..26 after trim | model on this corner's blocks | met, met |
| peaking (loop.peaking_db) | <= 2 dB | tt 0.9233, ss_cold 0.751, ss_hot 1.299, ff_cold 0.9503, ff_hot 0.9224 | model | met |
| rj_integer (loop.rj_int_ps) | <= 4 ps | 3.629 (tt) | model estimate from .noise and the ring's impulse sensitivity | met |
| rj_fractional (loop.rj_frac_ps) | <= 20 ps | 6.94 (tt) | model estimate | met |
| lock_time (loop.lock_time_us) | <= 5 us | tt 3.704, ss_cold 3.852, ss_hot 3.592, ff_cold 3.676, ff_hot 3.668 | event model replaying the logic | met |
| frac_spur (stretch) | <= -40 dBc | tt -34.86, ss_cold -36.78, ss_hot -33.45, ff_cold -35.26, ff_hot -34.83 | model | missed (stretch, listed frac-spur) |
| ref_spur (refspur.ref_spur_dbc) | <= -35 dBc | tt -70.11, ss_cold -83.31, ss_hot -76.91, ff_cold -70.35, ff_hot -74.65 | transistors | met |
| static_phase_error (pfdcp.spe_ps) | <= 20 ps | tt 9.216, ss_cold 13.88, ss_hot 10.21, ff_cold 11.29, ff_hot 10.59 (32 seeds, 0.20-0.45 V) | transistors | met |
| power (power.total_mw) | <= 20 mW | 1.099 (tt, 6.5 GHz; logic not included) | transistors | met |
| lock_freq, lock_tt (lock.freq_error_ppm) | <= 100 ppm | tt 45.36, ss_cold 18.5, ss_hot 33.84, ff_cold 70.08, ff_hot 20.31 | whole transistor loop | met |
| model_match (lock.model_error_pct) | <= 20 % | tt 1.47, ss_cold 1.35, ss_hot 4.24, ff_cold 5.34, ff_hot 1.63 | model against the whole transistor loop | met |
| logic_failures (logic.failures) | 0 | 0 | Verilator and Icarus | met |
| flow_setup, flow_hold, flow_drc | >= 0, >= 0, 0 | - | - | pending: no flow yet |
| lock_drift (project, R11/R18/R19) | >= 20 mV | tt 82.9, ss_cold 53.4, ss_hot 20.1, ff_cold 40.7, ff_hot 53.8 | transistors | met |
| band_overlap_mm (project, second review C3) | >= 30 % | tt 372.8, ss_cold 321.6, ss_hot 361.4, ff_cold 335.6, ff_hot 437.3 | transistors, seeds 1001..1032 | met |
| ck_rail (project, R5) | >= 0.9 vdd | 1.009 (ff_hot) worst | transistors | met |
| mmd_static_p1, p14 (project, R5) | 0 | 0 (tt), 0 (tt) worst | transistors | met |
| mmd_mash_5g56, mmd_int_6g5 (project, R6) | 0 | 0, 0 (tt) | transistors | met |
| retime_setup, retime_hold (project, R6) | >= 0 ps | 40.29 / 37.75 (tt) | transistors | met |
| lock_p_sequence (project, R6) | 0 | 0 (tt) worst | whole transistor loop | met |
| icp_span, icp_step (project) | >= 6, <= 20 % | 6.77 (ss_hot), 16.27 (ss_cold) worst | transistors | met |
| pfd_overlap (project) | <= 45 ps | tt 28, ss_cold 32, ss_hot 36, ff_cold 21, ff_hot 24 | transistors | met |
| pfd_missing_edge (project, R10) | 0 | 0 (tt) worst | transistors | met |
| precnt_two_window, precnt_gate_offset (project, C2) | 0 | 0 (tt), 0 (tt) worst | transistors | met |
| loop_gain_budget (project) | <= 20 % | tt 6.781, ss_cold 8.081, ss_hot 11.08, ff_cold 4.973, ff_hot 10.52 | model on this corner's blocks | met |

Only SIGNOFF PASS is signed off.

The planted faults of signoff/pll.toml are tests/faults/pfd_reset_delay_long.patch (row
pfd_overlap), band_compare_flipped.patch (logic bench) and lf_c1_tenth.patch (row peaking); CI
05c634f caught all three (faults check 3 of 3, 516 s). The specification's fourth, a layout
slip, has no layout to go into here (signoff/pending, fault-layout). The whole CI run took
2496 s on the 8 cores.

### Wire loads and crossings

With each local net's wire load doubled (doc/wire-loads.md, `make wireload`; the 2x run on
087fe4f beside CI 05c634f), pfd_overlap reaches
50 ps at ss_hot against 45 and precnt misses edges in its 12 GHz windows at ss_hot; the other
rows with a figure stay met, and the ring moves by about 0.5 %. At the six combinations of the
ranges that the corners skip (doc/crossings.md, `make crossings`, run on 2ceeb73), lock_drift reads -1.3 mV for a
slow process at -40 C and 0.735 V. These, and the runs that gave no figure in either report, are
listed in signoff/pending (wireload, crossings).

### CPU time

Every ngspice run has one thread, and every bench runs one deck at a time but pump and pfdcp,
which run two side by side. Each bench prints its own CPU time (its own process and every
simulator run it waited for) beside its wall time; `make test` runs one bench a core and
then prints both for every run and their sums (benches/cpu_time.py). CPU minutes of each bench
in CI 05c634f (the logic bench has no corner):

| bench | tt | ss_cold | ss_hot | ff_cold | ff_hot | sum |
|---|---|---|---|---|---|---|
| vco | 5.3 | 5.6 | 4.9 | 6.2 | 5.2 | 27.2 |
| mmd | 6.6 | - | - | - | - | 6.6 |
| pump | 1.2 | 1.3 | 1.2 | 1.4 | 1.4 | 6.5 |
| logic | 1.8 | - | - | - | - | 1.8 |
| lock | 15.9 | 13.1 | 16.9 | 20.9 | 20.2 | 87.0 |
| power | 3.4 | - | - | - | - | 3.4 |
| precnt | 1.0 | 1.0 | 1.1 | 1.1 | 1.1 | 5.3 |
| loop | 3.3 | 2.5 | 2.1 | 2.7 | 2.6 | 13.2 |
| vcomm | 3.2 | 3.9 | 3.4 | 3.0 | 2.8 | 16.3 |
| drift | 2.6 | 2.1 | 2.1 | 2.1 | 1.9 | 10.8 |
| pfdcp | 5.4 | 5.6 | 5.5 | 9.7 | 5.2 | 31.4 |
| refspur | 1.3 | 1.4 | 1.3 | 1.8 | 1.4 | 7.2 |

The sum is 217.1 core-minutes of wall time and 216.8 of CPU over 48 runs (as benches/cpu_time.py prints them), within the budget
of 220 (design review R20). pfdcp runs its two decks side by side, so its CPU is above its wall
time. The lock bench is over its 20 minutes a corner at ff_cold and ff_hot (signoff/pending,
lock-runtime), and the next budget, 150 core-minutes, is not met yet (cpu-budget).

### Plots

The lock transient at tt (vctrl, output frequency and the phase error of transistors and model)
is doc/plots/lock_tt.png, the tuning curves at tt are doc/plots/tuning_tt.png, and the phase noise
by source at tt is doc/plots/phase_noise.png. All three come from CI 05c634f (the lock and loop
benches at tt, and benches/plot_tuning.py on the vco bench's log at tt).

![lock at tt](doc/plots/lock_tt.png) ![tuning at tt](doc/plots/tuning_tt.png)
![phase noise at tt](doc/plots/phase_noise.png)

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
that the corners skip, into doc/crossings.md), `make logic`, `make pytest`, `make cputime`,
`make deps`.

## Tools

- **signoff** (required, on PATH): the project's sign-off. `signoff run signoff/pll.toml` runs
  every bench at every corner of the locked limits and judges each row. Its last line is the
  verdict: only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means all that failed is on
  signoff/pending, which CI prints.
- ngspice 45 (with XSPICE d_cosim and `ngspice vlnggen`), Verilator 5, Icarus Verilog 13, the
  ASAP7 kit under $PDK_ROOT (models/ngspice, models/osdi/bsimcmg.osdi), Python 3 with the packages
  in requirements.txt (`make deps` installs them).

## Layout

    spice/            one block a file (pfd cp lf vtoi ring div23t div23 preg retime precnt obuf
                      bias), mmd.sp and pll.sp (levels above); spice/behav/ the behavioural views
    logic/rtl/        SystemVerilog, one module a file: regs, seq, ringcount, bandsearch, pumptrim
                      (trim_pkg.sv generated by logic/gen/trim_pkg.py), lockdet, fdivload, mash111,
                      pll_ctrl (top); logic/tb/ the testbenches and the behavioural core model;
                      logic/cosim/ the d_cosim wrapper
    benches/          signoff's benches: vco.py, vcomm.py, drift.py, mmd.py, precnt.py, pump.py,
                      pfdcp.py, refspur.py, loop.py (lock, loop, power), logic.sh; their libraries
                      (spicerun, vcolib, mmdlib, pumplib, blocklib, noiselib, cosim, loopbench);
                      cpu_time.py (the CPU-time table), ring_table.py (the logic bench's tables)
    model/            mash111.py (bit-exact port of the modulator), loopmodel.py (the phase-domain
                      loop and the trim rule), calib.py (replay of the logic's calibration),
                      acquire.py (start-up and lock time), stepresp.py (the loop in time, for the
                      lock comparison), noise.py (jitter by source), spurs.py, measure.py
    signoff/          pll.toml (configuration), pll.limits.toml (locked copy), pending
    doc/              design_review.rst (the review table), failures.md (design failures met),
                      plots/, dev/ (block notes)
    tests/            Python tests (pytest); cases/ (inputs written here), faults/ (planted bugs)
