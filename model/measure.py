"""Measurements on simulated records: period, spur and integrated jitter.

Every function checks its input and raises ValueError on a record it cannot measure (too short,
not finite, out of order, a band it does not cover): a measurement that cannot be made is never
returned as a number.
"""
import math

import numpy as np


def _array(x, name, n_min=1):
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError) as e:
        raise ValueError(f"{name}: not numbers ({e})") from e
    if a.ndim != 1 or a.size < n_min:
        raise ValueError(f"{name}: need a 1-D record of at least {n_min} values, got shape {a.shape}")
    if not np.all(np.isfinite(a)):
        raise ValueError(f"{name}: contains NaN or infinity")
    return a


# ---------------------------------------------------------------- period
def crossings(t, v, threshold, rising=True):
    """Times at which v crosses threshold upward (rising) or downward, linearly interpolated."""
    t = _array(t, "t", 2)
    v = _array(v, "v", 2)
    if t.size != v.size:
        raise ValueError(f"t and v differ in length ({t.size}, {v.size})")
    if not np.all(np.diff(t) > 0):
        raise ValueError("t is not strictly increasing")
    above = v > threshold
    i = np.where(~above[:-1] & above[1:])[0] if rising else np.where(above[:-1] & ~above[1:])[0]
    return t[i] + (threshold - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def periods(edges):
    """Cycle-by-cycle periods from successive edge times of one kind."""
    e = _array(edges, "edges", 2)
    p = np.diff(e)
    if not np.all(p > 0):
        raise ValueError("edge times are not strictly increasing")
    return p


def mean_period(edges):
    """The period as the least-squares slope of edge time against edge number. With edges a
    whole number of a pattern's periods apart this is also the pattern's mean."""
    e = _array(edges, "edges", 2)
    periods(e)
    k = np.arange(e.size, dtype=float)
    return float(np.polyfit(k, e, 1)[0])


# ---------------------------------------------------------------- spurs
def tone_amplitude(x, fs, f):
    """Peak amplitude of the sinusoid at f in the uniformly sampled record x (rate fs).

    A Blackman-Harris window, evaluated exactly at f and divided by its coherent gain, so f need
    not sit on an FFT bin. Tones further than 4 fs/len(x) from f leak less than -92 dB into it."""
    x = _array(x, "record", 16)
    if not (fs > 0 and 0 < f < fs / 2):
        raise ValueError(f"tone at {f} Hz is not inside 0..fs/2 (fs {fs} Hz)")
    if f < 4 * fs / x.size:
        raise ValueError(f"record too short for {f} Hz: {x.size} samples at {fs} Hz")
    n = np.arange(x.size)
    a = (0.35875, 0.48829, 0.14128, 0.01168)
    ph = 2 * np.pi * n / (x.size - 1)
    w = a[0] - a[1] * np.cos(ph) + a[2] * np.cos(2 * ph) - a[3] * np.cos(3 * ph)
    y = np.sum(w * (x - np.mean(x)) * np.exp(-2j * np.pi * f * n / fs))
    return float(2 * abs(y) / np.sum(w))


def phase_spur_dbc(phi, fs, fm):
    """Spur in dBc from a sinusoidal phase modulation at fm in the phase record phi (rad): each
    sideband of a small phase tone of peak beta is beta / 2 of the carrier."""
    beta = tone_amplitude(phi, fs, fm)
    if beta == 0:
        raise ValueError(f"no tone at {fm} Hz")
    return 20 * math.log10(beta / 2)


def voltage_spur_dbc(v, fs, f_carrier, f_tone):
    """Spur in dBc in a voltage record: the tone's amplitude against the carrier's."""
    ac = tone_amplitude(v, fs, f_carrier)
    at = tone_amplitude(v, fs, f_tone)
    if ac == 0 or at == 0:
        raise ValueError("carrier or tone absent from the record")
    return 20 * math.log10(at / ac)


def phase_lines_dbc(phi, fs):
    """Lines of a periodic phase record that holds exactly one period: the sideband level of every
    harmonic k fs / len(phi), k = 1 .. len/2 - 1, as {frequency: dBc}. The DFT of one whole
    period has no leakage, so each bin is one line."""
    x = _array(phi, "phase record", 4)
    if not fs > 0:
        raise ValueError(f"sample rate {fs}")
    m = x.size
    y = np.fft.rfft(x - x.mean())
    amp = 2 * np.abs(y[1:(m + 1) // 2]) / m
    f = fs * np.arange(1, (m + 1) // 2) / m
    with np.errstate(divide="ignore"):
        return f, 20 * np.log10(amp / 2)


def largest_spur_dbc(f, dbc, f_min=0.0, f_max=math.inf):
    """The largest line within f_min..f_max: (frequency, dBc)."""
    f = _array(f, "frequencies", 1)
    d = np.asarray(dbc, dtype=float)
    if d.shape != f.shape or np.any(np.isnan(d)):
        raise ValueError("line levels do not match the frequencies")
    m = (f >= f_min) & (f <= f_max)
    if not np.any(m):
        raise ValueError(f"no line between {f_min} and {f_max} Hz")
    i = np.where(m)[0][int(np.argmax(d[m]))]
    return float(f[i]), float(d[i])


# ---------------------------------------------------------------- jitter
EDGE_TOL = 1e-9           # relative distance within which a point is a band edge


def integrated_phase_rad(f, l_dbc, f_lo=10e3, f_hi=125e6):
    """rms phase (rad) from the single-sideband phase noise L(f) in dBc/Hz over f_lo..f_hi:
    sqrt(2 x integral of 10^(L/10)). Between points L is taken as a power law (straight in log-log),
    which integrates the usual 1/f^n slopes exactly. The record must cover the whole band."""
    f = _array(f, "f", 2)
    l = _array(l_dbc, "L(f)", 2)
    if f.size != l.size:
        raise ValueError(f"f and L(f) differ in length ({f.size}, {l.size})")
    if not np.all(np.diff(f) > 0) or f[0] <= 0:
        raise ValueError("f is not positive and strictly increasing")
    if not 0 < f_lo < f_hi:
        raise ValueError(f"band {f_lo}..{f_hi} Hz")
    if f[0] > f_lo * (1 + EDGE_TOL) or f[-1] < f_hi * (1 - EDGE_TOL):
        raise ValueError(f"L(f) covers {f[0]:.4g}..{f[-1]:.4g} Hz, not the band "
                         f"{f_lo:.4g}..{f_hi:.4g} Hz")
    lf = np.log(f)
    ls = l * math.log(10) / 10                       # ln of the linear density
    # A point within rounding of a band edge is the edge: kept apart, it leaves a segment of no
    # width, and 0 / 0 there (np.logspace ends a hair short of 125 MHz)
    inside = (f > f_lo * (1 + EDGE_TOL)) & (f < f_hi * (1 - EDGE_TOL))
    grid = np.concatenate([[f_lo], f[inside], [f_hi]])
    lg = np.interp(np.log(grid), lf, ls)
    x0, x1 = np.log(grid[:-1]), np.log(grid[1:])
    y0, y1 = lg[:-1], lg[1:]
    # the integral of exp(y) df over a segment where y is linear in x = ln f: exp(y + x) is then
    # exponential in x
    a = (y1 - y0) / (x1 - x0) + 1
    with np.errstate(over="ignore", invalid="ignore"):
        e0, e1 = np.exp(y0 + x0), np.exp(y1 + x1)
        small = np.abs(a * (x1 - x0)) < 1e-9
        seg = np.where(small, e0 * (x1 - x0), (e1 - e0) / np.where(small, 1.0, a))
    total = 2 * float(np.sum(seg))
    if not math.isfinite(total) or total < 0:
        raise ValueError(f"integrated phase noise is {total}: the record cannot be integrated")
    return math.sqrt(total)


def integrated_jitter_ps(f, l_dbc, f_carrier, f_lo=10e3, f_hi=125e6):
    """rms jitter in ps at the carrier f_carrier from L(f) over f_lo..f_hi."""
    if not f_carrier > 0:
        raise ValueError(f"carrier {f_carrier} Hz")
    return integrated_phase_rad(f, l_dbc, f_lo, f_hi) / (2 * math.pi * f_carrier) * 1e12
