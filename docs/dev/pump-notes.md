# Phase detector, charge pump, loop filter: design notes (first cut)

Cells: `spice/pfd.sp`, `spice/cp.sp`, `spice/lf.sp`. Bench: `benches/pump.py` (bench `pump`,
cells pfd cp lf bias), helpers for other scripts in `benches/pumplib.py`. Figures below are from
`signoff sim signoff/pll.toml pump --corner <c>` runs of this revision (tt, ss_cold, ff_hot), with
spice/bias.sp as the bias; the other notes are from dev decks, as marked.

## pfd
- Nine-NAND tri-state PFD (two arming SR latches, two output NAND3s, a NAND4 reset), rising edges
  active. The reset is gated with en (NAND) and delayed by four more inverters (five stages in all,
  default length). en = 0 holds the reset: up = dn = 0; both sides leave it armed for the next full
  edge (checked: no output above 0.4 mV with en = 0 while ref and fb toggle; 100 ps ref lead gives
  a 142 ps UP pulse and a 40 ps DN pulse at tt, dev deck).
- Outputs: complementary pairs, each member two stages from the internal node; an always-on 1-fin
  pass gate stands in for the missing inversion. Its size sets the up/upb skew at the pump's
  switches; 1 fin aligns them (see failures-pump.md).
- Overlap at the pump (half-height of both currents, code 8, 0.325 V): 34 ps tt, 39 ps ss_cold,
  31 ps ff_hot (dev deck: ss_hot 50 ps, ff_cold 28 ps; plain gate delay spreads 1.8x over the
  corners). UP current 10-90 % rise: 2-3 ps (switch charge spikes help it; the pulse reaches
  1.5x the static current, so no dead zone).

## cp
- Current steering, UP (pmos_lvt l=42n) and DN (nmos_lvt l=42n) arrays always on, slvt
  transmission gates steer each into vctrl or into the dump. Gates of 32+32 fins: ~70 Ohm at tt,
  ~210-290 Ohm at ss_cold over the window.
- Matching: the dump is the replica. In the idle state both arrays meet there; an OTA compares the
  dump with vctrl and integrates onto vi; vi sets a trim current (Ntr) taken from the DN bias diode.
  So DN equals UP at the drain voltage vctrl, whatever the device mismatch of the arrays and their
  mirrors (trim range about +-50 % of DN). Figure: updn_mismatch_max_pct (codes 0/8/15 x
  0.20/0.325/0.45 V) 0.036 % tt, 0.030 % ss_cold, 0.24 % ff_hot.
- Current reference: UP is two contract units from ibn (nmos_lvt nfin=8, 20 uA) into the pb diode
  (35 fins); DN follows through the servo. ibp is not used.
- Code: transmission-gate decoder to a thermometer t1..t15; segment fins F = 33 37 42 47 53 60 68
  77 87 98 111 126 143 162 184 208. Table (uA at 0.325 V, UP):

| code | tt | ss_cold | ff_hot | | code | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|---|
| 0 | 20.65 | 15.38 | 29.91 | | 8 | 54.29 | 40.48 | 77.45 |
| 1 | 23.15 | 17.25 | 33.44 | | 9 | 61.10 | 45.58 | 87.00 |
| 2 | 26.28 | 19.58 | 37.87 | | 10 | 69.13 | 51.59 | 98.20 |
| 3 | 29.40 | 21.90 | 42.28 | | 11 | 78.36 | 58.51 | 111.0 |
| 4 | 33.14 | 24.70 | 47.58 | | 12 | 88.77 | 66.33 | 125.4 |
| 5 | 37.50 | 27.95 | 53.75 | | 13 | 100.4 | 75.05 | 141.6 |
| 6 | 42.49 | 31.67 | 60.80 | | 14 | 113.7 | 85.11 | 160.2 |
| 7 | 48.08 | 35.85 | 68.70 | | 15 | 128.2 | 96.04 | 180.5 |

  Span 6.21 / 6.24 / 6.04, largest step 13.5 / 13.5 / 13.2 % (tt / ss_cold / ff_hot).
- Over the window 0.20-0.45 V a code's current moves by at most 3.7 % (tt), 4.0 % (ss_cold),
  4.2 % (ff_hot) from its 0.325 V value (higher at 0.20 V).
- Icp x R1 against tt scaled by vdd (the V/R reference's promise), code 8: ss_cold -5.6 %, ff_hot
  +8.8 % (contract mirrors and the bias cell at their own drain voltages; the architecture's budget
  for this is +-4 %).
- Servo: unity gain ~5 MHz, PMOS-pair OTA at 0.5 uA, integrator 6 pF (45 % of it to pb so vi
  powers up near its working point). Dev decks: a 50 mV vctrl step settles in < 0.3 us with 10 %
  overshoot at code 0 (less at code 15) at tt, ss_cold, ff_hot; from a 50 ns vdd ramp the dump is
  within 2 mV of vctrl after 0.22 us (tt), 1.0 us (ss_cold), 0.93 us (ff_hot).
- OTA offset (pair 16 fins, load 4 fins: ~16 mV sigma, estimated) moves the dump off vctrl. Dev
  deck with a 30 mV offset source: in-phase net charge +0.28 / -0.41 fC (vs -0.06 fC at 0 mV),
  i.e. about 0.2 ps of static phase error per mV. This, not UP/DN mismatch, is the pump's main
  static-phase-error term under mismatch.
- In-phase net charge per cycle / Icp (inphase_spe_ps, code 8): -1.13 ps tt, -1.23 ps ss_cold,
  -0.89 ps ff_hot.

## lf
- R1 {12k*rfac}, C1 {15p*cfac}, C2 {0.47p*cfac}. Preset: 4 kOhm x rfac ladder switched at the top by
  hold (175 uA while hold = 1 at tt, none otherwise), a two-level transmission-gate multiplexer, and
  two preset gates driving both vctrl and the C1 node (C1 is charged directly, not through R1).
- Presets (V): tt 0.2096 / 0.3244 / 0.4391 (0.2994 / 0.4634 / 0.6273 of vdd); ss_cold 0.1995 /
  0.3087 / 0.4179; ff_hot 0.2193 / 0.3394 / 0.4595. vsel 11 = vmid (checked by the bench).
- Settling of C1 from 0 V to 1 % of vmid: 125 ns tt, 219 ns ss_cold, 108 ns ff_hot.
- Leakage from vctrl with hold = 0: 0.05 nA tt, 0.016 nA ss_cold, 2.5 nA ff_hot.

## Bench cost
- `pump` bench: 91-103 s at tt (two runs), 80 s at ss_cold, 86 s at ff_hot (one ngspice at a time; 22 pump
  points at ~1.5 s each, the two-pump overlap deck ~40 s, the in-phase deck ~30 s).

## For the lead's benches
- pfdcp: the pump's static phase error under mismatch is dominated by the servo OTA's offset
  (0.2 ps/mV, see above); the overlap x mismatch term is small because the servo removes UP/DN
  mismatch. Seeded dev run (not a bench; tt, delvtrand = 20 mV/sqrt(nfin) x normal on every device
  of pfd, cp, lf and bias, numpy seeds 1001-1008): UP/DN mismatch over 0.20-0.45 V within 1.64 %,
  in-phase net charge / Icp from -8.6 to +0.5 ps, code-8 current 34-89 uA.
- Decks that switch icp<3:0> inside a transient need tmax <= 10 ps (failures-pump.md).
- The servo needs ~1 us after the bias is up (ss_cold) before the dump is at vctrl; in the lock
  deck, which starts from the operating point, it is settled from t = 0.
- Icp's random spread is large (code 8: 34-89 uA over 8 seeds, nominal 54 uA): the bias contract's
  4-fin diode and the cp's 8-fin contract mirror give ~12 mV of threshold difference at ~20 /V,
  plus the bias cell's own mismatch. Larger contract diodes (bias.sp) would cut it; the pump trim
  assumes Icp x R known.
