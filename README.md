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

Figures from one run of `.ci/run` (its `signoff run signoff/pll.toml`) on commit ec255cd, in a
clean clone, 2026-12-20 (the run named "CI ec255cd" below); "worst" is over the five corners
(tt; ss_cold 0.665 V -40 C; ss_hot 0.665 V 125 C; ff_cold 0.735 V -40 C; ff_hot 0.735 V 125 C,
with R and C at +-20 %). Pending rows are in signoff/pending with their reasons.

| Row | Limit | Figure | Corners | Status |
|---|---|---|---|---|
| range_low (vco.f_low_ghz) | <= 5.0 GHz | 3.26 (ss_cold) .. 4.736 (ff_hot) | all five | met |
| range_high (vco.f_high_ghz) | >= 6.5 GHz | 6.944 (ss_cold) .. 8.449 (ff_hot) | all five | met |
| band_overlap (vco.overlap_min_pct) | >= 30 % | 92.2 (ff_cold) .. 308.6 (ss_hot) | all five | met (matched devices; mismatch run pending) |
| lock_freq (lock.freq_error_ppm) | <= 100 ppm | tt 39.7, ss_cold 35.8, ss_hot 48.1, ff_hot 53.2; ff_cold: see below | all five | met at tt, ss_cold, ss_hot, ff_hot; ff_cold (at half the time step) was still running when this README was written |
| lock_tt (project row, same figure) | <= 100 ppm | 39.7 | tt | met |
| logic_failures (logic.failures) | 0 | 0 (145 checks x Verilator, Icarus at W 6 and 18; d_cosim 49/49) | - | met |
| bw_low, bw_high, peaking | 7..16 MHz, <= 2 dB | - | all | pending: no model yet |
| rj_integer, rj_fractional | <= 4 ps, <= 20 ps | - | tt | pending: no model yet |
| lock_time | <= 5 us | - | all | pending: no model, no start-up logic yet |
| frac_spur (stretch) | <= -40 dBc | - | all | not measured (no model); 6-bit accumulators repeat within 128 cycles (docs/review.md, C5) |
| ref_spur | <= -35 dBc | - | all | pending: no refspur bench yet |
| static_phase_error | <= 20 ps | - | all | pending: no pfdcp bench yet |
| model_match | <= 20 % | - | all | pending: no model yet |
| power | <= 20 mW | - | tt | pending: no power bench yet (the vco bench reads 0.28 mW for bias, V-to-I and ring at 6.49 GHz, tt) |
| flow_setup, flow_hold, flow_drc | >= 0 ns, >= 0 ns, 0 | - | - | pending: no flow yet |
| ck_rail (project, R5) | ck high >= 0.9 vdd | 1.016 vdd (ff_hot) worst | all five | met |
| mmd_static_p1, mmd_static_p14 (project, R5) | 0 wrong periods | 0 | all five | met |
| mmd_mash_5g56, mmd_int_6g5 (project, R6) | 0 wrong periods | 0 (also 0 at 5.0 GHz, 6.496 GHz MASH3, 12 GHz) | tt | met |
| retime_setup, retime_hold (project, R6) | >= 0 ps | 40.3 / 37.8 ps (worst, at 12 GHz) | tt | met |
| lock_p_sequence (project, R6) | 0 cycles differ | 0 of 98 (also 0 at ss_cold, ss_hot, ff_hot) | tt | met |
| icp_span (project) | >= 6 | 6.23 (ss_hot) worst | all five | met |
| icp_step (project) | <= 20 % | 17.7 % (ss_hot) worst | all five | met |
| pfd_overlap (project) | <= 45 ps | 24 (ff_cold) .. 40 (ss_hot) ps | all five | met |

The verdict of that run was not in when this README was written (the ff_cold lock run, at half
the time step, outlasts the session); the expected verdict is SIGNOFF OPEN, with every unmet row
on signoff/pending. Only SIGNOFF PASS is signed off.

Lock bench (whole transistor deck, about 400 BSIM-CMG devices, mash111 in d_cosim, 0.4 us from
zero at 5.5625 GHz, CI ec255cd): band / pump code / preset chosen from the call's own block
measurements: tt 12 / 9 / 0.287 V, ss_cold 18 / 10 / 0.347 V, ss_hot 11 / 8 / 0.302 V, ff_hot
5 / 7 / 0.294 V. Mean output
5.562279 GHz at tt (712 output cycles in 32 fdiv periods, 0.25-0.40 us), P at the mmd pins equal
to the model's sequence in all 98 cycles. Wall time of the bench 2315 s at tt (1866 s of it the
whole deck) while the whole CI run shared the 8 cores; the 15-minute budget of design review R9 is
not met (see docs/review.md). The lock transient at tt is docs/plots/lock_tt.png (from that run).

![lock at tt](docs/plots/lock_tt.png)

## Commands

    make run     the whole transistor loop at tt (signoff's lock bench at one corner): prints the
                 lock figures and writes docs/plots/lock_tt.png (vctrl and output frequency)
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
    docs/             review.md (design-review table), failures.md (design failures met), plots/,
                      dev/ (block notes)
    tests/            Python tests (pytest)
