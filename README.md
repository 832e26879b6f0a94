# pontil-synth

pontil-synth is a fractional-N clock synthesizer IP for an SoC on ASAP7 (predictive 7 nm FinFET,
pre-layout): a 250 MHz reference in, one rail-to-rail 5.0 to 6.5 GHz clock out. It is a
charge-pump PLL with an SR-latch tri-state PFD, a current-steering pump with a 4-bit trim, a
passive second-order filter, a V-to-I converter with a 5-bit band DAC feeding a three-stage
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

RESULTS_TABLE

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
    benches/          signoff's benches: vco.py, mmd.py, pump.py, loop.py (lock, cost), logic.sh,
                      their shared libraries (spicerun, vcolib, mmdlib, pumplib, cosim) and
                      behav_loop.sp
    model/            mash111.py, the bit-exact port of the modulator (the phase-domain model is pending)
    signoff/          pll.toml (configuration), pll.limits.toml (locked copy), pending
    docs/             review.md (design-review table), failures.md (design failures met), plots/,
                      dev/ (block notes)
    tests/            Python tests (pytest)
