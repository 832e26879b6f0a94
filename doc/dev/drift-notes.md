# Drift in lock: notes

The band is chosen once, so the ring's move at a fixed band and vctrl over temperature and supply
(D_T and D_V) has to fit inside the fine range about the chosen point. This note covers the fix for
the one crossing that missed lock_drift (ss, -40 C, 0.735 V, rfac and cfac 1.2) and the fine
share at ss.

## What was out of budget

At the failing crossing the band for 6.5 GHz is chosen at -40 C and 0.735 V (band 23), and at
125 C and 0.665 V the ring at that band and vmid is 5.48 % slower. The bench printed
drift_t_pct = 4.54 and drift_v_pct = 0.91, so the temperature term was the one out of budget
(2.5 % allotted), while the supply term sat at its 1 %.

The temperature move is not the same at every frequency. At a fixed band and vctrl the ring moves
from -40 C to 125 C by about this much, at the supply the band was chosen at (before: the crossing
runs of doc/crossings.md on 2ceeb73; after: the runs of the results table below):

| Process | near 5.0 GHz, before / after | near 5.56 GHz, before / after | near 6.5 GHz, before / after |
|---|---|---|---|
| ss, rfac 1.2, 0.735 V | -0.5 / +1.9 % | -2.2 / +0.1 % | -4.5 / -2.3 % |
| ss, rfac 0.8, 0.665 V | +1.6 / +3.9 % | 0.0 / +1.6 % | -2.8 / -1.0 % |
| ff, rfac 1.2, 0.665 V | 0.0 / +3.3 % | -1.7 / +1.1 % | -4.0 / -1.4 % |

The current into vring (DC, vring held at 0.42 V, ss, rfac 1.2) falls 3.0 % at band 8 and 3.6 %
at band 23 over the span, so most of the spread is the ring's own. A current-starved ring at a
low vring runs near its threshold and speeds up when hot, and at a high vring its mobility wins
and it slows down. iref and the fine current are a fixed share of every band, so they can shift
the whole curve but not flatten it. Before this change the curve leaned to the slow side, which
put the top bands at ss out of reach when the band was chosen cold.

## What was changed

| Cell | Device | Before | After | Why |
|---|---|---|---|---|
| bias | Nptat (new) | - | nmos_lvt nfin=6 l=42n on vbn, into iref | a PTAT share of ~10 uA at tt, ~3 % of iref |
| bias | Rco | 433 Ohm | 445 Ohm | keeps iref at tt (0.364 against 0.361 mA) with the PTAT share added |
| vtoi | Rf | 1.667 kOhm | 1.39 kOhm | 180 uA of fine current over the window in place of 150 uA |
| vtoi | Nbase | 18 units | 17 units | keeps band 0 at vmid under 5.0 GHz at ss, -40 C, rfac 0.8 |

The PTAT share lifts the hot end by about 1 % of f against the cold end (attempt 1 below). The
larger fine current does two things. It widens the fine range at every corner, and because the
fine current's offset follows M1's Vgs, which falls when hot, it lifts the hot end by a further
~0.9 %. Together with the new band choices they move the curve by about +2.5 %, as the table
above shows. That spends some of the low bands' margin at ff (drift_t_pct at ff_hot is now 5.7 %,
at 5.0 GHz with the band chosen hot) to give the top bands at ss what they need. The base lost one
unit because band 0 at vmid had moved above 5.0 GHz at ss, -40 C, rfac 0.8 (to 5.137 GHz, now
4.958 GHz).

## Attempts

| Attempt | ss_cold at 0.735 V | ss_cold at rfac, cfac 0.8 | Run |
|---|---|---|---|
| before (cells of CI 05c634f) | -1.3 mV | 48.4 mV | make crossings on 2ceeb73 |
| 1: PTAT share (6 fins, Rco 445 Ohm) | 13.0 mV | 30.0 mV | dev, benches/drift.py outside signoff |
| 2: attempt 1 and Rf 1.39 kOhm | 40.1 mV | 0.7 mV | dev, benches/drift.py outside signoff |
| 3: attempt 2 and a base of 17 units (55ec0f1) | 40.0 mV | 37.0 mV | signoff sim |

The dev rows ran benches/drift.py with the crossing's header written by hand (same model file,
temperature, vdd and params as signoff writes) on the working cells, 2026-12-21. Attempt 2 failed
at the other ss crossing because band 0 was then 5.137 GHz at vmid, above the 5.0 GHz target, and
the ring at 125 C and 0.735 V was another 5.1 % faster. Attempt 3 is the committed design.

## Results

All rows are `signoff sim signoff/pll.toml drift --corner C [--at ...]` on 55ec0f1, 2026-12-21,
run two at a time at a load of 5 to 11. The "before" margins are CI 05c634f for the corners and
make crossings on 2ceeb73 for the crossings.

| Corner or crossing | margin_mv before | margin_mv after | drift_t_pct after | drift_v_pct after | fine_min_pct after | CPU s |
|---|---|---|---|---|---|---|
| tt | 82.9 | 79.3 | - | - | 19.2 | 124 |
| ss_cold | 53.4 | 83.9 | 2.67 | 0.95 | 18.6 | 102 |
| ss_hot | 20.1 | 39.0 | 3.79 | 1.98 | 17.4 | 95 |
| ff_cold | 40.7 | 79.6 | 3.42 | 0.54 | 21.5 | 105 |
| ff_hot | 53.8 | 41.6 | 5.73 | 0.76 | 19.2 | 98 |
| ss_cold, vdd 0.735 | -1.3 | 40.0 | 2.26 | 0.99 | 18.8 | 99 |
| ss_hot, vdd 0.735 | 57.4 | 33.8 | 2.97 | 2.03 | 15.9 | 92 |
| ss_cold, rfac 0.8, cfac 0.8 | 48.4 | 37.0 | 3.94 | 2.04 | 15.7 | 108 |
| ff_hot, vdd 0.665 | 63.6 | 52.4 | 6.16 | 0.72 | 19.9 | 114 |
| ff_cold, vdd 0.665 | 40.5 | 68.3 | 3.32 | 0.50 | 21.4 | 114 |
| ff_hot, rfac 1.2, cfac 1.2 | 40.9 | 62.0 | 4.13 | 0.59 | 21.4 | 102 |

The least margin over the five corners and six crossings is now 33.8 mV (ss_hot at 0.735 V,
5.5625 GHz + 4/64 at -40 C and 0.665 V), against -1.3 mV before.

With every wire load doubled (`--at cwire=0.3e-15`, 55ec0f1, the same day) the margins are:

| Corner | before (doc/wire-loads.md) | after |
|---|---|---|
| tt | 80.1 | 86.3 |
| ss_cold | 60.3 | 67.8 |
| ss_hot | 28.5 | 47.1 |
| ff_cold | 33.3 | 85.5 |
| ff_hot | 45.9 | 34.5 |

## Oscillator and loop

| Run | f_low GHz | f_high GHz | overlap min % | F min-max % | Kvco/N MHz/V | ck high | mmd P1/P14 | osc mW (GHz) | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| vco tt, before (CI 05c634f) | 3.878 | 7.928 | 501.1 | 18.77-21.25 | | 1.024 vdd | 0/0 | 0.648 (~6.5) | |
| vco tt, after | 3.831 | 8.175 | 536.2 | 21.23-24.18 | 191.9-215.7 | 1.023 vdd | 0/0 | 0.685 (6.742) | 306 |
| vco ss_hot, before (CI 05c634f) | 4.758 | 8.493 | 432 | 12.36-15.87 | | 1.023 vdd | 0/0 | 0.802 (~6.5) | |
| vco ss_hot, after | 4.770 | 8.683 | 439.9 | 12.75-16.97 | 119.9-156.5 | 1.023 vdd | 0/0 | 0.853 (6.588) | 256 |

The "after" rows are `signoff sim signoff/pll.toml vco --corner C` on 55ec0f1, 2026-12-21. The
before rows' F and power are from doc/dev/vtoi-notes.md (same cells as CI 05c634f). The fine share
rose at every band, least at ss_hot's top bands (12.36 to 12.75 %), where the fine current runs
into vring's headroom at 0.665 V, so ss_hot's lowest share is still under the 14 % that the drift
budget names. The bench takes its power at the loaded point nearest 6.5 GHz (band 31 at 0.20 V
at tt, now 6.742 GHz), and part of the power's rise is that point's higher frequency. The PTAT share
itself adds ~10 uA (7 uW at tt).

| Run (loop bench) | Kvco at N = 22, GHz/V | code | rj_int_ps | V-to-I and bias, ps | gain_err_max_pct | peaking dB | bw MHz | CPU s |
|---|---|---|---|---|---|---|---|---|
| tt, before (be334f1) | 4.053 | 9 | 3.629 | 2.980 | 6.78 | 0.923 | 10.70-11.60 | 195 |
| tt, after (55ec0f1) | 4.516 | 8 | 3.733 | 3.075 | 4.60 | 0.926 | 10.65-11.32 | 158 |
| ss_hot, before (CI 05c634f) | | | | | 11.08 | 1.299 | | |
| ss_hot, after (55ec0f1) | | | | | 9.04 | 1.321 | 10.07-11.64 | 160 |

The loop rows are `signoff sim signoff/pll.toml loop --corner C`, 2026-12-21. The tt "before" ran
on a copy of be334f1 in the same period, at a load of 6 to 11. Kvco rises ~11 % with the fine
current, and the pump trim takes one code less at tt (62.5 to 54.7 uA), so Icp R Kvco / N and the
bandwidth stay where they were. rj_integer grows by 0.10 ps, mostly in the V-to-I and bias share
(2.98 to 3.08 ps), since the fine path now carries 20 % more current, and Rf's noise current with
it, into the same diode. R1 and the pump move by a few hundredths of a ps with the new code. The
loop fault (tests/faults/lf_c1_tenth.patch, applied to a copy of e437a81) still fails
peaking at tt with 8.148 dB.

## With the scaled ring (fifth cut)

The fifth cut (doc/dev/vco-notes.md) scaled the ring and the DAC and re-centred the band plan on
the junction areas; the V-to-I's Ib now mirrors the reference diode, and Rf is 1.26 kOhm. Two
forms failed the row on the way (doc/dev/failures-vtoi.md, entries 7 and 8). The committed cells
(bias's Vgs/R loop at four times its current, which leaves iref as it was) give:

| Corner | margin_mv | where | drift_t_pct | drift_v_pct | fine_min_pct | bands for 5.0 / 5.5625 / 6.5 GHz | CPU s |
|---|---|---|---|---|---|---|---|
| tt | 90.3 | 125 C 0.735 V, 5.0 GHz - 4/64, band 5 | - | - | 18.52 | 5 / 10 / 19 | 75 |
| ss_cold | 65.8 | 125 C 0.665 V, 6.5 GHz + 4/64, band 27 | 3.996 | 1.681 | 17.27 | 11 / 16 / 27 | 56 |
| ss_hot | 30.1 | -40 C 0.735 V, 6.5 GHz - 4/64, band 13 | 3.922 | 3.588 | 16.16 | 0 / 4 / 13 | 57 |
| ff_cold | 59.7 | 125 C 0.665 V, 6.5 GHz + 4/64, band 27 | 2.838 | 1.190 | 21.06 | 11 / 16 / 27 | 56 |
| ff_hot | 54.5 | -40 C 0.665 V, 5.5625 GHz + 4/64, band 3 | 4.510 | 1.467 | 18.77 | 0 / 3 / 11 | 55 |

Rows are `signoff sim signoff/pll.toml drift --corner C` on 914627f, 2026-12-21. ss_hot is the
least margin, as before, and its supply term grew from ~2.0 to 3.6 %. Iref's own move over the
supply span at ss and -40 C (~3.3 %) is unchanged; the old Ib, taken from the V/R reference,
rose with vdd and took ~0.6 % of it back out of the fine current, and Ib from the diode does not.
The crossings of make crossings were not run on these cells.

## What is still open

The supply term at ss with rfac 0.8 is about 2 %, twice its allotment. It comes from bias. At
ss, -40 C and 0.665 V the output follower Nf2 has ~0.14 V across it and is close to triode, so
cxo moves 6 mV over the supply span, and the Vgs/R loop's own cx moves 3 mV because Ncy's drain
sits ~0.13 V under vdd. Into a fixed vring, iref then moves 3.5 % over 0.665-0.735 V (1.5 % at
rfac 1.2). We tried in DC decks a longer Nf2 (no change), an lvt Nf2 (2.4 %) and M2 at three times
its fins (1.9 %). Each of these also lowers cxo, which makes iref much more CTAT, so none was
taken. The margins above include this term as it stands.

The temperature term is now largest at ff with the band chosen hot (drift_t_pct 5.7 % at ff_hot,
6.2 % at ff_hot with 0.665 V), against the 2.5 % of the budget. It is met through the wider fine
range (41.6 and 52.4 mV), and no row holds D_T itself. vtoi's noise at vctrl is now ~29 nV/rtHz
at the tt lock point (doc/dev/vtoi-notes.md, Third pass).

## Bench cost

CI e5cab68 ran bench drift at 3.2 to 3.9 wall-minutes a corner against its cap of 3. Four things
were changed in benches/drift.py and the ring decks it runs through vcolib.

- Every deck now takes period/50 of its fastest point, where it took vcolib.TMAX_MAX (2 ps)
  before. The steps come from what the same call measured. The coarse deck's cap is the pilot's
  top of the window (about 10 % over vmid), the picks' 1.15 times their guesses and the other
  conditions' 1.3 times theirs (the ring moves up to ~8 % between conditions), at most
  vcolib.TMAX_STABLE. A deck with a faster point runs again, as before. At tt the decks now run at
  2.3 to 3.0 ps.
- Each of the other conditions runs as three decks, one a vctrl level, two decks side by side.
  A deck's own start (1 ns and the first point's 1.5 ns) is shorter than the 3 ns that a vctrl
  step needs, so the split costs no CPU. The condition headers are written before the decks
  start, so no deck reads a header while another thread writes it.
- Two cycles a point in place of three. At 50 steps a cycle successive periods agree within
  0.03 %, and 0.1 % of f moves a vctrl by about 1.3 mV.
- The ring decks run at reltol 3e-3 (vcolib.RELTOL_FAST, see doc/dev/vco-notes.md).

The runs are `signoff sim signoff/pll.toml drift --corner C`, 2026-12-21. "Before" is the bench of
5e36ea6 (the benches of CI e5cab68), run from a copy of that commit, and "after" is 9189b3e. The
machine's load (`uptime`, 8 cores shared by three tracks) is given for each run.

| corner | CPU s before | wall s before | load | CPU s after | wall s after | load |
|---|---|---|---|---|---|---|
| tt | 212 | 215 | 3-8 | 141 | 91 | 5-6 |
| ff_cold | 206 | 225 | 6-9 | 132 | 92 | 6 |

| figure | limit | tt before | tt after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|
| margin_mv (lock_drift) | at least 20 | 79.3 | 79.3 | 79.6 | 79.4 |
| drift_t_pct | none (budget 2.5) | - | - | 3.424 | 3.406 |
| drift_v_pct | none (budget 1) | - | - | 0.5386 | 0.5475 |
| drift_max_pct | none | 3.246 | 3.226 | 3.424 | 3.406 |
| fine_min_pct | none | 19.2 | 19.2 | 21.47 | 21.5 |
| bands for 5.0 / 5.5625 / 6.5 GHz | | 5 / 10 / 19 | 5 / 10 / 19 | 12 / 17 / 29 | 12 / 17 / 29 |

The bands chosen are the same. Over the 36 ring frequencies of the other conditions at tt the
largest difference between the two runs is 293 ppm, and the largest difference of a vctrl that a
target needs is 0.50 mV (422 ppm and 0.30 mV over the 27 frequencies at ff_cold). Against the limit
of 20 mV and the least margin over the corners and crossings (33.8 mV) that is small, and the drift
percentages move by a few hundredths of a point. CPU time fell to 0.64-0.67 of what it was at each
corner. Scaled by that, the corners of CI e5cab68 (3.2-3.9 minutes) would take 2.1-2.6 CPU-minutes,
under the cap of 3 even where the bench's second worker finds no free core. Here the wall time was
0.65-0.70 of the CPU time.

At ss_hot, whose margin is the least of the five corners, the new bench (9189b3e, the same run
command, load 5 to 6) read margin_mv 39.2, drift_t_pct 3.776, drift_v_pct 1.986 and fine_min_pct
17.37 with bands 0, 3 and 10, in 113 CPU-s and 76 s of wall time. CI e5cab68 read drift_t_pct 3.789
and drift_v_pct 1.984 there (signoff/pending), and the runs of 55ec0f1 above margin_mv 39.0 and
fine_min_pct 17.4.

The two other corners ran on 9189b3e too (the same run command, load 5.5 to 6.4):

| corner | margin_mv | drift_t_pct | drift_v_pct | fine_min_pct | bands | CPU s | wall s |
|---|---|---|---|---|---|---|---|
| ss_cold | 83.7 (83.9) | 2.668 (2.673) | 0.9775 (0.949) | 18.61 (18.6) | 9 / 15 / 25 | not kept | 82 |
| ff_hot | 41.7 (41.6) | 5.725 (5.726) | 0.7462 (0.7634) | 19.29 (19.2) | 0 / 3 / 11 | 102 | 72 |

In parentheses are CI e5cab68's drift_t_pct and drift_v_pct (signoff/pending) and the margins and
fine shares of 55ec0f1 above. The ss_cold run's command.log was cleared by the next run, so its
wall time is that of the signoff sim call. drift_v_pct moved by up to 0.03 points (ss_cold), the
size of the difference of two frequencies each within 0.05 %, and is still under the 1 % of the
budget there.
