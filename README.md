# pontil-synth

pontil-synth is a fractional-N clock synthesizer IP for an SoC on ASAP7 (predictive 7 nm FinFET,
pre-layout): a 250 MHz reference in, one rail-to-rail 5.0 to 6.5 GHz clock out. It is a
charge-pump PLL with a tri-state PFD of two dynamic flip-flops, a current-steering pump with a 4-bit
trim, a passive second-order filter, a V-to-I converter with a 5-bit band DAC (upper three bits
thermometer-coded) feeding a three-stage
current-starved ring, a four-cell 2/3 multimodulus divider (16..31) with a ring-clocked retiming
flop, and a third-order MASH 1-1-1 modulator with preloaded seeds (SystemVerilog, co-simulated in
ngspice through d_cosim and Verilator). Every analog block is hand-written SPICE on the kit's
BSIM-CMG devices. The specification is the user's (its rows are in signoff/pll.limits.toml, a
locked copy); the technique follows "A Multiband Fractional-N Frequency Synthesizer for a MIMO WLAN
Transceiver RFIC" (Rogers et al.), Sections IV (MASH with precalculated seeds) and V (MMD, PFD,
charge pump).

```
            +-----+ up/upb  +------+ vctrl  +-----+ ivco  +------+ ck   +------+ out
 ref ------>| pfd |-------->|  cp  |---+--->| vtoi|------>| ring |--+-->| obuf |----> clk_out
 250 MHz    |     |-------->| icp4 |   |    |band5|       | 3 st |  |   +------+  (+ next stage)
       +--->|     | dn/dnb  +------+   |    +-----+       +------+  |
       |    +-----+  ^          ^     [lf] R1-C1 || C2, preset ^     |
       |      reset  |ibp       |ibn   |  hold, vsel<1:0>      |     |
       |      delay  |        +------+ |                       |     v
       |             +--------| bias |-+-----------------------+  +---------------------+
       |                      +------+ (beta multiplier,          | mmd: div23t, div23 x3|
       |                                V/R pump reference)       | ratio 16..31, P reg  |
       |   fdiv (retimed)        +-----------------------------+  +---------------------+
       +-------------------------| retime: flop clocked by ring |<--- mmd out      ^ p<3:0>
                                 +-----------------------------+                  |
                     ck (ring, restored to vdd) ---> precnt: gated /16 ripple, q<3:0>, c16
          logic (fdiv domain): mash111 (int | MASH3) -------------------------------+
```

## Results

Figures from one run of `.ci/run` (its `signoff run signoff/pll.toml`) on commit 15b3d64, in a
clean clone with an empty HOME, 2026-12-20 (the run named "CI 15b3d64" below; 46 min on the 8
cores); "worst" is over the five corners (tt; ss_cold 0.665 V -40 C; ss_hot 0.665 V 125 C;
ff_cold 0.735 V -40 C; ff_hot 0.735 V 125 C, with R and C at +-20 %). Pending rows are in
signoff/pending with their reasons. Verdict of that run: SIGNOFF OPEN (exit 0; 23 of 34 spec items met, everything else on signoff/pending).

| Row | Limit | Figure | Corners | Status |
|---|---|---|---|---|
| range_low (vco.f_low_ghz) | <= 5.0 GHz | 3.303 (ss_cold) .. 4.770 (ff_hot) | all five | met |
| range_high (vco.f_high_ghz) | >= 6.5 GHz | 7.089 (ss_cold) .. 8.559 (ff_hot) | all five | met |
| band_overlap (vco.overlap_min_pct) | >= 30 % | 88.8 (ff_cold) .. 314.6 (ss_hot) | all five | met (matched devices) |
| lock_freq (lock.freq_error_ppm) | <= 100 ppm | tt 3.27, ss_cold 7.61, ss_hot 6.23, ff_cold 10.17, ff_hot 5.65 | all five | met |
| lock_tt (project row, same figure) | <= 100 ppm | 3.27 | tt | met |
| bw_low, bw_high (loop.bw_min_mhz, bw_max_mhz) | 7 .. 16 MHz | 8.67 (ss_cold) .. 13.59 (ff_hot), over N = 20..26 after the pump trim | all five | met (model with the corner's measured blocks) |
| peaking (loop.peaking_db) | <= 2 dB | 1.31 (ss_hot) worst | all five | met |
| power (power.total_mw) | <= 20 mW | 0.492 (whole transistor loop locked at 6.5 GHz, N = 26; logic not included) | tt | met |
| logic_failures (logic.failures) | 0 | 0 (145 checks x Verilator, Icarus at W 6 and 18; d_cosim 49/49) | - | met |
| rj_integer, rj_fractional | <= 4 ps, <= 20 ps | - | tt | pending: the model has no noise yet |
| lock_time | <= 5 us | - | all | pending: no start-up event model, no start-up logic yet |
| frac_spur (stretch) | <= -40 dBc | - | all | not measured; 6-bit accumulators repeat within 128 cycles (doc/review.md, C5) |
| ref_spur | <= -35 dBc | - | all | pending: no refspur bench yet |
| static_phase_error | <= 20 ps | - | all | pending: the pfdcp bench (branch wip/pfdcp) reads 7.29 ps at tt and 8.52 ps at ff_hot (signoff sim, 2026-12-20) but stops at the operating point at ss_cold |
| model_match | <= 20 % | - | all | pending: no phase-step comparison yet |
| flow_setup, flow_hold, flow_drc | >= 0 ns, >= 0 ns, 0 | - | - | pending: no flow yet |
| ck_rail (project, R5) | ck high >= 0.9 vdd | 1.016 vdd (ff_hot) worst | all five | met |
| mmd_static_p1, mmd_static_p14 (project, R5) | 0 wrong periods | 0 | all five | met |
| mmd_mash_5g56, mmd_int_6g5 (project, R6) | 0 wrong periods | 0 (also 0 at 5.0 GHz, 6.496 GHz MASH3, 12 GHz) | tt | met |
| retime_setup, retime_hold (project, R6) | >= 0 ps | 40.3 / 37.8 ps (worst, at 12 GHz) | tt | met |
| lock_p_sequence (project, R6) | 0 cycles differ | 0 of 41 | tt | met (also 0 at the other four corners) |
| icp_span (project) | >= 6 | 6.23 (ss_hot) worst | all five | met |
| icp_step (project) | <= 20 % | 17.7 % (ss_hot) worst | all five | met |
| pfd_overlap (project) | <= 45 ps | 24 (ff_cold) .. 40 (ss_hot) ps | all five | met |
| precnt_two_window, precnt_gate_offset (project, issue 4 C2) | 0 | 0 and 0 | all five | met |
| band_overlap_mm (project, issue 4 C3: seeds 1001..1032) | >= 30 % | tt 54.9, ss_hot 163.2, ff_hot 62.9, ff_cold -13.8; ss_cold no figure (DC solution fails at seed 1009) | all five | pending (ff_cold, ss_cold) |
| loop_gain_budget (project, architecture's +-20 %) | <= 20 % | 4.3 (tt) .. 22.6 (ff_hot) | all five | pending (ff_hot: the pump's Icp x R spread) |

Only SIGNOFF PASS is signed off.

Lock bench (whole transistor deck, about 430 BSIM-CMG devices, mash111 in d_cosim, from zero at
5.5625 GHz, CI 15b3d64): band / pump code / preset chosen from the call's own block measurements:
tt 11 / 9 / 0.316 V, ss_cold 17 / 10 / 0.350 V, ss_hot 9 / 7 / 0.355 V, ff_cold 11 / 11 / 0.263 V,
ff_hot 4 / 7 / 0.351 V. The first reference edge is put at the modulator pattern's mean phase, so
the loop settles within 10 ppm a pattern by 0.1 us (tt, a 0.4 us run of the same bench); the run stops at 0.17 us and counts 356 output
cycles in 16 fdiv periods (0.10-0.17 us). P at the mmd pins equals the model's sequence in all 41
cycles at every corner. Bench wall time 1073-1301 s a corner (tt 1108 s, ff_cold 1301 s at TMAX 3.0 ps) while the whole CI run shared the 8 cores (R9's
budget is 15 min a corner: doc/review.md). The lock transient at tt is doc/plots/lock_tt.png (from that run); the tuning curves at tt,
doc/plots/tuning_tt.png, are drawn by benches/plot_tuning.py from the vco bench's log of the same run (`make vco`
redraws them).

![lock at tt](doc/plots/lock_tt.png) ![tuning at tt](doc/plots/tuning_tt.png)

## Commands

    make run     the whole transistor loop at tt (signoff's lock bench at one corner): prints the
                 lock figures and writes doc/plots/lock_tt.png (vctrl and output frequency)
    make test    what CI runs (.ci/run): the logic bench, the Python tests, the pending list, then
                 `signoff run signoff/pll.toml` over every row and corner

Others: `make vco` (oscillator bench at tt), `make behav` (the loop on the behavioural views,
integer mode), `make logic`, `make pytest`, `make deps`.

## Tools

- **signoff** (required, on PATH): the project's sign-off. `signoff run signoff/pll.toml` runs
  every bench at every corner of the locked limits and judges each row. Its last line is the
  verdict: only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means all that failed is on
  signoff/pending, which CI prints.
- ngspice 45 (with XSPICE d_cosim and `ngspice vlnggen`), Verilator 5, Icarus Verilog 13, the
  ASAP7 kit under $PDK_ROOT (models/ngspice, models/osdi/bsimcmg.osdi), Python 3 with the packages
  in requirements.txt (`make deps` installs them).

## Layout

    spice/            one block a file (pfd cp lf vtoi ring div23t div23 retime precnt obuf bias),
                      mmd.sp and pll.sp (levels above); spice/behav/ the behavioural views
    logic/rtl/        SystemVerilog (mash111.sv); logic/tb/ its bench; logic/cosim/ the d_cosim wrapper
    benches/          signoff's benches: vco.py, vcomm.py (band DAC under mismatch), mmd.py,
                      precnt.py, pump.py, loop.py (lock, loop, power, cost), logic.sh,
                      their shared libraries (spicerun, vcolib, mmdlib, pumplib, cosim,
                      loopbench) and behav_loop.sp
    model/            mash111.py (the bit-exact port of the modulator), loopmodel.py (the linear
                      phase-domain loop with the PFD's sampling delay and the pump trim rule);
                      noise, spurs and the start-up event model are pending
    signoff/          pll.toml (configuration), pll.limits.toml (locked copy), pending
    doc/              review.md (design-review table), failures.md (design failures met), plots/,
                      dev/ (block notes)
    tests/            Python tests (pytest)
