# Divider path notes: div23t, div23, preg, mmd, retime, bench mmd

## Cells and port semantics

All signals are active high, with levels 0 / vdd. Each 2/3 cell (`vdd vss ci p mi co mo`) acts on
the rising edge of ci:

    co+ = !co & !(mo & p)     co toggles, or stays low one more ci cycle (swallow) when mo & p
    mo+ = co & mi             mo is high for one ci cycle once a chain period

- co is the divided clock. Its rising edge clocks the next cell. It is high for exactly one ci
  cycle and low for one or two.
- A cell reads p once a chain period, at the rising ci edge that ends its mo pulse.
- div23t (cell 0, on ck) uses two TSPC flops, with the logic in the static stage 1 of each.
  flop B's stage-1 NOR needs cob and mib. mo leaves through a two-inverter static buffer: the
  TSPC node floats while ck is low (see failures-div.md). In flop A's stage 1 the series pair is
  p next to xa, mot next to vss (failures-div.md: charge sharing at 5 GHz). It has 32 lvt
  devices, and ck sees 19 fins.
- div23 (cells 1..3) is clocked CMOS (C2MOS) without keepers: a master-slave flop per state bit,
  the logic in the clocked master gate (a clocked OAI21 or NAND2). The latch nodes are dynamic
  (see "Dynamic nodes"); co and mo are static inverters. It has 30 lvt devices (46 with keepers).
- retime (`d ck q`) is a static master-slave flop: master TG, slave TG, clocked keepers on both
  latches, the slave's inverter is the 4-fin output driver. It samples d at the falling edge of
  ckd, which is ck delayed by four inverters (~16 ps at tt). ck sees 2 fins. 26 lvt devices.

## Flops and sizes

div23t holds two TSPC flops of the Yuan-Svensson kind, three stages each. The logic sits in
stage 1, a static gate with the clock PMOS next to its output, so stage 1 is transparent while ci
is low. Stage 2 precharges while ci is low and evaluates while it is high, and stage 3 holds while
ci is low. Each flop's output therefore equals its stage-1 node at the rising edge. A TSPC
stage 3 can dip when a high output is evaluated high again, but co and mo are never high two
cycles running, so that case does not arise here. Flop A's stage 1 is an OAI21 (xa = !(co | mot &
p)), and flop B's is a NOR of cob and mib (xb = co & mi). The devices are lvt, which gives the
speed at ss_cold and 0.665 V while the dynamic nodes still hold at ff_hot. The clocked stages are
2 fins to keep the load on ck small for the ring's last stage, and the three-high PMOS stacks are
3 fins so that the stage-1 nodes rise as fast as they fall. mib is 2 fins because mi comes from
cell 1 within one ck cycle, while cob has a whole cycle and is 1 fin. mot drives only flop A and
the first buffer inverter (2 fins), and the second buffer inverter (3 fins) drives the retime
flop and the wire.

div23 holds two clocked-CMOS (C2MOS) master-slave flops with the logic in the clocked master gate.
The master is transparent while ci is low and closes at the rising edge, and the slave passes
while ci is high.

| Flop | Master | Then | Slave | Output |
|---|---|---|---|---|
| A | clocked OAI21, ma = co+ | inverter to mab | transmission gate to sa = !co+ | inverter to co |
| B | clocked NAND2, mb = !mo+ | inverter to mbb | clocked inverter to sb | inverter to mo |

The fins follow the stack height. The three-high paths (flop A's pull-up and its mo & p branch,
flop B's pull-down) are 3 fins and the rest 2, which leaves a large margin in one ci cycle at half
the ring rate or less. co's inverter is 3 fins because co clocks the next cell and also feeds both
flops' gates. The local cib inverter is 2 fins and drives four clocked gates. The latch nodes have
no keepers, which saves 16 devices a cell (see "Dynamic nodes").

The P register (preg) is four static latches, each an input transmission gate, two inverters and
a feedback transmission gate, open while ld is low. The 2-fin output inverter drives a cell's p
input and the feedback gate. A 1-fin inverter makes ldb for all eight clocked gates, because the
load edge has a wide window (see "Load point" below).

## Device count (simulation time)

The whole-loop lock deck pays every BSIM-CMG device at every time step, so the divider path was
cut from 274 to 182 devices (2026-12-20):

| block | before | after | how |
|---|---|---|---|
| div23t | 32 | 32 | unchanged (two series devices swapped, see failures) |
| div23 x 3 | 138 | 90 | keepers dropped: C2MOS with dynamic latch nodes |
| P register (preg.sp) | 74 | 34 | a static TG latch a bit (8) instead of a static flop (18) |
| retime | 30 | 26 | master input TG instead of a clocked inverter; q from the slave inverter |
| total | 274 | 182 | |

The same 16-period deck (5g56, 25,980 time points, tt), both versions run at the same time on
this machine: 5.49 ms a point before, 3.65 after (-34 %, as the device count). A variant with
one delay inverter fewer in retime (24 devices, ckn as the early complement) moved the hold
margin by -0.7 ps at 12 GHz and made ckd a poorer proxy for the sampling instant: not taken.

## mmd (spice/mmd.sp, level above, .include'd)

- **Chain.** The chain is the 2/3-cell divider of Vaucher et al. ("A Family of Low-Power Truly
  Modular Programmable Dividers in Standard 0.35-um CMOS Technology", IEEE JSSC, July 2000).
  Cell 0 is div23t on ck, and cells 1 to 3 are div23, each clocked by the previous cell's co.
  Cell i reads p<i>, mi(i) = mo(i+1), and mi(3) is tied high. Ratio = 16 + P.
  At the end of a chain period every mo rises together. The swallows then come early in the next
  period: cell i reads p<i> at ck edge 1 + (P mod 2^i) after the output edge (edge 8 at most).
- **Output.** mout is cell 0's mo, one ring cycle high once a divider period. It is launched by
  a rising ck edge through one TSPC flop and the buffer, so its delay does not depend on P (R6).
  The measured spread over P is 0.2-0.3 ps. **The rising edge of mout is the output edge**, and
  the rising edge of fdiv (retime q) is the fdiv edge. fdiv is high for one ring cycle.
- **Load point.** The P register is the leaf cell preg (spice/preg.sp, port ld on mo3), four
  static latches, transparent while ld is low, closed at its rising edge. mmd.sp holds only
  instances, so the listed cells describe every device that the decks simulate (R13). mo3 rises at ck edge N-7 of an N-cycle period: 9 + P ring cycles after the
  output edge and 7 before the next, plus the chain's ripple (~4 clock-to-q). It falls when cell 3
  reads p3 (ck edge 1 + (P mod 8) of the next period), which is the last read of all: each cell
  reads p only while its own mo is high, and every mo_i is high inside mo3's high window (mo_i
  rises only after mo_(i+1), falls at a read no later than cell 3's). Cell 3's own read is at the
  edge that makes mo3 fall, so p3 holds for mo3's clock-to-q plus the latch delay, and after it
  p enters no gate that matters (mo & p with mo low). While mo3 is low the latch follows the
  pins and nothing reads them. The cells thus see the pins' value at the rising mo3, exactly as
  with the former flop; the bench checks it period by period (timing rule below).
- **The logic's window.** P may change at any time after a rising fdiv edge. It must settle by
  the load: at least ~8.5 ring cycles after the fdiv edge (p_setup_ps, 0.74 ns worst at 12 GHz,
  P = 0). It is then held at least ~7 ring cycles until the next fdiv edge (p_hold_ps, 0.59 ns
  at 12 GHz).
- **Timing rule (for the model and the lock bench's P log).** The period that starts at fdiv
  edge j lasts 16 + P ring cycles, where P is the value at the p pins just before edge j: the
  value the logic set after edge j-1. With mash111's list (P after edges 1, 2, ...), period j
  (edge j to j+1) lasts 16 + P[j-1] (one fdiv cycle of pipeline, a pure z^-1 on the sequence).
  The bench checks this rule period by period.

## Retime timing

mout rises ~22.5 ps after the rising ck edge and falls ~17 ps after the next one (tt, ideal ck).
The sampling instant is the falling ck edge plus four inverters, so it sits near the middle of
the mout pulse over PVT: the inverters track the TSPC and buffer delay. The raw margins, with
nothing subtracted, are setup (mout edge to the falling ckd at vdd/2) and hold (falling ckd to
the next mout edge). Each is about T/2 - 3 ps: 99/96 ps at 5.0 GHz, 89/86 at 5.5625 GHz, 76/73
at 6.5 GHz and 40/37 at 12 GHz, with the same values within 1 ps at tt, ss_cold and ff_hot. The sampling
edge's position depends on ck's duty cycle. The bench uses an ideal 50 % source, so a ring duty
of 50 +- d % moves setup and hold by -+ d % of T.

## Dynamic nodes

div23's latch nodes (ma, mb held while ci is high, sa, sb while ci is low) have no keeper. The
longest holds are in cell 3 (ci = co2): up to ~11 ring cycles, 2.2 ns at 5 GHz, the lowest ring
frequency in lock. Leakage only (no load on them: co and mo are inverters) moves them, worst at
ff_hot: the bench prints dyn_hold_mv (cell 3's four nodes, distance from the rail they hold over
each hold phase) and dyn_droop_mv (change over one hold). At ff_hot, 5g0 (5 GHz, ratios up to
31): 75 mV from the rail (sb held low, the off clock PMOS leaking ~38 mV/ns), 10 % of vdd against
a ~370 mV switching threshold; at ss_hot 50 mV; at tt and ss_cold <= 12 mV. A node would need a
hold ~4 x longer (a ring below ~1.3 GHz at ff_hot) to reach mid-rail. While the ring is stopped
the nodes drift; each is driven again at its cell's next edge (as from the benches' uic start).
co0_noise_mv watches cell 0's co (TSPC stage 3, floats while ck is low, clocks cell 1): <= 8 mV
at tt, ss_cold, ff_hot; 18 mV at ss_hot (12g).

## Measured (bench mmd, signoff sim, 2026-12-20, after the device cut)

| corner | err 5g56 / 6g5 / top / 12g / 5g0 | setup / hold ps (worst, 12g) | mout spread ps | p_setup / p_hold ps | dyn_hold mV | P at 6.5 GHz uW | wall |
|---|---|---|---|---|---|---|---|
| tt | 0 / 0 / 0 / 0 / 0 | 40.3 / 37.8 | 0.16 | 737 / 596 | 7 | 22 | 6.5 min |
| ss_cold | 0 / 0 / 0 / 0 / 0 | 40.2 / 37.1 | 0.19 | 741 / 593 | 12 | 17 | 6.1 min |
| ff_hot | 0 / 0 / 0 / 0 / 0 | 40.5 / 38.3 | 0.04 | 734 / 600 | 75 | 29 | 6.0 min |
| ss_hot (same script, by hand) | 0 / 0 / 0 / 0 / 0 | 40.1 / 35.9 | 0.16 | 746 / 588 | 50 | 19 | 5.3 min |

Before the cut (same bench with 40-period runs, 2026-12-20): setup/hold 40.4/37.8 (tt), 40.3/37.2
(ss_cold), 40.5/38.4 (ff_hot); the margins moved by <= 0.1 ps. The wall times are for 2 ngspice
processes on a shared machine (4-4.7 ms a point under that load, 3.3-3.7 alone).
Runs: 5g56 (MASH3 22 + 16/64, 16 periods: the sequence repeats every 8), 6g5 (N = 26, 8
periods), top (MASH3 25 + 63/64 at 6.496 GHz, 24 periods), 12g and 5g0 (a stress sequence, 24
periods covering P = 0..15 with steps between the extremes, at 12 GHz and at 5.0 GHz). 12 GHz is
above 1.2 x the ring's top at every corner (7.69 GHz at tt, k <= 1.13: 10.4 GHz at ff_hot).
Before: 11.5-12.6 min a corner (four runs of 40, 40, 40 and 24 periods, no 5.0 GHz run).

**Highest ck frequency (by hand, `mmd.py --sweep`: MASH3 25 + 63/64, 6 periods, ideal ck).**
After the cut: tt passes 24 and 32 GHz, fails 28; ss_cold passes 20 and 28, fails 24; ff_hot
passes 20, 24, 28, fails 32. The limit is the mi path (ck -> co0 -> cell 1 -> mo1 -> div23t's
flop B in one ck cycle). Above it the chain can still count right by a race (mo1 caught one co0
cycle late, before it falls), which is why passes and failures alternate; the former cells also
failed in the race band (ss_cold 32 GHz) and "passed" tt 28 GHz that way (checked: mo1 caught at
the later edge). The path itself got faster: at ss_cold, 12 GHz, mo1 settles 50.8 ps before its
capturing ck edge (49.6 ps before the cut; co0 0.6 ps and mo1 0.6 ps earlier, less load). The
rating, 12 GHz, keeps a ~2 x margin at every corner.

## Bench cost (CI budget)

The first cut of the bench to fit the CI budget kept only the periods each check needs (12g 16,
top 10, 5g56 8, 5g0 2 and 6g5 2 periods) and still took 6.6 CPU-minutes at tt in CI. Three
more things were wrong with it, and the second cut mends them.

**Start-up.** The runs started from `uic`, and the P state machine stepped on every fdiv edge from
time zero. The number of edges before the count began was that of tt, and at ff_hot with vdd
0.665 V, ff_hot with R and C at 1.2 and ss_hot with vdd 0.735 V a glitch edge at power-up shifted
the counted periods one place along the sequence, so the 5 GHz run held P 0 and 8 instead of
0 and 15 and the bench stopped. Every run also paid a fixed 40 cycles of start-up and one spare
period. Now the state machine leaves its first state only once it is armed, and it is armed
by the P register's second load after 2 ring cycles (two d_dff on mo3), so counted period k
holds P = seq[k] at every corner. The first load is not enough: at ff_cold the power-up state
gave a rising mo3 at 6.1 ring cycles with an fdiv edge 0.2 cycles after it and an 8-cycle
period next, and a count from there would have reported a divider error that is only the
power-up. A fifth output of the state machine (done) rises after the last counted edge and ends
the transient through `stop when`, so a run is as long as its own start-up (30 to 50 cycles)
and periods.

**Time step.** The ck pulse source put four breakpoints into every ring cycle, each followed by
short steps, and the step ceiling was tck/50. About 62 points a ring cycle came out, 1.7 ps
apart at 12 GHz. The step was never limited by the truncation error (the run with xtrtol=7
instead of XSPICE's forced trtol of 1 gave the same point count), only by the ceiling, and each
point cost 3.5 Newton iterations. Now ck comes from a B-source, tanh(3 sin(2 pi f t)) scaled to
the rails, with the same mid-level crossings, 50 % duty and a 10-90 % edge in 12 % of the
period, and the ceiling is an absolute 4.5 ps. Larger steps stop on a time step too small
(5.1 ps at tt, 6.5 GHz). At ff_cold every run stops that way at 4.5 ps during the power-up
(0.17 to 1.2 ns), so each run goes through spicerun.run_ladder with 4.5, 3.3 and 2.5 ps. At tt
every run passes at 4.5 ps.

**Top run.** The 6.496 GHz MASH3 run now holds the five periods after the fifth of its recorded
sequence (P 10, 9, 12, 8, 11), the shortest stretch in which every P of 8..12 occurs, instead of
the first ten. The 5.5625 GHz run still holds the whole 8-period repeat from reset.

| run | periods | start-up now (cycles) | points before (tt) | points now (tt) |
|---|---|---|---|---|
| 12g | 16 | 33.4 | 27346 | 7674 |
| top | 10, now 5 | 51.2 | 20244 | 6273 |
| 5g56 | 8 | 41.2 | 14918 | 8846 |
| 5g0 | 2 | 31.2 | 6902 | 3549 |
| 6g5 | 2 | 51.2 | 7321 | 3587 |
| sum | | | 76731 | 29929 |

Both versions were run at the same time at tt on this machine (8 cores, load about 9):
`signoff sim signoff/pll.toml mmd --corner tt`, 2026-12-21. Before (be334f1): 402 s CPU, 445 s
wall. After (6437602): 160 s CPU, 179 s wall. In CI 05c634f (load 8) the bench took 6.6
CPU-minutes, so about 2.6 are expected there.

The figures with a limit hardly move. The margins are those of the pulse-driven runs within
0.5 ps, and every count is the same. mout_spread_ps now resolves about 1 ps (0.5 to 1.0 ps
between 4.5 ps points against 0.1 to 0.2 ps before), which is still far below the retime's
37 ps of margin. The node-level figures (co0_noise_mv, dyn_hold_mv, dyn_droop_mv) are now taken
over the counted periods (from the first counted fdiv edge) instead of after 40 ring cycles, so
they cover the P = 0 period of the 5 GHz run too. mmd_power_6g5_uw is the mean over the counted
periods instead of over the last three quarters of the run.

### Second cut at the corners and the crossings

`signoff sim signoff/pll.toml mmd --corner C [--at ...]`, 2026-12-21, commit 6437602, two runs
at a time on the shared machine (load about 9). Every period of every run counts right. The
crossings are those of the Makefile's crossings target. The node-level figures are in mV and
the CPU time is the bench's own (ladder retries included).

| run | err 5g56 / 6g5 / top / 12g / 5g0 | setup / hold ps | mout spread ps | p_setup / p_hold ps | co0 / dyn_hold / droop mV | uW at 6.5 GHz | CPU s | retries |
|---|---|---|---|---|---|---|---|---|
| tt | 0 / 0 / 0 / 0 / 0 | 40.21 / 37.35 | 1.02 | 736.7 / 596.8 | 4.7 / 10.9 / 15.1 | 21.7 | 160 | 0 |
| ss_cold | 0 / 0 / 0 / 0 / 0 | 40.21 / 36.33 | 0.72 | 739.9 / 592.7 | 5.6 / 13.8 / 15.5 | 17.3 | 183 | 0 |
| ss_hot | 0 / 0 / 0 / 0 / 0 | 40.06 / 35.23 | 0.82 | 744.8 / 588.4 | 16.7 / 50.0 / 67.7 | 18.9 | 184 | 0 |
| ff_cold | 0 / 0 / 0 / 0 / 0 | 40.61 / 38.38 | 0.63 | 730.4 / 602.5 | 3.1 / 2.9 / 10.5 | 26.2 | 280 | 6 |
| ff_hot | 0 / 0 / 0 / 0 / 0 | 40.41 / 37.65 | 0.60 | 732.5 / 600.2 | 3.3 / 77.2 / 95.6 | 29.1 | 220 | 0 |
| ss_cold, vdd 0.735 | 0 / 0 / 0 / 0 / 0 | 40.46 / 37.17 | 0.92 | 736.7 / 596.5 | 5.4 / 14.6 / 14.4 | 21.8 | 238 | 1 |
| ss_hot, vdd 0.735 | 0 / 0 / 0 / 0 / 0 | 40.08 / 35.70 | 0.47 | 740.9 / 592.4 | 10.2 / 52.6 / 65.5 | 23.8 | 202 | 0 |
| ss_cold, R and C 0.8 | 0 / 0 / 0 / 0 / 0 | 40.21 / 36.33 | 0.72 | 739.9 / 592.7 | 5.6 / 13.8 / 15.5 | 17.3 | 188 | 0 |
| ff_hot, vdd 0.665 | 0 / 0 / 0 / 0 / 0 | 40.28 / 37.52 | 0.64 | 735.8 / 597.6 | 3.8 / 70.7 / 93.8 | 22.9 | 181 | 0 |
| ff_cold, vdd 0.665 | 0 / 0 / 0 / 0 / 0 | 40.49 / 38.14 | 0.58 | 733.1 / 600.2 | 4.3 / 2.9 / 9.8 | 20.6 | 248 | 5 |
| ff_hot, R and C 1.2 | 0 / 0 / 0 / 0 / 0 | 40.41 / 37.65 | 0.60 | 732.5 / 600.2 | 3.3 / 77.2 / 95.6 | 29.1 | 177 | 0 |

The divider path holds no R and no C other than {cwire}, so rfac and cfac do not reach it (the
R and C crossings read the same as their corners). The worst margin over all of them is the
hold at ss_hot, 35.2 ps. dyn_droop_mv exceeds dyn_hold_mv at the hot corners because a held node
can start a little past its rail and then leak the other way. ff_cold needs the 3.3 ps step for
every run (and 2.5 ps for one), so it is the costliest corner, which CI does not run.

### Third cut

CI e5cab68 ran bench mmd at tt in 5.3 wall-minutes against its cap of 3. The bench of that
commit took 266 CPU-s at tt here (load 6 to 9, 2026-12-21), 7.6-10.7 ms a time point, two to three
times the 3.3-3.7 ms that the same decks took on an idle machine. Two things changed.

- Each run's deck sets reltol 3e-3 (mmdlib.RELTOL). The steps are set by the 4.5 ps ceiling, and
  the looser tolerance saves some of the Newton iterations at each one. The point counts stayed
  the same to one point.
- The five runs go to two workers, in the order of RUNS: 12g, 5g0 and 6g5 on one, top and 5g56 on
  the other (about 15,000 time points each at tt). The CPU time stays that of the decks.

All runs are `signoff sim signoff/pll.toml mmd --corner C`, 2026-12-21. "Before" is the bench of
5e36ea6 (the benches of CI e5cab68), run from a copy of that commit. The reltol run is that copy
with mmdlib.py of 9189b3e, one worker. "After" is 9189b3e.

| run | corner | CPU s | wall s | load |
|---|---|---|---|---|
| before | tt | 266 | 269 | 6-9 |
| reltol 3e-3, one worker | tt | 244 | 244 | 6-7 |
| after | tt | 248 | 128 | 6-7 |
| before | ff_cold | 331 | 331 | 4-6 |
| after | ff_cold | 325 | 171 | 5-6 |

Every figure of the bench at tt is the same in the three runs but for three that moved by 0.01 ps
(setup_margin_5g56_ps 89.23 to 89.22, hold_margin_5g0_ps 95.29 to 95.28, mout_spread_ps 1.023 to
1.022). The rows read mmd_err_5g56 0, mmd_err_6g5 0, setup_margin_ps 40.21 and hold_margin_ps 37.35
before and after (limits 0, 0, at least 0, at least 0). At ff_cold every run stopped at 4.5 ps
during its start and ran again at 3.3 ps in both benches. The 5g56 run of the old bench stopped at
3.3 ps too and passed at 2.5 ps. The margins of the top and 5g56 runs moved by 0.06 to 0.09 ps
(setup_margin_top_ps 76.85 to 76.92, hold_margin_5g56_ps 86.80 to 86.74), the rows not at all
(setup_margin_ps 40.61, hold_margin_ps 38.38), and every count is right. Against margins of 35 ps
or more a move of 0.1 ps leaves the rows as they were.

The reltol saving is 8 % of CPU, so the cut is mostly the two workers. Scaled by the CPU ratio of
these runs (0.92), CI's 5.3 minutes at tt become about 4.9 CPU-minutes, and the wall time here was
0.52 of the CPU time. The bench meets its cap of 3 minutes at tt where its second worker finds a
core (2.1 minutes here, about 2.6 under CI's load), not on two cores shared with another bench.
What is left is the start-up of each run (30 to 50 ring cycles, about a quarter of the points),
which the P machine's arming at the register's second load needs at every corner, and the periods
the checks count.

## For the loop deck (spice/pll.sp) and the vco bench

- Decks with the divider need `uic`: the latches have no unique operating point.
- The static-P helpers of mmdlib (mmd_period_errors, mmd_hook, hook_errors) had no caller left
  once the vco bench counted the divider's periods itself, and were removed with the second cut
  of the bench.
- Wire loads: mmd.sp puts {cwire} on its own nets, which are also the cells' output ports, so
  those nets carry 2 x cwire. This is conservative.
- mmdlib.run_sequence(..., probes=True) adds node_levels(): co0 and cell 3's dynamic nodes
  (internal names xmmd.co0, xmmd.co2, xmmd.x3.ma/mb/sa/sb). The P state machine is armed from
  xmmd.mo3, an internal node named from the top level.

## precnt: successive windows without a clear (bench precnt, second review case 2)

precnt keeps its ports (no clear). The logic reads q once at each stop and counts a window as
16 x (c16 rising edges since the previous read) + q_end - q_start, q_start being the q read at the
previous stop; c16 = NOT q3 rises at the wrap 15 -> 0. Bench `precnt` (benches/precnt.py, cell
precnt, row precnt_two_window at all five corners) checks this on transistors:
- precnt alone, ideal rail-to-rail ck (edges 0.1 period), {cwire} route on every output, a 2+2-fin
  inverter with its own {cwire} on c16 standing in for the logic's c16 counter input. uic from
  0 V (vdd at vdd), en low 3 ns, then no reset anywhere: power-up leaves q = 4 at every corner.
- Run hi, 12 GHz at every corner (not 1.2 x each corner's f_high): it is >= 1.2 x f_high at all
  five (f_high 6.94 ss_cold .. 8.45 GHz ff_hot, doc/dev/vco-notes.md; 12 GHz = 1.42 x the top),
  does not go stale when the band table moves, and is the mmd's rating. Windows 333, 17, 1, 16,
  63 cycles, then a 5 ns stop alone (0 cycles). Run lo, 3 GHz (below the lowest band, 3.26 GHz
  ss_cold: the longest half periods): 50, 17, 1, 16, 33, then the stop. 2 ns of en low between
  windows; q read 1 ns after each stop.
- en's edges 0.13-0.74 period after a rising ck edge (edges in both ck phases, none within 0.25
  period before a rising edge). The gate (l = en through the pass gate open while ck is low)
  then passes exactly the ck rising edges between en's edges: stated offset 0 (vco's rule: +-1),
  checked per window (gate_offset_errors: gated - n_ck != 0, or a runt pulse of ck AND l under
  0.3 period). Gated edges are the pulses of ck AND l (xpre.l probed), at least 0.3 period long.
- The lo sequence passes 7 -> 8 in its 1-cycle window (q 7 -> 8, no wrap), so a c16 that rose at
  7 -> 8 (the first cut's c16 = q3) would fail the row; hi and lo both end windows below q_start
  (4 -> 1, 3 -> 2) and on q_start (16 cycles).
- First cut of the bench had an en fall at 0.88 period (10 ps before a rising edge at 12 GHz): at
  ss_cold l was still above half its high level when ck crossed vdd/2, a ck AND l sliver that
  the old measure (l sampled at each ck edge) took as a second gated edge (window n = 1: gated 2,
  count 1 from q 2 -> 3, so the counter itself did not take it). Not a precnt fault: the bench
  now keeps en's edges out of that aperture and counts only pulses >= 0.3 period.
- q at the reads: q0 (n1 of stage 0) floats high while ck is high with en low and is kicked
  ~58 mV above vdd by ck's rising edge (q0 = 0.723 V at vdd 0.665 V, probed in a dev rerun of the
  ss_cold hi deck; 57-59 mV in the tt, ss_cold, ff_cold and ff_hot logs, reads that fall in a
  ck-high phase); the other reads in those logs are within 30 mV of their rail, none near
  mid-rail. The ss_hot per-window lines were not kept (only its figures and wall time).

Measured (bench precnt, signoff sim --corner C, 2026-12-20, one ngspice at a time):

| corner | count_errors | window_err_max | gate_offset_errors | power-up q | hi / lo points | wall |
|---|---|---|---|---|---|---|
| tt | 0 | 0 | 0 | 4 | 39 836 / 31 261 | 69 s |
| ss_cold | 0 | 0 | 0 | 4 | 39 836 / 31 261 | 61 s |
| ss_hot | 0 | 0 | 0 | 4 | 39 844 / 31 261 | 71 s |
| ff_cold | 0 | 0 | 0 | 4 | 39 836 / 31 261 | 64 s |
| ff_hot | 0 | 0 | 0 | 4 | 39 836 / 31 261 | 58 s |

Every window at every corner: formula count = gated edges = the planned n (333, 17, 1, 16, 63,
0 at 12 GHz; 50, 17, 1, 16, 33, 0 at 3 GHz), no runts, shortest gated pulse 0.49-0.50 period.
tt and ff_hot (61 s) were re-run with the final bench; ss_cold, ss_hot and ff_cold ran the same
deck and measures before its last edit (line splits and text only). The precnt circuit was the
same in all five runs. It has changed since (gates-notes.md, and the junction areas of 6cfcf23).
