# Lock bench, power bench and CI time: notes

The lock bench runs the corner's whole transistor deck (spice/pll.sp with every block in
transistors, mash111 in d_cosim through Verilator) at 22 + 16/64 from a stated reference phase
error, and compares the loop's phase error with the event model (model/stepresp.py) on the same
start and the same P sequence. It is `python3 benches/loop.py lock`, bench `lock` in
signoff/pll.toml. The power bench is the same deck at 26, integer, for a short locked run.

## Set-up from the blocks

Everything the deck needs comes from `blocklib.measure(c, [22.25], {"lock", "filter", "pfd"})` in
the same call: the band search's band, the trim's code, the lock point and the local Kvco, the UP
and DN current at that code, R1, C1 and C2 fitted to the filter's AC run, and the UP-DN overlap.
The bench runs no other block deck. The deck is tolerant of the lock point's error, because the
control block sets the start from the ring it finds: the preset aims at a start of 0.4 ns, and the
start range of 0.2 to 0.5 ns takes a lock point off by -1300 to +650 ppm of f (about -1.8 to
+0.9 mV at tt). Kvco scales the correction to C1's voltage (500 to 900 ppm), so 10 % on Kvco moves
the start by about 12 ps and leaves a slow tail of about 2 ps.

## Start

The deck starts with bias, V-to-I and ring at their operating point for the band and the preset
(`vcolib._core_ic`, one DC run with the ring stopped), vctrl and C1 precharged, the PFD held in
reset and every other node at zero (`uic`, because the divider's latches have no operating point).
At 10 ns the run pauses (`stop when`, then `resume`), and the control block finds the last divider
edge, its index after the modulator's release and the ring's frequency over 20 output cycles from
6 ns. It puts the first reference edge ahead of the loop's mean phase for that edge (the
modulator's pattern x, as model/stepresp.py defines it) by the start error, and releases the PFD
1 ns before it. Both sources are PULSE sources whose delay is altered at the pause, so the deck
runs once and needs no pre-run. The control block then sets a second stop 1 ns after the run's
last reference edge (see Run length), so the run ends at a reference edge count and not at a
fixed time.

A phase step into this loop leaves a slow tail on the zero's time constant (R1 C1 = 180 ns at tt):
the UP charge of the step moves C1, and the ring stays off frequency until the tail has gone. We
start the ring slow by just the amount that charge corrects. In the loop's two-state form

    de/dt = -(Kvco / f) (u + R1 Icp e / T)        e: phase error (s), u: C1 against the lock point
    du/dt = Icp e / (C1 T)

the roots solve l^2 + a l + a wz = 0 with a = Kvco Icp R1 / (f T) and wz = 1 / (R1 C1), and a start
with e0 = -(df / f) / |l2| excites the fast root alone. C2 and the sampling move that start by 1 to
4 % (4 % at ss_hot, where the roots are only three apart), so `fast_gain` finds it on the event
model itself: two runs of the model from the preset's ring offset, the slow tail read as the
step's change between reference edges 50 and 90, and the start error where that change vanishes.
The preset is the lock point less 0.4 ns over that gain (about 10 mV at tt), and at the pause the
control block sets the start error from the ring it finds, held within 0.2 to 0.5 ns.

The ring it finds must be the ring at C1's voltage. With `uic` vctrl is about 3.5 mV above its
initial condition 0.1 ns into the run (tt, CI 05c634f; the cause was not traced) and relaxes to
C1 through R1 with a time constant near 6 ns, so the ring slows by about 1400 ppm between 2 and
14 ns. The deck of CI 05c634f counted the ring from 5 ns and read it 300 to 700 ppm faster than
it ran at the release, which put the start 20 to 100 ps away from the one that leaves no tail. The model was given yet
another reading (all cycles from 5 ns to the release), so model and transistors carried slow
tails of different sizes (at tt 2x the model's tail alone kept its spans above 25 ppm, and the run
gave no figure). Now the control block counts the ring from 6 ns, takes vctrl's mean over the same
cycles and C1's voltage at the pause, and moves the count to C1's voltage with the block's Kvco:

    f_c1 = f_ring + Kvco (v_c1 - mean vctrl)

The model's preset is the same f_c1, read from the waveform (`ring_at_c1`).

## Comparison with the model

`compare_step(transistor, model, pattern)` in benches/loop.py. Each record is the phase error at
successive reference edges, divider edge minus reference edge. The model's run with no start error
is the modulator's deterministic pattern, and it is taken out of both. The error is the largest
|transistor - model| from the first edge to the edge after which the model's step stays within a
tenth of its peak, as a share of that peak. The model starts from the transistors' own start: the
measured offset from the mean phase and the ring's measured frequency before the release as its
preset. tests/test_lockcompare.py checks known answers (a factor of 2, a one- and a three-edge time
shift, a swapped sign, the pattern left in, unequal records in both orders, records too short,
missing and garbled input).

## Frequency

We count output cycles C between two divider edges and correct both ends by the ring's phase in
the model's run without start error, psi = x - f e0 (periods):

    f = (C - (psi_b - psi_a)) / (t_b - t_a)

The count itself is checked against the divider's sequence. At 22 + 16/64 the P sequence repeats
every 8 divider periods (6 7 5 8 4 9 4 7, 178 ring cycles), and what the model misses of the
loop's response to it repeats with it: against the model the transistors' phase error jumps by
about 4 ps at the pattern's 280 ps peak and decays over the next 8 edges. Pairs of edges a whole
number of periods apart (`pattern_period`, `window_span`) take that residue out, where pairs half
the window apart (9 or 10 periods) read it. On the tt and ff_cold runs of commit ab10811 and
8d615e2 the spread between pairs fell from 134 and 146 ppm to 13 and 25 ppm.

The window starts once the model's step moves its spans by at most 25 ppm (FREQ_BIAS; the fast
root still moves the phase by its own size over about 26 ns), but never before reference edge 25
(FREQ_FIRST). It holds 10 divider periods or more and ends at the run's last reference edge. The
figure is the mean over its pairs, three spans of 8 periods in a window of 10.

The edge 25 floor (tested in tests/test_lockcompare.py) is there for ss_cold. Its model settles sooner than tt's (the criterion picks
edge 19 or 20 there, against 25 to 29 at the other corners), but the transistors do not. Read
over 8 divider periods, their frequency swings to -110 to -190 ppm near edge 20 and comes back
over about 7 edges, while the model's step moves the same spans by 13 to 25 ppm. A window from
edge 20 sat on that swing and read 91 to 123 ppm (Results, attempt 4).

The transistors settle faster than the model (at tt their step is 11 ps ahead of the model's at
edge 8 of a 348 ps step), so the model's 25 ppm overstates what the step leaves in the figure. Read
on the tt waveform of commit 7129aeb, windows of 12 periods from edge 20 on gave 3 to 26 ppm,
and the window that criterion picks (edges 26 to 38) 3.2 ppm with 5 spans and 0.2 ppm with
3 (edges 27 to 37). Cutting the window from 12 to 10 periods thus costs little next to the 100 ppm
limit, while a bias of 40 or 50 ppm, or a single span, would have saved two more edges with
figures of 2 to 21 ppm there. We kept 25 ppm and three spans, so a figure near the limit still
means a loop that is off frequency and not one that is still settling.

## Run length

`run_length` plans the deck's end from the model before the deck runs. The control block may start
anywhere in 0.2 to 0.5 ns, so the plan cuts that range into slices of 0.05 ns. For each slice it
takes the model's step from the slice's top (with the preset that leaves no slow tail) at each of
the first 16 start edges, and takes the latest edge at which the step has settled to a tenth and
left a 10-period window within 25 ppm, plus one edge (the deck's ring offset and start edge differ
a little from the plan's). The slices' ends go into the control block, which ends the run by the
slice its start error falls in. At tt the ends run from 37 edges (start up to 0.25 ns) to 40
(0.5 ns). A lower start range would not buy much: the fast root (about 26 ns) has to bring the
step's move of the spans from thousands of ppm down to 25, and on the plan of CI 05c634f's tt loop
0.15 ns ends only 2 edges before 0.25 ns.

## P at the mmd pins

P is read half a reference period after each divider edge and compared with model/mash111.py's
sequence for the same registers (row lock_p_sequence).

## Power

The power bench runs the same deck at 26, integer, with start error 0. Its band comes from a pilot
of the bare ring at three bands and its preset from two points of the picked band with the ring's
loads (3 ring cycles each). P is held at 10 by DC sources, where mash111 in integer mode holds it,
so the power deck builds no modulator (the Verilator build alone costs 18 s of CPU).

The power deck has its own start timing. Its modulator pattern is flat, so the reference is
placed from the first divider edge (about 4 ns at tt) with the ring counted over 12 cycles from
4 ns, and the run pauses at 6.5 ns instead of 10 ns. The first reference edge then comes at about
8 ns. The deck ends 1 ns after the second reference edge, and the figure is the mean of i(vdd)
over the one reference cycle between them, about 13 ns of deck in all. On a run of eight cycles
(grid 50, tt, commit 0abc24d) the first cycle read 0.4667 mW, the first two 0.4668 mW and all
eight 0.4671 mW, so one cycle is within 0.1 % of the longer window. The deck also runs with
reltol 3e-3 and abstol 1e-10. With the default abstol it took 6.9 Newton iterations a time point
(18007 over the first 10 ns at tt), against 4.7 for the lock deck, and with the looser tolerances
4.1 (reltol 3e-3 alone: 6.6), while the mean supply current over 6 to 10 ns moved by 0.02 %
between those two. The figure itself moved from 1.148 to 1.149 mW (Results, attempt 4).

## Cost

The bench prints the deck's wall time, its time points, its mean step and its seconds a simulated
ns, and its CPU and wall time (`sr.times`). KLU is no help on this deck (known-here.md).

The CPU goes almost all into the whole deck, about 5.4 to 6.8 s a simulated ns on one thread
depending on the machine's load, and the rest into the block measurements (2 to 4 minutes for
lock, 1 to 2 for power) and the Verilator build of mash111 (18 s of CPU, mostly the compile of
Verilator's own runtime). A coarser grid does not buy much: 40 steps a cycle cut the time points by
a fifth against 50, but each point took more Newton iterations, and in two decks run side by side
(tt on 40 steps, ff_cold on 60) the CPU a simulated ns was the same. The deck's length is set by
the frequency window, and the lock bench cannot end much sooner while the window waits for the
model's step to move its spans by at most 25 ppm.

What sets that length is the fast root (about 26 ns at tt, 28 ns at ss_hot). The model's step
from 0.35 ns moves the spans by thousands of ppm at first, so 25 ppm is reached only about 100 ns
after the release, and the 10-period window and the 14.6 ns before the release take the deck to
165 to 175 ns at tt and ff_cold. At 5.5 to 6.9 CPU-seconds a simulated ns under CI's load that is
15 to 20 minutes of deck at the two corners, and 10 minutes a corner would need a deck of 70 to
80 ns, which holds the step's comparison (about 13 edges) but no settled frequency window. So the
remaining levers were the CPU a simulated ns and the block measurements, and attempt 4 tried
them:

- The ff corners at 40 steps. The deck still stops on a time step too small within the first
  nanosecond at ff_cold (0.08 to 0.52 ns) whatever the method or tolerance, and at 4.37 ns at
  ff_hot in CI e5cab68 (doc/dev/failures-lock.md). The start from the ring at C1's voltage did
  not remove it, so the ff corners keep 60 steps. Their grid ladder now starts at 60 (commit
  993973a), which saves the run that stopped (about 30 s of CPU at ff_hot in CI e5cab68, where
  it stopped at 4.37 ns). No ff run has been made on that commit.
- Tolerances. The lock deck's steps are all held at TMAX (mean step 4.47 ps against 4.49), so
  the tolerances act only through the Newton iterations, 4.7 a point at tt and 4.2 at ff_cold
  (60 steps). Over the first 10 ns at tt, abstol 1e-11 or 1e-10 cut them by 4 to 7 % and
  reltol 3e-3 changed the CPU by about as much as the load did (57 to 69 s for the same deck).
  This is not worth a change in the figures' solver, so the lock deck keeps the defaults. The
  power deck was the exception (see Power).
- Block measurements. They take 48 to 66 s of the 835 to 1069 s a lock corner costs here, and
  each part is used by the deck or the model: presets, the filter fit (R1, C1, C2), the PFD's
  overlap (the model's t_pfd), the band search with its twins, and the pump at the trimmed code
  alone.

`python3 benches/cpu_time.py` sums the "cpu time" and "wall time" lines of every bench's log after
`signoff run`.

## Results

Runs of `signoff sim signoff/pll.toml lock --corner C` (with `--out` to run two at once) on
2026-12-21, one ngspice thread a run, with the machine shared by the other tracks. "Before" is
commit be334f1, whose lock bench is that of CI 05c634f (same figures at tt). "Start fix" is
commit 7129aeb (ring at C1's voltage, `fast_gain`, the run's end by slices, window of 12 periods,
margin 2), "after" commit b627691 (window of 10 periods, margin 1; commit 7c6363f, which mends
the power deck, writes the same lock deck). The load is the range of
`uptime`'s one-minute figure during the run, on 8 cores.

| Figure | tt before | tt start fix | tt after | ff_cold before | ff_cold start fix | ff_cold after |
|---|---|---|---|---|---|---|
| freq_error_ppm | 45.36 | 9.88 | 3.24 | 70.08 | 1.49 | 3.12 |
| model_error_pct | 1.47 | 3.39 | 3.39 | 5.34 | 2.26 | 2.26 |
| p_pin_mismatches | 0 of 45 | 0 of 43 | 0 of 40 | 0 of 46 | 0 of 45 | 0 of 42 |
| start: reference early by | 303 ps | 348 ps | 348 ps | 303 ps | 438 ps | 438 ps |
| ring at the release (at C1's voltage) | -1754 ppm | -1670 (-2213) ppm | -1670 (-2213) ppm | -2035 ppm | -2012 (-2927) ppm | -2012 (-2927) ppm |
| frequency window (reference edges), spans of 8 | 20 to 43, 16 | 25 to 41, 9 | 26 to 38, 5 | 24 to 44, 13 | 26 to 43, 10 | 28 to 40, 5 |
| spread between spans | 72.9 ppm | 42.7 ppm | 27.2 ppm | 38.3 ppm | 22.3 ppm | 22.3 ppm |
| deck length, grid | 188 ns, 40 steps | 180 ns, 40 | 168 ns, 40 | 192 ns, 60 (40 stopped) | 188 ns, 60 (40 stopped) | 176 ns, 60 (40 stopped) |
| time points | 41993 | 40193 | 37509 | 64212 | 62825 | 58808 |
| CPU a simulated ns | 5.71 s | 3.65 s | 5.53 s | 6.90 s | 6.91 s | 7.44 s |
| block measurements (wall) | 124 s | 44 s | 70 s | 114 s | 44 s | 67 s |
| CPU time | 876 s | 699 s | 849 s | 1117 s | 1058 s | 1222 s |
| wall time | 1197 s | 700 s | 1000 s | 1439 s | 1341 s | 1376 s |
| load | 7 to 13 | 5.6 to 7 | 8 to 11 | 8 to 13 | 8 to 11.5 | 5.6 to 10 |

The start fix took out the slow tails that set lock_freq before. The transistors now settle flat
(to 8 to 12 ps less the pattern, against the model's 0) from about edge 20, and the spread between
spans fell from 73 to 27 ppm at tt. model_match rose at tt from 1.47 to 3.39 % because the model now gets the
ring at C1's voltage, and its step is slower than the transistors' (93 against 82 ps at edge 8);
with the old preset the two happened to agree better over the first edges. The deck is 11 %
shorter at tt and 8 % at ff_cold (time points). The CPU a simulated ns follows the load as before (3.6 s at a load of
6, 5.5 to 6.9 s at 8 to 13), and the block measurements' wall time moves with it, so the CPU
times say less than the points: at a load like CI's the tt bench took 849 s of CPU against 876 s
for the before run in the same period, and ff_cold 1222 s against 1117 s, its deck at 7.44 s a
simulated ns against 6.90 s.

With the wire loads doubled (`signoff sim signoff/pll.toml lock --corner tt --at cwire=0.3e-15`,
commit b627691, load 8 to 11.5) the bench gives a figure again: 9.37 ppm, 4.13 % and 0 of 40
cycles, from a start 418 ps early with the ring at -2641 ppm at C1's voltage, the window from edge
26 to 38 (5 spans, spread 18.1 ppm). The deck ran 168 ns (37580 points, 5.14 s a simulated ns),
and the bench took 663 s of CPU and 931 s of wall time, 68 s of it block measurements.

At ss_hot (commit b627691, load falling from 10 to 1 during the run) the bench gave 18.90 ppm,
4.75 % and 0 of 48 cycles, against 33.84 ppm, 4.24 % and 0 of 55 in CI 05c634f. The start was
421 ps early with the ring at -4638 ppm at C1's voltage, the window ran from edge 33 to 46 (6 spans,
spread 8.5 ppm), and the deck ran 200 ns against 228 ns (44705 points against 50964, 4.21 s a
simulated ns). The bench took 880 s of CPU and 902 s of wall time, 60 s of it block measurements.

Power at tt, `signoff sim signoff/pll.toml power --corner tt`:

| Run | total_mw | CPU | wall | block measurements (wall) | deck |
|---|---|---|---|---|---|
| commit 9ae3e11 (static P, pilot at 3 bands) | 0.467 | 202 s | 201 s | 52 s | 21 ns, 5567 points |
| commit 07a233d with grid 30 tried first (stopped, then 40) | 0.467 | 265 s | 265 s | 73 s | 24 ns, 6200 points |
| commit 0abc24d, 2 cycles, grid 40 | 0.467 | 298 s | 376 s | 132 s | 24 ns, 6197 points |
| commit 0abc24d, 8 cycles, grid 50 | 0.4671 | 404 s | 424 s | 90 s | 48 ns, 15538 points |
| commit 7c6363f (circuits of CI 05c634f), load 1 to 3 | 1.100 | 180 s | 180 s | 39 s | 21 ns, 5523 points |

The earlier notes give 0.492 mW for commit 484dced (36 ns of deck, an older circuit, 429 s of
wall time on a loaded machine). Grid 30 stopped on a short time step at tt as well, so 40 is the
power deck's first grid too.

The transistors settle 8 to 12 ps (less the pattern) away from the model's 0 at tt and ff_cold, an
offset the model (an ideal pump with equal overlap) does not have. It builds up once the step is
below about 30 ps (edges 13 to 20) and does not move the frequency after that.
doc/plots/lock_tt.png is the plot of the tt "after" run above (commit b627691).

## Attempt 4: the start at ss_cold and the cost a corner

Runs of `signoff sim signoff/pll.toml lock --corner C` and `... power --corner tt` on 2026-12-21
(13:00 to 14:00 UTC), each in a copy of the worktree at the commit named, one ngspice thread a
run, three runs at a time beside the other tracks (`uptime` one-minute load 4.4 to 7.5, falling
to 1.3 at the end). "CI" is the lock bench of CI e5cab68 (two cores, two benches at a time), whose
lock deck is that of commit 5e36ea6.

At ss_cold the start that leaves no slow tail in the model was 537 ps, past the old range's
0.5 ns end. Letting the start follow the ring's offset (range to 0.7 ns, commit 09768c1) made
lock_freq worse, 123.25 ppm, and a smaller start (aim 0.25 ns, landing at 351 ps) gave
94.95 ppm. In all three runs the transistors' frequency swings below the lock point near edge 20
and comes back over about 7 edges, a swing the model does not have (Frequency). The held start
was therefore not the cause. The window now starts at edge 25 at the earliest (commit afc9072,
start range back to 0.2 to 0.5 ns), which gives 43.90 ppm at ss_cold and leaves tt as it was,
since tt's window starts at edge 25 anyway.

| Figure | ss_cold CI | ss_cold 09768c1 (range 0.7 ns) | ss_cold 09768c1, aim 0.25 ns (not committed) | ss_cold afc9072 | tt 09768c1 | tt afc9072 |
|---|---|---|---|---|---|---|
| freq_error_ppm | 91.18 | 123.25 | 94.95 | 43.90 | 14.45 | 14.45 |
| model_error_pct | 4.16 | 3.76 | 3.93 | 4.16 | 3.23 | 3.23 |
| p_pin_mismatches | 0 of 34 | 0 of 34 | 0 of 33 | 0 of 38 | 0 of 39 | 0 of 39 |
| start: reference early by | 500 ps (held) | 537 ps | 351 ps | 500 ps (held) | 286 ps | 286 ps |
| ring at the release (at C1's voltage) | -1452 (-2280) ppm | -1452 (-2280) ppm | -848 (-1487) ppm | -1452 (-2280) ppm | -1141 (-1810) ppm | -1141 (-1810) ppm |
| frequency window, spans of 8 | 20 to 32, 5 | 20 to 32, 5 | 19 to 31, 5 | 25 to 36, 4 | 25 to 37, 5 | 25 to 37, 5 |
| spread between spans | 114.8 ppm | 110.2 ppm | 53.2 ppm | 68.6 ppm | 29.0 ppm | 29.0 ppm |
| deck length, time points | 144 ns, 32184 | 144 ns, 32176 | 140 ns, 31320 | 160 ns, 35764 | 164 ns, 36623 | 164 ns, 36623 |
| CPU a simulated ns | 6.50 s | 6.54 s | 5.62 s | 5.71 s | 6.37 s | 5.87 s |
| block measurements (wall) | 65 s | 66 s | 48 s | 59 s | 64 s | 58 s |
| CPU time | 998 s | 969 s | 835 s | 971 s | 1069 s | 1017 s |
| wall time | 1002 s | 1009 s | 836 s | 974 s | 1109 s | 1020 s |

On commit 993973a at tt (load 1 to 2) the bench read the same 14.45 ppm, 3.23 % and 0 of 39
cycles, its deck at 5.68 s a simulated ns, in 975 s of CPU and 976 s of wall time.

The ss_cold deck grows by 16 ns (11 %), so at CI's 6.5 s a simulated ns it should take about
1110 s, inside the 20-minute cap but over R9's plan of 15. tt, ff_cold, ff_hot and ss_hot keep
their decks, because their windows already start at edge 25 to 33. Note that the spread between
spans at ss_cold (68.6 ppm over 4 spans) is still larger than at tt, so the swing has not gone
by edge 25. It has shrunk enough to leave the figure at less than half the limit.

At ff_cold the deck of commit afc9072 is that of CI e5cab68 (the window starts at edge 26 there),
and the run read the same figures: 16.75 ppm, 1.63 % and 0 of 41 cycles, from a start 354 ps
early with the ring at -2351 ppm at C1's voltage, the window from edge 26 (6 spans, spread
44.8 ppm). The deck ran 172 ns on 60 steps after the 40-step run stopped (57489 points, 7.50 s a
simulated ns against 8.84 in CI), and the bench took 1368 s of CPU and 1371 s of wall time (83 s of it block measurements), with
the load falling from 5 to 0.3 during the run. So ff_cold stays over the 20-minute cap even on a
quiet machine, and so do ff_hot and ss_hot (not run here; 1487 and 1313 s in CI e5cab68).

Power at tt, both in the same period (load 6.0 to 6.7):

| Run | total_mw | phase error at the reference edges | deck | block measurements (wall) | CPU | wall |
|---|---|---|---|---|---|---|
| commit 09768c1 (two cycles, pause at 10 ns, default tolerances, 5 tuning cycles) | 1.148 | 1 2 3 ps | 21 ns, 5523 points, 10.84 s a simulated ns | 56 s | 285 s | 285 s |
| commit 42ec0a6 (one cycle, pause at 6.5 ns, reltol 3e-3 and abstol 1e-10, 3 tuning cycles) | 1.149 | 2 -1 ps | 13 ns, 3426 points, 6.10 s a simulated ns | 53 s | 133 s | 133 s |

On commit 993973a (load 1.5 to 2) the same run read 1.149 mW in 121 s of CPU and wall time.
The CPU falls by 53 %, so the 340 s of CI e5cab68 should become about 160 s (2.7 minutes) at
CI's load, within the 4-minute cap. The figure moves by 0.1 %, against a limit of 20 mW.
