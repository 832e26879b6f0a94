# Divider path notes: div23t, div23, mmd, retime, bench mmd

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
  TSPC node floats while ck is low (see failures-div.md). It has 32 lvt devices, and ck sees
  19 fins.
- div23 (cells 1..3) is static CMOS: a master-slave flop per state bit. The logic sits in the
  clocked master gate (a clocked OAI21 or NAND2), with clocked keepers on both latches. It has
  46 lvt devices.
- retime (`d ck q`) is a static master-slave flop. It samples d at the falling edge of ckd, which
  is ck delayed by four inverters (~16 ps at tt). ck sees 2 fins. q drives a 4-fin inverter.

## mmd (spice/mmd.sp, level above, .include'd)

- **Chain.** Cell i reads p<i>, mi(i) = mo(i+1), and mi(3) is tied high. Ratio = 16 + P.
  At the end of a chain period every mo rises together. The swallows then come early in the next
  period: cell i reads p<i> at ck edge 1 + (P mod 2^i) after the output edge (edge 8 at most).
- **Output.** mout is cell 0's mo, one ring cycle high once a divider period. It is launched by
  a rising ck edge through one TSPC flop and the buffer, so its delay does not depend on P (R6).
  The measured spread over P is 0.2-0.3 ps. **The rising edge of mout is the output edge**, and
  the rising edge of fdiv (retime q) is the fdiv edge. fdiv is high for one ring cycle.
- **Load point.** The P register is four static flops, loaded on the rising edge of mo3. mo3
  rises at ck edge N-7 of an N-cycle period: 9 + P ring cycles after the output edge and 7
  before the next, plus the chain's ripple (~4 clock-to-q). Between a load and any read of the
  cells there are at least 8 ring cycles, both ways.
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
the next mout edge). Each is about T/2 - 3 ps: 89/86 ps at 5.5625 GHz, 76/73 at 6.5 GHz and
40/37 at 12 GHz, with the same values within 1 ps at tt, ss_cold and ff_hot. The sampling
edge's position depends on ck's duty cycle. The bench uses an ideal 50 % source, so a ring duty
of 50 +- d % moves setup and hold by -+ d % of T.

## Measured (bench mmd, signoff sim, 2026-12-20)

| corner | err 5g56 / 6g5 / top / 12g | setup / hold ps (worst) | mout spread ps | p_setup / p_hold ps | P at 6.5 GHz uW | wall |
|---|---|---|---|---|---|---|
| tt | 0 / 0 / 0 / 0 | 40.4 / 37.8 | 0.27 | 740 / 593 | 24 | 11.5 min |
| ss_cold | 0 / 0 / 0 / 0 | 40.3 / 37.2 | 0.30 | 743 / 590 | 19 | 12.6 min |
| ff_hot | 0 / 0 / 0 / 0 | 40.5 / 38.4 | 0.22 | 737 / 596 | 32 | 12.4 min |

In the 12g run, P is a stress sequence: 24 periods covering P = 0..15 (ratios 16..31), with
steps between the extremes. The wall times are for 2 ngspice processes. Each run
costs ~5.5 ms per time point (about 280 BSIM-CMG devices, 3.3 Newton iterations per point, 63
points per ring cycle). The three 40-period runs at 5.5-6.5 GHz are ~350-410 s each.

**Highest passing ck frequency of the whole mmd + retime.** This was run by hand on 2026-12-20
with `mmd.py --sweep`'s method: MASH3 25 + 63/64, 6 periods per frequency, ideal ck with 10 %
edges.

| corner | passes | first failure |
|---|---|---|
| tt | 12, 24, 28, 32 GHz | none up to 32 GHz |
| ss_cold | 12, 14, 16, 18, 20, 24, 28 GHz | 32 GHz |
| ff_hot | 12, 16, 18, 20, 22, 24 GHz, also 32, 36 | 28 GHz (retime, see failures-div.md) |

div23t itself counted correctly at every frequency tried, 28 GHz at ff_hot included. The rating
is 1.2 x the ring's top at each corner, about 11.5 GHz at tt if the ring reaches 9.6 GHz. That
leaves more than 2 x margin with ideal edges. The vco bench's run with the ring's own ck is the
real check.

## For the loop deck (spice/pll.sp) and the vco bench

- Decks with the divider need `uic`: the latches have no unique operating point.
- mmdlib.mmd_period_errors(c, f_ck, p, n_periods, name) -> int builds its own deck (ideal ck at
  f_ck, static P). mmdlib.mmd_hook(ck, p, tag) and hook_errors(c, t, cols, n_periods) put the
  divider on a node of a larger deck (the ring's ck). At tt, 9.6 GHz, P = 1 and P = 14 with
  4 periods took ~1 min each.
- Wire loads: mmd.sp puts {cwire} on its own nets, which are also the cells' output ports, so
  those nets carry 2 x cwire. This is conservative.
