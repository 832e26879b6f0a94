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
interval's ratio, found by Newton's method on the same integral (at most 30 steps, three or four
in practice).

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
| BAND | 5 or 6 windows of 4 + 16 + 3 | ring cycles at vmid, `calib.band_search` |
| KVCO | 2 x (25 + 75 + 3) | ring cycles at vlo and vhi |
| TRIM | 0 | `calib.trim_code` on the two counts |
| CLOSE | 25, then the next divider edge | hold released, PFD enabled, modulator started |

CLOSE therefore falls 396 or 419 reference cycles (1.58 or 1.68 us) after reset, plus up to one
divider period. The loop then starts from vctrl at vmid on both capacitors, with the PFD idle, so
the first reference edge after the closing divider edge sets UP. The lock detector counts divider
edges in 32-cycle windows that begin half a reference period after a reference edge, and
`calib.lock_events` judges them.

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
as a first-order time constant. It matters for the Kvco counts, whose windows open 25 cycles
(100 ns) after each preset change. On the synthetic blocks of tests/test_acquire.py the Kvco count
error was -0.3 to +0.4 % with an instant preset, -0.8 to -0.3 % at tt's 125 ns and -2.9 % at
ss_cold's 219 ns (pump-notes.md), because n_lo still counts above vlo and n_hi below vhi. That is
nearly the whole +-3 % the architecture gives the Kvco count. The blocks from benches/blocklib.py
do not carry the settling time yet, and without it the model takes the preset as instant.

## Ratio steps (design review R8)

`acquire.r8_sequence(blocks)` runs a cold start at 22 + 16/64, then writes 22 + 17/64 and then
26. Each write is issued at the later of the lock detector's lock and the 100 ppm point of the
step before. The 1/64 step is a closed-loop load (`calib.step_action`): the modulator restarts on
the new ratio at the next divider edge, and the lock detector must not report a loss. The step
to 26 is a restart. Hold is set, vctrl returns to vmid from where it was, the band search and the
Kvco counts run again without the bias wait, and the loop closes on the new band.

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
and that targets out of reach, a flat Kvco and garbled or missing blocks all fail.
