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

Figures from one run of `.ci/run` on commit e7e9c6b in a clean clone with an empty HOME,
2026-12-20 (the run named "CI e7e9c6b": its spec check took 89 min on the 8 cores, eight bench
runs at a time). Its loop bench timed out at 30 min at tt, ss_cold and ss_hot, so the loop
figures of those corners come from `signoff sim signoff/pll.toml loop --corner tt,ss_cold,ss_hot`
on 66dc0a1 (the same circuits and bench). Corners: tt; ss_cold 0.665 V -40 C; ss_hot 0.665 V
125 C; ff_cold 0.735 V -40 C; ff_hot 0.735 V 125 C, with R and C at +-20 %. That run's spec check
failed on the loop time-outs, the lock deck at ff_cold (no retry on a finer grid), vcomm at ff_hot
(its ring table started below the current at which the ring runs) and lock_drift; the benches
have been mended for the first three since and the rest is listed in signoff/pending. The commit
submitted has not been through a whole `signoff run`.

| Row | Limit | Figure (CI e7e9c6b) | Source | Status |
|---|---|---|---|---|
| range_low (vco.f_low_ghz) | <= 5.0 GHz | tt 3.861, ss_cold 3.516, ss_hot 4.72, ff_cold 3.21, ff_hot 4.451 | transistors | met |
| range_high (vco.f_high_ghz) | >= 6.5 GHz | tt 7.918, ss_cold 7.536, ss_hot 8.469, ff_cold 7.043, ff_hot 8.343 | transistors | met |
| band_overlap (vco.overlap_min_pct) | >= 30 % | tt 509.3, ss_cold 455.2, ss_hot 449.4, ff_cold 515.5, ff_hot 579.7 | transistors | met |
| bw_low, bw_high (loop) | 7 .. 16 MHz | 9.391 (ss_cold) .. 13.31 (ff_hot), N = 20..26 after trim | model on this corner's blocks | met, met |
| peaking (loop.peaking_db) | <= 2 dB | tt 0.9479, ss_cold 0.7737, ss_hot 1.314, ff_cold 0.9472, ff_hot 0.8656 | model | met |
| rj_integer (loop.rj_int_ps) | <= 4 ps | 7.043 (tt) | model estimate from .noise and the ring's impulse sensitivity | missed (pending: V-to-I and bias 6.73 ps) |
| rj_fractional (loop.rj_frac_ps) | <= 20 ps | 9.282 (tt) | model estimate | met |
| lock_time (loop.lock_time_us) | <= 5 us | tt 3.72, ss_cold 3.892, ss_hot 3.584, ff_cold 3.668, ff_hot 3.656 | event model replaying the logic | met |
| frac_spur (stretch) | <= -40 dBc | tt -35.26, ss_cold -37.44, ss_hot -33.51, ff_cold -34.5, ff_hot -33.8 | model | missed (stretch, listed) |
| ref_spur (refspur.ref_spur_dbc) | <= -35 dBc | tt -73.63, ss_cold -87.09, ss_hot -80.21, ff_cold -75.36, ff_hot -71.77 | transistors | met |
| static_phase_error (pfdcp.spe_ps) | <= 20 ps | tt 13.04, ss_cold 10.17, ss_hot 8.143, ff_cold 8.114, ff_hot 5.595 (32 seeds, 0.20-0.45 V) | transistors | met |
| power (power.total_mw) | <= 20 mW | 0.42 (tt, 6.5 GHz; logic not included) | transistors | met |
| lock_freq, lock_tt (lock.freq_error_ppm) | <= 100 ppm | tt 4.09, ss_cold 2.33, ss_hot 45.53, ff_hot 11.14; ff_cold 0.13 (signoff sim lock on d84fef8, retried on 60 steps a cycle; no figure in CI e7e9c6b) | whole transistor loop | met |
| model_match (lock.model_error_pct) | <= 20 % | tt 3.54, ss_cold 1.89, ss_hot 5.21, ff_hot 2.52; ff_cold 2.24 (same run) | model against the whole transistor loop | met |
| logic_failures (logic.failures) | 0 | 0 | Verilator and Icarus | met |
| flow_setup, flow_hold, flow_drc | >= 0, >= 0, 0 | - | - | pending: no flow yet |
| lock_drift (project, R11/R18/R19) | >= 20 mV | tt 74.7, ss_cold 25, ss_hot 0.7, ff_cold -80.1, ff_hot 54 | transistors | missed at ss_hot and ff_cold (pending) |
| band_overlap_mm (project, second review C3) | >= 30 % | tt 332.7, ss_cold 256.9, ss_hot 271.2, ff_cold 271.3; ff_hot 405.3 (signoff sim vcomm on 917f753, the mended bench; it failed to run in CI e7e9c6b) | transistors, seeds 1001..1032 | met |
| ck_rail (project, R5) | >= 0.9 vdd | 1.009 (ff_hot) worst | transistors | met |
| mmd_static_p1, p14 (project, R5) | 0 | 0 (tt), 0 (tt) worst | transistors | met |
| mmd_mash_5g56, mmd_int_6g5 (project, R6) | 0 | 0, 0 (tt) | transistors | met |
| retime_setup, retime_hold (project, R6) | >= 0 ps | 40.29 / 37.75 (tt) | transistors | met |
| lock_p_sequence (project, R6) | 0 | 0 (tt) worst | whole transistor loop | met |
| icp_span, icp_step (project) | >= 6, <= 20 % | 6.232 (ss_hot), 17.66 (ss_hot) worst | transistors | met |
| pfd_overlap (project) | <= 45 ps | tt 28, ss_cold 32, ss_hot 36, ff_cold 21, ff_hot 24 | transistors | met |
| pfd_missing_edge (project, R10) | 0 | 0 (tt) worst | transistors | met |
| precnt_two_window, precnt_gate_offset (project, C2) | 0 | 0 (tt), 0 (tt) worst | transistors | met |
| loop_gain_budget (project) | <= 20 % | tt 5.949, ss_cold 12.45, ss_hot 8.798, ff_cold 7.555, ff_hot 20.2 | model on this corner's blocks | missed at ff_hot (pending) |

Only SIGNOFF PASS is signed off.

The planted faults of signoff/pll.toml are tests/faults/pfd_reset_delay_long.patch (row
pfd_overlap), band_compare_flipped.patch (logic bench) and lf_c1_tenth.patch (row peaking, planted
only with `--release`, see signoff/pending). The specification's fourth, a layout slip, has no layout to go into here
(signoff/pending, fault-layout).

### CPU time

Each bench prints its own wall time, and `make test` prints them and their sum after `signoff
run` (benches/cpu_time.py). In CI e7e9c6b, eight runs at a time sharing the 8 cores (load 10 to 20), each
bench's own wall time in seconds (* from the loop run named above):

| bench | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| vco | 1119 | 1379 | 1018 | 1175 | 1065 |
| loop | 2049* | 2138* | 1934* | 1778 | 1661 |
| lock | 3055 | 2948 | 3048 | failed | 2916 |
| power | 762 | - | - | - | - |
| pfdcp | 447 | 461 | 460 | 1007 | 419 |
| refspur | 355 | 367 | 372 | 414 | 384 |
| drift | 423 | 523 | 284 | 318 | 251 |
| vcomm | 417 | 427 | 409 | 387 | failed |
| mmd | 1256 | - | - | - | - |
| precnt | 226 | 209 | 222 | 223 | 254 |
| pump | 363 | 361 | 344 | 349 | 329 |
| logic | 224 | - | - | - | - |

Sum of the wall times above: 40530 s, 675 minutes (two runs failed before their wall-time line: lock at ff_cold, vcomm at ff_hot).

Under that load a bench's wall time is about twice its CPU time, so the run's CPU was roughly
340 core-minutes, against the 220 of the budget.

The budget of the design review (R20) is 220 core-minutes for the benches of one run; the run is
over it, and signoff/pending lists that (cpu-budget, lock-runtime).

### Plots

The lock transient at tt (vctrl, output frequency and the phase error of transistors and model)
is doc/plots/lock_tt.png, the tuning curves at tt are doc/plots/tuning_tt.png, and the phase noise
by source at tt is doc/plots/phase_noise.png. Each names its run in doc/dev/.

![lock at tt](doc/plots/lock_tt.png) ![tuning at tt](doc/plots/tuning_tt.png)
![phase noise at tt](doc/plots/phase_noise.png)

## Commands

    make run     the whole transistor loop at tt (signoff's lock bench at one corner): prints the
                 lock figures and writes doc/plots/lock_tt.png
    make test    what CI runs (.ci/run): the logic bench, the Python tests, the pending list,
                 `signoff run signoff/pll.toml` over every row and corner, then each bench's CPU time

Others: `make vco` (oscillator bench at tt and the tuning plot), `make behav` (the loop on the
behavioural views, integer mode), `make logic`, `make pytest`, `make cputime`, `make deps`.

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
