# Design review: the records of the first cut (superseded by doc/design_review.rst)

The design review of the plan (findings R1..R9) and the second review's cases (issue 4, C1..C5),
each with the test or run that shows it, and its status. "Done" means the run exists and its
result is stated; "planned" means nothing has been run for it yet.

## Findings R1..R9

| ID | Finding | Test or run | Status |
|---|---|---|---|
| R1 | Loop geometry: zero at fc/4 gave peaking and bandwidth misses | loop bench over five corners, N = 20..26, gain x0.8 / x1.2; lock bench phase step at ss_hot | done in the loop bench (model/loopmodel.py with the pump trim rule, the blocks measured at the corner; signoff sim loop, 2026-12-20): bw 8.67-13.59 MHz, peaking <= 1.31 dB, PM >= 62.7 deg over the five corners and N = 20..26 (rows bw_low, bw_high, peaking met). The gain after trim is off its target by -18.2 % (ss_cold) .. +22.6 % (ff_hot), over the +-20 % budget at ff_hot (row loop_gain_budget, pending): the pump's Icp x R spread; with x1.2 on top bw_max is 16.76 MHz at ff_hot, with x0.8 bw_min 6.71 MHz at ss_cold. The lock deck's phase step waits for model_match |
| R2 | Count resolution of band search and Kvco count | start-up event model; RTL bench of the counter path; precnt transistor bench at 1.2 x top | partly: bench precnt (12 GHz and 3 GHz, successive windows from the power-up state, all five corners: 0 count errors, rows precnt_two_window, precnt_gate_offset); the loop bench rounds the Kvco counts to whole ring cycles over 0.3 us as precnt would; the event model and the counter RTL are planned |
| R3 | Static phase error: overlap x mismatch | pfdcp at all corners, 32 seeds, vctrl 0.20/0.325/0.45 V | partly: bench pfdcp (seeds 1001..1032, pfd, cp, bias, lf mismatched, code 8, zero-charge offset found at -10/0/+10 ps) is on branch wip/pfdcp, not in CI: spe 7.29 ps at tt, 8.52 ps at ff_hot (signoff sim, 2026-12-20; limit 20 ps), UP/DN mismatch <= 2.6 %; at ss_cold the operating point of some seeds fails (NaN from the first iteration), so that corner has no figure; ss_hot and ff_cold not run. The pump bench prints overlap and UP/DN mismatch without mismatch seeds (see below) |
| R4 | Band coverage over corners | vco bench at all five corners: k, f_low, f_high, overlap | done at tt and the other corners: see RESULTS_VCO below |
| R5 | Ring swing: ck restored to vdd | vco bench: ck high level, mmd period errors at P = 1 and 14 | done: see RESULTS_VCO below |
| R6 | Retime window and P timing | mmd + retime bench with a recorded MASH3 sequence at 5.5625 and 6.5 GHz and 1.2 x top; the lock bench compares P at the mmd pins with the model | done at tt (also run at ss_cold and ff_hot by hand): see RESULTS_MMD below; lock bench P log: see RESULTS_LOCK |
| R7 | Register ranges | logic bench writes 0, 19, 27, 31 and 26 + 63/64 in both modes | the mash111 part is done (logic bench: P stays in 1..14, saturation flagged, under Verilator and Icarus); the regs part (refused writes, error flag) is planned with regs |
| R8 | Ratio or mode change while locked | logic bench of seq/regs; model event run; obuf no-runt bench | planned (seq, regs, model); obuf's gate is synchronised to ck (see the vco bench's gate checks) |
| R9 | Simulation time of the whole deck | 50 ns whole-deck run at tt and ss_cold: wall time per simulated ns, time step, projection; lock bench prints its wall time | done: see RESULTS_COST below |

### RESULTS_VCO (R4, R5): bench vco, CI 15b3d64 (signoff run, clean clone, 2026-12-20)

Band DAC of this run: upper three bits thermometer-coded, 8-fin units (issue 4, C3).

| corner | f_low GHz | f_high GHz | overlap min % | fine range min (steps) | k | ck high (V, / vdd) | mmd err P=1 / 14 | wall s |
|---|---|---|---|---|---|---|---|---|
| tt | 3.949 | 7.823 | 189.9 | 2.92 | 1 | 0.718 / 1.026 | 0 / 0 | 1133 |
| ss_cold | 3.303 | 7.089 | 211.2 | 3.14 | 0.881 | 0.686 / 1.031 | 0 / 0 | 1211 |
| ss_hot | 4.215 | 7.612 | 314.6 | 4.19 | 1.009 | 0.680 / 1.023 | 0 / 0 | 1141 |
| ff_cold | 3.918 | 8.084 | 88.8 | 1.89 | 1.018 | 0.754 / 1.026 | 0 / 0 | 1138 |
| ff_hot | 4.770 | 8.559 | 167.9 | 2.71 | 1.133 | 0.747 / 1.016 | 0 / 0 | 1087 |

k is the frequency at band 16, 0.325 V over the tt value simulated in the same call. The plan's
tt coverage 5.0/k_max x 0.95 = 4.19 GHz to 6.5/k_min x 1.05 = 7.75 GHz: the tt range (3.95 to
7.82 GHz) covers both, with the 5 % margin (CI ec255cd, binary DAC: 3.90-7.69 GHz, 1 % short at
the top). The R4 run with cwire doubled is pending (wireload). Wall times are under the load of
the whole CI run.

### RESULTS_MMD (R6): bench mmd at tt, CI ec255cd (the same figures in CI 15b3d64)

0 wrong periods at 5.5625 GHz (MASH3 22 + 16/64), 6.5 GHz (integer 26), 6.496 GHz (MASH3
25 + 63/64), 5.0 GHz and 12 GHz (stress sequences over every P). Retime setup / hold margins,
worst over all runs: 40.3 / 37.8 ps (at 12 GHz; about 89 / 85 ps at 5.5625 GHz). The same bench
was also run at ss_cold, ss_hot and ff_hot by hand (signoff sim, 2026-12-20): 0 wrong periods,
margins within 2 ps of tt (doc/dev/div-notes.md). The P register loads on the rising edge of mo3,
9 + P ring cycles after the output edge.

### RESULTS_COST (R9): bench cost, 50 ns of the whole deck

| run | cells | wall s per simulated ns | mean step | projection |
|---|---|---|---|---|
| cost, tt, signoff sim, 2026-12-20 10:07 (first cut, ~423 devices, machine shared with other block runs) | first cut | 6.98 | 3.23 ps | 70 min for 0.6 us |
| profile of the same deck, 5 ns, rusage | first cut | 5.2 (start-up heavy) | 2.6 ps; 4.2 Newton iterations a point, 6.9 us a device evaluation | - |
| cost, ss_cold, signoff sim on commit ec255cd, 2026-12-20 11:55 (~400 devices, shared with the CI run) | second cut | 2.93 | 3.56 ps | 19.5 min for 0.4 us |

What was done on the projection: the run was cut from 1.0 to 0.4 us (the phase step of the model
comparison waits for the model), the devices from ~850 (first pump 266, first PFD 78, first
precnt 90, first divider 274) to ~400, and ngspice's XSPICE trtol override (1) was set back to 7
(xtrtol), which removed the rejected points. The deck's step is bounded by TMAX = period/50
(3.6 ps); ff_cold needs 1.8 ps from the start (the bench halves the step when ngspice stops).

### RESULTS_LOCK (R6, R9): bench lock, CI 15b3d64

| corner | band / code / preset | freq_error_ppm | P pins vs model | bench wall s (deck) | TMAX |
|---|---|---|---|---|---|
| tt | 11 / 9 / 0.316 V | 3.27 | 0 of 41 | 1108 | 3.6 ps |
| ss_cold | 17 / 10 / 0.350 V | 7.61 | 0 of 41 | 1098 | 3.6 ps |
| ss_hot | 9 / 7 / 0.355 V | 6.23 | 0 of 41 | 1073 | 3.6 ps |
| ff_cold | 11 / 11 / 0.263 V | 10.17 | 0 of 41 | 1301 (1002) | 3.0 ps (3.6 ps stops at 72 ps) |
| ff_hot | 4 / 7 / 0.351 V | 5.65 | 0 of 41 | 1079 | 3.6 ps |

The earlier CI run of ec255cd (0.4 us run, first edge on a divider edge) read 39.7 / 35.8 / 48.1 /
- / 53.2 ppm (tt / ss_cold / ss_hot / ff_cold / ff_hot; ff_cold 33.8 ppm when rerun alone at 1.8 ps)
with 1819-2372 s a corner. In CI 15b3d64 the whole signoff run (46 min) shared the 8 cores with
every other bench, so the lock bench's wall time there is 18-22 min a corner against R9's 15.

R9 status, second attempt (2026-12-20, `signoff sim signoff/pll.toml lock --corner C` on the
bench of commit a04cba6, machine shared with four other runs): the loop now starts at the
modulator pattern's mean phase (the first reference edge 1.25 ring periods after the divider edge
at tt, from model/mash111.py), so it settles within 10 ppm a pattern by 0.1 us instead of taking
0.3 us and more (tt, 0.4 us run: 2.2 ppm over 0.25-0.4 us, per pattern -5 to +2 ppm from 0.1 us),
and the run stops at 0.17 us (window 0.10-0.17 us, two whole patterns):

| corner | freq_error_ppm | bench wall s (deck) | TMAX |
|---|---|---|---|
| ss_cold | 0.71 | 834 (671) | 3.6 ps |
| ff_cold | 5.17 | 907 (749) | 3.0 ps (3.6 ps stops at 72 ps; the bench tries finer grids in turn) |

The deck runs on one thread; the block measurements (about 160 s) run two ngspice runs at once
(vcolib). ss_cold is within the 15 min budget, ff_cold 7 s over it on the shared machine; the CI
figures of every corner are in RESULTS_LOCK once CI has run this bench.

## Second review (issue 4): cases C1..C5

| Case | What it says | Shortest run | Status |
|---|---|---|---|
| C1 | With the band chosen once at start-up, about 1 % of tuning is left for drift; temperature or supply drift then loses lock and seq restarts with the clock gated | a vco run: band chosen at ss_cold (-40 C), then the same band at 125 C at the same vctrl | held, still open (listed: seq): run by hand with the vco decks (tt models, rfac = cfac = 1, 2026-12-20, doc/dev/vco-notes.md): the band for 5.5625 GHz picked at -40 C / 0.665 V is band 14 at vctrl 0.3228 V, with -3.1 % / +3.4 % of tuning left (1.5 / 1.6 band steps); at the same band and vctrl the ring runs +3.65 % fast at 125 C / 0.665 V (2.1 band steps), +10.4 % at -40 C / 0.735 V and +13.0 % at 125 C / 0.735 V: all need vctrl outside 0.20-0.45 V, so lock is lost near 100 C or after ~3 % of supply drift. The cure (band recentring in lock without gating, or a band reference that does not follow vdd) belongs to seq/bandsearch and the bias, not built yet |
| C2 | precnt is never cleared: each count includes the previous window's remainder | a transistor count of two successive windows; an RTL bench of the counter path | already handled by the count rule, now shown on transistors: the logic reads q at each stop and counts 16 c16 + q_end - q_start (no clear port). Bench precnt (new): six successive windows with no reset, from the power-up state (q = 4), at 12 and 3 GHz: 0 count errors and 0 gate offset errors at all five corners (signoff sim precnt, 2026-12-20; rows precnt_two_window, precnt_gate_offset). The RTL counter (bandsearch) is not built yet |
| C3 | Band overlap checked without mismatch | vco bench with the fixed mismatch seeds | held, fixed at tt, still open at ff_cold (listed): bench vcomm (seeds 1001..1032, vtoi, bias and ring mismatched) found 7 of 32 seeds non-monotonic at 15 -> 16 with the binary DAC at tt; vtoi's band DAC is now thermometer-coded in its upper three bits (seven 4-unit segments) with 8-fin units: least overlap 54.9 % at tt, but -13.8 % at ff_cold (18 seeds under 30 %: the fine range's own mismatch, Mp/Mo). Row band_overlap_mm at all corners, pending for ff_cold; ss_cold, ss_hot, ff_hot first run in CI |
| C4 | The time the divider samples p<3:0> is undefined; no bench includes the real logic delay | mmd bench | fixed in the mmd: the P register loads on the rising edge of mo3, 9 + P ring cycles after the output edge and 7 before the next; P may change up to ~8.5 ring cycles after a rising fdiv edge and is held ~7 cycles before the next (doc/dev/div-notes.md); the mmd bench checks every period. The flow constraint on p<3:0> to that point is not built yet (listed: flow-p-timing) |
| C5 | Six-bit accumulators repeat within 128 cycles whatever the seeds, so the -40 dBc fractional spur row can't be met | period of P from model/mash111.py at W = 6 and 18 | held: at W = 6 the period is 128 (NFRAC 1, 63) or 64/128 (NFRAC 2) for seeds 0 and for an odd first seed; at W = 18 with seeds 0 it is the same sequence, with an odd first seed 2^19. mash111 has the width as a parameter (W, NFRAC in the top 6 bits); the product keeps W = 6 as the architecture states until the model measures the spur (frac_spur is pending, stretch) |
