"""Block measurements that set every parameter of the loop model, made at one corner in one call.

    measure(c, ns, want=ALL, gain_n=None) -> dict

c is spicerun.corner(), ns the divide ratios of interest (floats allowed, 22.25 for 5.5625 GHz),
want a set of the part names below (ALL by default), gain_n the ratio whose lock point the gain
curve is taken at (ns[0] by default). Every value comes from an ngspice run made in this call at
c's corner; nothing is cached. A part that cannot be measured raises spicerun.SimError.

| Key | Part (want) | Unit | Content |
|---|---|---|---|
| corner | always | - | c["name"] |
| vdd, rfac, cfac | always | V, -, - | the corner's supply and passive factors, as given |
| presets | always | V | {"vlo", "vmid", "vhi"}: vctrl with hold = 1, vsel 00, 01, 10 |
| filter | "filter" | | {"r1" Ohm, "c1" F, "c2" F, "fit_err_pct", "f" Hz, "z" Ohm}: R1, C1, C2 fitted to Z(f) of an AC run of lf (hold = 0, vctrl at 0.464 vdd), with the measured f and complex Z arrays |
| pfd | "pfd" | s | {"delay", "overlap", "reset"}: ref at the pfd's input to up rising (fb 200 ps late), the time up and dn are both high with ref and fb in phase, and dn's pulse width with fb 200 ps late |
| lock | "lock" | | {N: entry} for every N in ns, the entry below |
| bands | "lock" | Hz | {band: f at vmid} for every band the search measured |
| ring_load | "lock" | | {"band", "ratio"}: the loaded ring's f over the core's at that band and vmid, which scales every f above |
| pump_codes | "pump_codes" | A | adds "i_up_codes", "i_dn_codes" (16-tuples, codes 0..15) to each lock entry |
| spread | "spread" | | {"seeds": (high, low), "ratio": {seed: {N: r}}}: bias and cp mismatched as bench icpmm draws them (seeds 1001..1032), UP at each N's trimmed code and lock point from DC runs, r = UP over the nominal UP there; high and low are the seeds of largest and smallest mean r over the N |
| gain_curve | "gain_curve" | | {"n", "vctrl" V, "code", "offset" s (array), "charge" C (array)} at the lock point and trimmed code of gain_n |
| wall | always | s | {part: wall time} |

The band search runs on the ring core (bias, vtoi, ring, 4 fF on ck) and one point with the ring's
real loads (obuf, precnt, mmd and retime) scales it. A pump entry is measured at its own code only
unless pump_codes is asked.

A lock entry, for one N:

| Key | Unit | Content |
|---|---|---|
| band | - | the band whose frequency at vmid is nearest N x 250 MHz (the band search's pick) |
| f_lo, f_mid, f_hi | Hz | that band at vlo, vmid, vhi |
| count_lo, count_hi | cycles | ring cycles in T_KVCO at vlo and vhi, whole cycles as precnt counts them |
| vlock | V | vctrl where the band reaches N x 250 MHz (parabola through the three points) |
| kvco | Hz/V | the local slope there |
| code | - | the pump trim's code from the two counts and N (model/loopmodel.py, trim_code) |
| i_up, i_dn | A | UP and DN current at that code with the output held at vlock |

The gain curve's offset is fb's edge minus ref's at the pfd inputs (positive: ref leads, UP wider),
and charge the net charge into vctrl over one reference cycle (positive raises vctrl), the pump
driving the filter itself with hold = 0.
"""
import concurrent.futures
import os
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))
import icpmm  # noqa: E402
import loopmodel as L  # noqa: E402
import pumplib  # noqa: E402
import spicerun as sr  # noqa: E402
import vcolib  # noqa: E402

ALL = frozenset({"filter", "pfd", "lock", "pump_codes", "gain_curve", "spread"})
WINDOW = (0.20, 0.45)
WORKERS = 1

# ring frequencies
COARSE = (0, 16, 31)
NCYC = 2                  # whole cycles counted a point: the wait, not the count, sets the error
SETTLE = 1.3e-9           # after a band step: the DAC units' gate charge on iref recovers in ~0.2 ns
SETTLE_LONG = 2.0e-9      # after a vctrl step: within 50 ppm (tt, vmid to vlo, vlo to vhi)
T_START = 1.0e-9          # the ring's own start from the operating point
F_FLOOR, F_CAP = 3.0e9, 9.5e9   # band 0 at vmid, band 31 at vmid (8.45 GHz at vhi, ff_hot)
FINE_LOW, FINE_HIGH = 0.85, 1.15     # f at vlo and vhi against vmid: 0.90 and 1.10 at most
MID_LOW = 0.95            # an unmeasured band at vmid against the table's nearest
TMAX_RING = 4.5e-12       # STEPS_RING a cycle at f_cap sets it below this
STEPS_RING = 33
# A quarter fewer CPU seconds than the default 1e-3. With it and STEPS_RING, f was within 300 ppm
# of 50 steps a cycle at the default (ten points, tt).
RELTOL_RING = 3e-3
GRIDS_RING = (3.7e-12, 2.7e-12, 2e-12)   # the twins start at the first
LOAD_RATIO_MAX = 0.01

# The PFD and gain-curve decks space their reference edges PERIOD apart, half the loop's 4 ns:
# the pump's charge for one offset is the same within 0.07 fC (tt, ff_cold), and the decks run
# half as long.
PERIOD = 2.0e-9

# Gain-curve offsets, ps: the bend at zero, out past the +-375 ps the PFD sees under MASH3. Run in
# alternating sign so vctrl stays near its start.
OFFSETS_PS = (0, 60, -60, 150, -150, 250, -250, 400, -400)
CYCLES_PER_OFFSET = 1
EDGE = 15e-12
GRIDS = (1.5e-12, 0.8e-12, 3e-12, 1.2e-12)
GRIDS_PFD = (3e-12, 1.5e-12, 0.8e-12, 1.2e-12)
GRIDS_GAIN = (3e-12, 2.5e-12, 1.5e-12, 0.8e-12)


def _run(c, name, body, control, grids=None):
    """sr.run with the transient's step taken from GRIDS in turn: control(tmax) gives the lines.
    ASAP7 decks stop now and then with a time step too small at one grid and pass at another (a
    smaller step is not always better), so a stopped run is repeated on the next grid."""
    return sr.run_grids(c, name, body, control, grids or GRIDS)


def _pool(jobs):
    """Run {key: (fn, args)} on at most WORKERS threads, each an ngspice run."""
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as ex:
        futs = {k: ex.submit(fn, *args) for k, (fn, args) in jobs.items()}
        return {k: f.result() for k, f in futs.items()}


# ---------------------------------------------------------------- loop filter
def _z_model(r1, c1, c2, f):
    s = 2j * np.pi * f
    return 1.0 / (s * c2 + s * c1 / (1 + s * r1 * c1))


def filter_z(c, vdc, name="bl_filter"):
    """Z(f) looking into vctrl with hold = 0 and vctrl at vdc: an AC voltage on vctrl, Z = 1 / Y."""
    body = pumplib._lf_body(0, 1, vctrl_src=f"dc {vdc:.5f} ac 1")
    out = os.path.join(c["dir"], name + ".txt")
    ctl = ["ac dec 20 1k 20g", "let yr = real(-i(vout))", "let yi = imag(-i(vout))",
           f"wrdata {out} yr yi"]
    sr.run(c, name, body, "\n".join(ctl))
    d = np.loadtxt(out)
    os.remove(out)
    if d.ndim != 2 or d.shape[0] < 100:
        raise sr.SimError(f"{name}: AC result has shape {d.shape}")
    f, y = d[:, 0], d[:, 1] + 1j * d[:, 3]
    if np.any(np.abs(y) == 0):
        raise sr.SimError(f"{name}: zero admittance at vctrl")
    return f, 1.0 / y


def fit_filter(f, z):
    """R1, C1, C2 of Z = 1 / (s C2 + s C1 / (1 + s R1 C1)) fitted to the measured Z(f), least
    squares on log Z over the whole sweep; the fit's worst error in % of |Z|."""
    from scipy.optimize import least_squares
    f, z = np.asarray(f, float), np.asarray(z, complex)
    y = 1.0 / z
    w = 2 * np.pi * f
    ctot = float(np.median((y.imag / w)[:5]))           # below the zero: all capacitance
    c2 = float(np.median((y.imag / w)[-5:]))            # far above it: C2 alone
    if not (ctot > 0 and c2 > 0 and ctot > c2):
        raise sr.SimError(f"filter: no series R-C in Z(f) (C at low f {ctot:.3g} F, at high f "
                          f"{c2:.3g} F)")
    c1 = ctot - c2
    yr = y - 1j * w * c2
    r1 = float(np.median((1.0 / yr).real[(f > 1e5) & (f < 1e9)]))
    x0 = np.log([max(r1, 1.0), c1, c2])

    def res(x):
        e = np.log(_z_model(*np.exp(x), f) / z)
        return np.concatenate([e.real, e.imag])
    sol = least_squares(res, x0, xtol=1e-12, ftol=1e-12)
    r1, c1, c2 = (float(v) for v in np.exp(sol.x))
    err = float(np.max(np.abs(_z_model(r1, c1, c2, f) / z - 1)) * 100)
    return {"r1": r1, "c1": c1, "c2": c2, "fit_err_pct": err, "f": f, "z": z}


# ---------------------------------------------------------------- PFD
def _clock(name, edges, vdd):
    """PWL clock with rising edges at `edges` (s), half of PERIOD high, EDGE ramps."""
    pts = ["0 0"]
    for t in edges:
        pts += [f"{t - EDGE / 2:.6e} 0", f"{t + EDGE / 2:.6e} {vdd}",
                f"{t + PERIOD / 2 - EDGE / 2:.6e} {vdd}", f"{t + PERIOD / 2 + EDGE / 2:.6e} 0"]
    return f"{name} pwl(" + " ".join(pts) + ")"


def _bias(c):
    """The bias cell's instance as its ports stand in the netlist. With an iref port, iref sinks
    the band DAC's reference in the loop, so a diode like vtoi's takes it here."""
    with open(c["netlist"]) as f:
        for line in f:
            w = line.split()
            if len(w) > 2 and w[0].lower() == ".subckt" and w[1] == "bias":
                ports = w[2:]
                break
        else:
            raise sr.SimError("no subcircuit bias in the netlist")
    if ports == ["vdd", "vss", "en", "ibp", "ibn"]:
        return "Xb vdd vss vdd ibp ibn bias\n"
    if ports == ["vdd", "vss", "en", "ibp", "ibn", "iref"]:
        return ("Xb vdd vss vdd ibp ibn iref bias\n"
                "Nird iref iref vdd vdd pmos_slvt nfin=576 l=168n  $ iref's load: vtoi's reference diode\n")
    raise sr.SimError(f"bias has ports {ports}, which this bench does not know")


def _pfd_front(c, ref_edges, fb_edges, code):
    """bias, pfd (en at 1 ns), ref and fb from PWL sources each through an inverter pair, pump
    code sources."""
    vdd = c["vdd"]
    b = [vdd if (code >> k) & 1 else 0.0 for k in (3, 2, 1, 0)]
    return f"""Vdd vdd 0 {{vdd}}
Vss vss 0 0
{_bias(c)}Ven en 0 pwl(0 0 1n 0 1.02n {{vdd}})
{_clock("Vrs rs 0", ref_edges, vdd)}
{_clock("Vfs fs 0", fb_edges, vdd)}
Nr1p r1 rs vdd vdd pmos_lvt nfin=2      $ 2 fins: a logic driver's edge into the pfd
Nr1n r1 rs vss vss nmos_lvt nfin=2      $ as above
Nr2p ref r1 vdd vdd pmos_lvt nfin=2     $ as above
Nr2n ref r1 vss vss nmos_lvt nfin=2     $ as above
Nf1p f1 fs vdd vdd pmos_lvt nfin=2      $ fb's pair, equal to ref's
Nf1n f1 fs vss vss nmos_lvt nfin=2      $ as above
Nf2p fb f1 vdd vdd pmos_lvt nfin=2      $ as above
Nf2n fb f1 vss vss nmos_lvt nfin=2      $ as above
Cw_r1 r1 0 {{cwire}}
Cw_f1 f1 0 {{cwire}}
Cw_ref ref 0 {{cwire}}
Cw_fb fb 0 {{cwire}}
Xpfd vdd vss ref fb en up upb dn dnb pfd
Vb3 icp3 0 {b[0]}
Vb2 icp2 0 {b[1]}
Vb1 icp1 0 {b[2]}
Vb0 icp0 0 {b[3]}
"""


def _cross(t, v, th, rising=True):
    s = v > th
    i = np.where(s[1:] & ~s[:-1])[0] if rising else np.where(~s[1:] & s[:-1])[0]
    return t[i] + (th - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def pfd_timing(c, vctrl, code=8, name="bl_pfd"):
    """Three reference cycles into the pfd loaded by the pump (held at vctrl): in phase, fb 200 ps
    late, in phase again. Returns delay, overlap and reset in seconds (see the module text)."""
    vdd = c["vdd"]
    t0 = 2e-9
    ref = [t0 + k * PERIOD for k in range(3)]
    fb = [ref[0], ref[1] + 200e-12, ref[2]]
    body = _pfd_front(c, ref, fb, code) + f"""Vout vctrl 0 {vctrl:.5f}
Xcp vdd vss up upb dn dnb icp3 icp2 icp1 icp0 ibp ibn vctrl cp
"""
    t_end = ref[2] + 1.0e-9
    out = os.path.join(c["dir"], name + ".txt")
    _run(c, name, body, lambda tm: "\n".join([
        f"tran {tm:.3e} {t_end:.4e} 0 {tm:.3e}", "linearize v(ref) v(fb) v(up) v(dn)",
        f"wrdata {out} v(ref) v(fb) v(up) v(dn)"]), GRIDS_PFD)
    d = np.loadtxt(out)
    os.remove(out)
    t, vr, vf, vu, vd = d[:, 0], d[:, 1], d[:, 3], d[:, 5], d[:, 7]
    h = vdd / 2

    def pulse(v, a, b):
        r = _cross(t, v, h)
        fl = _cross(t, v, h, False)
        r = r[(r > a) & (r < b)]
        if len(r) != 1:
            raise sr.SimError(f"{name}: {len(r)} pulses between {a * 1e9:.2f} and {b * 1e9:.2f} ns")
        e = fl[fl > r[0]]
        if len(e) == 0:
            raise sr.SimError(f"{name}: a pulse does not end")
        return r[0], e[0]

    rr = _cross(t, vr, h)
    fr = _cross(t, vf, h)
    if len(rr) != 3 or len(fr) != 3:
        raise sr.SimError(f"{name}: {len(rr)} ref and {len(fr)} fb edges, 3 each expected")
    w = [(rr[k] - 0.3e-9, rr[k] + 1.0e-9) for k in range(3)]
    u1, d1 = pulse(vu, *w[1]), pulse(vd, *w[1])
    inphase = []
    for k in (0, 2):
        u, dn = pulse(vu, *w[k]), pulse(vd, *w[k])
        inphase.append(min(u[1], dn[1]) - max(u[0], dn[0]))
    return {"delay": float(u1[0] - rr[1]), "overlap": float(inphase[-1]),
            "reset": float(d1[1] - d1[0])}


# ---------------------------------------------------------------- oscillator
def _parabola(v, f, target):
    """vlock where the parabola through (v, f) reaches target, and its slope there."""
    v, f = np.asarray(v, float), np.asarray(f, float)
    if not np.all(np.diff(f) > 0):
        raise sr.SimError("frequency not monotonic over the presets: "
                          + ", ".join(f"{x / 1e9:.4f}" for x in f) + " GHz")
    a, b, cc = np.polyfit(v, f, 2)
    roots = [r.real for r in np.roots([a, b, cc - target]) if abs(r.imag) < 1e-12]
    v_lin = float(np.interp(target, f, v))
    if target < f[0] or target > f[-1]:
        j = 0 if target < f[0] else len(f) - 2
        v_lin = v[j] + (target - f[j]) * (v[j + 1] - v[j]) / (f[j + 1] - f[j])
    if abs(a) < 1e-30:
        roots = [v_lin]
    if not roots:
        raise sr.SimError(f"no lock point for {target / 1e9:.4f} GHz")
    vl = min(roots, key=lambda r: abs(r - v_lin))
    if not WINDOW[0] - 0.005 <= vl <= WINDOW[1] + 0.005:
        raise sr.SimError(f"lock point {vl:.4f} V for {target / 1e9:.4f} GHz is outside the "
                          f"window {WINDOW}")
    return float(vl), float(2 * a * vl + b)


def _order(points):
    """Points a vctrl level at a time, bands up at one level and down at the next: two vctrl
    steps a deck, the slow ones to settle, and otherwise band steps."""
    out = []
    for i, v in enumerate(sorted({p[1] for p in points})):
        out += sorted((p for p in points if p[1] == v), key=lambda p: p[0], reverse=bool(i % 2))
    return out


def _settle(prev, p):
    """Band steps settle fast. A vctrl step moves the V-to-I's input and settles slowly, and so
    does the ring's start from the operating point (ring stopped) at a deck's first point."""
    return SETTLE_LONG if prev is None or prev[1] != p[1] else SETTLE


def _ring_deck(c, points, low, name, loads, grids):
    """One oscillator-path transient over points (see ring_freqs) on the first of grids that runs
    to its end: ({point: f}, the step it ran at)."""
    points = _order([(int(b), float(v)) for b, v in points])
    waits = [_settle(q, p) for q, p in zip([None] + points[:-1], points)]
    segs = [w + (NCYC + 1.2) / low(p) for w, p in zip(waits, points)]
    starts = list(T_START + np.concatenate([[0.0], np.cumsum(segs)[:-1]]))
    t_end = starts[-1] + segs[-1]
    ic = vcolib._core_ic(c, points[0][0], points[0][1], name + "_op")
    body = vcolib._path(c, [(0.0, points[0][0])] + [(s, p[0]) for s, p in zip(starts, points)],
                        [(0.0, points[0][1])] + [(s, p[1]) for s, p in zip(starts, points)],
                        t_end, loads=loads, ic=ic)
    body += f".options reltol={RELTOL_RING}\n"
    wr = os.path.join(c["dir"], name + ".txt")
    _, _, tmax = sr.run_ladder(c, name, lambda tm: (body, "\n".join([
        "set wr_singlescale", "set wr_vecnames",
        f"tran {tm:.4e} {t_end:.6e} 0 {tm:.4e} uic", f"wrdata {wr} v(ck)"])), grids)
    d = np.loadtxt(wr, skiprows=1)
    os.remove(wr)
    if d.ndim != 2 or d.shape[1] != 2 or d[-1, 0] < 0.999 * t_end:
        raise sr.SimError(f"{name}: the transient did not reach its end")
    rise = _cross(d[:, 0], d[:, 1], c["vdd"] / 2)
    out = {}
    for s, g, w, p in zip(starts, segs, waits, points):
        r = rise[(rise >= s + w) & (rise < s + g)]
        if len(r) < NCYC + 1:
            raise sr.SimError(f"{name}: band {p[0]} vctrl {p[1]:.4f}: {len(r)} ck edges in "
                              f"the window, {NCYC + 1} needed")
        out[p] = NCYC / (r[NCYC] - r[0])
    return out, tmax


def ring_freqs(c, points, low, f_cap, name, loads=False):
    """{(band, vctrl): f} from one transient of the oscillator path: each point starts with a step
    of band or vctrl, waits for it to settle and then counts NCYC whole ck cycles. low(point) is a
    low estimate of f there (the segment's length) and f_cap a high one for every point (the time
    step). loads=False runs the ring core with vcolib's 4 fF stand-in on ck in place of obuf,
    precnt and the mmd."""
    for _attempt in range(2):
        tmax = min(TMAX_RING, 1.0 / (STEPS_RING * f_cap))
        out, _ = _ring_deck(c, points, low, name, loads,
                            [tmax] + [g for g in GRIDS_RING if g < tmax])
        f_max = max(out.values())
        if f_max <= f_cap:
            return out
        f_cap = 1.1 * f_max
    raise sr.SimError(f"{name}: a point stayed faster than the time step assumed")


def ring_twins(c, point, low, name):
    """The loaded over the core frequency at point, each the only point of its own deck. The core
    runs on the step the loaded deck ran at, so that the ratio holds the loads alone."""
    loaded, tmax = _ring_deck(c, [point], low, name + "_loaded", True, GRIDS_RING)
    core, _ = _ring_deck(c, [point], low, name + "_core", False,
                         [tmax] + [g for g in GRIDS_RING if g < tmax])
    return loaded[point] / core[point]


def _first_guess(bs, fs, target):
    """The band a parabola through the coarse table puts nearest the target, and its f there."""
    a = np.polyfit(bs, fs, 2)
    grid = np.arange(0, 32)
    fit = np.polyval(a, grid)
    g = int(grid[np.argmin(np.abs(fit - target))])
    return g, float(fit[g])


def lock_points(c, ns, pre, name="bl_lock"):
    """The lock entries for every N (band, frequencies at the presets, counts, vlock, local Kvco,
    trimmed code), every band frequency measured at vmid, and the load ratio.

    The band is the one nearest N x 250 MHz at vmid, as the band search picks it. Three spread
    bands at vmid come first; then each round asks, for every N, the likeliest band at vmid, vlo
    and vhi and its neighbour on the target's side at vmid, until the nearest measured band has
    that neighbour measured (so it is the nearest of all, the table being monotonic) and its two
    ends too. The first guess is interpolated, and it is usually right, so two rounds suffice.

    The search runs on the ring core, which is three to five times faster a step. The middle N's
    band at vmid is then run once more with the ring's real loads and once on the core, each as
    the only point of its deck so that both settle alike, and their ratio scales every frequency:
    the loads move f by a fraction of a per mille, alike over bands and vctrl."""
    vlo, vmid, vhi = pre["vlo"], pre["vmid"], pre["vhi"]
    f = {}

    def table():
        bs = sorted(b for (b, v) in f if v == vmid)
        fs = [f[(b, vmid)] for b in bs]
        if not np.all(np.diff(fs) > 0):
            raise sr.SimError("band frequencies at vmid not monotonic: "
                              + ", ".join(f"{b}: {f[(b, vmid)] / 1e9:.4f}" for b in bs))
        return np.array(bs, float), np.array(fs)

    def low(p):
        bs, fs = table()
        return (FINE_LOW if p[1] < vmid else MID_LOW) * float(np.interp(p[0], bs, fs))

    # one time step for every deck of the search after the first
    f_cap = FINE_HIGH * max(ns) * L.F_REF

    def run(points, tag, est, cap):
        new = sorted({p for p in points if 0 <= p[0] <= 31} - set(f))
        if new:
            f.update(ring_freqs(c, new, est, cap, f"{name}_{tag}"))

    run([(b, vmid) for b in COARSE], "coarse", lambda p: F_FLOOR * (1 + 0.5 * p[0] / 31), F_CAP)
    for k in range(6):
        bs, fs = table()
        need, band = [], {}
        for n in ns:
            target = n * L.F_REF
            if k == 0:
                # f is concave in the band: a parabola through the coarse points
                g, fg = _first_guess(bs, fs, target)
            else:
                g = int(min(bs, key=lambda x: abs(f[(int(x), vmid)] - target)))
                fg = f[(g, vmid)]
            band[n] = g
            need += [(g, vmid), (g + 1 if fg < target else g - 1, vmid), (g, vlo), (g, vhi)]
        need = [p for p in need if 0 <= p[0] <= 31 and p not in f]
        if not need and k > 0:
            break
        run(need, f"round{k}", low, f_cap)
    else:
        raise sr.SimError("band search: the nearest bands kept moving")

    # the loaded point and its twin on the core; every frequency scaled by their ratio
    mid = (band[ns[len(ns) // 2]], vmid)
    ratio = ring_twins(c, mid, low, name)
    if abs(ratio - 1) > LOAD_RATIO_MAX:
        raise sr.SimError(f"the ring's loads move f by {(ratio - 1) * 100:+.2f} % at band {mid[0]}, "
                          f"more than the {LOAD_RATIO_MAX * 100:.1f} % a scaled core table allows")
    f = {p: v * ratio for p, v in f.items()}

    out = {}
    for n in ns:
        b = band[n]
        fb = (f[(b, vlo)], f[(b, vmid)], f[(b, vhi)])
        vlock, kv = _parabola((vlo, vmid, vhi), fb, n * L.F_REF)
        n_lo, n_hi = round(fb[0] * L.T_KVCO), round(fb[2] * L.T_KVCO)
        out[n] = {"band": b, "f_lo": fb[0], "f_mid": fb[1], "f_hi": fb[2], "count_lo": n_lo,
                  "count_hi": n_hi, "vlock": vlock, "kvco": kv,
                  "code": L.trim_code(n_lo, n_hi, n)}
    return out, {b: f[(b, v)] for (b, v) in f if v == vmid}, {"band": mid[0], "ratio": ratio}


# ---------------------------------------------------------------- pump gain curve
def gain_curve(c, vctrl, code, name="bl_gain", offsets_ps=OFFSETS_PS):
    """Net charge per reference cycle into the filter against the fb - ref offset, pfd + cp + lf
    (hold = 0, vctrl and C1 starting at vctrl). Each offset holds for CYCLES_PER_OFFSET cycles and
    the last is measured."""
    vdd = c["vdd"]
    t0 = 2e-9
    k_all = len(offsets_ps) * CYCLES_PER_OFFSET
    ref = [t0 + k * PERIOD for k in range(k_all)]
    fb = [ref[k] + 1e-12 * offsets_ps[k // CYCLES_PER_OFFSET] for k in range(k_all)]
    body = _pfd_front(c, ref, fb, code) + f"""Xcp vdd vss up upb dn dnb icp3 icp2 icp1 icp0 ibp ibn vcp cp
Vq vcp vctrl 0
Vh hold 0 0
Vs1 vsel1 0 0
Vs0 vsel0 0 {{vdd}}
Xlf vdd vss vctrl hold vsel1 vsel0 lf
.ic v(vctrl)={vctrl:.5f} v(xlf.c1n)={vctrl:.5f}
"""
    # each measured cycle runs from 1 ns before its earlier edge, so a late fb edge stays inside
    ctl = []
    meas = []
    for j in range(len(offsets_ps)):
        k = (j + 1) * CYCLES_PER_OFFSET - 1
        a = ref[k] - 1.0e-9
        ctl.append(f"meas tran q{j} integ i(vq) from={a:.5e} to={a + PERIOD:.5e}")
        meas.append(f"q{j}")
    ctl.append("print " + " ".join(meas))
    # At 3 ps steps the run stopped exactly at an end time of 37.5 or 45.5 ns with a time step too
    # small (tt), and passed at 37.6 ns: the end is kept off the 0.5 ns grid.
    t_end = ref[-1] + PERIOD - 0.4e-9
    vals, _ = _run(c, name, body, lambda tm: "\n".join(
        [f"tran {tm:.3e} {t_end:.4e} 0 {tm:.3e}"] + ctl), GRIDS_GAIN)
    q = np.array(sr.need(vals, *meas), float)
    off = np.array(offsets_ps, float) * 1e-12
    i = np.argsort(off)
    return {"vctrl": vctrl, "code": code, "offset": off[i], "charge": q[i]}


# ---------------------------------------------------------------- pump under mismatch
def pump_spread(c, lock, name="bl_mm"):
    """The spread of UP over the mismatch seeds at each lock entry's code and lock point (see the
    module text, part spread)."""
    codes = sorted({e["code"] for e in lock.values()})
    vctrls = sorted({e["vlock"] for e in lock.values()})
    res, nom = icpmm.seed_currents(c, codes, vctrls, (), tag=name)
    ratio = {s: {n: row[(e["code"], e["vlock"])][0] / nom[(e["code"], e["vlock"])][0]
                 for n, e in lock.items()} for s, row in res.items()}
    hi, lo = icpmm.extremes({s: float(np.mean(list(r.values()))) for s, r in ratio.items()})
    return {"seeds": (hi, lo), "ratio": {hi: ratio[hi], lo: ratio[lo]}}


# ---------------------------------------------------------------- all of it
def measure(c, ns, want=ALL, gain_n=None):
    want = set(want)
    unknown = want - ALL
    if unknown:
        raise sr.SimError(f"measure: unknown parts {sorted(unknown)}")
    ns = [float(n) for n in ns]
    if {"lock", "pump_codes", "gain_curve", "spread"} & want and not ns:
        raise sr.SimError("measure: no ratio given")
    wall = {}
    t = time.time()

    # presets, filter and pfd: short runs side by side
    jobs = {"presets": (pumplib.presets, (c, "bl_presets"))}
    if "filter" in want:
        jobs["filter"] = (filter_z, (c, 0.325 * c["vdd"] / 0.7))
    if "pfd" in want:
        jobs["pfd"] = (pfd_timing, (c, 0.325 * c["vdd"] / 0.7))
    r = _pool(jobs)
    p = r["presets"]
    out = {"corner": c["name"], "vdd": c["vdd"], "rfac": c["rfac"], "cfac": c["cfac"],
           "presets": {"vlo": p[0], "vmid": p[1], "vhi": p[2]}, "wall": wall}
    if "filter" in want:
        out["filter"] = fit_filter(*r["filter"])
    if "pfd" in want:
        out["pfd"] = r["pfd"]
    wall["presets_filter_pfd"] = time.time() - t

    if not {"lock", "pump_codes", "gain_curve", "spread"} & want:
        return out

    # oscillator: bands at vmid, then the picked ones at vlo and vhi
    t = time.time()
    lock, out["bands"], out["ring_load"] = lock_points(c, ns, out["presets"])
    wall["oscillator"] = time.time() - t

    # pump at each lock point, and the gain curve at the first N's
    t = time.time()
    vlocks = sorted({round(e["vlock"], 5) for e in lock.values()})
    for e in lock.values():
        e["vlock"] = round(e["vlock"], 5)
    if "gain_curve" in want:
        gain_n = ns[0] if gain_n is None else float(gain_n)
        if gain_n not in lock:
            raise sr.SimError(f"measure: the gain curve's ratio {gain_n} is not among {ns}")

    # every code at every lock point where asked, else each point at its own code alone
    icp = {}
    if "pump_codes" in want:
        icp.update(pumplib.pump_currents(c, list(range(16)), vlocks, "bl_pump"))
    else:
        for code in sorted({e["code"] for e in lock.values()}):
            vs = sorted({e["vlock"] for e in lock.values() if e["code"] == code})
            icp.update(pumplib.pump_currents(c, [code], vs, f"bl_pump{code}"))
    wall["pump"] = time.time() - t

    if "gain_curve" in want:
        t = time.time()
        e0 = lock[gain_n]
        out["gain_curve"] = dict(gain_curve(c, e0["vlock"], e0["code"]), n=gain_n)
        wall["gain_curve"] = time.time() - t
    for n, e in lock.items():
        e["i_up"], e["i_dn"] = icp[(e["code"], e["vlock"])]
        if "pump_codes" in want:
            e["i_up_codes"] = tuple(icp[(k, e["vlock"])][0] for k in range(16))
            e["i_dn_codes"] = tuple(icp[(k, e["vlock"])][1] for k in range(16))
    out["lock"] = lock
    if "spread" in want:
        t = time.time()
        out["spread"] = pump_spread(c, lock)
        wall["spread"] = time.time() - t
    return out


if __name__ == "__main__":
    def _main():
        c = sr.corner()
        ns = [float(x) for x in sys.argv[1:]] or [22.0, 22.25]
        m = measure(c, ns)
        for k, v in m.items():
            sr.info(f"{k}: {v}")
    sr.bench_main(_main, "blocklib")
