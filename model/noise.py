"""Phase noise by source and the loop's integrated jitter.

ngspice has no periodic noise analysis and its devices are silent in transient, so every figure
here is an estimate: simulated sensitivities (the ring's impulse sensitivity, Kvco, the pump's
gain) times simulated device noise (.noise at bias points), carried to the output by the linear
loop of model/loopmodel.py. Spectra are one-sided, f in Hz, phase in radians, time in seconds.

Free-running ring (Hajimiri and Lee, "A General Theory of Phase Noise in Electrical
Oscillators", with cyclostationary sources). A charge dq injected at node k at phase x of the
cycle shifts the output phase by h_k(x) dq, where h_k = Gamma_k / q_max is the impulse sensitivity
function per coulomb. A device whose noise current flows from node a to node b has the weight
w(x) = h_a(x) - h_b(x), and its noise amplitude a(x) (A/rtHz) follows the cycle. Then

    S_dphi/dt(f) = sum over devices of  mean_x(w^2 a_white^2)  +  (mean_x(w a_flicker))^2

where the flicker amplitude is taken at frequency f (it goes as 1/sqrt(f)). The first term is
Gamma_rms^2 i^2 / q_max^2 (white noise up to 1/f^2), the second Gamma_dc^2 i^2 / q_max^2 (flicker
up to 1/f^3). The free ring's phase noise is S_phi = S_dphi/dt / (2 pi f)^2 and L = S_phi / 2.
We need no q_max: h is measured directly in rad/C.

Sources after the oscillator (time error at the output, s^2/Hz):

    VCO-side (ring, V-to-I and bias, R1)   S_t = S_phi,vco / (2 pi f0)^2  |1 / (1 + G)|^2
    input-side (pump, PFD, divider, MASH)  S_t = S_t,in  |H / N|^2

with S_phi,vco = Kvco^2 S_v / f^2 for a noise voltage S_v at vctrl (R1: 4 k T R1 through C1 and
C2) or Kvco^2 S_i / (gm^2 f^2) for the V-to-I's output current noise, gm = dI/dvctrl. The pump's
noise current flows only while it is on, so S_t,in = d S_i (T_ref / Icp)^2 with d the on-time
fraction. A white edge jitter of sigma a reference cycle gives S_t,in = 2 sigma^2 / f_ref.

MASH: the divider's edges move by tau[n] = T_vco sum_k (y[k] - NFRAC/64). For MASH 1-1-1 its
analytic spectrum is 2 T_vco^2 / (12 f_ref) |2 sin(pi f / f_ref)|^4, and an order m has the
power 2 (m - 1) of the sine. The patterns are periodic, so their lines can also be summed one by
one over a whole period (line_powers). The pump's non-linear charge Q(t)
folds the shaped error into the band: the loop sees tau_eff = Q(tau + t0) / K, with t0 where the
mean charge is zero (the loop settles there) and K the least-squares slope of Q over the pattern.
"""
import math

import numpy as np

import measure
from loopmodel import F_REF, closed_loop, open_loop

K_BOLTZMANN = 1.380649e-23
BAND = (10e3, 125e6)                 # integration band of the jitter rows, Hz


# ---------------------------------------------------------------- free-running ring
def periodic_interp(x, phase, values):
    """values sampled at phase (fractions of a cycle) read at x, linear on the circle."""
    phase = np.asarray(phase, float) % 1.0
    order = np.argsort(phase)
    p, v = phase[order], np.asarray(values, float)[order]
    p = np.concatenate([p[-1:] - 1.0, p, p[:1] + 1.0])
    v = np.concatenate([v[-1:], v, v[:1]])
    return np.interp(np.asarray(x, float) % 1.0, p, v)


def device_weights(isf, states, sources):
    """Each device's weight w(x) at the sampled states, from the nodes it reaches.

    isf: {node: (phase, h)} with h in rad/C, phase in cycles; states: phases of the sampled bias
    points; sources: {device: {node: amplitudes over the states}}. A device seen at two nodes
    carries its current from one to the other, so its weight is the difference of their h."""
    out = {}
    for dev, at in sources.items():
        nodes = sorted(at)
        if not 1 <= len(nodes) <= 2:
            raise ValueError(f"device {dev} reaches {len(nodes)} sensed nodes, one or two expected")
        h = [periodic_interp(states, *isf[n]) for n in nodes]
        out[dev] = h[0] if len(h) == 1 else h[0] - h[1]
    return out


def ring_terms(isf, states, white, flicker, f_eval):
    """White and flicker coefficients of the ring's dphi/dt spectrum.

    white, flicker: {device: {node: A/rtHz over the states}}, the flicker amplitude at f_eval.
    Returns (W, K, per_device): S_dphi/dt(f) = W + K / f, rad^2/s^2/Hz, and each device's
    (W_d, K_d)."""
    states = np.asarray(states, float)
    if len(states) < 4:
        raise ValueError("ring_terms: fewer than four bias points in the cycle")
    weights = device_weights(isf, states, white)
    per = {}
    for dev, w in weights.items():
        node = sorted(white[dev])[0]
        aw = np.asarray(white[dev][node], float)
        af = np.asarray(flicker.get(dev, {}).get(node, np.zeros_like(aw)), float)
        if aw.shape != states.shape or af.shape != states.shape:
            raise ValueError(f"device {dev}: {aw.size} amplitudes for {states.size} states")
        per[dev] = (float(np.mean(w ** 2 * aw ** 2)), float(np.mean(w * af)) ** 2 * f_eval)
    w_tot = sum(v[0] for v in per.values())
    k_tot = sum(v[1] for v in per.values())
    return w_tot, k_tot, per


def free_ring_sphi(w_tot, k_tot, f):
    """S_phi of the free ring, rad^2/Hz."""
    f = np.asarray(f, float)
    return (w_tot + k_tot / f) / (2 * np.pi * f) ** 2


def flicker_corner(w_tot, k_tot):
    """Where the 1/f^3 and 1/f^2 parts of the free ring's phase noise meet, Hz."""
    return k_tot / w_tot


def isf_mean(phase, h, points=4096):
    """The ISF's mean over the cycle (its DC part), linear between the sampled phases."""
    return float(np.mean(periodic_interp(np.arange(points) / points, phase, h)))


def frequency_pull(h_mean, current):
    """Frequency shift (Hz) of a steady current into a node whose ISF has the mean h_mean (rad/C)."""
    return h_mean * current / (2 * np.pi)


def fom(l_dbc, f0, df, power):
    """Phase-noise figure of merit, dBc/Hz: L(df) - 20 log(f0 / df) + 10 log(P / 1 mW)."""
    if not (f0 > 0 and df > 0 and power > 0):
        raise ValueError(f"fom: f0 {f0}, offset {df}, power {power}")
    return l_dbc - 20 * math.log10(f0 / df) + 10 * math.log10(power / 1e-3)


def fom_limit(temp_c):
    """A ring's thermal limit as a figure of merit, 10 log(7.33 k T / 1 mW), dBc/Hz."""
    return 10 * math.log10(7.33 * K_BOLTZMANN * (temp_c + 273.15) / 1e-3)


# ---------------------------------------------------------------- loop transfers
def vco_shaping(loop, f):
    """|1 / (1 + G)|^2: how the loop passes phase noise born in the oscillator."""
    return np.abs(1.0 / (1.0 + open_loop(loop, f))) ** 2


def input_shaping(loop, f):
    """|H / N|^2: how the loop passes a time error at the PFD's inputs to the output's time."""
    return np.abs(closed_loop(loop, f) / loop.n) ** 2


def r1_at_vctrl(loop, temp_c, f):
    """R1's thermal noise at vctrl, V^2/Hz: 4 k T R1 through the divider R1 + C1 against C2 (the
    pump is a current source, so it leaves the node open)."""
    s = 2j * np.pi * np.asarray(f, float)
    zc1, zc2 = 1 / (s * loop.c1), 1 / (s * loop.c2)
    t = zc2 / (loop.r1 + zc1 + zc2)
    return 4 * K_BOLTZMANN * (temp_c + 273.15) * loop.r1 * np.abs(t) ** 2


def vctrl_to_time(loop, f0, s_v, f):
    """Output time PSD of a noise voltage at the oscillator's control input (s_v, V^2/Hz)."""
    f = np.asarray(f, float)
    s_phi = loop.kvco ** 2 * s_v / f ** 2
    return s_phi / (2 * np.pi * f0) ** 2 * vco_shaping(loop, f)


def ring_to_time(loop, f0, s_phi, f):
    """Output time PSD of the free ring's phase noise."""
    return np.asarray(s_phi) / (2 * np.pi * f0) ** 2 * vco_shaping(loop, f)


def pump_to_time(loop, s_i, duty, icp, f, t_ref=1 / F_REF):
    """Output time PSD of the pump's output noise current s_i (A^2/Hz while on), on for `duty`."""
    if not 0 < duty < 1:
        raise ValueError(f"pump on-time fraction {duty} not in (0, 1)")
    return duty * np.asarray(s_i) * (t_ref / icp) ** 2 * input_shaping(loop, f)


def edge_to_time(loop, sigma, f, f_ref=F_REF):
    """Output time PSD of a white edge jitter sigma (s rms) at the PFD, once a reference cycle."""
    return 2 * sigma ** 2 / f_ref * input_shaping(loop, f)


def reference_to_time(loop, l_dbc, f, f_ref=F_REF):
    """Output time PSD of a flat reference phase-noise floor l_dbc (dBc/Hz at f_ref)."""
    s_phi = 2 * 10 ** (l_dbc / 10)
    return s_phi / (2 * np.pi * f_ref) ** 2 * input_shaping(loop, f)


def edge_jitter(kt_over_c_volts, slew, stages):
    """White jitter of a gate chain's edge, s rms: each stage's sqrt(2 k T / C) over its slew."""
    return math.sqrt(stages) * kt_over_c_volts / slew


def kt_over_c(temp_c, c_node):
    """sqrt(2 k T / C), V rms: both the charging and discharging device's share on a node."""
    return math.sqrt(2 * K_BOLTZMANN * (temp_c + 273.15) / c_node)


def time_to_l(s_t, f0):
    """L(f) in dBc/Hz at the carrier f0 for an output time PSD s_t."""
    return 10 * np.log10(np.maximum(np.asarray(s_t) * (2 * np.pi * f0) ** 2 / 2, 1e-300))


# ---------------------------------------------------------------- MASH quantisation
def mash_time_error(p_seq, nint, nfrac, f0):
    """tau[n], s: the divider's edge times against ideal ones at the mean ratio, from P."""
    y = np.asarray(p_seq, float) + 16 - nint
    frac = nfrac / 64.0
    tau = np.cumsum(y - frac) / f0
    return tau - tau.mean()


def mash_psd_analytic(f, f0, f_ref=F_REF):
    """S_tau of an ideal MASH 1-1-1 (white last-stage error of 1/12), s^2/Hz, one-sided."""
    f = np.asarray(f, float)
    return 2 / (12 * f_ref) * (2 * np.sin(np.pi * f / f_ref)) ** 4 / f0 ** 2


def sequence_psd(x, f_ref=F_REF, nperseg=1 << 15):
    """One-sided Welch PSD of a sequence sampled once a reference cycle (Hann, half overlap)."""
    from scipy.signal import welch
    x = np.asarray(x, float)
    if x.size < 2 * nperseg:
        raise ValueError(f"sequence of {x.size} samples, {2 * nperseg} needed")
    f, s = welch(x, fs=f_ref, window="hann", nperseg=nperseg, noverlap=nperseg // 2,
                 detrend="constant", scaling="density")
    return f[1:], s[1:]


def fold(tau, offset, charge):
    """The time error the loop sees through the pump's measured charge curve Q(offset).

    Returns (tau_eff, t0, k): t0 puts the mean charge at zero (the loop settles there), k is
    the least-squares slope of Q over tau + t0 (C/s)."""
    from scipy.interpolate import PchipInterpolator
    from scipy.optimize import brentq
    offset, charge = np.asarray(offset, float), np.asarray(charge, float)
    if offset.size < 5 or np.any(np.diff(offset) <= 0):
        raise ValueError("gain curve: at least five offsets in rising order needed")
    if np.any(np.diff(charge) <= 0):
        raise ValueError("gain curve: charge does not rise with the offset")
    tau = np.asarray(tau, float)
    lo, hi = offset[0] - tau.min(), offset[-1] - tau.max()
    if lo >= hi:
        raise ValueError(f"gain curve spans {offset[0] * 1e12:.0f}..{offset[-1] * 1e12:.0f} ps, "
                         f"the pattern {tau.min() * 1e12:.0f}..{tau.max() * 1e12:.0f} ps")
    q = PchipInterpolator(offset, charge)
    t0 = brentq(lambda t: float(np.mean(q(tau + t))), lo, hi)
    qs = q(tau + t0)
    k = float(np.dot(tau, qs) / np.dot(tau, tau))
    return qs / k, t0, k


# ---------------------------------------------------------------- periodic patterns
def line_powers(x, f_ref=F_REF):
    """Lines of a record x that holds a whole number of its own periods, one sample a reference
    cycle: (f, power) for 0 < f <= f_ref / 2, one-sided, in x's unit squared. A first-order
    pattern sits on a few strong lines, which a windowed PSD on a log grid would miss or smear,
    so patterns are summed line by line."""
    x = np.asarray(x, float)
    if x.ndim != 1 or x.size < 4 or not np.all(np.isfinite(x)):
        raise ValueError("line_powers: a finite record of four samples or more is needed")
    spectrum = np.fft.rfft(x - x.mean()) / x.size
    power = 2 * np.abs(spectrum) ** 2
    if x.size % 2 == 0:
        power[-1] /= 2
    return np.fft.rfftfreq(x.size, 1 / f_ref)[1:], power[1:]


def line_jitter(f, power, shaping, band=BAND):
    """rms of the lines inside band, each weighted by shaping (|T(f)|^2 at the same f)."""
    f, power, shaping = (np.asarray(v, float) for v in (f, power, shaping))
    if f.shape != power.shape or f.shape != shaping.shape:
        raise ValueError("line_jitter: f, power and shaping differ in length")
    inside = (f >= band[0]) & (f <= band[1])
    if not np.any(inside):
        raise ValueError("line_jitter: no line inside the band")
    return float(np.sqrt(np.sum(power[inside] * shaping[inside])))


# ---------------------------------------------------------------- jitter
def jitter(f, s_t, band=BAND):
    """rms time jitter over band (s) of an output time PSD: model/measure.py's integral of L(f),
    which takes L as a power law between points."""
    s_t = np.asarray(s_t, float)
    if np.any(s_t < 0):
        raise ValueError("jitter: negative spectral density")
    f0 = 1e9
    return measure.integrated_jitter_ps(f, time_to_l(s_t, f0), f0, *band) * 1e-12


def grid(n=4001, band=BAND):
    """Log grid across the integration band."""
    return np.geomspace(band[0], band[1], n)
