"""Fractional spurs of the MASH loop: quantisation through the measured loop, folded by the pump.

The modulator's P sequence (model/mash111.py, bit-exact with the RTL, order 1, 2 or 3) is
periodic, so one whole period gives the output phase's lines exactly, with no window.

    x[k]     = sum over j < k of (16 + P[j] - N)          divider phase error, ring cycles
    tau_q[k] = x[k] / (N f_ref)                           its timing error at the PFD, s
    tau[k]   = t0 + E * tau_q,  E = 1 / (1 + G)           what the PFD sees once the loop tracks
    q[k]     = Q(tau[k])                                  charge per cycle, the measured gain curve
    t0       : mean of q over the period is zero (the loop's integrator holds it there)
    tau_nl   = (q - (a + b tau)) / b                      the curve's bend, as a timing error
    phi_out  = H * 2 pi f_ref (tau_q + tau_nl)            output phase, rad (H has N at DC)

a + b tau is the least-squares line through (tau, q) over the period: its slope is a gain error,
which the linear loop already holds, and only the bend folds the high-frequency quantisation error
down to low offsets. The spur figure is the largest line of phi_out between one line spacing and
f_ref / 2, in dBc. It includes the divider's quantisation and the pump and PFD's non-linearity
over the measured offsets. It leaves out the ring's and the pump's noise, the reference spur, the
divider's and the retime flop's P-dependent delay, and Kvco curvature, and H is the loop's
continuous-time form with the PFD's half-period sampling delay.
"""
import numpy as np

import loopmodel as L
import mash111 as MASH
import measure as M

SEEDS = (1, 0, 0)               # the registers' reset values: SEED1 odd, period 2^19
WIDTH = MASH.W_DEFAULT
PERIOD = 1 << 19


def mash(nint, nfrac, count, order=3, seeds=SEEDS, width=WIDTH):
    """model/mash111.py's sequence of order 1, 2 or 3 and its saturation flags as arrays, without
    its loop.

    Each accumulator's running sum is kept whole, so its register is the sum mod 2^W and its
    carry the step of the sum's upper part: c[k] = S[k] // 2^W - S[k-1] // 2^W. The stages above
    the order do not run."""
    if order not in (1, 2, 3):
        raise ValueError(f"order {order}: 1, 2 or 3")
    m = 1 << width
    x = (nfrac & 63) << (width - 6)

    def stage(start, inputs):
        total = np.concatenate([[start], start + np.cumsum(inputs, dtype=np.int64)])
        return total[1:] % m, np.diff(total // m)

    def delayed(c, k):
        return np.concatenate([np.zeros(k, dtype=c.dtype), c[:-k]])[:count]

    a1, c1 = stage((seeds[0] % m), np.full(count, x, dtype=np.int64))
    y = c1
    if order >= 2:
        a2, c2 = stage((seeds[1] % m), a1)
        y = y + c2 - delayed(c2, 1)
    if order >= 3:
        _, c3 = stage((seeds[2] % m), a2)
        y = y + c3 - 2 * delayed(c3, 1) + delayed(c3, 2)
    p = nint + y - 16
    return np.clip(p, 1, 14), (p < 1) | (p > 14)


def mash3(nint, nfrac, count, seeds=SEEDS, width=WIDTH):
    """The MASH 1-1-1 sequence of mash(): the product's default order."""
    return mash(nint, nfrac, count, 3, seeds, width)


def sequence(nint, nfrac, seeds=SEEDS, width=WIDTH, period=PERIOD, skip=64, check=4096, order=3):
    """One whole period of P after `skip` start-up steps. The next period's first `check` steps
    must repeat the first period's (a wrong period would leave a step in the phase record).
    PERIOD (2^19) is a whole number of periods in every order."""
    p, sat = mash(nint, nfrac, skip + period + check, order, seeds, width)
    if np.any(sat):
        raise ValueError(f"P saturated at {nint} + {nfrac}/64")
    p = np.asarray(p[skip:], dtype=float)
    if not np.array_equal(p[:check], p[period:]):
        raise ValueError(f"the P sequence at {nint} + {nfrac}/64 does not repeat every {period}")
    return p[:period]


def divider_timing(p, n):
    """tau_q[k] in s for one period of P at the mean ratio n (P counted from 16)."""
    d = 16 + p - n
    if abs(d.mean()) > 1e-9:
        raise ValueError(f"P's mean ratio is {16 + p.mean():.9f}, not {n}")
    x = np.concatenate([[0.0], np.cumsum(d)[:-1]])
    return (x - x.mean()) / (n * L.F_REF)


def _through(h, tau):
    """The periodic record tau through the transfer h, given at the DFT's positive bins."""
    y = np.fft.rfft(tau)
    y[0] = 0.0
    return np.fft.irfft(y * h, tau.size)


def pump_charge(gain_curve):
    """Q(tau): the measured charge per cycle against the offset, linear between the points and
    along the end segments beyond them."""
    off = np.asarray(gain_curve["offset"], float)
    q = np.asarray(gain_curve["charge"], float)
    if off.size < 4 or not np.all(np.diff(off) > 0):
        raise ValueError("gain curve: fewer than 4 points or offsets out of order")
    if not np.all(np.diff(q) > 0):
        raise ValueError("gain curve: charge does not rise with the offset")

    def q_of(t):
        t = np.asarray(t, float)
        y = np.interp(t, off, q)
        lo, hi = t < off[0], t > off[-1]
        y[lo] = q[0] + (t[lo] - off[0]) * (q[1] - q[0]) / (off[1] - off[0])
        y[hi] = q[-1] + (t[hi] - off[-1]) * (q[-1] - q[-2]) / (off[-1] - off[-2])
        return y
    return q_of, (off[0], off[-1])


def static_offset(q_of, tau, span=1e-9):
    """t0 with the mean of Q(t0 + tau) zero (Brent's method to 1e-18 s; Q rises with the
    offset)."""
    from scipy.optimize import brentq

    def mean_charge(t0):
        return float(np.mean(q_of(t0 + tau)))
    if mean_charge(-span) * mean_charge(span) > 0:
        raise ValueError("no static offset within +-1 ns makes the mean charge zero")
    return brentq(mean_charge, -span, span, xtol=1e-18, rtol=4 * np.finfo(float).eps)


def frac_spur(loop, gain_curve, nint, nfrac, seeds=SEEDS, width=WIDTH, period=PERIOD, order=3):
    """The largest fractional spur at nint + nfrac/64 through `loop` (a loopmodel.Loop at that
    ratio), folding by `gain_curve` (blocklib's) included, with the modulator at `order`. Returns
    a dict: dbc and f (Hz) of the largest line, the same without the folding (dbc_linear,
    f_linear), t0 (s), the range of offsets the PFD sees (tau_min, tau_max, s) against the
    curve's (curve_min, curve_max)."""
    p = sequence(nint, nfrac, seeds, width, period, order=order)
    return spur_of_sequence(loop, gain_curve, p, nint + nfrac / 64)


def spur_of_sequence(loop, gain_curve, p, n):
    """frac_spur for one whole period p of P at the mean ratio n."""
    if abs(loop.n - n) > 1e-9:
        raise ValueError(f"the loop is at N = {loop.n}, the spur is asked at {n}")
    tau_q = divider_timing(np.asarray(p, float), n)
    f = np.fft.rfftfreq(tau_q.size, 1 / L.F_REF)
    f[0] = f[1]
    g = L.open_loop(loop, f)
    h = loop.n * g / (1 + g)
    tau = _through(1 / (1 + g), tau_q)

    q_of, (c_lo, c_hi) = pump_charge(gain_curve)
    t0 = static_offset(q_of, tau)
    tp = t0 + tau
    q = q_of(tp)
    b, a = np.polyfit(tp, q, 1)
    # the bend over the curve's own slope: the curve may be taken at another code or vctrl than
    # this loop's lock point, and its shape carries over where its scale would not
    tau_nl = (q - (a + b * tp)) / b

    out = {"t0": t0, "tau_min": float(tp.min()), "tau_max": float(tp.max()),
           "curve_min": float(c_lo), "curve_max": float(c_hi), "slope": float(b)}
    for tag, x in (("_linear", tau_q), ("", tau_q + tau_nl)):
        phi = _through(h, 2 * np.pi * L.F_REF * x)
        fl, d = M.phase_lines_dbc(phi, L.F_REF)
        out["f" + tag], out["dbc" + tag] = M.largest_spur_dbc(fl, d)
    return out


def ratios(nint=22, fracs=(1, 2, 63)):
    """The ratios of the stretch row, nint + k/64."""
    return [(nint, k) for k in fracs]


def worst(results):
    """The worst (largest) spur of {name: frac_spur result}: (name, result)."""
    if not results:
        raise ValueError("no spur results")
    name = max(results, key=lambda k: results[k]["dbc"])
    return name, results[name]

