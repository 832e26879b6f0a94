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
The bench runs no other block deck.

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
root still moves the phase by its own size over about 18 ns), holds 12 divider periods or more,
and ends at the run's last reference edge. The figure is the mean over its pairs.

## Run length

`run_length` plans the deck's end from the model before the deck runs. The control block may start
anywhere in 0.2 to 0.5 ns, so the plan cuts that range into slices of 0.05 ns. For each slice it
takes the model's step from the slice's top (with the preset that leaves no slow tail) at each of
the first 16 start edges, and takes the latest edge at which the step has settled to a tenth and
left a 12-period window within 25 ppm, plus 2 edges (the deck's ring offset and start edge differ
a little from the plan's). The slices' ends go into the control block, which ends the run by the
slice its start error falls in. At tt the ends run from 39 edges (start up to 0.25 ns) to 42
(0.5 ns). A start of 0.15 ns would still need 37, because the fast root (about 26 ns) has to bring
the step's move of the spans from thousands of ppm down to 25.

## P at the mmd pins

P is read half a reference period after each divider edge and compared with model/mash111.py's
sequence for the same registers (row lock_p_sequence).

## Power

The power bench runs the same deck at 26, integer, with start error 0. Its band comes from a pilot
of the bare ring at three bands and its preset from two points of the picked band with the ring's
loads (5 ring cycles each). P is held at 10 by DC sources, where mash111 in integer mode holds it,
so the power deck builds no modulator (the Verilator build alone costs 18 s of CPU). The deck ends 1 ns after the third reference edge, and the figure is
the mean of i(vdd) over the two reference cycles between the first and the third edge, about
24 ns of deck in all. On a run of eight cycles (grid 50, tt) the first two read 0.4668 mW, the
first one 0.4667 mW and all eight 0.4671 mW, so two cycles are within 0.1 % of the longer window.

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

`python3 benches/cpu_time.py` sums the "cpu time" and "wall time" lines of every bench's log after
`signoff run`.

## Results

Runs of `signoff sim signoff/pll.toml lock --corner C` and `... power --corner tt` on 2026-12-21,
one ngspice thread a run, with the machine shared by other tracks (load 6 to 12 on 8 cores), so
CPU times moved by about a fifth with the load. "Before" at tt is commit ab10811; before at
ff_cold is the run of commit 8d615e2 (2026-12-20, a version that printed no CPU time). "After" is
the bench of commit 0abc24d for lock; the power runs are listed with their commits below.

| Figure | tt before | tt after | ff_cold before | ff_cold after |
|---|---|---|---|---|
| freq_error_ppm | 4.09 | 18.98 | 0.13 | 13.43 |
| model_error_pct | 3.54 | 2.54 | 2.24 | 1.78 |
| p_pin_mismatches | 0 of 48 | 0 of 43 | 0 of 48 | 0 of 44 |
| start: reference early by | 439 ps | 445 ps | 392 ps | 370 ps |
| frequency window (reference edges), pairs | 25 to 44, 10 of 9 periods | 26 to 41, 8 of 8 | 26 to 44, 9 of 9 | 26 to 42, 9 of 8 |
| spread between pairs | 134 ppm | 32 ppm | 146 ppm | 27 ppm |
| deck length, grid | 200 ns, 50 steps | 180 ns, 40 steps | 200 ns, 60 steps | 184 ns, 60 steps (40 stopped) |
| time points | 55854 | 40206 | 66981 | 61559 |
| block measurements (wall) | 160 s | 281 s | 341 s | 243 s |
| CPU time | 1214 s | 1337 s | not printed | 1436 s |
| wall time | 1248 s | 1499 s | 2025 s | 1501 s |

At ss_hot the bench of commit 07a233d (the same lock code) gave 24.97 ppm, 5.29 % and 0 of 57
cycles, from a start 479 ps early, with the window from edge 39 to 55 (9 pairs of 8 periods,
spread 6.6 ppm). The deck ran 236 ns on 40 steps (52761 points), and the bench took 1093 s of
CPU and 1093 s of wall time, 251 s of it block measurements. The machine's load fell from about
8 to 1 during that run, and its deck took 3.6 s a simulated ns against 6.8 s at tt and ff_cold
under a load of 8 to 12, so the CPU times above depend on the load as much as on the bench.

The same tt bench (commit 9ae3e11) run again at a load of about 1 gave the same figures (18.98 ppm,
2.54 %, 0 of 43) in 817 s of CPU and 817 s of wall time, 196 s of it block measurements.

Read again with the new frequency spans, the two "before" waveforms give 7.09 ppm (spread 13 ppm)
at tt and 2.40 ppm (spread 25 ppm) at ff_cold, so the estimator alone moves the figure by a few
ppm. The new runs put the window about 4 edges earlier, where the loop's residual settling adds
10 to 15 ppm; every figure stays far inside its limit (100 ppm, 20 %, 0).

Grids at tt (copies of the bench at commit 79b9ff2, both started from zero with the pause at
15 ns, read over the same window of edges 25 to 39): 40 steps a cycle gave 26.3 ppm and 2.70 %,
50 steps 17.8 ppm and 2.76 %. At ff_cold both before and after ran on 60 steps.

Power at tt, `signoff sim signoff/pll.toml power --corner tt`:

| Run | total_mw | CPU | wall | block measurements (wall) | deck |
|---|---|---|---|---|---|
| commit 9ae3e11 (static P, pilot at 3 bands) | 0.467 | 202 s | 201 s | 52 s | 21 ns, 5567 points |
| commit 07a233d with grid 30 tried first (stopped, then 40) | 0.467 | 265 s | 265 s | 73 s | 24 ns, 6200 points |
| commit 0abc24d, 2 cycles, grid 40 | 0.467 | 298 s | 376 s | 132 s | 24 ns, 6197 points |
| commit 0abc24d, 8 cycles, grid 50 | 0.4671 | 404 s | 424 s | 90 s | 48 ns, 15538 points |

The earlier notes give 0.492 mW for commit 484dced (36 ns of deck, an older circuit, 429 s of
wall time on a loaded machine). Grid 30 stopped on a short time step at tt as well, so 40 is the
power deck's first grid too.

The transistors settle to a static offset of about 10 ps at tt and ff_cold, which the model (an
ideal pump with equal overlap) does not have. It sets the largest difference after the first
20 ns and does not move the frequency. doc/plots/lock_tt.png is the plot of the tt "after" run above.
