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
From zero the bias needed about 10 ns to settle; from its operating point the ring is on frequency
within 0.05 % from 1 to 2 ns at tt and ff_cold. At 10 ns the run pauses (`stop when`, then
`resume`), and the control block finds the last divider edge, its index after the modulator's
release and the ring's frequency over 20 output cycles from 5 ns. It puts the first reference
edge ahead of the loop's mean phase for that edge (the modulator's pattern x, as
model/stepresp.py defines it) by the start error, and releases the PFD 1 ns before it. Both
sources are PULSE sources whose delay is altered at the pause, so the deck runs once and needs no
pre-run. The control block then sets a second stop 1 ns after the last reference edge the bench
asked for, so the run ends at a reference edge count and not at a fixed time.

A phase step into this loop leaves a slow tail on the zero's time constant (R1 C1 = 180 ns): the UP
charge of the step moves C1, and the ring stays off frequency until the tail has gone. We start the
ring slow by just the amount that charge corrects. In the loop's two-state form

    de/dt = -(Kvco / f) (u + R1 Icp e / T)        e: phase error (s), u: C1 against the lock point
    du/dt = Icp e / (C1 T)

the roots solve l^2 + a l + a wz = 0 with a = Kvco Icp R1 / (f T) and wz = 1 / (R1 C1). A start with
e0 = -(df / f) / |l2| excites the fast root alone. The preset is the lock point less
0.4 ns x |l2| x f / Kvco (about 10 mV at tt), and at the pause the control block sets the start
error from the ring it measures, (1 - f_ring / f_target) / |l2|, held within 0.3 to 0.5 ns. That
also takes out the block bench's own preset error (the ring ran 296 ppm slow at the block bench's
lock point at tt).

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

`run_length` plans the deck's last reference edge from the model before the deck runs. The
control block may start anywhere in 0.3 to 0.5 ns, so the plan takes the model's step from
0.5 ns (with the preset that leaves no slow tail) at each of the first 16 start edges, and takes
the latest edge at which the step has settled to a tenth and left a 12-period window within
25 ppm, plus 2 edges. At tt the runs of this work needed one edge more than the plan without the
margin (the deck's ring offset and start edge differ a little from the plan's). The deck ends
about 41 reference edges after the release at tt and 42 at ff_cold, 174 to 180 ns in all, against
the fixed 0.2 us before. A lower start error would end it about 2 edges sooner, but the plan has
to cover the top of the range, because the control block sets the start from the ring it finds.

## P at the mmd pins

P is read half a reference period after each divider edge and compared with model/mash111.py's
sequence for the same registers (row lock_p_sequence).

## Cost

The bench prints the deck's wall time, its time points, its mean step and its seconds a simulated
ns, and its own wall time. These lines are the record design review R9 asks for, so the separate
cost bench was dropped. KLU is no help on this deck (known-here.md).

`python3 benches/cpu_time.py` reads the "wall time: N s" line of every bench's log in
build/signoff/pll/spec/BENCH/POINT/command.log after `signoff run` and prints each with their sum
in core-minutes beside the budget. A bench with no run folder, a folder with no log, or a log
without the line makes it exit 1. `make test` runs it after signoff, and .ci/run prints the total
CI wall time.

## Results

Runs of `signoff sim signoff/pll.toml lock --corner C` (tt at commit 1a00d96, ss_cold at
6edf961, the same lock bench) and `signoff sim signoff/pll.toml power --corner tt` (commit
484dced) on 2026-12-20, with the machine shared by other runs (load 7 to 11 on 8 cores), so the
wall times are about twice what an idle core gives.

| Figure | tt | ss_cold |
|---|---|---|
| freq_error_ppm | 12.01 | 57.82 |
| model_error_pct | 3.99 | 3.82 |
| p_pin_mismatches | 0 of 49 cycles | 0 of 49 cycles |
| start: reference early by, ring slow by | 448.9 ps, 2910 ppm | 495.1 ps, 1986 ppm |
| band, code, lock point, preset | 11, 9, 0.3161 V, 0.3056 V | 18, 9, 0.2728 V, 0.2659 V |
| settled to a tenth (transistors) | 48 ns after the start | 48 ns after the start |
| frequency window | 0.126 to 0.2 us | 0.106 to 0.2 us |
| block measurements (blocklib) | 275 s | 281 s |
| whole deck, 0.2 us at TMAX 3.6 ps | 1537 s, 7.68 s a simulated ns | 1430 s, 7.15 s a simulated ns |
| bench wall time | 1814 s | 1713 s |

Power at tt: total_mw = 0.492 (band 19, code 11, the ring 340 ppm slow before the release),
wall time 429 s (block measurements 99 s, deck 330 s for 36 ns at 9.17 s a simulated ns).

The transistors settle to a static offset of about 10 ps at tt and -5 ps at ss_cold, which the
model (an ideal pump with equal overlap) does not have. It sets the largest difference after the
first 20 ns and does not move the frequency. The start error at ss_cold is near the top of its
range: the block bench's lock point put the ring 900 ppm fast in the deck there, and the control
block added that to the 0.4 ns. doc/plots/lock_tt.png is the tt run's plot.

At ss_hot the same bench (run at commit c0902ae) stopped before its figures: the model's step came
within 3 ps only at the end of the run, so no frequency window was left (failures-lock.md). Its
waveform, read afterwards with the bench's functions, gives a model error of 4.57 % and P equal to
the model's sequence in all 48 cycles; its wall time was 253 s of block measurements and 1225 s of deck.

`python3 benches/cpu_time.py` on the three logs above (lock tt 30.2, lock ss_cold 28.6, power tt
7.2 minutes) gives 65.9 core-minutes.
