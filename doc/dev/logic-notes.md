# Logic notes: mash111, its bench and its co-simulation

## mash111 (logic/rtl/mash111.sv)

- Ports: `fdiv` (rising edge), `start`, `mode` (0 integer, 1 MASH 1-1-1), `nint[4:0]`,
  `nfrac[5:0]`, `seed1..3[W-1:0]`, out `p[3:0]`, `sat`. Parameter `W` (default 6), NFRAC in
  the top 6 bits of the first accumulator's input, as in model/mash111.py.
- **Start is synchronous, active high.** At each rising fdiv edge with start = 1 the
  accumulators load SEED1..3, the three carry delays clear, and P loads sat(NINT - 16). The first
  rising edge with start = 0 computes step 1.
- **Convention: P after rising edge k (counted from the release) is the model's P[k-1]**
  (`mash111(...)[0][k-1]`), sat likewise. P and sat are registered together. While start is
  high, P = sat(NINT - 16) (= NINT - 16 for NINT 17..30).
- Saturation: P = NINT + y - 16 clamped to 1..14, sat = 1 on a clamped cycle (also during start
  when NINT - 16 is out of range). In integer mode y = 0 and the accumulators hold.
- Assertions (simulation only, inside `` `ifndef SYNTHESIS `` and translate_off/on): an error if
  the clamped P leaves 1..14, a warning on each clamped cycle. Verilator needs `--assert`;
  Icarus -g2012 runs them by default. Yosys drops them: `read_verilog -sv` and `read_slang` both
  synthesise mash111 to 190 generic cells with 26 flops (18 accumulator bits, 3 carry delays,
  p, sat) and no check cells. That was run by hand with yosys 0.69 on 2026-12-20. It is not a bench.
- Lint: `verilator --lint-only -Wall` is clean at W 6 and W 18, and for the d_cosim wrapper.
- The inputs are sampled at the rising fdiv edge. The register block must hand them over in
  the fdiv domain (the architecture's synchronised load), and must release start away from the
  rising edge.

## Bench (benches/logic.sh, the `logic` row)

One call runs, in a new folder (`$SIGNOFF_DIR/mash111`, or `build/logic/mash111`):
lint, `tb_mash111` at W 6 and W 18 under Verilator 5.046 (`--binary --timing --assert`) and
Icarus 13 (`-g2012`), and the d_cosim test. Expected vectors come from model/mash111.py at bench
time (logic/tb/gen_vectors.py). The bench commits no golden files. Checks in each of the
4 builds (145 in all):

- mean ratio exact: the sum of y over K = 2^(W+1) edges, after 4 edges of start-up, is
  exactly K·NFRAC/64. The cases are NINT 22 with NFRAC 0, 1, 3, 16, 32, 53, 63, each with seeds
  0 and with an odd first seed, plus 20+1, 20+32, 20+63 and 26+0. The model's state periods are
  powers of two up to 2^(W+1), so K covers whole periods.
- y in -3..+4 on every cycle of those runs, and both ends reached (NFRAC 3 and 53).
- integer mode: P = NINT - 16 every cycle (NINT 20..26, 0, 16, 17, 19, 27, 30, 31, with
  clamps and flags where NINT - 16 leaves 1..14).
- seeds: three seed sets give three different sequences.
- saturation: 27 + 53/64 (y = +4 clamps to 14) and 17 + 3/64 (y = -3 clamps to 1): P is bounded,
  each flag sits at a rail, and at least one flag is seen. R7's register values (0, 19, 26+63/64,
  27, 31) in MASH mode: P stays inside its clamped span.
- start value after each start, and a restart in the middle of a run.
- model agreement: 10 settings × 4000 edges (one with a restart at edge 1000), P and sat on every
  edge. The settings are 22+16/64 (seeds 0 and odd), 22+1, 22+63, 20+37, 26+0 and all-ones seeds,
  27+53 and 17+3 (saturating), and integer mode.
- logic.sh also checks that the saturation warning fires and that the range error never does
  (this shows the assertions are compiled in).

Sensitivity check, run by hand on 2026-12-20 (Icarus, W 6 unless noted). Nine single-line
mutations of the RTL were run through the bench. Eight were caught: wrong c3 second delay (11
failed checks), stage 2 fed the old acc1 (8), clamp at 15 (4), c2d not cleared at start (1),
y = 1 in integer mode (11), no start value (5), NFRAC not shifted (0 at W 6, 25 at W 18) and
low clamp at 0 (4). The one not caught was accumulators that run in integer mode. That change
does not show on P, and the model does not define that state.

`signoff sim signoff/pll.toml logic --corner tt` on 2026-12-20: `failures = 0` (145 checks ×
4 builds, and 49 of 49 d_cosim cycles). The bench takes 1.5 to 1.8 min, mostly Icarus at
W 18 (about 80 s, 18 × 2^19 edges in the mean checks). One Icarus process runs in the background
and one Verilator or ngspice process in the foreground.

## Co-simulation (benches/cosim.py, logic/cosim/)

- `mash_cosim(run_dir, nint, nfrac, mode, seeds, name="mash", width=6, jobs=1)` writes
  `run_dir/<name>.v`, a top with the settings as localparams around logic/cosim/mash111_cosim.sv.
  It builds `run_dir/<name>.so` with `ngspice vlnggen` (old library and obj_dir removed first) and
  returns the SPICE block. A failed build raises `CosimError`.
- Wrapper ports: `in[1:0] = {start, fdiv}` and `out[4:0] = {sat, p}`. The first node in a d_cosim
  port list is the vector's MSB: `[start fdiv]` → `[sat p3 p2 p1 p0]`.
- Bridges: adc_bridge `in_low = in_high = {vdd/2}` (ngspice takes the expression), 1 ps delays.
  d_cosim `delay=1p`. dac_bridge 0/{vdd}, 5 ps ramps. The deck needs `.param vdd`.
- While mstart is high the wrapper outputs the start value at once. Verilator's registers start
  at 0, which would mean divide by 16 before the first fdiv edge. The core's start stays
  synchronous, so **mstart must stay high over at least one rising fdiv edge**.
- Only one instance per library. The vlnggen shim keeps the previous output values in a static
  table, so a second instance of the same .so would share it. Use another `name` for a second
  instance.
- **Build time:** 9.7 to 12.6 s per call with `-j 1` (6 calls on 2026-12-20; nearly all of it is
  Verilator's C++ compile).
- Test (logic/cosim/test_cosim.py, run by logic.sh): fdiv is a 250 MHz pulse with 20 ps ramps
  and rising edges at 1, 5, … ns; mstart falls at 2 ns (so the 1 ns edge loads and the 5 ns edge
  is step 1); the run is 200 ns of `tran 1p`. With 22 + 16/64 and seeds 1 0 0, **49 of 49
  cycles match** the model, and the start value is right. **Delay from the fdiv vdd/2 crossing
  to the p-bit vdd/2 crossing: 5.00 ps** on all 66 transitions (1 ps adc + 1 ps d_cosim + half
  the 5 ps ramp, rounded up by the 1 ps step). Also run by hand: 27 + 53/64 (saturating), 49 of
  49, and integer 22 + 5/64, 49 of 49 with no P transition. Transient cost: about 2 s of ngspice for
  the 200 ns.
- With benches/spicerun.py's `.spiceinit` in the run folder (osdi loaded, `ngbehavior=hsa`), the
  library builds the same and the test deck's waveforms are byte-identical (run by hand, 2026-12-20).
- With the lock deck's larger step, adc_bridge adds up to one time step of jitter to that delay.
  The mmd loads P at a fixed point of its own cycle, so the sequence it uses is still the model's.

## Issue 4, case 5: accumulator width and sequence period

These are sequence periods of P from model/mash111.py (width argument), NINT 22, computed on
2026-12-20. The state period is the same in every case.

| W | seeds | NFRAC 1 | NFRAC 2 | NFRAC 63 |
|---|---|---|---|---|
| 6 | 0 0 0 | 128 | 64 | 128 |
| 6 | 1 0 0 (odd first seed) | 128 | 128 | 128 |
| 18 | 0 0 0 | 128 | 64 | 128 |
| 18 | 1 0 0 (odd first seed) | 524288 (2^19) | 524288 | 524288 |

With seeds 0, W 18 gives the same sequence as W 6: NFRAC sits in the top 6 bits, so the 12 low
bits stay zero. The width helps only with an odd first seed. The odd seed sets bit 0, and the
period grows to 2^(W+1). At W 6 the odd seed only lifts NFRAC 2 (and 16, 32) to the 128-cycle
maximum.
Sampled over all 64 NFRAC, all 64 first seeds, second seeds 0, 7 and 33 and third seed 5, no W 6
state period exceeds 128. The bench's mean
checks pass at both widths over 2^(W+1) edges. So W = 18 with an odd SEED1 gives a 2^19-cycle
period (2.1 ms at 250 MHz), where W = 6 repeats within 128 cycles (512 ns). This affects the
fractional-spur row. The choice of W and SEED1 is open (regs and the model). The
register block's SEED fields must be W bits wide.
