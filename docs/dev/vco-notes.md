# Oscillator path: design notes (ring, vtoi, obuf, precnt, bias)

First cut in ASAP7 transistors. Files: spice/{bias,vtoi,ring,obuf,precnt}.sp, benches/vcolib.py
(deck builder and measurements, imported by the lead's scripts), benches/vco.py (bench `vco`).
Figures below name their run: bench vco, `signoff sim signoff/pll.toml vco --corner C`, 2026-12-20,
unless marked "dev" (a design-time run of vcolib outside signoff, same decks).

## Path and port semantics

- **bias** `vdd vss en ibp ibn`: beta multiplier (weak inversion, ~2 uA, start-up through Ms while
  vbn is low) biases a small loop that forces vdd/2 (a resistor ratio) across Rref {35k*rfac}:
  Iref = 10 uA x (vdd/0.7)/rfac. ibn/ibp are the contract's diodes (nmos_lvt / pmos_lvt nfin=4).
  Measured (dev, DC, a 4-fin lvt consumer at Vds 0.3 V): 10.1 uA tt (target 10.0), 7.88 ss_cold
  (7.92), 11.99 ss_hot (11.88), 8.93 ff_cold (8.75), 13.6 ff_hot (13.1); the ibp side reads 1-11 %
  high (ff_hot worst: its copy Mo2 sits at a different Vds). Own current 19-37 uA. en=0: off, DC
  solution converges at every corner; en must be high from the start in the decks (the beta
  multiplier's start-up from zero was not timed in a bench).
- **vtoi** `vdd vss vctrl band4..band0 ibn vring`: current into vring =
  - fine: a flipped-voltage-follower V-to-I (M1 slvt at Ib = 1 uA, X = vctrl - Vgs1, Rf {30k*rfac})
    copied x2.5: ~2-23 uA over 0.20-0.45 V, halves within 4 % of each other (DC, tt/ss_cold/
    ff_hot); settles in ~0.8 ns after a 0.125 V step. Kvco therefore goes as 1/rfac (V/R), like the
    pump: the trim sees Kvco alone.
  - band DAC: base 18.5 units + 5 binary bits (1..16 units), a unit ~6.8 uA at tt, gate-switched
    PMOS mirrors (no switch in series with vring: headroom at 0.665 V). Reference diode pd carries
    2 x ibn (V/R, 20 uA) + one NMOS on at Vgs = vdd (~25 uA). ibn is used twice: the V/R half of the
    DAC reference and Ib of the fine loop.
  Why half V/R, half transistor: for a fixed current the ring itself runs ~+12 % fast at ss and
  ~-10 % at ff (less crowbar current at high Vth); the on-NMOS current moves with process the other
  way and falls when hot; V/R falls at the cold corners (rfac 1.2 there). Measured corner factor
  (dev, core decks, band 16 at 0.325 V): ss_cold 0.881, ss_hot 0.997, ff_cold 1.024, ff_hot 1.133.
  The V/R half is what keeps ss_hot and ff_hot from drifting; it also brings rfac into the ring
  current by half (asked to keep it out "where you can": a pure transistor reference measured
  0.69..1.32, a pure V/R estimate 0.79..1.23, the mix 0.88..1.13).
- **ring** `vdd vss vring en ck`: three 96-fin inverters at l=42n on vring, loaded with MOS gates
  (126-130 fins a side a node: no cfac in the frequency), vring decoupled by {200f*cfac}; stage 3 is
  a NAND with en. en=0: n1 high, ck rests LOW, and a PMOS bleeder (gate en) holds vring near its
  running value (~0.41 V), so a restart is clean. Restoring chain from n3 (skewed slvt/rvt
  inverter on vdd, then 4- and 8-fin inverters): ck is rail to rail, -0.02 .. 0.72 V at tt.
  Duty cycle was not measured (TSPC loads at 1.2 x f_high count correctly).
- **obuf** `vdd vss in en out`: latch (transparent while in is low) on en, NAND with in, taper
  2 -> 4 -> 12 -> 36 fins. out starts/stops with whole high phases; an en edge within a few ps of a
  rising in edge may be taken a cycle late (en is asynchronous: no synchroniser flop). en=0: out low.
- **precnt** `vdd vss ck en q3 q2 q1 q0 c16`: the same latch gate, gck = ck AND latched en; four
  TSPC /2 stages in ripple (rising edge; next stage clocked by NOT q), q3..q0 = gck edges mod 16,
  c16 = q3 through its own driver (one rising edge every 16 ring cycles). Weak keepers (rvt, l=42n)
  hold qb and n2 of every stage while its clock rests, so q holds when stopped (without them q3
  flipped within 20 ns at ff_hot). en=0: gck low, nothing toggles.
  **Issue 4, case 2 (for the lead):** precnt has no clear, so a new count window starts from the q
  the last one left. The logic must read q at the start of the window as well as at the end (or
  count from the difference mod 16); no port was added.

## Frequency plan (tt, bench vco)

tt coverage 3.90 (band 0, 0.20 V) to 7.69 GHz (band 31, 0.45 V); with k 0.88..1.13 it must span
5.0/1.133 x 0.95 = 4.19 to 6.5/0.881 x 1.05 = 7.75 GHz (the bench checks the corners directly).
Band step 91-138 MHz (larger at the low bands, f is concave in I), fine range >= 2.9 band steps,
least overlap 190 % of a step, Kvco 1.07 (band 31) .. 1.59 (band 0) GHz/V. Bands are monotonic.
Power at band 20, 0.325 V (6.48 GHz): bias + vtoi + ring 0.281 mW (budget 2 mW), obuf into its
load + precnt (off) + mmd + retime 0.095 mW. The ring was kept at ~0.3 mW for speed of first cut;
phase noise scales as 1/P: there is room to widen every device if the jitter budget needs it.

Corner results (bench vco, 2026-12-20, one corner a call):

| corner | f_low GHz | f_high GHz | overlap min % | fine steps min | Kvco GHz/V | k | ck high V | mmd err P1/P14 | gates at 1.2 f_high | osc mW @ ~6.5 GHz | wall s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.904 | 7.687 | 192 | 2.93 | 1.08-1.63 | 1 | 0.720 (1.03 vdd) | 0/0 | 9.22 GHz: 0/0 | 0.281 (6.48 GHz) | 671 |
| ss_cold | 3.260 | 6.944 | 204 | 3.04 | 1.11-1.67 | 0.879 | 0.686 (1.03 vdd) | 0/0 | 8.33 GHz: 0/0 | 0.226 | 541 |
| ss_hot | 4.145 | 7.413 | 308 | 4.14 | 1.20-2.00 | 1.002 | 0.681 (1.02 vdd) | 0/0 | 8.90 GHz: 0/0 | 0.249 | 495 |
| ff_cold | 3.879 | 7.976 | 92 | 1.93 | 0.80-1.18 | 1.021 | 0.756 (1.03 vdd) | 0/0 | 9.57 GHz: 0/0 | 0.349 | 599 |
| ff_hot | 4.734 | 8.449 | 173 | 2.76 | 0.96-1.57 | 1.137 | 0.748 (1.02 vdd) | 0/0 | 10.14 GHz: 0/0 | 0.357 | 497 |

Margins: range_low worst ff_hot 4.734 GHz (5.3 % under 5.0), range_high worst ss_cold 6.944 GHz
(6.8 % over 6.5), overlap worst ff_cold 92 % (R high and cold: the V/R fine current is smallest).
The divider sees at most 8.45 GHz (ff_hot, band 31 top): 1.2 x = 10.1 GHz.

## Benches and decks (for the lead's scripts)

- `vcolib.sweep(c, points, name, loads=True)` / `ring_freqs(c, points)`: one transient visits the
  points (segment per point: 1 ns settle, then 10 whole cycles; TMAX = min(period/50, 2 ps)).
  Start: DC operating point of bias + vtoi + ring with the ring stopped, then `uic` with those
  node voltages (and the supplies) as .ic, en rising at 0.1 ns. The TSPC loads (precnt, mmd) have
  no DC solution of their own, hence uic; they start from 0 V and settle within a few cycles.
- loads=False leaves out obuf, precnt, mmd, retime and puts 4 fF on ck: the frequency agrees with
  the loaded deck within 0.05 % at bands 0/16/31 (the restoring stage isolates the ring); the vco
  bench uses it for the 96-point table (x3-5 faster a step) and checks the loaded points.
- Cost: a loaded deck takes ~7-14 ms a step (2 runs in parallel), a core deck ~2-4 ms. Bench vco:
  ~8 min at tt (two ngspice runs at a time), most of it the mmd runs (P = 14: ~330 ring cycles).
- Numerics that the whole-loop deck will meet: a node with a big driver and only cwire on it
  (bare ck, the obuf load copy's output) makes trapezoidal steps of ~2 ps unstable and the run
  aborts "timestep too small" at some quiet bias node; steps of 3-4 ps abort even with loads.
  Load such nodes and keep TMAX <= 2 ps (1 ps always passed in the tests).
