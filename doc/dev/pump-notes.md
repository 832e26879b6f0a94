# Phase detector, charge pump, loop filter: design notes

Cells: `spice/pfd.sp`, `spice/cp.sp`, `spice/lf.sp`. Bench: `benches/pump.py` (bench `pump`,
cells pfd cp lf bias), helpers for other scripts in `benches/pumplib.py`. Figures below are from
`signoff sim signoff/pll.toml pump --corner <c>` runs (2026-12-20), with spice/bias.sp as the
bias; the other notes are from dev decks (not benches), as marked. The pump tables below are from
the second cut's runs and still hold, because the cp is unchanged. Device counts: pfd 74 (static,
third cut; the second cut's dynamic pfd had 36), cp 30. The static pfd adds 38 devices to the
whole lock deck (about 9 %).

Why this revision: the whole-loop lock deck's cost is proportional to its device count, and the
first cut's pfd and cp were 344 of its devices; now 66. The first cut's slow servo (0.2-1 us to
settle from power-up) is gone. Bench cost (signoff sim ... cost --corner tt, 2026-12-20, machine
shared with four lock runs): 3.0 s per simulated ns, 3.55 ps mean step.

## pfd (74 devices)

The phase detector is a static tri-state PFD in the nine-NAND form, with an inverter chain in the
reset path. Nothing in it holds state on a floating node, so a missing fb edge or a stopped
reference holds UP (or DN) for as long as it lasts.

Each side has an input inverter (the latches act on the falling edge of the inverted input), a
set gate (upset = NAND(refn, upn)), a NAND latch (uparm, upclear) that is armed while the input is
low, and the output gate upn = NAND(upset, resetn, uparm), active low. The rising ref edge drives
upset high, which pulls upn low: UP is on. The reset request is a NAND4 of both sides' set and arm
nodes. It goes through reset = NAND(request, en) and three inverters to resetn, which clears both
output gates and both latches. A side re-arms when its input goes low again, so an input held
high gives one pulse. en = 0 holds resetn low, and UP and DN stay off.

The outputs keep the first cut's arrangement: upb is upn through two inverters and up is upn
through an always-on pass gate and one inverter, so the pair crosses together at the pump's
steering switches. DN is the same.

Stack order matters for the operating point. Each stack has its late input next to the output and
is ordered so that in the reset state (ref and fb low) at most one single node floats between two
off devices, and no pair of nodes floats together. A first version with pairs of such nodes had no
DC solution at ss_cold (see failures-pump.md).

| Figure (bench pump) | tt | ss_cold | ss_hot | ff_cold | ff_hot | limit |
|---|---|---|---|---|---|---|
| pfd_overlap_ps | 28 | 32 | 36 | 21 | 24 | 45 |
| pump_ton_ps | 2 | 2 | 5 | 2 | 4 | |
| inphase_spe_ps | +0.06 | +0.51 | +0.92 | +0.07 | -0.10 | |
| icp_span | 6.62 | 6.68 | 6.23 | 6.70 | 6.39 | >= 6 |
| icp_step_max_pct | 17.1 | 17.3 | 17.7 | 17.2 | 17.0 | <= 20 |
| missing_edge_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| missing_edge_drift_mv | | 0.0013 | 0.0017 | 0.0010 | 0.0087 | |
| bench wall time (s) | 142 | 197 | 175 | 162 | 195 | |

The runs are `signoff sim signoff/pll.toml pump --corner <c>` on 2026-12-20, on branch track/pfd
between commits 6cf86cd and 1cb419e (same pfd, cp and pump decks), with the machine shared by
other runs at a load of about 9 on 8 cores. ff_cold is from commit fa6cb0d, whose start-up deck
has short steps over the pfd's switching (the earlier deck aborted there at 4.4 ns). The
fault patch tests/faults/pfd_reset_delay_long.patch (two more delay inverters) gives 48 ps at
ss_hot.

Dev decks at the same corners before the bench runs gave overlaps of 28 ps (tt), 36 ps (ss_hot)
and about 20 ps (ff_cold), against a pump turn-on of 2 to 5 ps. A delay chain of one inverter with
the latch path clearing the output (no resetn on upn) gave 46 ps at tt, because the clear then runs
through two more latch gates.

### Missing fb edge

The pump bench runs the pfd alone, loaded by copies of the pump's four steering switches, with fb
stopped for 1 us (250 reference cycles) while ref keeps running. UP must stay at vdd and DN at 0
(within 10 % of vdd) in every cycle, UP must come on at the first unanswered ref edge and go off
after the first fb edge that ends the gap. The run is a second ngspice process beside the rest of
the bench.

## cp (34 devices)

The pump's design, its code table and its matching are in doc/dev/cp-notes.md. In short: one UP
source (13824 rvt fins at l=168n under a 432-fin slvt self-cascode) and one DN sink (192 lvt
fins), always on, steered by four 32-fin slvt switches into vctrl or the dump; a code DAC of
degenerated NMOS copies of bias's pump reference into the pb diode, b2 taking a segment off that
diode; the dump loop trims DN so that the dump sits at vctrl.

Bench pump on 1ce3a76 (`signoff sim signoff/pll.toml pump --corner C`, 2026-12-22):

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| icp_span | 7.002 | 7.114 | 6.436 | 7.128 | 6.52 |
| icp_step_max_pct | 15.11 | 15.36 | 14.98 | 15.18 | 14.78 |
| icp_window_pct | 0.86 | 0.60 | 3.48 | 0.74 | 1.64 |
| updn_mismatch_max_pct | 0.65 | 0.61 | 1.27 | 0.87 | 0.71 |
| pfd_overlap_ps | 26 | 30 | 35 | 21 | 21 |
| pump_ton_ps | 3 | 3 | 5 | 3 | 4 |
| inphase_spe_ps | +2.36 | +3.72 | +4.07 | -0.71 | +0.72 |
| start_ns (from zero, code 0) | 16.3 | 44.3 | 12.3 | 28.3 | 12.3 |
| missing_edge_errors | 0 | 0 | 0 | 0 | 0 |
| CPU (s) | 57 | 58 | 61 | 74 | 52 |

The start from zero is longer than the first cut's (16.3 ns at ss_cold) because the dump now
charges from 0 V into 0.66 pF at code 0, after the beta multiplier's own start of about 15 ns; the
start deck runs 120 ns. At code 8 the pump settles after 28 ns at ss_cold, which sets pfdcp's reset
time below.

## Static phase error (bench pfdcp)

Every seed gets its own copy of the pfd and cp with delvtrand on every device, and 16 copies share
one transient, so two decks serve the 32 seeds. A deck starts from zero with vdd ramped in 1 ns
and no operating point, which sidesteps the DC solutions that some mismatched seeds lacked at
ss_cold. The pfd is held in reset for 32 ns while the bias and pumps start, and the first edge
comes 5 ns later. Between vctrl levels the deck waits 6 ns, because the dump must follow each
0.125 V step (about 4 ns at ss_cold). Each vctrl (0.20, 0.325, 0.45 V, set by the source on each copy's output) gets three cycles with fb
at -20, 0 and +20 ps from ref. The static phase error is the offset where the cycle's net charge
crosses zero, taken on the segment on the side of the crossing. The gain curve of a nominal copy
is linear through zero (no dead zone), with a slope of 66-70 uA at tt against 54 uA of static
current, because the pulses' turn-on peak (1.3-1.5 times the static current) counts in a short
pulse.

Runs: `signoff sim signoff/pll.toml pfdcp --corner <c>`, 2026-12-20, commit 0bf2433 (ff_cold
from fa6cb0d).

| Corner | spe_ps | spe_mean_ps | overlap_ps | gain_ua | wall time (s) |
|---|---|---|---|---|---|
| tt | 13.04 | -0.23 | 27.5 | 70.2 | 237 |
| ss_cold | 10.16 | -1.80 | 33.5 | 48.1 | 230 |
| ss_hot | 8.14 | -1.65 | 34.5 | 79.7 | 247 |
| ff_hot | 5.60 | -0.40 | 23.0 | 93.1 | 238 |
| ff_cold | 7.80 | +0.11 | 21.5 | 59.4 | 661 |

At ff_cold both decks abort with 10 ps windows and a 200 ps ceiling ("timestep too small" at the
bias node, deck b during the bias start at 7.3 ns). They pass on the retry with 5 ps windows and
a 20 ps ceiling, which costs 661 s, far over the bench budget of 3 minutes. At the other corners
the bench takes 230-250 s on this shared machine, also over budget. The worst offsets come from seed 1018 (0.325 V) and seed 1032 (0.20 and
0.45 V). Seed 1032 at ss_cold has a net charge that does not rise with the offset at 0.20 V
(+0.30, -0.08, +0.61 fC at -20, 0, +20 ps); the bench takes the crossing on the rising segment,
where a loop would settle, and says so in an info line.

The charge slopes over the first 20 ps of a pulse differ between UP and DN by far more than the
steady currents (the pump bench prints 0.7-1.1 % for the nominal pump), so the bench prints
them only as an info line. A steady UP/DN mismatch per seed would need longer one-sided pulses
and was left out for time.

## Reference spur (bench refspur)

The bench finds the static offset of a nominal pfd and pump at each vctrl, then runs pfd, pump
and loop filter at that offset for eight reference cycles with C1 and vctrl started at the
vctrl. The ripple on vctrl over the last four cycles, with its drift removed, gives A1 at 250 MHz.
The ring's gain comes from its frequencies at 0.20, 0.325 and 0.45 V at band 31 (vcolib.ring_freqs),
where the gain is largest. The spur is 20 log10(Kvco A1 / (2 f_ref)).

Runs: `signoff sim signoff/pll.toml refspur --corner <c>`, 2026-12-20, commit 22dd313 (tt) and
23d2e11 (ss_cold, ff_hot).

| Corner | ref_spur_dbc | A1 at the worst vctrl (uV) | Kvco there (GHz/V) | wall time (s) |
|---|---|---|---|---|
| tt | -78.5 | 60.1 (0.20 V) | 0.985 | 346 |
| ss_cold | -89.9 | 13.0 (0.45 V) | 1.23 | 179 |
| ff_hot | -77.0 | 72.1 (0.20 V) | 0.978 | 178 |

The tt row is from the bench's first form, which took the gain from points 12.5 mV either side
of each vctrl (six ring points); ss_cold and ff_hot use the three-point chords. The spur stays
40 dB inside the specification's -35 dBc. ss_hot and ff_cold were not run.

## Decks that stop: the retry ladder

ASAP7 transients here stop now and then on a time step that collapses, and the stops are a
matter of the solver, not of the circuit. With tests/faults/pfd_reset_delay_long.patch applied,
CI e5cab68 saw the start deck stop at ff_cold at 6.32 ns with the bias cell's xb.sb named, on every
grid of its ladder, and the in-phase deck at ff_hot find no operating point at xb.vbn. Neither
deck has anything to do with the reset chain. In dev decks made from the CI logs the stops came
at the same time on every largest step and with trap and gear alike, and moving the short-step
breakpoints by a few ps let the same decks run (failures-pump.md).

Every deck of the pump bench now runs on pumplib.LADDER, and refspur and pfdcp use the same
runner. The rungs are tried in turn until one reaches its end:

| rung | method | largest step | short-step grid | operating point |
|---|---|---|---|---|
| 1 | trap | the deck's first grid | as drawn | default |
| 2 | gear | first grid | as drawn | gmin stepping first (noopiter) |
| 3 | trap | first grid | moved by 0.3 of its spacing | noopiter |
| 4 | gear | second grid | moved by 0.55 | noopiter |
| 5 | trap | third grid | moved by 0.8 | noopiter |

Decks without a step grid take a smaller largest step on rungs 4 and 5 (overlap and in-phase
charge 1.5 and 1 ps instead of 2 ps, pump currents and preset settling a half and a quarter of
theirs), and the DC decks change only the method and the operating-point search. A stopped run keeps its log as NAME_rungK.log. The bench prints where a run stopped in
its own words (deck, time reached, node), and a run that fails in any other way names its log,
so no ngspice text reaches the bench's output. pfdcp keeps its own two rungs (gear at 5 and
2.5 ps over the edges). refspur puts the moved grid before gear, because at ff_cold its lock
deck stopped at 23.035 ns with trap and gear alike on the 10 ps grid, and it runs the offset deck
again on the rung the lock deck needs, so that fb sits at the lock point of the grid it runs on.

The start deck's short steps also reach 240 ps after each rising edge now (10 ps spacing to
160 ps, then 20 ps). With the fault patch the deck stopped at ss_hot 175 ps after an edge, 15 ps
past the old window, on four rungs out of five.

With the fault patch applied to a copy (`patch -p1`, then `signoff sim signoff/pll.toml pump
--corner C` in the copy, benches of 4dd70ba, 2026-12-21 13:23 to 13:31 UTC, load 5 to 6.5 on
8 cores) every deck ran at every corner, and pfd_overlap fails at ss_hot as the patch intends.
The patch needed no change.

| corner | pfd_overlap_ps | decks that needed a retry | CPU (s) | wall (s) |
|---|---|---|---|---|
| tt | 39 | none | 122 | 88 |
| ss_cold | 44 | pfd_missing_edge (rung 2) | 134 | 98 |
| ss_hot | 50 | none | 119 | 86 |
| ff_cold | 29 | pfd_missing_edge (rung 4), pump_start (rung 3) | 137 | 100 |
| ff_hot | 34 | pump_inphase (rung 2) | 127 | 101 |

The missing-edge deck at ff_cold with vdd at 0.665 V (the crossing of doc/crossings.md, `signoff
sim signoff/pll.toml pump --corner ff_cold --at vdd=0.665`) stopped at 3.535 ns at node r1 on all
four grids on e5cab68. It now stops there at 3.535 ns with trap and gear and runs on rung 3 (the
grid moved by 3 ps), giving missing_edge_errors = 0 and missing_edge_drift_mv 0.01434, with
pfd_overlap_ps 17 and icp_span 7.114 at that crossing, in 101 s of CPU and 73 s of wall (run on
a28357c, 2026-12-21 13:39 UTC, load about 6).

On the product every figure of the pump bench is unchanged at tt and ff_cold, because no deck
needed a retry there and the longer window after each edge left the start deck's figures as they
were (`signoff sim signoff/pll.toml pump --corner C`, "before" on 5e36ea6 and "after" on
a28357c, both 2026-12-21 between 13:34 and 13:39 UTC, load 5 to 6.5 on 8 cores).

| figure | tt before | tt after | ff_cold before | ff_cold after |
|---|---|---|---|---|
| icp_span | 7.035 | 7.035 | 7.048 | 7.048 |
| icp_step_max_pct | 16.18 | 16.18 | 16.17 | 16.17 |
| pfd_overlap_ps | 21 | 21 | 16 | 16 |
| inphase_spe_ps | 0.2219 | 0.2219 | -1.552 | -1.552 |
| start_ns | 12.3 | 12.3 | 12.3 | 12.3 |
| missing_edge_errors | 0 | 0 | 0 | 0 |
| CPU (s) | 112 | 119 | 116 | 107 |
| wall (s) | 87 | 88 | 88 | 79 |

With refspur on the ladder the lock deck at ff_cold runs on the moved 10 ps grid, with its
offsets found again on that grid, instead of on the 5 ps grid with offsets from the 10 ps one.
ref_spur_dbc moved from -70.12 to -79.28 dBc there, inside the 10 dB by which this bench's ripple
depends on the grids (see refspur below), and 44 dB inside the limit. A first version that kept
the offsets on the unmoved grid read -63.03 dBc. The CPU time did not fall (159 s against 155 s),
because the stopped run and the second offset run cost what the 5 ps grid had cost. At tt
nothing changed (-69.20 dBc both, 121 s against 115 s of CPU). Runs: `signoff sim signoff/pll.toml
refspur --corner C`, before on 5e36ea6 (12:56 to 13:08 UTC), after on 4dd70ba (13:23 and 13:27
UTC), load 4 to 8.

pfdcp runs its decks as before on its own two rungs, so its figures do not move (before, 5e36ea6:
spe_ps 7.548 at tt and 6.715 at ff_cold, CPU 320 and 383 s, wall 185 and 241 s at a load of 4 to
8.5; after, 826aa5b at tt: spe_ps 7.548, overlap_ps 22.0, gain_ua 75.95, CPU 332 s, wall 172 s
at a load of about 6). It stays over the 3 minute cap under CI's load. Longer steps after the pulses and between
windows cut deck a's time points by 15 % and saved no CPU (failures-pump.md). Its time points are
set by the circuit's own truncation error once the pulses are over, so a real cut needs fewer
cycles or copies, which the figure's accuracy does not allow as far as we tried: taking the
slopes from the 0.325 V cycles alone (five cycles a deck instead of nine, about a third less CPU)
moved single seeds by up to 1.65 ps at ff_cold and the worst from 6.715 to 7.339 ps, against
the 0.5 ps to which spe_ps is good now (offline, from the charges of the before runs).

## Bench cost (CI budget)

The CI budget gives the pump bench 2 CPU-minutes a corner, pfdcp and refspur 2.5 each. The runs
below are `signoff sim signoff/pll.toml BENCH --corner C` on 2026-12-21, "before" from commit
ab10811 and "after" from this branch, on a machine shared with the other tracks at a load of 5 to
11 on 8 cores, so CPU times of the same deck vary by up to 2x between runs. Each bench prints its
CPU time (sr.times) and the table gives it with the wall time.

### pump

Most of the bench's time went into two decks. The start deck ran 120 ns on a 5 ps ceiling, and
now runs 64 ns on a 50 ps ceiling (20 and 5 ps as fallbacks, spicerun.run_grids), with the short
steps of step_points over every edge and 2 ps steps over the release from reset, where the 50 ps
grid stopped at ff_cold. Everything settles by 12.3 ns at tt and 16.3 ns at ss_cold, so 64 ns
leaves 44 ns of limit. The missing-edge deck keeps its 1 us gap but puts no short steps on the
ref edges inside the gap (only the input gates move there) and starts on a 500 ps ceiling, with
200, 50 and 20 ps as fallbacks. It takes 9391 time points instead of 29393, with no fallback at
tt or ff_cold. The deck lines shared by these decks and the overlap deck (input pairs, code
sources) are now one function each.

| corner | run | CPU (s) | wall (s) | icp_span | icp_step_max_pct | pfd_overlap_ps | missing_edge_errors | start_ns |
|---|---|---|---|---|---|---|---|---|
| tt | before | 131 | 121 | 6.623 | 17.14 | 28 | 0 | 12.3 |
| tt | after | 67 | 41 | 6.623 | 17.14 | 28 | 0 | 12.3 |
| ff_cold | before | 179 | 138 | 6.695 | 17.17 | 21 | 0 | 8.5 |
| ff_cold | after | 84 | 62 | 6.695 | 17.17 | 21 | 0 | 8.5 |

At the other corners the bench (after) took 80 s CPU and 51 s wall at ss_cold (start_ns 16.3,
pfd_overlap_ps 32) and 69 s and 48 s at ff_hot (24 ps), with no fallback grid, and all four rows
met. Every other figure is unchanged at tt except missing_edge_drift_mv (0.0077 to 0.0053 mV, both a
few uV of numerical noise against a 10 % of vdd test). With the fault
tests/faults/pfd_reset_delay_long.patch applied to a copy, the bench gives pfd_overlap_ps = 48
at ss_hot and the row fails, as before (51 s CPU).

### pfdcp

Little of pfdcp's cost could be removed, and the bench stays over its share. Its cost is set by
the short steps over every edge of 16 mismatched copies a deck. Coarser steps stop the transient
at the bias cell (see failures-pump.md), and an operating-point start instead of the 20 ns bias
start took minutes for 16 copies and failed at ff_cold. Two changes were kept. The nominal gain
sweep now has a small deck of its own, so its fb edges at +-50 and +-100 ps no longer add short
steps to 16 copies. A deck that stops is first rerun with 5 ps steps over the edges and the same
200 ps between them, and only then with a 20 ps ceiling everywhere. At ff_cold deck a passed on
that middle step and deck b needed the last.

| corner | run | CPU (s) | wall (s) | spe_ps | spe_mean_ps | overlap_ps | gain_ua |
|---|---|---|---|---|---|---|---|
| tt | before | 248 | 139 | 13.04 | -0.226 | 27.5 | 70.15 |
| tt | after | 448 | 288 | 12.96 | -0.368 | 27.5 | 69.25 |
| ff_cold | before (2026-12-20, fa6cb0d) | | 661 | 7.80 | +0.11 | 21.5 | 59.4 |
| ff_cold | after | 752 | 463 | 8.62 | +0.08 | 21.5 | 62.47 |

The "before" tt run had the machine at a load of about 5, the "after" runs about 8 to 10, and
the two decks run side by side, so the CPU times above say more about the load than about the
bench. The last CI run (8d615e2, three benches a core) took 22 minutes of wall a corner at tt and
54 at ff_cold. We estimate the saving at about 10 % of the time points at tt (the sweep's windows
in deck a) and at ff_cold one deck's run with a 20 ps ceiling when the middle retry passes.

The worst seeds (1018 and 1032) sit where the net charge does not rise evenly with the offset,
and there the offset found depends on the time grid. In dev decks of these two seeds alone at tt,
the worst offset was 9.9 ps with an operating-point start, 11.1 ps with the bench's start, and
the 16-copy decks gave 11.9 and 13.0 ps. A deck with 2 ps steps over the edges and a 20 ps
ceiling gave charges of a different sign in some cycles of seed 1018 (an offset of -147 ps at
0.45 V), which no grid of the bench reproduces. That run was not followed up, so the accuracy of
spe_ps for these seeds is an open question.

### pfdcp: steps set by truncation error

Nearly all of pfdcp's time points came from the breakpoint grid itself. After a breakpoint
ngspice cuts the next step to a tenth of the gap to the following breakpoint and then doubles
it, so every 10 ps of a window cost about five points (0.6, 1.3, 2.6 and 5.1 ps, then the rest).
In a dev run of deck a at tt (commit be334f1, `rusage`) 2430 points and 7774 Newton iterations
were taken, nine tenths of the points inside the windows, and the device load was 85 % of the
time. A trtol of 20 or a reltol of 2e-3 left the count unchanged, because the truncation error
never set the step there.

The decks now hold the step with pumplib.step_limit. Two sources on nodes of their own, each
filtered by 10 Ohm and 1 pF, carry a sine whose phase runs fast inside the windows and slowly
between them. Their truncation error keeps the step near 4.3 ps inside a window that asks for
5 ps and lets it grow to 200 ps between windows. A breakpoint at each window's start gives the
short first step there, because the error estimate does not see a window that a long step jumps
into. Trap rang on the bias cell's fast nodes at these even steps and stopped the transient, so
the decks run with method=gear. A deck that stops is run again with 2.5 ps steps
(spicerun.run_ladder).

The windows changed too. A rising-edge window opens on the clock's own corner and runs 240 ps,
which the doubled wire loads need (see below). The falling-edge windows, the supply ramp and the
release from reset keep theirs, since each of them stopped a deck when it was left out
(failures-pump.md). The settling cycle after en is gone. The first edge still comes 5 ns after
the release, as the first measured edge did before, so the bias and the dump loops get the same
time. Deck a at tt took 1691 points and 5832 iterations with the new steps and a 160 ps window.

| corner | run | commit | CPU (s) | wall (s) | spe_ps | spe_mean_ps | overlap_ps | dead_zone_ps | gain_ua |
|---|---|---|---|---|---|---|---|---|---|
| tt | before | be334f1 | 415 | 280 | 9.216 | -0.605 | 27.5 | 0 | 69.6 |
| tt | after, settling cycle kept | f5416c3 | 262 | 147 | 9.00 | -0.780 | 28.0 | 0 | 72.66 |
| tt | after | 57ccee9 | 280 | 181 | 9.022 | -0.650 | 28.5 | 0 | 67.64 |
| ff_cold | before | be334f1 | 537 | 385 | 11.29 | +0.096 | 21.5 | 0 | 61.04 |
| ff_cold | after, settling cycle kept | f5416c3 | 247 | 182 | 10.41 | -0.103 | 23.5 | 0 | 62.5 |
| ff_cold | after | 5b27036 | 278 | 153 | 10.79 | -0.060 | 23.0 | 0 | 54.81 |

The runs are `signoff sim signoff/pll.toml pfdcp --corner C` on 2026-12-21 between 07:32 and
08:51 UTC, with the machine at a load of 8 to 14 on 8 cores (`uptime`), so the CPU of one deck
varies by about 10 % from run to run. CPU and wall are the bench's own `cpu time` and `wall
time`. Before, both decks at ff_cold stopped on the 10 ps grid and passed on the 5 ps one. After,
no deck was run twice. The bench now takes 2.5 to 3 minutes of wall and 4.1 to 4.7 minutes of CPU
a corner at this load, against 4.7 to 6.4 and 6.9 to 9.0 before.

The worst offset moved by 0.2 ps at tt and 0.5 to 0.9 ps at ff_cold, always from seed 1013.
Single seeds move by more. We ran deck a at tt with 2.5 ps steps as well (dev run of
pfdcp.run_deck, 57ccee9). Its worst offset was 9.41 ps against 9.02 ps with 5 ps steps, and the
48 offsets of the deck differed by 0.56 ps rms and 1.34 ps at most. The grid of be334f1 differs
from both by as much. The net charge is the difference of two pulse charges of about 2 fC, and
the integration error over the pulses' edges (about 0.06 fC rms in a cycle) depends on the step,
so we take spe_ps to be good to about 0.5 ps for the worst seed and 1.5 ps for a single seed,
against its 20 ps limit. This bounds the spread between grids of the earlier dev runs (9.9 to
13.0 ps) without explaining all of it, because those runs differed in the deck's size as well.
gain_ua rests on the net charges at +-10 ps of one nominal copy and moves by up to 12 % with the
step for the same reason (54.8 to 62.5 uA at ff_cold). It has no limit.

### refspur

The short steps of the offset and lock decks now lie on one grid from the ref edges, widened to
take in the fb edges. Before, each fb edge a few ps off the ref's 10 ps grid had windows of its
own, so the lock deck carried four interleaved grids. The offset deck's fb edges (0 and +-20 ps)
were on the grid already, and it is unchanged. The lock deck runs on the aligned 10 ps grid and,
when it stops (at ff_cold, 35 ps after the first falling edge), again on a 5 ps grid. The ring's
gain comes from 4 cycles a point instead of 10 (the ring sweep is the larger half of the bench's
cost), which moved the gain by 2 to 6 % (up to 0.5 dB of spur). A start from the operating point
instead of the 20 ns bias start was tried and dropped, because it failed at ss_cold
(failures-pump.md).

| corner | run | CPU (s) | wall (s) | ref_spur_dbc | worst vctrl | A1 there (uV) | Kvco there (GHz/V) |
|---|---|---|---|---|---|---|---|
| tt | before | 101 | 132 | -73.63 | 0.20 V | 19.62 | 5.303 |
| tt | after | 104 | 107 | -71.95 | 0.20 V | 23.40 | 5.400 |
| ff_cold | before | 200 | 237 | -75.36 | 0.325 V | 16.17 | 5.274 |
| ff_cold | after | 124 | 132 | -70.18 | 0.325 V | 27.75 | 5.578 |

The "before" tt run had the machine at a load of about 3, the others about 9. Per deck at tt the
ring took 51 s against 61 s and the lock deck 33 s against 54 s, the offsets 14 s against 12 s.
The offsets are those of the old bench to 0.01 ps, but the ripple moves with the lock deck's grid
(A1 at the worst vctrl rose by 20 % at tt and 70 % at ff_cold, 1.7 and 5.2 dB of spur). With the
lock deck on 5 ps and the offsets on 5 ps too, a dev version gave -82.5 dBc at tt, so the ripple
found here depends on how well the two grids agree, by up to about 10 dB. The spur stays more than
35 dB inside -35 dBc on every grid tried, so we judge the accuracy adequate for the limit.

With spice/pfd.sp from the gates work (request stack at four fins, merged as 1a3ac82) the bench
gave at tt spe_ps 7.548, spe_mean_ps -0.74, overlap_ps 22.0, dead_zone_ps 0 and gain_ua 75.95,
in 171 s of wall and 297 s of CPU at a load of about 9 (`signoff sim signoff/pll.toml pfdcp
--corner tt`, 2026-12-21). The worst seed is still 1013, now at 0.45 V.

## Doubled wire loads

With every local net's wire load doubled (`--at cwire=0.3e-15`), pfdcp stopped at ss_cold and
ss_hot and refspur's offset deck at ss_hot, on every grid of their ladders. Each stop came 170 to
190 ps after a rising edge, 9 to 30 ps after the window over that edge had closed, with the
bias cell's nodes named (xb.tl, xb.sb, xb.vbn). At the slow corners the reset and the pumps'
switching outlast a 160 ps window when the wires are twice as heavy, and the step grew into the
end of it. The stops were a fault of the benches, not a figure of the design. Both benches now
keep short steps for 240 ps after every rising edge (pfdcp.RISE_WINDOW), and the decks run.

| bench | corner | spe_ps / ref_spur_dbc | other figures | CPU (s) | wall (s) | commit |
|---|---|---|---|---|---|---|
| pfdcp | ss_cold | 13.55 | spe_mean_ps -1.487, overlap_ps 42.5, gain_ua 52.04 | 297 | 174 | f5416c3 |
| pfdcp | ss_hot | 10.85 | spe_mean_ps -1.352, overlap_ps 51.0, gain_ua 79.07 | 277 | 156 | 57ccee9 |
| refspur | ss_hot | -79.25 | worst at 0.325 V, A1 13.27 uV, Kvco 4.109 GHz/V | 87 | 97 | 57ccee9 |
| pfdcp | ss_cold, merged pfd | 13.04 | spe_mean_ps -1.627, overlap_ps 32.5, gain_ua 55.74 | 319 | 167 | 1a3ac82 |
| pfdcp | ss_hot, merged pfd | 9.853 | spe_mean_ps -1.601, overlap_ps 37.5, gain_ua 90.27 | 271 | 136 | 730e5ad |

The runs are `signoff sim signoff/pll.toml BENCH --corner C --at cwire=0.3e-15` on 2026-12-21,
with spice/pfd.sp as on main at be334f1 (two-fin request stack) except where the merged pfd
(four-fin request stack, 1a3ac82) is named. Both limits hold at 2x. The
overlap of 51 ps at ss_hot is pfdcp's own nominal pair and is not a row here; the pump bench's
pfd_overlap row at 2x belongs to the reset path, which is being changed in spice/pfd.sp.

The refspur windows are 80 ps longer at 1x as well. At ff_cold (`signoff sim signoff/pll.toml
refspur --corner ff_cold`, 57ccee9) the bench gave -70.35 dBc in 149 s of wall and 139 s of CPU,
with the lock deck run again on its 5 ps grid as before (notes above: -70.18 dBc).

## Gain tracking of the pump (loop_gain_budget)

The pump's V/R tracking was not changed in this revision. Code 8 against tt scaled by vdd and R
stays at -10 % (ss_cold) and +17 % (ff_hot), against the +-4 % allotted, so ICP_NOM in
model/loopmodel.py is unchanged and no attempt is recorded here yet.

## lf
- Unchanged: R1 {12k*rfac}, C1 {15p*cfac}, C2 {0.47p*cfac}; preset ladder and gates as before.
  Presets (V): tt 0.2096 / 0.3244 / 0.4391; ss_cold 0.1995 / 0.3087 / 0.4179; ff_hot 0.2193 /
  0.3394 / 0.4595. Settling 125 / 219 / 108 ns; leakage 0.05 / 0.016 / 2.5 nA.

## For the benches that use the pump
- pumplib API unchanged (pump_currents, presets, preset_settle_ns, lf_leak, overlap,
  inphase_charge), plus startup(). pump_currents now holds nb at its idle value through a source
  on xcp.nb and measures up alone and dn alone in a 0.5 ns transient: measuring with both on and
  the loop free (the dump floats) reports the loop's answer to the dump switches' charge as 2-3 %
  of mismatch; measuring at DC lets the dump run to a rail and the off switches leak (2.6 % at
  ff_hot). pfdcp should measure the same way (or with PFD pulses), not with static up/dn held on.
- The dump loop is proportional: no slow node, nothing to settle in the lock deck beyond the bias.
- cp uses ibn only (ibp not connected inside).
- In fractional mode, one-sided pulses move the dump (Cdump 0.33 pF: 55 uA x 0.5 ns = 83 mV); the
  loop restores it within ~1-2 ns while both currents flow in the dump, before the next edge.
