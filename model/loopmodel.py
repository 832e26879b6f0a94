"""Linear phase-domain model of the charge-pump loop, and the pump trim rule.

Phase in radians, frequency f in Hz, s = j 2 pi f.

    PFD and pump      Kpd   = Icp / (2 pi)                                   A/rad
    filter            Z(s)  = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2)))
    oscillator        Kv(s) = 2 pi Kvco / s                                  rad/V  (Kvco in Hz/V)
    divider           1 / N
    PFD sampling      D(s)  = exp(-s (T / 2 + t_pfd)),  T = 1 / f_ref = 4 ns, t_pfd the PFD's delay

    open loop         G(s) = Kpd Z(s) Kv(s) D(s) / N = Icp Kvco Z(s) D(s) / (N s)
    closed loop       H(s) = N G(s) / (1 + G(s))        output phase over reference phase

The PFD's sampling is taken as the half-period delay of a zero-order hold (the continuous-time
approximation, good to fc << f_ref / 2: here fc / f_ref = 0.028), not the exact sampled-data form.

Every parameter of a Loop is a measurement: measured_loop(m, n) takes them from the dictionary of
benches/blocklib.py (the pump's UP and DN at the trimmed code and the lock point, the local Kvco,
R1, C1 and C2 fitted to the filter's AC impedance, the PFD's delay). The constants below are the
trim's, the values the logic is built with.

Figures of a loop (functions below, each of a Loop):
    unity_gain(p)     fc: |G(j 2 pi fc)| = 1 (|G| falls monotonically with f)
    phase_margin(p)   180 deg + arg G(j 2 pi fc), degrees
    bandwidth_3db(p)  the lowest f at which |H| falls to N / sqrt(2), 3 dB below its DC value N
    peaking_db(p)     20 log10(max |H| / N), 0 if |H| never exceeds N

Pump trim (logic/rtl/pumptrim.sv takes these constants): Kvco from two ring-cycle counts n_lo, n_hi
over T_KVCO at the filter's presets vlo and vhi (hold = 1), the counts' difference divided by N once:

    Kvco_meas = (n_hi - n_lo) / (T_KVCO (V_HI - V_LO))
    code      = the k whose ICP_NOM[k] is nearest in log to 2 pi N FC / (R1_NOM Kvco_meas)
              = the k with X[k] < (n_hi - n_lo) / N <= X[k-1],
                X[k] = K_TRIM / sqrt(ICP_NOM[k] ICP_NOM[k+1]),  K_TRIM = 2 pi FC T_KVCO (V_HI - V_LO) / R1_NOM

V_LO and V_HI are the presets at tt (0.7 V). At another vdd the presets are the same ratios of vdd,
so the count difference grows as vdd / 0.7, and so does the pump's V/R current: the trim holds
Icp R1 Kvco over vdd and R (architecture, "Bandwidth over corners").
"""
import math
from dataclasses import dataclass, replace

import numpy as np

# ---------------------------------------------------------------- constants of the design
F_REF = 250e6              # reference, Hz
T_REF = 1.0 / F_REF        # PFD sampling period, 4 ns
FC = 7.0e6                 # unity-gain target of the trim (architecture, loop budget), Hz
R1_NOM = 4e3               # spice/lf.sp at rfac = 1: zero R1 C1 = 180 ns (fc/8); Icp R1 ~0.22 V for
C1_NOM = 45e-12            # Kvco/N ~200 MHz/V (bench vco, tt, track/drift, 2026-12-20)
C2_NOM = 1.41e-12          # spice/lf.sp at cfac = 1: pole ~4 fc
T_KVCO = 0.3e-6            # Kvco count window (architecture, lock-time budget; design review R2)
V_LO = 0.2096              # lf preset vsel 00 at tt, V (0.2994 vdd; doc/dev/pump-notes.md, lf)
V_HI = 0.4391              # lf preset vsel 10 at tt, V (0.6273 vdd; same source)
N_MIN, N_MAX = 20, 26      # integer part of the ratio (regs)

# Nominal pump current per code, A: UP current at vctrl 0.325 V, tt, spice/cp.sp with spice/bias.sp,
# bench pump (signoff sim signoff/pll.toml pump --corner tt on 1ce3a76, 2026-12-22, code DAC on
# bias's degenerated pass device), doc/dev/cp-notes.md.
ICP_NOM = tuple(x * 1e-6 for x in (
    19.71, 22.64, 26.02, 28.95, 33.25, 38.19, 43.87, 48.79,
    56.16, 64.5, 74.09, 82.38, 94.37, 108.3, 124.2, 138.0))

# Trim constant (A x count) and the code thresholds on (n_hi - n_lo) / N, code k+1 below X[k].
K_TRIM = 2 * math.pi * FC * T_KVCO * (V_HI - V_LO) / R1_NOM
X_TRIM = tuple(K_TRIM / math.sqrt(ICP_NOM[k] * ICP_NOM[k + 1]) for k in range(len(ICP_NOM) - 1))


# ---------------------------------------------------------------- the loop
@dataclass(frozen=True)
class Loop:
    icp: float                 # pump current, A (mean of UP and DN)
    kvco: float                # oscillator gain at the lock point, Hz/V
    n: float                   # divide ratio
    r1: float                  # Ohm
    c1: float                  # F
    c2: float                  # F
    t_ref: float = T_REF       # s; the sampling delay is t_ref / 2
    t_pfd: float = 0.0         # s; the PFD's own delay, added to the sampling delay
    delay: bool = True         # include the delays
    gain: float = 1.0          # extra factor on the loop gain (design review R1: x0.8, x1.2)


def filter_z(p, f):
    """Z(j 2 pi f), Ohm: R1 + C1 in series, C2 across."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    c = p.c1 + p.c2
    tp = p.r1 * p.c1 * p.c2 / c
    return (1 + s * p.r1 * p.c1) / (s * c * (1 + s * tp))


def open_loop(p, f):
    """G(j 2 pi f) = Icp Kvco Z exp(-s (T/2 + t_pfd)) / (N s), times the forced gain factor."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    d = np.exp(-s * (p.t_ref / 2 + p.t_pfd)) if p.delay else 1.0
    return p.gain * p.icp * p.kvco * filter_z(p, f) * d / (p.n * s)


def closed_loop(p, f):
    """H(j 2 pi f) = N G / (1 + G): output phase over reference phase (N at DC)."""
    g = open_loop(p, f)
    return p.n * g / (1 + g)


def _bisect_log(fun, f_lo, f_hi, iters=80):
    """A root of fun on [f_lo, f_hi] (fun changes sign there), bisected in log f."""
    a, b = math.log(f_lo), math.log(f_hi)
    fa = fun(f_lo)
    if fa * fun(f_hi) > 0:
        raise ValueError(f"no sign change of the function between {f_lo:.4g} and {f_hi:.4g} Hz")
    for _ in range(iters):
        m = 0.5 * (a + b)
        fm = fun(math.exp(m))
        if (fm > 0) == (fa > 0):
            a, fa = m, fm
        else:
            b = m
    return math.exp(0.5 * (a + b))


def unity_gain(p, f_lo=1e3, f_hi=None):
    """fc, Hz: |G| = 1. |G| falls monotonically with f (two integrators, one zero, one pole)."""
    f_hi = f_hi or p.t_ref ** -1 / 2
    return _bisect_log(lambda f: abs(open_loop(p, f)) - 1.0, f_lo, f_hi)


def phase_margin(p):
    """180 deg + arg G at fc, degrees (arg unwrapped from the low-frequency -180 deg)."""
    fc = unity_gain(p)
    f = np.geomspace(fc / 1e3, fc, 2001)
    ph = np.unwrap(np.angle(open_loop(p, f)))
    ph += -np.pi - ph[0] if abs(ph[0] + np.pi) > np.pi / 2 else 0.0
    return 180.0 + math.degrees(ph[-1])


def _grid(p):
    return np.geomspace(1e4, 0.5 / p.t_ref, 20001)


def bandwidth_3db(p):
    """The lowest frequency where |H| / N falls below 1 / sqrt(2), Hz."""
    f = _grid(p)
    m = np.abs(closed_loop(p, f)) / p.n - 2 ** -0.5
    below = np.where(m < 0)[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError("closed loop: no -3 dB point on the grid")
    i = below[0]
    return _bisect_log(lambda x: abs(closed_loop(p, x)) / p.n - 2 ** -0.5, f[i - 1], f[i])


def peaking_db(p):
    """20 log10(max |H| / N), 0 if |H| stays at or below N; the grid's maximum refined locally."""
    f = _grid(p)
    a = np.abs(closed_loop(p, f))
    i = int(np.argmax(a))
    fl = np.geomspace(f[max(i - 1, 0)], f[min(i + 1, len(f) - 1)], 2001)
    peak = max(a[i], float(np.max(np.abs(closed_loop(p, fl)))))
    return max(0.0, 20 * math.log10(peak / p.n))


def figures(p):
    """{fc, pm, bw, peaking}: Hz, degrees, Hz, dB."""
    return {"fc": unity_gain(p), "pm": phase_margin(p), "bw": bandwidth_3db(p),
            "peaking": peaking_db(p)}


def measured_loop(m, n):
    """The loop at ratio n from benches/blocklib.py's dictionary m (parts filter, pfd, lock)."""
    try:
        e = m["lock"][float(n)]
        flt = m["filter"]
        return Loop(icp=0.5 * (e["i_up"] + e["i_dn"]), kvco=e["kvco"], n=float(n),
                    r1=flt["r1"], c1=flt["c1"], c2=flt["c2"], t_pfd=m["pfd"]["delay"])
    except KeyError as err:
        raise ValueError(f"block measurements: no {err} for the loop at N = {n}") from err


def gain_error(p):
    """Icp R1 Kvco / (2 pi N FC) - 1: the loop gain after trim against the trim's target."""
    return p.icp * p.r1 * p.kvco / (2 * math.pi * p.n * FC) - 1


def with_gain(p, k):
    """The same loop with its gain forced to k times (design review R1)."""
    return replace(p, gain=p.gain * k)


# ---------------------------------------------------------------- pump trim
def kvco_counted(n_lo, n_hi):
    """Kvco as the trim sees it, Hz/V: ring-cycle counts over T_KVCO at the presets, divided by the
    tt preset difference (a constant: the presets follow vdd, see the module text)."""
    return (n_hi - n_lo) / (T_KVCO * (V_HI - V_LO))


def trim_code(n_lo, n_hi, n):
    """Pump code from the two counts and N: ICP_NOM[code] nearest in log to
    2 pi N FC / (R1_NOM Kvco_meas), evaluated as the RTL does, with the thresholds X_TRIM on
    (n_hi - n_lo) / N."""
    if n_hi <= n_lo:
        raise ValueError(f"trim: count at vhi ({n_hi}) not above count at vlo ({n_lo})")
    x = (n_hi - n_lo) / n
    code = 0
    while code < len(X_TRIM) and x <= X_TRIM[code]:
        code += 1
    return code


def trim_code_direct(kvco_meas, n):
    """The same choice, written as the rule: nearest ICP_NOM in log to the needed current."""
    need = 2 * math.pi * n * FC / (R1_NOM * kvco_meas)
    return min(range(len(ICP_NOM)), key=lambda k: abs(math.log(ICP_NOM[k] / need)))
