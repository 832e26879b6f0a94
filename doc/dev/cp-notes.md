# Charge pump: gain tracking over corners

The loop's gain after the pump trim is Icp R1 Kvco / (2 pi N fc). The trim measures Kvco alone, so
the pump must give Icp R1 equal to its tt value at every corner. Its reference is the bias cell's
V/R current (ibn, 10 uA x (vdd/0.7)/rfac), and the code DAC in spice/cp.sp multiplies it through
four mirror stages (ibn to pd1, pd1 to nd, nd to pb, pb to the UP source). The architecture allots
+-4 % to the mirrors and the V/R ratio.

## Code DAC with cascoded mirrors

In the first cut every mirror output sat at a larger Vds than its diode, by vdd - Vgs(n) - Vsg(p).
That difference is about 0.08 V at tt, 0.18 V at ff_hot and close to zero at ss_cold, and each
stage's current moves by roughly 4 % per 0.1 V of it. Longer devices do not help here (a pmos_lvt
at 0.28 uA/fin, ff_hot, moves 8.6 % at l=42n and 6-7 % at 84n and 168n over 0.3 V of Vds).

Every mirror device of the DAC now has an slvt cascode on its own gate, with six times its fins.
A diode and its outputs then work at the same Vds (about 0.13 V), so their currents match at
every corner. The first stage cannot be matched in this way because ibn is the bias cell's bare
diode. Its cascode (slvt, twice the fins, gate at ibn) holds Nk0a at about 0.1 V instead, where its
current moves less than 2 % over the corners. The pb diode went from 40 to 30 fins to bring the
tt currents back to the first cut's table (code 8 54.7 uA against 54.4 uA). The pump has 39
devices (30 before). The UP source's own stage (pb to Nup, about +4 % at ff_hot) is left as it
was, because a cascode there has no headroom at vctrl = 0.45 V and vdd = 0.665 V.

Error of each current against tt scaled by (vdd/0.7)/rfac, code 9, vctrl 0.325 V. These come from
a dev deck (operating points of bias and cp with an ammeter in each mirror's drain), not a bench.

| Corner | bias Mo1 | after stage 1 | after stage 2 | after stage 3 | UP, first cut | UP, cascoded |
|---|---|---|---|---|---|---|
| ff_hot | +1.2 % | +1.9 % | +2.6 % | +3.5 % | +15.9 % | +7.3 % |
| ss_cold | -0.9 % | -1.2 % | -1.4 % | -1.6 % | -9.9 % | -3.6 % |
| ss_hot | -0.2 % | -1.0 % | -0.7 % | -0.4 % | -0.4 % | 0.0 % |
| ff_cold | +0.5 % | +0.6 % | +0.7 % | +0.6 % | +4.8 % | +1.8 % |

The first cut's errors after stages 1 to 3 were +5.1, +8.7 and +12.1 % at ff_hot.

## Results

Runs of `signoff sim signoff/pll.toml BENCH --corner C` on 2026-12-21, spice/cp.sp of commit
aa1ecf0 (parent ab10811), machine shared with the other tracks. The "before" columns are
the pump bench at ff_hot on ab10811 (same day) and, for the rest, the figures in pump-notes.md and
the pending list (runs of 2026-12-20).

| Figure | tt before | tt after | ff_hot before | ff_hot after | limit |
|---|---|---|---|---|---|
| pump code 8 (uA) | 54.4 | 54.71 | 83.35 | 77.53 | |
| pump code 9 (uA) | 61.5 | 62.37 | 93.87 | 88.08 | |
| icp_span | 6.62 | 7.035 | 6.39 | 6.802 | >= 6 |
| icp_step_max_pct | 17.1 | 16.18 | 16.99 | 16.07 | <= 20 |
| icp_window_pct | 4.3 | 4.488 | 3.83 | 4.006 | |
| updn_mismatch_max_pct | 0.72 | 0.86 | 0.53 | 0.75 | |
| pfd_overlap_ps | 28 | 28 | 24 | 24 | <= 45 |
| missing_edge_errors | 0 | 0 | 0 | 0 | 0 |
| start_ns (code 0, from uic) | 12.3 | 12.3 | 8.6 | 8.9 | |
| spe_ps (pfdcp) | 13.04 | 8.818 | 5.60 | 10.89 | <= 20 |
| gain_err_max_pct (loop) | 5.9 | 7.447 | 20.2 | 12.74 | <= 20 |
| frac_spur_dbc (loop, stretch) | | -35.38 | | -34.55 | <= -40 |

The loop bench at every corner, same commit:

| Corner | gain_err_max_pct before | after | bw (MHz) | peaking (dB) | frac_spur_dbc | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 5.9 | 7.447 | 10.28-11.69 | 0.944 | -35.38 | 1435 |
| ss_cold | 12.5 | 9.117 | 9.80-11.24 | 0.756 | -36.84 | 1409 |
| ss_hot | 8.8 | 5.956 | 10.54-11.26 | 1.286 | -33.49 | 890 |
| ff_cold | 7.6 | 5.055 | 10.55-11.35 | 0.957 | -35.03 | 975 |
| ff_hot | 20.2 | 12.74 | 11.71-12.34 | 0.904 | -34.55 | 1283 |

At ff_hot the code 9 current is 88.08 uA against 62.37 x 1.3125 = 81.9 uA, so +7.6 % (before
+16.3 %). The trim picks code 9 at every N there, and the gain error runs from +7.8 to +12.7 %
over N = 20..26. The tt figure rose because the new table moves the code thresholds, which
shifts the quantisation (the trim picks code 8 at N = 20, where the error is -3.6 %, and code 9
above it, with +7.4 % at N = 21). rj_int_ps at tt is 7.007 (the pending 7.04 before), with the
pump and PFD at 0.806 ps of it.

ICP_NOM in model/loopmodel.py holds the new tt table, logic/rtl/trim_pkg.sv was regenerated with
logic/gen/trim_pkg.py (Q went from 14 to 17 bits, the smallest that keeps every code decision),
and `bash benches/logic.sh` gave failures = 0.

CPU time of the runs (single thread each, from the benches' own lines):

| Bench | tt | ff_hot |
|---|---|---|
| pump | 141 s | 136 s |
| pfdcp | 289 s | 310 s |
| logic (no corners) | 129 s | |

The loop bench's CPU time is in the table above.

## Attempts on loop_gain_budget

1. Filter re-centred with R1 4 kOhm (earlier work, before these notes): 22.6 to 20.2 % at ff_hot.
2. Cascoded code DAC (above): 20.2 to 12.74 % at ff_hot (`signoff sim signoff/pll.toml loop
   --corner ff_hot`, 2026-12-21). The worst corner is now 12.74 % (ff_hot), then 9.117 % (ss_cold).

## Fractional spur (stretch)

The bend of the gain curve at zero comes from the dump loop. During a DN pulse the UP current runs
alone into the dump, and the loop's pair, which has an input range of a few nVt, swings the trim
within tens of ps, so DN rises during the pulse. We tried holding the trim while either pulse is
on: two slvt switches in series (one opened by dn, one by up) passed vi to Ntr's gate, Ntr's own
gate held it, and half-size dummies on the switched nodes took back the switches' channel charge.
It straightened the long pulses but made the spur worse, so spice/cp.sp keeps the loop as it was.

Net charge of one reference cycle against the fb - ref offset, code 9, vctrl 0.325 V, from
blocklib.gain_curve run on its own (dev runs, 2026-12-21, not a bench):

| Variant | Corner | -400 ps (fC) | +400 ps (fC) | -20 ps (fC) | +20 ps (fC) |
|---|---|---|---|---|---|
| no hold (loop bench, vctrl 0.312 V) | tt | -35.27 | +26.58 | -1.421 | +1.384 |
| no hold, Cdump x4 (1.32 pF) | tt | -34.09 | +26.06 | -1.428 | +1.384 |
| trim frozen (1 kOhm, 100 pF on Ntr's gate) | tt | -24.07 | +24.61 | -1.437 | +1.391 |
| hold, 1-fin switches, 1-fin dummies | tt | -20.90 | +24.78 | -1.254 | +1.544 |
| hold, 2-fin switches, 1-fin dummies | tt | -24.36 | +24.35 | -1.578 | +1.297 |
| no hold (loop bench) | ff_hot | -50.23 | +36.76 | -2.026 | +1.944 |
| hold, 2-fin switches, 1-fin dummies | ff_hot | -34.89 | +34.22 | -2.286 | +1.832 |
| hold, 2-fin switches, 1-fin dummies | ss_cold | -18.79 | +18.74 | -1.178 | +0.990 |

The 2-fin form is the one run in the loop bench. A larger Cdump alone does little, because even 20 mV at
the dump swings the pair. Full-size dummies cancel twice the charge that a switch leaves on
Ntr's gate, so DN came out 13 % low during a pulse. With 2-fin switches and 1-fin dummies the
long pulses match within 2 % at every corner run. Near zero, counted from the charge at 0 ps, a
20 ps DN pulse carries 12 to 17 % more charge than a 20 ps UP pulse (10 % at tt without the
hold).

## Attempts on frac_spur

1. Cdump x4 (dev run, tt): -400 ps gave -34.09 against +26.06 fC (no hold: -35.27 against +26.58).
   Not kept.
2. Trim hold with 2-fin switches and half-size dummies: long pulses symmetric (table above), but
   `signoff sim signoff/pll.toml loop --corner tt` (2026-12-21, spice/cp.sp of aa1ecf0 plus the
   hold) gave frac_spur_dbc = -34.09 against -35.38 without it. The lines moved to 3.91 MHz at
   22+1/64 and 22+63/64 (-34.39 and -34.09 dBc). The gain curve there was -1.576, -0.035 and
   +1.298 fC at -20, 0 and +20 ps, so the kink within 20 ps of zero (77 uA of slope on the DN side
   against 67 uA on the UP side) now sets the spur. gain_err_max_pct was 7.452 (7.447 without).
   Not kept. The short-pulse kink is most likely the switches' kicks on Ntr's gate, which would
   not settle within a 30-50 ps pulse (not checked apart). A hold that takes no charge from the trim node (for example a
   replica sink that takes UP's current in the dump during a DN pulse) is the next step.
