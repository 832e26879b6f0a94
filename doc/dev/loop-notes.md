# Loop model and bench `loop`: notes

Files: `model/loopmodel.py` (linear phase-domain loop, pump trim rule and its constants),
`tests/test_loop_model.py` (known answers, pytest), `benches/loopbench.py` (`loop_bench(c)`; bench
`loop` in signoff/pll.toml runs it as `python3 benches/loop.py loop`; rows bw_low, bw_high,
peaking, and the project row loop_gain_budget on gain_err_max_pct).

## Equations (model/loopmodel.py)

    G(s) = Icp/(2 pi) * Z(s) * 2 pi Kvco/s * 1/N * exp(-s T/2)         T = 4 ns
    Z(s) = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2/(C1 + C2)))
    H(s) = N G / (1 + G)

The PFD's sampling is the half-period delay exp(-s T/2) (continuous-time approximation; the exact
sampled-data form is not used: fc / f_ref = 0.028). fc: |G| = 1 (bisection in log f). PM: 180 deg +
arg G(fc). Bandwidth: lowest f with |H| = N/sqrt(2). Peaking: 20 log10(max |H|/N), 0 if none.

Known answers (tests/test_loop_model.py, 12 tests, all pass, 2026-12-20):
- Architecture tt loop (Icp R Kvco = 2 pi N x 7 MHz, R1 12 k, C1 15 p, C2 0.47 p, N 22): fc
  6.673 MHz, equal to the root of the cubic |G|^2 = 1 in w^2; PM 64.7 deg (closed form
  atan(w tz) - atan(w tp) - w T/2); bandwidth 10.71 MHz (1.53 x 7 MHz); peaking 0.92 dB.
- **fc is not 7.0 MHz with the architecture's rule.** Icp R Kvco = 2 pi N fc is the asymptote
  |Z| -> R; with C2 and the pole, |Z(j 2 pi 7 MHz)| = 0.950 R, so the unity gain is 6.67 MHz
  (-4.7 %). With the gain set by |Z(fc)| instead of R the model gives 7.0 MHz (test). The
  architecture's bandwidth (10.6 MHz) and the review's 8.2-13.3 MHz are what the rule as written
  gives (recomputed here), so the rule is kept; "fc 7 MHz" in the architecture is the asymptote.
- Second order (C2 = 0, no delay), three damping factors: -3 dB bandwidth
  wn sqrt(1 + 2 z^2 + sqrt((1 + 2 z^2)^2 + 1)), unity gain wn sqrt(2 z^2 + sqrt(4 z^4 + 1)), PM
  atan(2 z wc/wn), peaking at w^2 = wn^2 (sqrt(1 + 8 z^2) - 1)/(4 z^2): all to 1e-6 / 1e-3 deg.
- Delay cost at fc = 7 MHz: 5.04 deg (= 360 fc T/2), |G| unchanged.
- Trim: the threshold form equals the log-nearest rule for N 20..26 and count differences 20..399;
  Kvco 1.5 GHz/V at N 22 gives 103 counts and code 8 (54.4 uA); Icp R Kvco holds within 10 % over
  vdd 0.665..0.735 and rfac 0.8..1.2 for an ideal V/R pump and V/R Kvco.

## Trim rule (for logic/rtl/pumptrim.sv; constants in model/loopmodel.py)

    n_lo, n_hi = ring cycles in T_KVCO = 0.3 us at the presets vlo, vhi (hold = 1, precnt)
    Kvco_meas  = (n_hi - n_lo) / (T_KVCO (V_HI - V_LO)),  V_LO 0.2096 V, V_HI 0.4391 V (tt presets)
    code       = k with ICP_NOM[k] nearest in log to 2 pi N FC / (R1_NOM Kvco_meas)
               = number of thresholds X_TRIM[k] that (n_hi - n_lo)/N does not exceed

ICP_NOM: tt UP currents per code at 0.325 V (bench pump, tt, 2026-12-20, doc/dev/pump-notes.md).
K_TRIM = 2 pi FC T_KVCO (V_HI - V_LO) / R1_NOM = 2.523e-4 A x count; X_TRIM[k] = K_TRIM /
sqrt(ICP_NOM[k] ICP_NOM[k+1]) = 11.98, 10.64, 9.47, 8.25, 7.18, 6.38, 5.67, 4.98, 4.36, 3.87,
3.43, 2.98, 2.59, 2.30, 2.04 counts per unit N. The RTL compares (n_hi - n_lo) with N x X_TRIM[k]
(fixed point of its choice). The division by the tt preset difference is a constant: the presets
are ratios of vdd, the pump current is V/R, so vdd and R cancel (architecture).

## Bench `loop` (benches/loopbench.py)

Per call, at its corner: presets; bands at vmid (0, 8, 16, 24, 31, then around each N x 250 MHz
until the nearest band's two neighbours are measured: the band search's pick, nearest at vmid, as
the search runs with hold = 1 at vmid); each picked band at vlo, (vlo+vmid)/2, (vmid+vhi)/2, vhi
(vcolib.ring_freqs, loaded deck); counts = round(f x 0.3 us); lock point and local Kvco from a
parabola through the three points nearest it; UP and DN at every code at each lock point
(pumplib.pump_currents); trim; real loop with Icp = (UP + DN)/2, R1 x rfac, C1 and C2 x cfac.

Results (signoff sim signoff/pll.toml loop --corner C, 2026-12-20, working-tree cells of that day;
spice/vtoi.sp was changed by its owner at 14:20, between runs: ss_hot and ff_hot ran before it,
ss_cold, ff_cold and tt after it; tt before it gave 10.19 / 11.16 MHz / 0.946 dB, ring frequencies
within 0.04 %):

| corner | bw_min | bw_max | peaking dB | PM min | x0.8: bw_min / max / pk | x1.2: bw_min / max / pk | gain error over N | wall s |
|---|---|---|---|---|---|---|---|---|
| tt | 10.17 | 11.19 | 0.947 | 64.4 | 7.86 / 8.62 / 1.10 | 12.61 / 13.87 / 0.84 | -4.3 .. +3.8 % | 471 |
| ss_hot | 10.20 | 11.65 | 1.306 | 64.8 | 8.03 / 9.09 / 1.52 | 12.58 / 14.47 / 1.16 | -2.6 .. +9.5 % | 403 |
| ff_hot | 12.06 | 13.59 | 0.887 | 62.7 | 9.28 / 10.44 / 1.03 | 14.95 / **16.76** / 0.79 | +10.8 .. **+22.6 %** | 376 |
| ss_cold | 8.67 | 9.86 | 0.806 | 63.3 | **6.71** / 7.63 / 0.94 | 10.67 / 12.06 / 0.72 | -18.2 .. -8.5 % | 534 |
| ff_cold | 10.40 | 11.96 | 0.962 | 64.0 | 8.03 / 9.20 / 1.12 | 12.90 / 14.82 / 0.86 | -2.3 .. +10.0 % | 577 |

(MHz unless marked; gain error = Icp R1 Kvco / (2 pi N 7 MHz) - 1 of the real loop.) The CI
run of 15b3d64 (all corners on the final vtoi) gave the tt, ss_cold and ff_cold figures above
again, and ss_hot 10.20 / 11.64 MHz, 1.306 dB; ff_hot 12.05 / 13.59 MHz, 0.887 dB; its
gain_err_max_pct: 4.3 tt, 18.2 ss_cold, 9.4 ss_hot, 10.0 ff_cold, 22.6 ff_hot. Rows bw_low,
bw_high, peaking met at all five corners. The review's forced gain (R1) fails at two: x1.2 at
ff_hot (16.76 MHz) and x0.8 at ss_cold (6.71 MHz), both applied on top of the real gain errors.
Wall time on a machine shared with other runs (load 3-5 of 8 cores): 6.3 to 9.6 minutes (over the 8-minute budget at ss_cold and ff_cold); ff_cold's
includes one tune deck rerun at 1 ps after an abort at 2 ps (vcolib's retry).

- ff_hot: the real loop gain is +11..+23 % over target (budget +-20 %). The pump at ff_hot gives
  83.6 uA at code 8 where V/R scaling predicts 54.4 x (0.735/0.7)/0.8 = 71.4 uA (+17 %, as
  pump-notes.md states for Icp x R1); code quantisation adds up to +-6 %. With the review's forced
  x1.2 on top, bw_max is 16.76 MHz (limit 16): the R1 check fails at ff_hot. The trim cannot see
  this (it reads Kvco only); see failures-loop.md.
- ss_cold: -8.5..-18.2 %: the pump gives 38.5 uA at code 8 against 54.4 x (0.665/0.7)/1.2 =
  43.1 uA by V/R (-10.7 %; pump-notes.md: -10 %), plus quantisation. With x0.8 on top, bw_min is
  6.71 MHz (limit 7).
- ss_hot (R C x0.64, the review's worst peaking): peaking 1.31 dB, 1.52 dB at x0.8.
- Counted Kvco against the real one: the count uses the tt preset difference; at ss_hot the presets
  span 0.2121 V (0.924 of tt's 0.2295 V, 2.7 % under the vdd ratio), at ff_hot 0.2402 V (1.047).
  Curvature: local Kvco at the lock point against the presets' secant: -0.5..+2.1 % (tt),
  -0.3..+0.7 % (ss_hot), -1.2..+0.4 % (ff_hot). A parabola through vlo, vmid, vhi alone (no
  quarter points) gives the local Kvco within -1.2..+0.9 % of the five-point one (tt, printed by
  the bench as info): dropping the quarter points would save about a third of the bench's time.

## What the model leaves out

Noise (rj rows), lock time and acquisition, reference and fractional spurs, non-linearity (PFD dead
zone, pump current against vctrl and pulse width, Kvco curvature beyond the local slope), the
MASH's quantisation, the exact sampled-data response near f_ref / 2, leakage and the dump loop's
own dynamics. The loop bench prints only bw and peaking figures and PM; rj_int_ps, rj_frac_ps,
lock_time_us and frac_spur_dbc are not printed by this bench yet.
