# Event model of the loop: start-up, lock time and the step response

The loop is simulated edge by edge in `model/stepresp.py`, and `model/acquire.py` runs the
whole start-up on it. Both take every analog parameter from the corner's block measurements
(benches/blocklib.py), and every decision of the logic from `model/calib.py`. Nothing in them is
bounded by seconds: runs stop after a count of reference cycles or events.

## The event loop

Between two events the pump current I is constant, so the filter has an exact solution. With
the total charge Q = C1 v1 + C2 v2 and the difference d = v2 - v1 (v2 is vctrl, v1 the node of
C1):

    Q(t)  = Q0 + I t
    d(t)  = d_inf + (d0 - d_inf) exp(-t / tau)        tau   = R1 C1 C2 / (C1 + C2)
                                                      d_inf = I R1 C1 / (C1 + C2)
    v2(t) = a + b t + c exp(-t / tau)                 a = (Q0 + C1 d_inf) / Ct,  b = I / Ct,
                                                      c = C1 (d0 - d_inf) / Ct

C2 = 0 is the limit tau = 0, where vctrl jumps by I R1 at each pump edge. The ring's phase in
cycles is the integral of f(v2(t)). For a straight tuning line (the step response) the integral
is exact. For a measured tuning curve (start-up) it is a three-point Gauss-Legendre sum over the
interval, which is at most a reference period long and shorter than tau, so its error is far
below a ppm of the cycle count. A divider edge falls where the phase reaches the running
interval's ratio, found by Newton's method on the same integral. It starts from the secant over
the whole interval and takes two or three evaluations (at most 30). The phase left over at the
edge is carried into the next interval, so the edge's tolerance does not accumulate.

The events are a reference edge, a divider edge and the end of the PFD's reset. The PFD is the
tri-state type. A reference edge sets UP and a divider edge sets DN. Once both are set, both stay
on for the measured overlap t_pfd and then clear, so the net charge of the overlap is
(I_up - I_dn) t_pfd. An edge that finds its own output already set is lost (a cycle slip), and so
is an edge that arrives during the reset. The PFD's propagation delay is common to both inputs
and does not enter.

The divider's intervals follow the modulator: NINT ring cycles until the first edge after the
modulator's release, then 16 + P[j - 1] for interval j, with P from `model/mash111.py` at its
default width (18 bits) and the register seeds (1, 0, 0).

## The step response for the lock bench

`stepresp.phase_error(loop, p, nint, cycles, offset, start_edge=64, vpre=None)` returns the
divider edge minus the reference edge at each of `cycles` reference edges, in seconds, and a dict
with vctrl at each reference edge, the first reference edge's time and the count of lost edges.

| Argument | Meaning |
|---|---|
| loop | `MeasuredLoop(icp_up, icp_dn, kvco, r1, c1, c2, n, t_pfd, vlock=0.325, f_ref=250e6)`: the pump's currents at the trimmed code and the lock point (A), Kvco at the lock point (Hz/V), the fitted filter (Ohm, F), the mean ratio, the PFD's overlap (s) and the vctrl at which the ring runs at n f_ref |
| p | the P sequence the deck ran, from `mash111.mash111(...)`, at least start_edge + cycles + 4 long and a few thousand values for a stable mean phase |
| nint | NINT, the length of the first interval |
| cycles | reference edges in the record |
| offset | the first reference edge's distance from the loop's mean phase, s, positive when the reference is late (the lock bench uses 0.3 to 0.5 ns) |
| start_edge | the divider edge at which the record starts; reference edge k is paired with divider edge start_edge + k |
| vpre | the preset vctrl at which C1 and C2 start (default vlock) |

The loop's mean phase is taken from `stepresp.mean_phase_offsets(p, nint, n)`. Its x[j] is where
divider edge j lies against a reference at the mean ratio, in ring periods, less the mean of x over
the edges from 64 to the end of p. The record starts with divider edge start_edge at t = 0 and the
first reference edge at -x[start_edge] / f(vpre) + offset, f(vpre) being the ring's frequency at
the preset. The lock bench places its own first reference edge by the same x, so that both
records start from the same error.

`stepresp.step_response(...)` takes the same arguments and returns the record at the offset less
the record at zero offset (the modulator's deterministic pattern), together with that pattern.
The lock bench removes the same pattern from the transistor record before the comparison.

## Start-up and lock time

`acquire.lock_time_us(blocks, ns=range(20, 27))` returns the worst lock time in microseconds over
the ratios and 64 counter phases (fixed seed), and a dict by ratio with the worst and mean lock
time, the latest CLOSE and lock-detector times, the bands and codes chosen, and the worst band
residual and Kvco count error of the calibration. A target that no band reaches, or a Kvco count
that is not positive, raises `CalibrationFailed`. A loop that has not settled 1000 reference
cycles after CLOSE raises `NotLocked`. Neither gives a number.

The calibration is replayed on the held ring. The ring's phase runs on across every band and
preset change, and a window counts the ring's rising edges between its two reference edges, so
each window's count comes from where the ring's cycle falls at that moment. The counter phase that
is drawn is the ring's phase at reset and the divider's phase against it. The windows and
decisions come from `model/calib.py`:

| Step | Reference cycles | What is counted or decided |
|---|---|---|
| BIAS | 50 | nothing, vctrl held at vmid |
| BAND | 1, then 5 or 6 windows of 4 + 16 + 3 + 3 | ring cycles at vmid, `calib.band_search` |
| TRIM | 1, then 2 x (100 + 75 + 3 + 2), then code + 1 | ring cycles at vlo and vhi, `calib.trim_code` |
| CLOSE | 1 + 100 + 1, then the third divider edge | vmid restored, then hold released, PFD enabled, modulator started |

These are the cycles `calib.cycles_to_close` counts, and the test holds the two together. The
close request and a ratio load each pass two flops in the fdiv domain (logic/rtl/fdivload.sv), so
the loop closes at the third divider edge after the request, and a closed-loop load lets two more
intervals run on the old sequence. CLOSE therefore falls about 2.62 to 2.73 us after reset. The
loop then starts from vctrl where the preset left it, on both capacitors, with the PFD idle, so
the first reference edge after the closing divider edge sets UP. That first pulse can last up to
a reference period and is the main disturbance of the acquisition: the output overshoots by a few
% for a few tens of ns, and the integral path then takes about 0.5 us to bring the error under
100 ppm. The lock detector counts divider edges in 32-cycle windows that begin half a reference
period after a reference edge, as logic/rtl/lockdet.sv samples them, and `calib.lock_events`
judges them. It also takes vctrl at every reference edge against the window comparators'
thresholds (0.2857 and 0.6429 of the corner's vdd, `calib.outside_window`). Once the detector has
locked, 64 of those samples in a row out of the window are a loss, as lockdet counts them. A
loss after lock raises `NotLocked`, because the sequencer would restart there, so the window rule
enters every lock time and every R8 step. The model leaves out lockdet's two synchroniser flops,
which move a loss by two cycles.

The output frequency is the ring's cycle count over a window of 128 reference cycles (512 ns).
The lock point is the end of the first window from which every later window stays within 100 ppm
of N x 250 MHz for 128 more reference cycles, and the cold start also waits for the lock
detector's lock. Shorter windows are too short for the modulator's own pattern. On the synthetic
band plan of tests/test_acquire.py, 1500 reference cycles after lock, the worst window error was:

| Accumulators | Ratios | 32 cycles | 64 cycles | 128 cycles |
|---|---|---|---|---|
| 18 bits | 20, 22 + 16/64, 22 + 1/64, 22 + 2/64, 22 + 63/64, 25 + 37/64 | 138 to 195 ppm | 70 to 98 ppm | 33 to 38 ppm |
| 6 bits | the same | 107 to 182 ppm | 45 to 76 ppm | 0.1 to 0.3 ppm |

The 18-bit modulator dithers even at an integer ratio, because the odd first seed keeps the later
stages moving. The lock point being a window's end makes the lock time at least 512 ns later than
CLOSE, which is the price of a figure that the modulator's pattern cannot fake.

When a band has no tuning curve of its own in the blocks, we take the curve of the nearest
measured band scaled by the ratio of their frequencies at vmid, because the fine range is a fixed
share of f. A band missing at vmid is interpolated linearly between the measured bands. The ring
curve is extended linearly beyond its end points, and the pump is taken as ideal there, so vctrl
excursions outside the window during the first pump pulses are not limited as the transistors
would limit them.

The preset's settling enters through its 1 % time (pumplib.preset_settle_ns, 0 V to vmid), taken
as a first-order time constant. It matters for the Kvco counts, whose windows open 100 cycles
(400 ns) after each preset change, because n_lo then still counts above vlo and n_hi below vhi.
The blocks from benches/blocklib.py do not carry the settling time yet, and without it the model
takes the preset as instant. Note that the first-order form is optimistic for the step from vmid
to vlo, which settles more slowly than the bench's step from 0 V (doc/dev/logic-notes.md, Preset
wait).

`acquire.window_run(corner, nint, nfrac, step, margin)` measures the loop's own excursions
against the window rule. After a cold start and 1000 reference cycles, every later reference edge
comes `step` late, and it returns the longest run of samples more than `margin` from the lock
point on one side, with the peak deviation. This sets lockdet's count of 64
(doc/dev/logic-notes.md, vctrl's window).

## Ratio steps (design review R8)

`acquire.r8_sequence(blocks)` runs a cold start at 22 + 16/64, then writes 22 + 17/64 and then
26. Each write is issued at the later of the lock detector's lock and the 100 ppm point of the
step before. The 1/64 step is a closed-loop load (`calib.step_action`). The modulator restarts
on the new ratio with its seeds after the load has passed the fdiv domain's flops, and the lock
detector must not report a loss. The step
to 26 is a restart. Hold is set, vctrl returns to vmid from where it was, the band search and the
Kvco counts run again without the bias wait, and the loop closes on the new band.

## Results

Lock time is the worst over N = 20 to 26 and 64 counter phases. The R8 figures are the longest
time from one write to the next 100 ppm point, and the whole sequence from reset.

| Corner | Lock time (worst N) | Mean over phases | CLOSE | Kvco count error | R8 longest step | R8 from reset |
|---|---|---|---|---|---|---|
| tt | 3.700 us (23) | 3.34 to 3.60 us | 2.624 to 2.728 us | -0.55 to +0.50 % | 3.584 us (to 26) | 8.192 us |
| ss_cold | 3.760 us (24) | 3.40 to 3.62 us | 2.624 to 2.728 us | -0.62 to -0.23 % | 3.708 us (to 26) | 8.152 us |
| ff_hot | 3.736 us (20) | 3.34 to 3.68 us | 2.624 to 2.728 us | -0.43 to +0.49 % | 3.616 us (to 26) | 8.212 us |
| ss_cold, 4 kOhm ladder | 3.860 us (22) | 3.47 to 3.68 us | 2.624 to 2.728 us | -3.63 to -3.32 % | 3.796 us (to 26) | 8.352 us |

Every lock time is within the specification's 5 us, and the window rule fired in none of the
starts or steps. CLOSE comes about 100 ns later where the search needs its sixth window, which it
does whenever the last binary step keeps its bit. The 1/64 step settles to 100 ppm of its new
target 1.04 to 1.07 us after the write, and a restart to 26 takes 3.6 to 3.8 us, of which 2.5 us
is the band search, the Kvco counts and the vmid wait. Every R8 step is therefore within 5 us,
while the sequence as a whole, with each write waiting for the step before, takes 8.2 to 8.4 us
from reset.

The last row is the preset of lf.sp before its ladder went from 4 kOhm to 1 kOhm (design review
R26). It settled to 1 % in 629.7 ns at ss_cold, so the 100-cycle wait left n_lo above vlo and n_hi
below vhi, and the Kvco count read 3.3 to 3.6 % low at every ratio, beyond the architecture's
+-3 % for it. With the 1 kOhm ladder (332.2 ns) the error is that of the counts' own rounding.

The runs and their inputs:

| Corner | Blocks | Ring | Preset settling |
|---|---|---|---|
| tt | no blocklib run: the pump bench's UP currents per code with DN taken equal, its PFD overlap (27 ps) and presets, and lf.sp's R1, C1, C2 at rfac = cfac = 1, from `signoff sim signoff/pll.toml pump --corner tt` on b43e4d5 | tests/cases/ring_tt.csv (benches/ring_table.py on 38df05d, ring without its clock loads) | 167.7 ns (same run) |
| ss_cold | as for tt, at ss_cold (overlap 30 ps), R1, C1 and C2 at rfac = cfac = 1.2 | tests/cases/ring_ss_cold.csv (same generator and commit) | 332.2 ns (same run) |
| ff_hot | as for tt, at ff_hot (overlap 22 ps), R1 at rfac = 0.8, C1 and C2 at cfac = 1.2 | tests/cases/ring_ff_hot.csv (same generator and commit) | 135.2 ns (same run) |
| ss_cold, 4 kOhm ladder | as for ss_cold, from the pump bench on ef419d1 | as for ss_cold | 629.7 ns (same run) |

Each was run as `python3 model/acquire.py BLOCKS.json RING.csv` on commit ce80675 on 2026-12-22,
in about 4 s of one core for the seven ratios, the 448 starts and the R8 sequence.

The loop bench prints the same figure from the corner's own blocks, without the preset's settling
(lock_time_us): 3.696 us at tt (`signoff sim signoff/pll.toml loop --corner tt` on ce80675,
2026-12-22), against 3.692 us in CI 57d2ac5.

## Known-answer tests

`tests/test_stepresp.py` checks the second-order loop (C2 = 0, no overlap, integer N, fn 0.7 to
1 MHz, zeta 0.5 to 1.4) against the closed form
e(t) = -offset exp(-zeta wn t) (cos wd t - zeta / sqrt(1 - zeta^2) sin wd t) within 2 % of the
step over 500 cycles. The deviation is the sampling of a 1 MHz loop at 250 MHz and halves with the
bandwidth. A doubled pump current and a swapped sign both miss the closed form by far more than
2 %. The static error from pump mismatch and overlap is checked in both orders, with the divider
early by (I_up - I_dn) t_pfd / I_dn when UP is stronger and late by (I_dn - I_up) t_pfd / I_up
when DN is. A fractional record with its pattern removed matches the integer closed form within
4 %.

`tests/test_acquire.py` checks the window count against whole ring cycles, the count under the
preset's settling against its integral, the band pick against the band nearest in count, the trim
against `calib.trim_code`, the close time against `calib.cycles_to_close`, a loop closed on
frequency and phase that locks at its first window, the worst taken over ratios in both orders,
and that targets out of reach, a flat Kvco, a pump too weak to settle and garbled or missing
blocks all fail. For the window rule it checks that a reference phase step of 3.9 ns either way
throws vctrl more than 0.1 V off with the matching sign, half the step about half as far, that the
runs beyond 20 mV stay under half the loss count and beyond 5 mV under the count on every table at
pump gains x0.8 and x1.2, that the ripple alone stays within 20 mV, and that a lock point above
the window (the synthetic plan at a supply of 0.45 V) loses lock. tests/test_calib.py holds the
detector at exactly 64 samples, two runs of 63 one sample apart, samples before the lock, and
whichever of the two rules comes first.
