# pfd and precnt at doubled wire loads

Both blocks are chains of small gates, and both lost their margin when every local wire went from
0.15 to 0.30 fF (doc/wire-loads.md). The pfd's overlap reached 50 ps at ss_hot against 45, and
precnt miscounted its 12 GHz windows at ss_hot. This note covers what was changed in spice/pfd.sp
and spice/precnt.sp and what the benches gave before and after.

## pfd reset path

The UP-DN overlap is the time from the later set to the reset reaching the outputs, less the time
the set itself takes to reach them. The set path is refn, upset and the upn stack. The reset path
starts at the same upset and runs through the four-input request gate, the reset gate, three delay
inverters and resetn to the upn pull-up. Everything after upn is common to both edges.

We measured each step with a dev deck (the pump bench's overlap deck with the pfd's nodes written
out) at ss_hot, at both wire loads. Times are in ps between vdd/2 crossings.

| Step | 0.15 fF | 0.30 fF |
|---|---|---|
| upset to request (four-high stack, 2 fins) | 18 | 24 |
| request to reset | 8 | 12 |
| reset to resetn (three inverters) | 19 | 24 |
| resetn to upn rising | 11 | 15 |
| upset to upn falling (set path, subtracts) | 14 | 18 |

The request stack is the slowest step and the one that grows most, because each of its three
inner nodes carries a wire and discharges through the whole stack. At 4 fins it takes 13 ps and
18 ps. Its pull-ups only end the reset, and they stay at 1 fin (see failures-gates.md for what
2 fins did to the missing-edge deck). The delay chain is unchanged.

Other trials on the same dev deck, as overlap at ss_hot with 0.30 fF and at ff_cold with 0.15 fF:

| pfd | ss_hot, 0.30 fF | ff_cold, 0.15 fF |
|---|---|---|
| first cut | 50 | 21 |
| one delay inverter (4 fins) in place of three | 31 | 13 |
| three delay inverters at 4, 4 and 6 fins | 43 | |
| request stack at 4 fins (kept) | 38 | 16 |
| request stack at 4 fins, upn pull-up at 3 fins | 34 | 15 |
| request stack at 6 fins | 31 | 14 |
| request, reset gate and upn pull-up at 4 fins, one delay inverter | no pulse | no pulse |

The overlap scales by about 2.2 from ff_cold to ss_hot with doubled wires whichever way it is
built, so the choice is where to put it. We kept the smallest change that leaves about 7 ps at
ss_hot with doubled wires and keeps the fast corners clear of the pump's turn-on.

### Pump bench

Runs of `signoff sim signoff/pll.toml pump --corner C` (and `--at cwire=0.3e-15` for the 0.30 fF
rows) on commit 8830498, 2026-12-21, on the machine shared with the other tracks (load 8 to 9).
The "before" figures are CI 05c634f for 0.15 fF and the wire-load run on 087fe4f for 0.30 fF
(doc/wire-loads.md). The 0.30 fF figure at ss_hot was also rerun on be334f1 and gave 50 ps.

| Corner | wire | pfd_overlap_ps before | after | pump_ton_ps after | inphase_spe_ps after | CPU (s) after |
|---|---|---|---|---|---|---|
| tt | 0.15 fF | 28 | 21 | 3 | 0.222 | 78 |
| ss_cold | 0.15 fF | 32 | 24 | 2 | 1.253 | 84 |
| ss_hot | 0.15 fF | 36 | 26 | 5 | 1.377 | 83 |
| ff_cold | 0.15 fF | 21 | 16 | 2 | -1.552 | 86 |
| ff_hot | 0.15 fF | 24 | 16 | 10 | -0.096 | 70 |
| ss_hot | 0.30 fF | 50 | 38 | 4 | 1.484 | 117 |
| ss_cold | 0.30 fF | 42 | 32 | 3 | 1.395 | 63 |

The limit is 45 ps. missing_edge_errors is 0 in every run, and every other pump row is unchanged.
In CI 05c634f pump_ton_ps was 2, 2, 5, 2 and 4 ps and the bench took 98 to 113 s of CPU a corner.
Note that the overlap is closest to the pump's turn-on at ff_hot (16 ps against 10 ps, before
24 against 4). The start deck at ss_hot with 0.30 fF fell back to its 5 ps grid in this run, which
is where the extra CPU went.

### Loop, pfdcp and vco at tt

`signoff sim signoff/pll.toml loop --corner tt` on commit 9496684 (same pfd devices as 8830498
but 2-fin request pull-ups, the same overlap at tt) gave frac_spur -34.35 dBc (CI 05c634f -34.86)
and rj_integer 3.61 ps (3.629, of which pump and PFD 0.724 ps against 0.813). The overlap the loop
bench measures went from 27.6 to 21.8 ps, and every other loop row is unchanged (198 s CPU).

`signoff sim signoff/pll.toml pfdcp --corner tt` on commit 8830498 gave spe_ps 8.842 (CI 05c634f
9.216), overlap_ps 21.0 (27.5), dead_zone_ps 0 (0) and gain_ua 71.17 (69.6), with 351 s of CPU.
PFDCP_FF_PLACEHOLDER

`signoff sim signoff/pll.toml vco --corner tt` on commit 8830498 gave range_low 3.878 GHz,
range_high 7.928 GHz and ck_rail 1.021, exactly as in CI 05c634f (290 s CPU).

### Fault

tests/faults/pfd_reset_delay_long.patch (two more delay inverters) still applies, with an offset,
but it no longer fails the row. In a copy of the tree with the patch applied, the pump bench gave
31 ps at tt (commit 3ba68d4) and 39 ps at ss_hot (commit 8830498). The same patch with two extra
pairs (seven inverters in all) gave 50 ps at ss_hot on 8830498, so it fails the row, and it has
been proposed for tests/faults/ in its place.

## precnt at 12 GHz

Stages 1 to 3 are clocked by the previous stage's n2, which moves for one ck half period at
most, and each stage's evaluation delay comes off that pulse on the way down the ripple. With the
wires doubled at ss_hot, n2_1's pulse peaked at 0.57 V (vdd 0.665 V), and inside n2_2's dip qb_2
rose only to 0.34-0.38 V before the keeper pulled it back. q2 then settled mid-rail and stages 2
and 3 toggled at random.

The n2 drivers and the qb drivers of stages 1 to 3 are now 4 to 6 fins (21 fins more in all), so
each finishes early in its clock pulse. Stage 0 and the en gate are unchanged, so the ring's load
on ck is the same. With the wires doubled at ss_hot, n2_1's pulse is now 32-33 ps wide at vdd/2
and n2_2's dip 34-35 ps (27-28 and 23-25 ps before).

Highest ck frequency counted right by a dev deck (ideal ck, one 64-cycle window, every stage's
toggle count checked):

| Corner | wire | before | after |
|---|---|---|---|
| ss_hot | 0.15 fF | 13 GHz | 18 GHz or more |
| ss_hot | 0.30 fF | below 12 GHz | 15 GHz (stage 0 fails first at 16) |
| ss_cold | 0.30 fF | 12 GHz | 16 GHz or more |
| tt, ss_cold, ff_cold, ff_hot | 0.15 fF | | 18 GHz or more |

18 GHz was the highest frequency tried.

### precnt bench

Runs of `signoff sim signoff/pll.toml precnt --corner C` on commit 9496684, 2026-12-21 (machine
load 6 to 9). The "before" figures are CI 05c634f (0.15 fF), the wire-load run on 087fe4f
(0.30 fF, ss_cold) and a rerun on be334f1 (0.30 fF, ss_hot, 80 s CPU).

| Corner | wire | count_errors before | after | CPU (s) before | after |
|---|---|---|---|---|---|
| tt | 0.15 fF | 0 | 0 | 77 | 59 |
| ss_cold | 0.15 fF | 0 | 0 | 78 | 45 |
| ss_hot | 0.15 fF | 0 | 0 | 65 | 46 |
| ff_cold | 0.15 fF | 0 | 0 | 81 | 54 |
| ff_hot | 0.15 fF | 0 | 0 | 63 | 54 |
| ss_hot | 0.30 fF | 4 | 0 | 80 | 56 |
| ss_cold | 0.30 fF | 0 | 0 | | 47 |

gate_offset_errors is 0 in every run. The CPU times depend on the load and are not a change of
the bench.

The vco bench above loads the ring with this precnt. A dev deck at tt (ideal 6.5 GHz ck, en high
for 128 cycles) gave 14.5 uW from vdd while counting (13.8 uW before) and 1.17 uW with en low,
as before. precnt is off in lock, so the lock power does not change.
