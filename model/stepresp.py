"""The loop in time, edge by edge: tri-state PFD, pump, passive filter, ring and divider."""
import bisect
import math
from dataclasses import dataclass

import numpy as np

F_REF = 250e6
NEWTON_STEPS = 30          # a divider edge converges in three or four
PAIR_SPAN = 4              # extra divider edges simulated past the last reference edge


# ---------------------------------------------------------------- ring models
class LinearRing:
    """f(v) = f0 + kvco (v - v0); the phase over an interval is exact."""

    def __init__(self, f0, kvco, v0):
        self.f0, self.kvco, self.v0 = float(f0), float(kvco), float(v0)

    def freq(self, v):
        return self.f0 + self.kvco * (v - self.v0)

    def gain(self, a, b, c, tau, h):
        tail = c * tau * (1.0 - math.exp(-h / tau)) if tau > 0 else 0.0
        return (self.f0 - self.kvco * self.v0) * h + self.kvco * (a * h + 0.5 * b * h * h + tail)


class CurveRing:
    """f(v) from a measured tuning curve: the parabola through three points (as the loop bench
    takes its lock point), a natural cubic spline through more, extended linearly beyond the ends.
    The phase over an interval is a three-point Gauss-Legendre sum. Intervals are at most a
    reference period, shorter than tau, so its error is below 1e-7 of the exponential term."""

    GAUSS = ((0.5 - 0.5 * math.sqrt(0.6), 5 / 18), (0.5, 8 / 18),
             (0.5 + 0.5 * math.sqrt(0.6), 5 / 18))

    def __init__(self, v, f):
        from scipy.interpolate import CubicSpline
        v = np.asarray(v, dtype=float)
        f = np.asarray(f, dtype=float)
        if v.ndim != 1 or len(v) < 2 or v.shape != f.shape:
            raise ValueError("tuning curve: need two or more (v, f) points")
        if not (np.all(np.diff(v) > 0) and np.all(np.diff(f) > 0)):
            raise ValueError(f"tuning curve not monotonic: v {v}, f {f}")
        if not np.all(np.isfinite(f)):
            raise ValueError("tuning curve: frequency not finite")
        self.knots = [float(x) for x in v]
        if len(v) == 2:
            slope = (f[1] - f[0]) / (v[1] - v[0])
            self.coef = [(0.0, 0.0, float(slope), float(f[0]))]
        elif len(v) == 3:
            a, b, c = np.polyfit(v - v[0], f, 2)
            self.knots = [self.knots[0], self.knots[-1]]
            self.coef = [(0.0, float(a), float(b), float(c))]
            if min(b, 2 * a * (v[-1] - v[0]) + b) <= 0:
                raise ValueError(f"tuning curve: the parabola through {f} turns inside the points")
        else:
            s = CubicSpline(v, f, bc_type="natural")
            self.coef = [tuple(float(s.c[k, i]) for k in range(4)) for i in range(len(v) - 1)]
        self.lo_slope = self._slope(0, 0.0)
        last = len(self.coef) - 1
        self.hi_slope = self._slope(last, self.knots[-1] - self.knots[-2])
        self.f_lo, self.f_hi = float(f[0]), float(f[-1])

    def _slope(self, i, x):
        c3, c2, c1, _ = self.coef[i]
        return (3 * c3 * x + 2 * c2) * x + c1

    def freq(self, v):
        k = self.knots
        if v <= k[0]:
            return self.f_lo + self.lo_slope * (v - k[0])
        if v >= k[-1]:
            return self.f_hi + self.hi_slope * (v - k[-1])
        i = bisect.bisect_right(k, v, 1, len(k) - 1) - 1 if len(k) > 2 else 0
        c3, c2, c1, c0 = self.coef[i]
        x = v - k[i]
        return ((c3 * x + c2) * x + c1) * x + c0

    def gain(self, a, b, c, tau, h):
        (x0, w0), (x1, w1), (x2, w2) = self.GAUSS
        f = self.freq
        if tau > 0:
            return h * (w0 * f(a + b * x0 * h + c * math.exp(-x0 * h / tau))
                        + w1 * f(a + b * x1 * h + c * math.exp(-x1 * h / tau))
                        + w2 * f(a + b * x2 * h + c * math.exp(-x2 * h / tau)))
        return h * (w0 * f(a + b * x0 * h) + w1 * f(a + b * x1 * h) + w2 * f(a + b * x2 * h))


# ---------------------------------------------------------------- the loop
@dataclass(frozen=True)
class MeasuredLoop:
    """A corner's measured loop, as the lock bench passes it.

    icp_up, icp_dn: pump currents at the trimmed code and the lock point, A (both positive).
    kvco: Hz/V at the lock point. r1, c1, c2: the filter, Ohm and F (C2 may be 0).
    n: the mean ratio (NINT + NFRAC/64). t_pfd: time UP and DN stay on together, s.
    vlock: the vctrl at which the ring runs at n f_ref, V (only differences to it matter).
    """
    icp_up: float
    icp_dn: float
    kvco: float
    r1: float
    c1: float
    c2: float
    n: float
    t_pfd: float
    vlock: float = 0.325
    f_ref: float = F_REF

    def check(self):
        for name in ("icp_up", "icp_dn", "kvco", "r1", "c1", "n", "f_ref"):
            x = getattr(self, name)
            if not (isinstance(x, (int, float)) and math.isfinite(x) and x > 0):
                raise ValueError(f"loop: {name} must be a positive number, got {x!r}")
        for name in ("c2", "t_pfd", "vlock"):
            x = getattr(self, name)
            if not (isinstance(x, (int, float)) and math.isfinite(x) and x >= 0):
                raise ValueError(f"loop: {name} must be a number >= 0, got {x!r}")
        if self.t_pfd >= 0.5 / self.f_ref:
            raise ValueError(f"loop: PFD reset delay {self.t_pfd:.3g} s is not below half a period")

    def ring(self):
        return LinearRing(self.n * self.f_ref, self.kvco, self.vlock)


class EventLoop:
    """The loop's state and its event loop. Times in s, ring phase in cycles.

    The pump current is constant between events, so the filter is solved exactly and the ring's
    phase is the integral of f(vctrl(t)). A reference edge sets UP and a divider edge sets DN;
    once both are set they stay on together for t_pfd, then clear. An edge that finds its own
    output set, or arrives during the reset, is lost (counted in `slips`).

    ring: LinearRing or CurveRing. ratios: an iterator over the divider's interval lengths in ring
    cycles, the first being the interval that runs at t0. phase0: ring cycles already run in that
    interval at t0. t_ref0: the first reference edge; later ones follow every 1 / f_ref.
    """

    def __init__(self, ring, icp_up, icp_dn, r1, c1, c2, t_pfd, vctrl, ratios, phase0, t0, t_ref0,
                 f_ref=F_REF):
        self.ring = ring
        self.iup, self.idn = float(icp_up), float(icp_dn)
        self.r1, self.c1, self.c2 = float(r1), float(c1), float(c2)
        self.ct = self.c1 + self.c2
        self.tau = self.r1 * self.c1 * self.c2 / self.ct
        self.t_pfd = float(t_pfd)
        self.period = 1.0 / f_ref
        self.q = self.ct * vctrl
        self.d = 0.0
        self.ratios = iter(ratios)
        self.target = next(self.ratios)
        self.phase = float(phase0)
        self.cycles = 0                     # ring cycles of the finished intervals
        self.phase_base = 0.0               # ring cycles before t0, for a caller's own count
        self.t = float(t0)
        self.t_ref0 = float(t_ref0)
        self.k_ref = 0
        self.up = self.dn = False
        self.t_reset = math.inf
        self.slips = 0

    def vctrl(self):
        return (self.q + self.c1 * self.d) / self.ct

    def current(self):
        return (self.iup if self.up else 0.0) - (self.idn if self.dn else 0.0)

    def _coef(self, i):
        # With Q = C1 v1 + C2 v2 and d = v2 - v1 under a constant current i:
        #   Q(t) = Q0 + i t,  d(t) = d_inf + (d0 - d_inf) exp(-t / tau),  d_inf = i R1 C1 / Ct
        #   v2(t) = a + b t + c exp(-t / tau)
        d_inf = i * self.r1 * self.c1 / self.ct
        a = (self.q + self.c1 * d_inf) / self.ct
        return a, i / self.ct, self.c1 * (self.d - d_inf) / self.ct, d_inf

    def _move(self, i, h, d_inf):
        self.q += i * h
        self.d = d_inf + (self.d - d_inf) * (math.exp(-h / self.tau) if self.tau > 0 else 0.0)
        self.t += h

    def _crossing(self, a, b, c, h_max, need, g_max):
        """The time into the interval at which the ring's phase has gained `need` cycles, and
        the phase gained there. The phase is nearly linear in time, so the secant through the
        whole interval starts Newton's method within a part in 1e4."""
        ring, tau = self.ring, self.tau
        x = h_max * need / g_max if g_max > 0 else 0.0
        for _ in range(NEWTON_STEPS):
            g = ring.gain(a, b, c, tau, x)
            v = a + b * x + (c * math.exp(-x / tau) if tau > 0 else 0.0)
            step = (g - need) / ring.freq(v)
            if abs(step) < 1e-16:
                return x, g
            x = min(max(x - step, 0.0), h_max)
        raise ArithmeticError("divider edge: Newton's method did not converge")

    def step(self):
        """Run to the next event and handle it. Returns ('ref', k, t), ('div', None, t) or
        ('reset', None, t)."""
        t_ref = self.t_ref0 + self.k_ref * self.period
        t_next = min(t_ref, self.t_reset)
        h = t_next - self.t
        i = self.current()
        a, b, c, d_inf = self._coef(i)
        g = self.ring.gain(a, b, c, self.tau, h) if h > 0 else 0.0
        if self.phase + g >= self.target:
            x, gx = self._crossing(a, b, c, h, self.target - self.phase, g)
            self._move(i, x, d_inf)
            self.cycles += self.target
            self.phase += gx - self.target
            self.target = next(self.ratios)
            if self.t_reset == math.inf and not self.dn:
                self.dn = True
                if self.up:
                    self.t_reset = self.t + self.t_pfd
            else:
                self.slips += 1
            return "div", None, self.t
        self._move(i, h, d_inf)
        self.phase += g
        if t_next == self.t_reset:
            self.up = self.dn = False
            self.t_reset = math.inf
            return "reset", None, self.t
        k = self.k_ref
        self.k_ref += 1
        if not self.up and self.t_reset == math.inf:
            self.up = True
            if self.dn:
                self.t_reset = self.t + self.t_pfd
        else:
            self.slips += 1
        return "ref", k, self.t


# ---------------------------------------------------------------- the lock bench's record
def interval_ratios(p, nint):
    """Ring cycles of each divider interval: NINT until the first edge after the modulator's
    release, then 16 + P[j - 1] for interval j (P as model/mash111.py lists it)."""
    return [int(nint)] + [16 + int(x) for x in p]


def mean_phase_offsets(p, nint, n, skip=64):
    """x[j]: where divider edge j lies against a reference at the mean ratio n, in ring periods,
    less the mean of x over edges skip..len(p). Edge 0 is the modulator's release. The locked loop
    holds the mean of x at the reference edges, so x[j] / (n f_ref) is how far edge j sits late of
    the loop's mean phase."""
    r = np.array(interval_ratios(p, nint), dtype=float)
    x = np.concatenate([[0.0], np.cumsum(r)]) - n * np.arange(len(r) + 1)
    if len(x) < skip + 64:
        raise ValueError(f"mean phase: {len(p)} P values, need at least {skip + 63}")
    return x - x[skip:].mean()


def phase_error(loop, p, nint, cycles, offset=0.0, start_edge=64, vpre=None):
    """Phase error at each of `cycles` reference edges, s: divider edge minus reference edge.

    loop: MeasuredLoop. p: the P sequence the deck ran (model/mash111.py), long enough for the mean
    phase (a few thousand values for 18-bit accumulators). nint: NINT (the first interval).
    start_edge: the divider edge at which the record starts (t = 0, the PFD enabled); reference
    edge k pairs with divider edge start_edge + k. offset: the first reference edge's distance from
    the loop's mean phase, s, positive when the reference is late (0.3 to 0.5 ns for the lock
    bench; 0 gives the modulator's own pattern). vpre: the preset vctrl at which both capacitors
    start (default vlock).

    Returns (errors, info): errors an array of `cycles` floats; info a dict with vctrl at each
    reference edge ('vctrl', V), the first reference edge ('t_ref0', s) and the count of lost
    edges ('slips').
    """
    loop.check()
    cycles = int(cycles)
    if cycles < 1:
        raise ValueError("phase_error: cycles must be at least 1")
    if not 1 <= start_edge <= len(p) - cycles - PAIR_SPAN:
        raise ValueError(f"phase_error: start edge {start_edge} and {cycles} cycles need "
                         f"{start_edge + cycles + PAIR_SPAN} P values, got {len(p)}")
    if not math.isfinite(offset) or abs(offset) >= 0.5 / loop.f_ref:
        raise ValueError(f"phase_error: offset {offset!r} s is not within half a reference period")
    v0 = loop.vlock if vpre is None else float(vpre)
    ring = loop.ring()
    f_start = ring.freq(v0)
    x = mean_phase_offsets(p, nint, loop.n)
    ratios = interval_ratios(p, nint)

    # reference edges where the locked loop would hold them, plus the offset
    # The run starts a quarter period before the earlier of the two first edges, with the ring at
    # the preset, so the PFD sees divider edge start_edge as an event of its own.
    t_ref0 = -x[start_edge] / f_start + offset
    t0 = min(0.0, t_ref0) - 0.25 / loop.f_ref
    k = start_edge - 1
    run = EventLoop(ring, loop.icp_up, loop.icp_dn, loop.r1, loop.c1, loop.c2, loop.t_pfd, v0,
                    ratios[k:], ratios[k] + ring.freq(v0) * t0, t0, t_ref0, loop.f_ref)

    # run until every reference edge of the record has its divider edge
    t_div, t_ref, vctrl = [], [], []
    budget = 8 * (cycles + PAIR_SPAN) + 16
    for _ in range(budget):
        kind, kr, t = run.step()
        if kind == "div":
            t_div.append(t)
        elif kind == "ref" and kr < cycles:
            t_ref.append(t)
            vctrl.append(run.vctrl())
        if len(t_ref) >= cycles and len(t_div) >= cycles:
            break
    else:
        raise ArithmeticError(f"phase_error: {cycles} cycles not reached in {budget} events")
    errors = np.array(t_div[:cycles]) - np.array(t_ref[:cycles])
    return errors, {"vctrl": np.array(vctrl), "t_ref0": t_ref0, "slips": run.slips}


def step_response(loop, p, nint, cycles, offset, start_edge=64, vpre=None):
    """The phase error with the modulator's deterministic pattern taken out: phase_error at the
    offset minus phase_error at zero offset, same P sequence and start. Returns (response,
    pattern), both arrays in s."""
    e, _ = phase_error(loop, p, nint, cycles, offset, start_edge, vpre)
    pattern, _ = phase_error(loop, p, nint, cycles, 0.0, start_edge, vpre)
    return e - pattern, pattern
