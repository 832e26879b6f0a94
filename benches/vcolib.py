"""The oscillator path's deck builder and measurements, shared by benches/vco.py and the loop script.

The deck holds the path as the loop wires it: bias (en=1) -> vtoi (vctrl from an ideal source, band
bits as 0/vdd sources) -> ring (en rises at 0.1 ns from a stopped state) -> ck, which drives
obuf (en=1, its load a copy of its own last stage), precnt (en=0, a load) and the mmd
(spice/mmd.sp, with the retime flop as in spice/pll.sp). If spice/mmd.sp is missing, a fixed 8 fF
capacitor stands in for it in sweep.

Supplies: Vdda feeds bias, vtoi and ring (the oscillator's own power), Vddd feeds obuf, precnt, mmd
and retime; both at {vdd}.

One transient visits the points in order, a segment each: band and vctrl step (20 ps edges), the
ring settles (settle_time gives the wait for each kind of step), then the frequency is taken from
the rising vdd/2 crossings of ck over a count of whole cycles. TMAX is period/50 of the fastest
point, at most TMAX_MAX (the run is repeated once with a smaller step if a point turns out faster
than that step allows).

Public:
    sweep(c, points, name)      -> {(band, vctrl): {"f": Hz, "ck_high": V, "ck_low": V,
                                    "p_osc": W (Vdda), "p_dig": W (Vddd)}}
    ring_freqs(c, points, name) -> {(band, vctrl): f_Hz}
    pushing(c, band, vctrl)     -> {-0.01: f, 0: f, +0.01: f}: the core at vdd -10 mV, vdd, +10 mV
    ck_high(c, points, name)    -> {(band, vctrl): highest ck level over the measured cycles, V}
    loaded_checks(c, points, guess, p_counts, n_periods, name) -> (sweep's dict, {p: (errors,
        details)}): the loaded points in one run, starting at band 31 top, where the mmd's fdiv
        periods that are not 16 + P ring periods are counted at two values of P.
    gate_checks(c, f_ck, name)  -> dict: precnt and obuf clocked by an ideal rail-to-rail ck at f_ck
        (1.2 x the ring's top frequency in the bench), each gated by an en that rises and falls at
        odd phases of ck: the counter's q step against the gated clock's edges (precnt gates no
        clock node: its gated clock is ck AND l, l being en as latched inside it), runt pulses on
        that gated clock and on obuf's out, out's levels, and q held `hold` after the stop.
    tt_corner(c)                -> a corner dict for the typical corner (header written in c's
        folder from the limits file's tt row), so a bench at any corner can simulate tt in the
        same call (the corner factor k).
All raise spicerun.SimError when a run fails or a measure cannot be made.
"""
import concurrent.futures
import os
import re
import tomllib

import numpy as np

import spicerun as sr

MMD_SP = os.path.join(sr.ROOT, "spice", "mmd.sp")
LIMITS = os.path.join(sr.ROOT, "signoff", "pll.limits.toml")
SETTLE = 1.0e-9       # after a band/vctrl step: vring (~0.1 ns) and the V-to-I loop (~0.8 ns) settle
NCYC = 10             # whole cycles measured a point
F_FLOOR = 3.0e9       # segment length assumes no point is slower than this (checked)
F_CAP = 11e9          # first guess of the fastest point, for TMAX (checked, rerun if exceeded)
EDGE = 20e-12         # edge of the band and vctrl steps
TMAX_MAX = 2e-12      # ASAP7 decks need steps of ~2 ps or less (3-4 ps abort; see _run)
# Benches vco and vcomm set their steps from the frequencies they measured (period/50 of a deck's
# fastest point), above TMAX_MAX. The core deck ran 12 ns at 3.3 and 4 ps (tt) and the loaded
# path 100 ns at 3.6 ps, but a mismatched core stopped once at 4 ps (vcomm, ss_cold)
TMAX_STABLE = 3.3e-12
# Benches vco and drift pass reltol=RELTOL_FAST to their ring decks: three times the default
# tolerance saves Newton iterations at steps set by period/50 and moves their frequencies by a few
# hundredths of a percent (doc/dev/vco-notes.md, Bench cost, third pass)
RELTOL_FAST = 3e-3
P_LOAD = 6            # the mmd's static P while it serves as a load (ratio 22)
WORKERS = 1           # parallel ngspice runs


# Settling of the core after a step, as the cycle's frequency against its final value. A switched
# unit's gate charge lands on iref, which the reference diode restores with a ~0.2 ns time
# constant: one band down 0.05 % after 0.93 ns (30 -> 29, ss_cold), across a segment 0.08 % after
# 0.97 ns and 0.04 % after 1.1 ns (16 -> 15, ff_hot). A step up (27 -> 28: 0.5 % after 1 ns), a
# jump up (16 -> 31: 0.06 % after 2.2 ns) and a 0.25 V vctrl step (0.01 % after 2.3 ns) are slower.
SETTLE_DOWN = 1.1e-9
SETTLE_DOWN_FAR = 1.3e-9
SETTLE_UP = 3.0e-9
SETTLE_FIRST = 1.5e-9     # the ring's start from its operating point: 0.01 % 2.5 ns after en
LOAD_SETTLE = 1.8e-9
# The mmd starts from 0 V with the ring: its first period is short (15 of 17 cycles, over by
# 2.5 ns at tt), and counting starts at the first fdiv edge after MMD_START
MMD_START = 2.0e-9
# A loaded deck that counts nothing measures its first point after this: the divider's first
# period from 0 V (17 cycles at P = 1) is over by then at 6 GHz and above
LOAD_START = 3.0e-9


def settle_time(prev, point):
    """Settling before a point is measured, from the step that reaches it (prev None: the first
    point, which sweep starts 1 ns after the ring)."""
    if prev is None:
        return SETTLE_FIRST
    if abs(point[1] - prev[1]) > 1e-6 or point[0] > prev[0]:
        return SETTLE_UP
    if prev[0] - point[0] == 1 and prev[0] >> 2 == point[0] >> 2:
        return SETTLE_DOWN
    return SETTLE_DOWN_FAR


def bits(band):
    """band4..band0 of a band code, MSB first."""
    return [(band >> b) & 1 for b in (4, 3, 2, 1, 0)]


def tt_corner(c):
    """The typical corner as a corner dict: its header (model, temperature, vdd and params from the
    limits file's tt row) written into c's folder; the cells are c's own netlist."""
    with open(LIMITS, "rb") as f:
        lim = tomllib.load(f)
    row = next(k for k in lim["corner"] if k["name"] == "tt")
    with open(c["header"]) as f:
        hdr = f.read()
    model = re.search(r"^\.include\s+(\S*7nm_)(\w+)(\.pm)\s*$", hdr, re.M)
    if model is None:
        raise sr.SimError("tt_corner: no ASAP7 model include in the corner's header")
    lines = [f"* tt (from {LIMITS}), written by vcolib.tt_corner",
             f".include {model.group(1)}{row['process'].upper()}{model.group(3)}",
             ".option seed=1", f".temp {row['temp']}", f".param vdd={row['vdd']}"]
    lines += [f".param {k}={v}" for k, v in row["params"].items()]
    # the configuration's own includes (the junction rule) follow the corner's lines
    lines += [ln for ln in hdr.splitlines()
              if ln.lower().startswith(".include") and "7nm_" not in ln]
    path = os.path.join(c["dir"], "header_tt.spice")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    t = dict(c)
    t.update({"name": "tt", "process": row["process"], "vdd": float(row["vdd"]),
              "temp": float(row["temp"]), "header": path})
    for k, v in row["params"].items():
        t[k] = float(v)
    return t


def _cross(t, v, th, rising=True):
    """Times where v crosses th (linear interpolation)."""
    s = v > th
    idx = np.where(s[1:] & ~s[:-1])[0] if rising else np.where(~s[1:] & s[:-1])[0]
    return t[idx] + (th - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def _run(c, name, body, ctl, tmax, reltol=None):
    """sr.run with the transient's step: ctl(tmax) gives the control lines. ASAP7 decks at ~2 ps
    now and then abort ("timestep too small", see doc/dev/failures-vco.md); such a deck is run
    again at 0.9 of the step, which passed where 2 ps stopped at a band step (drift, ss_cold),
    and then at half the step (1 ps always passed in the tests). reltol: the deck's relative
    tolerance, if not the default."""
    if reltol:
        body = body.rstrip() + f"\n.options reltol={reltol:g}\n"
    return sr.run_grids(c, name, body, ctl, [tmax, 0.9 * tmax, 0.5 * tmax])


def _integ(y, x):
    """Trapezoidal integral (numpy 2 dropped trapz)."""
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x)))


def _pwl(steps, t_end):
    """PWL text for a list of (t_start, level) steps with EDGE ramps."""
    pts = [(0.0, steps[0][1])]
    for ts, lv in steps[1:]:
        if lv != pts[-1][1]:
            pts.append((ts, pts[-1][1]))
            pts.append((ts + EDGE, lv))
    pts.append((t_end, pts[-1][1]))
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in pts) + ")"


def _path(c, band_steps, vctrl_steps, t_end, p_static=P_LOAD, loads=True, ic=None, en_osc=True,
          cells=None, extra="", p_steps=None):
    """Deck body for the oscillator path with stepped band and vctrl. loads=False leaves out
    obuf, precnt and the mmd (the pilot and the operating point); ic: node voltages for .ic.
    cells: other subcircuit names for bias, vtoi or ring (e.g. {"vtoi": "vtoi_s1001"}), defined
    in extra (text put first in the body); instance names stay xbias, xvtoi, xring."""
    vdd = c["vdd"]
    sub = {"bias": "bias", "vtoi": "vtoi", "ring": "ring"}
    sub.update(cells or {})
    b = ([extra.rstrip()] if extra else []) + ["Vdda vdda 0 {vdd}", "Vddd vddd 0 {vdd}",
         "Ven_bias enb 0 {vdd}",
         ("Ven_osc eno 0 pwl(0 0 0.1n 0 0.12n {vdd})" if en_osc else "Ven_osc eno 0 0"),
         "Ven_out eno2 0 {vdd}",
         "Ven_cnt enc 0 0",
         f"Vctrl vctrl 0 {_pwl(vctrl_steps, t_end)}"]
    for k, name in enumerate(("band4", "band3", "band2", "band1", "band0")):
        st = [(ts, vdd * bits(bd)[k]) for ts, bd in band_steps]
        b.append(f"Vb{k} {name} 0 {_pwl(st, t_end)}")
    b += [f"xbias vdda 0 enb ibp ibn iref {sub['bias']}",
          f"xvtoi vdda 0 vctrl band4 band3 band2 band1 band0 ibn iref vring {sub['vtoi']}",
          f"xring vdda 0 vring eno ck {sub['ring']}"]
    if ic:
        b += [".ic " + " ".join(f"v({n})={v:.6g}" for n, v in sorted(ic.items()))]
    if not loads:
        # without its loads, ck alone (0.15 fF of wire) makes the solver unstable at ~2 ps steps
        b += ["Cck_stand_in ck 0 4f"]
        return "\n".join(b) + "\n"
    b += ["xobuf vddd 0 ck eno2 out obuf",
          "* obuf's test load: a copy of its own last stage (36+36 fins)",
          "Nldp outl out vddd vddd pmos_lvt nfin=36",
          "Nldn outl out 0 0 nmos_lvt nfin=36",
          "Cw_outl outl 0 {cwire}",
          "* the copy's own output needs some load: a 36-fin driver into 0.15 fF alone is so stiff",
          "* that ngspice's trapezoidal steps of ~2 ps go unstable (timestep too small)",
          "Cl_outl outl 0 4f",
          "xpre vddd 0 ck enc q3 q2 q1 q0 c16 precnt"]
    if os.path.exists(MMD_SP):
        b += [f".include {MMD_SP}",
              "xmmd vddd 0 ck p3 p2 p1 p0 mout mmd",
              "xret vddd 0 mout ck fdiv retime",
              "Nfp fdivb fdiv vddd vddd pmos_lvt nfin=2",
              "Nfn fdivb fdiv 0 0 nmos_lvt nfin=2",
              "Cw_fdivb fdivb 0 {cwire}"]
        for k in (3, 2, 1, 0):
            if p_steps:
                b.append(f"Vp{k} p{k} 0 " + _pwl([(ts, vdd * ((pv >> k) & 1)) for ts, pv in p_steps],
                                                 t_end))
            else:
                b.append(f"Vp{k} p{k} 0 " + ("{vdd}" if (p_static >> k) & 1 else "0"))
    else:
        b += ["* stand-in for the mmd (spice/mmd.sp not there yet): a fixed capacitor",
              "Cmmd ck 0 8f"]
    return "\n".join(b) + "\n"


def _core_ic(c, band, vctrl, name, cells=None, extra=""):
    """Operating point of bias + vtoi + ring (ring stopped, en=0) at (band, vctrl): the node
    voltages that start the transient (uic). The loads (TSPC stages) have no well-posed operating
    point and start from 0 V; the ring then starts from a defined state when its en rises."""
    body = _path(c, [(0.0, band)], [(0.0, vctrl)], 1e-9, loads=False, en_osc=False, cells=cells,
                 extra=extra)
    try:
        _, text = sr.run(c, name, body, "op\nprint all")
    except sr.SimError:
        # The whole core's operating point misses now and then at ss_cold (gmin and source
        # stepping both fail); the bias cell alone converges, and its nodes as .nodeset settle it.
        try:
            _, text = sr.run(c, name, body + _bias_nodeset(c, name + "_bias", cells, extra),
                             "op\nprint all")
        except sr.SimError:
            if not cells:
                raise
            # Some mismatched bias cells have no DC solution of their own at ss_cold (seed 1019):
            # the core is then settled by a transient from the matched operating point.
            text = _settled_core(c, band, vctrl, name + "_settle", cells, extra)
    ic = {}
    for m in re.finditer(r"^\s*((?:x(?:bias|vtoi|ring)\.\w+)|vring|ibn|ibp|iref)\s*=\s*([-+0-9.eE]+)\s*$",
                         text, re.M):
        ic[m.group(1)] = float(m.group(2))
    for n in ("vring", "ibn", "iref", "xbias.g", "xvtoi.y"):
        if n not in ic:
            raise sr.SimError(f"{name}: operating point has no {n}")
    # the supplies too: under uic a capacitor to vdd otherwise starts as if vdd were 0 V
    ic["vdda"] = ic["vddd"] = c["vdd"]
    return ic


def _settled_core(c, band, vctrl, name, cells, extra, t_settle=60e-9):
    """The core's node voltages (ring stopped) as 'node = value' lines, settled for t_settle from
    the matched core's operating point: a start from 0 V stops at the bias's start-up there."""
    body = _path(c, [(0.0, band)], [(0.0, vctrl)], t_settle, loads=False, en_osc=False)
    _, text = sr.run(c, name + "_matched", body, "op\nprint all")
    ic = dict(re.findall(r"^\s*((?:x(?:bias|vtoi|ring)\.\w+)|vring|ibn|ibp|iref)\s*=\s*"
                         r"([-+0-9.eE]+)\s*$", text, re.M))
    body = _path(c, [(0.0, band)], [(0.0, vctrl)], t_settle, loads=False, en_osc=False,
                 cells=cells, extra=extra)
    body += ".ic " + " ".join(f"v({n})={v}" for n, v in sorted(ic.items()))
    body += f" v(vdda)={c['vdd']:.6g} v(vddd)={c['vdd']:.6g}\n"
    ctl = [f"tran 25p {t_settle:.4e} 0 100p uic"]
    ctl += [f"meas tran node{k} find v({n}) at={0.98 * t_settle:.4e}" for k, n in enumerate(ic)]
    vals, _ = sr.run(c, name, body, "\n".join(ctl))
    return "\n".join(f"{n} = {sr.need(vals, f'node{k}'):.6g}" for k, n in enumerate(ic))


def iref_load(c, name, vdd_net):
    """A copy of vtoi's reference diode (the device on iref with its gate on iref), taken from this
    call's netlist, as the load of bias's iref in decks without vtoi."""
    with open(c["netlist"]) as f:
        text = f.read()
    m = re.search(r"^\.subckt\s+vtoi\b.*?^\.ends", text, re.M | re.S | re.I)
    line = m and re.search(r"^N\w+\s+iref\s+iref\s+(\S+)\s+(\S+)\s+(pmos_\w+\s+[^$\n]*)",
                           m.group(0), re.M)
    if not line or line.group(1) != "vdd":
        raise sr.SimError("vtoi has no reference diode on iref in the netlist")
    return f"{name} iref iref {vdd_net} {vdd_net} {line.group(3).strip()}"


def _bias_nodeset(c, name, cells=None, extra=""):
    """.nodeset line with the node voltages of the bias cell alone (en = 1, iref into a diode)."""
    sub = (cells or {}).get("bias", "bias")
    body = "\n".join(([extra.rstrip()] if extra else []) + [
        "Vdda vdda 0 {vdd}", "Ven_bias enb 0 {vdd}", f"xbias vdda 0 enb ibp ibn iref {sub}",
        iref_load(c, "Npd", "vdda")]) + "\n"
    _, text = sr.run(c, name, body, "op\nprint all")
    vals = re.findall(r"^\s*(xbias\.\w+|ibn|ibp|iref)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)
    if not vals:
        raise sr.SimError(f"{name}: no node voltages from the bias cell")
    return ".nodeset " + " ".join(f"v({n})={float(v):.6g}" for n, v in vals) + "\n"


def pilot(c, bands, name="vcopilot", cells=None, extra="", reltol=None):
    """Quick estimate of the frequency at the top of the window for some bands: bias + vtoi +
    ring only, 3 cycles or more each; sets the step and segment lengths of the full sweep (not a
    result)."""
    pts = [(int(b), 0.45) for b in bands]
    ic = _core_ic(c, pts[0][0], pts[0][1], name + "_op", cells, extra)
    tseg = 0.6e-9 + 4 / F_FLOOR
    starts = [0.5e-9 + i * tseg for i in range(len(pts))]
    t_end = starts[-1] + tseg
    band_steps = [(0.0, pts[0][0])] + [(s0, p[0]) for s0, p in zip(starts, pts)]
    vc_steps = [(0.0, 0.45)]
    tmax = min(TMAX_MAX, 1.0 / (50 * F_CAP))
    wr = os.path.join(c["dir"], name + ".txt")

    def ctl(tm):
        return "\n".join(["set wr_singlescale", "set wr_vecnames",
                          f"tran {tm:.4e} {t_end:.6e} 0 {tm:.4e} uic", f"wrdata {wr} v(ck)"])
    _run(c, name, _path(c, band_steps, vc_steps, t_end, loads=False, ic=ic, cells=cells,
                        extra=extra), ctl, tmax, reltol)
    d = _load(wr, 2)
    rise = _cross(d[:, 0], d[:, 1], c["vdd"] / 2)
    out = {}
    for s0, p in zip(starts, pts):
        r = rise[(rise >= s0 + 0.6e-9) & (rise < s0 + tseg)]
        if len(r) < 3:
            raise sr.SimError(f"{name}: band {p[0]}: ring not running")
        out[p[0]] = (len(r) - 1) / (r[-1] - r[0])
    return out


def _load(path, ncol):
    d = np.loadtxt(path, skiprows=1)
    os.remove(path)           # waveforms are not kept
    if d.ndim != 2 or d.shape[1] != ncol or d.shape[0] < 100:
        raise sr.SimError(f"{path}: waveform file has shape {d.shape}")
    return d


def _sweep_one(c, points, name, f_cap, f_est, loads=True, cells=None, extra="", settle=SETTLE,
               ncyc=NCYC, settle_v=None, spare=2.0, tmax_max=TMAX_MAX, reltol=None):
    """One ngspice run over `points`; f_est(point) a low estimate of each point's frequency.
    A point reached by a vctrl step (and the first) settles settle_v, one reached by a band step
    settle. settle may also be a function (previous point or None, point) -> seconds. A segment
    holds ncyc + spare cycles at 0.85 f_est after its settling. The step is period/50 at f_cap,
    at most tmax_max."""
    if callable(settle):
        waits = [settle(points[i - 1] if i else None, p) for i, p in enumerate(points)]
    else:
        settle_v = settle_v or settle
        waits = [settle_v if i == 0 or abs(p[1] - points[i - 1][1]) > 1e-6 else settle
                 for i, p in enumerate(points)]
    segs = [w + (ncyc + spare) / (0.85 * f_est(p)) for w, p in zip(waits, points)]
    t0 = 1.0e-9                            # first start-up (vring from vdd, the V-to-I loop) first
    starts = list(t0 + np.concatenate([[0.0], np.cumsum(segs)[:-1]]))
    t_end = starts[-1] + segs[-1]
    ic = _core_ic(c, points[0][0], points[0][1], name + "_op", cells, extra)
    band_steps = [(0.0, points[0][0])] + [(s, p[0]) for s, p in zip(starts, points)]
    vc_steps = [(0.0, points[0][1])] + [(s, p[1]) for s, p in zip(starts, points)]
    tmax = min(tmax_max, 1.0 / (50 * f_cap))
    wr = os.path.join(c["dir"], name + ".txt")
    def ctl(tm):
        return "\n".join(["set wr_singlescale", "set wr_vecnames",
                          f"tran {tm:.4e} {t_end:.6e} 0 {tm:.4e} uic",
                          f"wrdata {wr} v(ck) i(vdda) i(vddd)"])
    _run(c, name, _path(c, band_steps, vc_steps, t_end, ic=ic, loads=loads, cells=cells,
                        extra=extra), ctl, tmax, reltol)
    d = _load(wr, 4)
    t, ck, ia, idg = d[:, 0], d[:, 1], d[:, 2], d[:, 3]
    if t[-1] < 0.999 * t_end:
        raise sr.SimError(f"{name}: transient stopped at {t[-1]:.3e} s of {t_end:.3e} s")
    vh = c["vdd"] / 2
    rise = _cross(t, ck, vh)
    out = {}
    for s, g, w, p in zip(starts, segs, waits, points):
        a, e = s + w, s + g
        r = rise[(rise >= a) & (rise < e)]
        if len(r) < ncyc + 1:
            raise sr.SimError(f"{name}: band {p[0]} vctrl {p[1]}: {len(r)} ck edges in the "
                              f"window, {ncyc + 1} needed")
        r = r[:ncyc + 1]
        f = ncyc / (r[-1] - r[0])
        m = (t >= r[0]) & (t <= r[-1])
        tw = t[m]
        out[p] = {"f": f, "ck_high": float(ck[m].max()), "ck_low": float(ck[m].min()),
                  "p_osc": -c["vdd"] * _integ(ia[m], tw) / (tw[-1] - tw[0]),
                  "p_dig": -c["vdd"] * _integ(idg[m], tw) / (tw[-1] - tw[0])}
    return out, tmax


def sweep(c, points, name="vcof", loads=True, ndeck=None, cells=None, extra="", settle=SETTLE,
          ncyc=NCYC, workers=None, settle_v=None, by_vctrl=False, guess=None, spare=2.0,
          in_order=False, cap=1.15, tmax_max=TMAX_MAX, reltol=None):
    """Frequency, ck levels and power at each (band, vctrl) point; see the module's doc.
    loads=False leaves out obuf, precnt and the mmd (ck then carries a 4 fF stand-in); ndeck: how
    many ngspice runs the points are split into (default 2 x WORKERS, by band). cells, extra: other
    subcircuits for bias, vtoi, ring (see _path; bench vcomm passes mismatched copies). settle and
    ncyc: a point's settling time after a band step and its count of measured cycles; settle_v:
    the settling after a vctrl step (default settle); by_vctrl: a deck visits its bands at one
    vctrl level, then the next (one vctrl step a level), not band by band; workers: parallel runs.
    guess: {(band, vctrl): Hz} measured earlier in the same call, which then stands in for the
    pilot run (a point more than 12 % slower than its guess fails on its edge count, one faster
    than its deck's step allows is run again); spare: cycles a segment holds beyond ncyc;
    in_order: one deck that visits the points in the order given (settle then usually a
    function, see _sweep_one); cap: a deck's step is period/50 at cap times its fastest estimate
    at the top of the window (or guess), at most tmax_max; reltol as in _run."""
    workers = workers or WORKERS
    points = [(int(b), float(v)) for b, v in points]
    if len(set(points)) != len(points):
        raise sr.SimError("sweep: repeated points")
    bands = sorted({p[0] for p in points})
    if guess is not None:
        missing = [p for p in points if p not in guess]
        if missing:
            raise sr.SimError(f"sweep: no guess for {missing[0]}")

        def f_top(band):
            return max(guess[p] for p in points if p[0] == band)

        def f_est(p):
            return 0.88 * guess[p] / 0.85
    else:
        probe = sorted({bands[0], bands[len(bands) // 2], bands[-1]})
        fp = pilot(c, probe, name + "_pilot", cells, extra, reltol)
        pb = np.array(probe, float)
        pf = np.array([fp[b] for b in probe])

        def f_top(band):                # estimate at the window's top (the pilot's points)
            return float(np.interp(band, pb, pf))

        def f_est(p):                   # estimate anywhere in the window (fine range <= ~20 %)
            return f_top(p[0]) * (1.0 - 0.2 * (0.45 - p[1]) / 0.25)
    # decks: points grouped by band (similar speed, so each deck's step fits its own points)
    ndeck = min(len(bands), ndeck or 2 * workers)
    groups = [bands[i * len(bands) // ndeck:(i + 1) * len(bands) // ndeck] for i in range(ndeck)]
    decks = []
    for g in groups:            # snake order: vctrl up in one band, down in the next, so a step
        d = []                  # is a band change or a 0.125 V vctrl step, never 0.45 -> 0.20 V
        if by_vctrl:
            levels = sorted({p[1] for p in points if p[0] in g}, reverse=True)
            for i, v in enumerate(levels):
                d += sorted((p for p in points if p[0] in g and p[1] == v), key=lambda p: p[0],
                            reverse=bool(i % 2))
        else:
            for i, b in enumerate(g):
                d += sorted((p for p in points if p[0] == b), key=lambda p: p[1],
                            reverse=bool(i % 2))
        decks.append(d)
    if in_order:
        decks = [points]
    caps = [cap * max(f_top(p[0]) for p in d) for d in decks]
    out = {}
    todo = list(range(len(decks)))
    for _attempt in range(2):
        with concurrent.futures.ThreadPoolExecutor(workers) as ex:
            futs = {i: ex.submit(_sweep_one, c, decks[i], f"{name}{i}", caps[i], f_est, loads,
                                 cells, extra, settle, ncyc, settle_v, spare, tmax_max, reltol)
                    for i in todo}
            res = {i: fu.result()[0] for i, fu in futs.items()}
        redo = []
        for i, r in res.items():
            fmax = max(v["f"] for v in r.values())
            # rerun finer only when the deck's step was coarser than period/50 of its fastest
            # point: below 10 GHz every deck at TMAX_MAX runs finer anyway
            if fmax > caps[i] and min(tmax_max, 1.0 / (50 * caps[i])) > 1.0 / (50 * fmax):
                caps[i] = 1.1 * fmax
                redo.append(i)
            else:
                out.update(r)
        if not redo:
            return out
        todo = redo
    raise sr.SimError(f"sweep: a point stayed faster than its deck's step")


def ring_freqs(c, points, name="vcof"):
    """{(band, vctrl): f_Hz} for the given points (one or two ngspice runs)."""
    return {k: v["f"] for k, v in sweep(c, points, name).items()}


def pushing(c, band, vctrl, dv=0.010, name="vcopush", settle=3.0e-9, ncyc=NCYC, f_guess=None,
            tmax_max=TMAX_MAX):
    """Frequency at (band, vctrl) with the oscillator's supply at vdd - dv, vdd and vdd + dv, band
    and vctrl held (core deck, one transient: the supply steps in 20 ps, then settle and ncyc
    whole cycles a level; f_guess: the frequency there, else a pilot run finds it; the step is
    period/50 at 1.2 f_guess, at most tmax_max). Returns {dv_level: f_Hz} with keys -dv, 0, +dv."""
    ic = _core_ic(c, band, vctrl, name + "_op")
    levels = (0.0, -dv, dv)
    f0 = f_guess or pilot(c, [band], name + "_pilot")[band]
    seg = settle + (ncyc + 2) / (0.8 * f0)
    starts = [1.0e-9 + i * seg for i in range(len(levels))]
    t_end = starts[-1] + seg
    body = _path(c, [(0.0, band)], [(0.0, vctrl)], t_end, loads=False, ic=ic)
    vdd = c["vdd"]
    steps = [(0.0, vdd)] + [(s0, vdd + lv) for s0, lv in zip(starts, levels)]
    body = body.replace("Vdda vdda 0 {vdd}", "Vdda vdda 0 " + _pwl(steps, t_end))
    tmax = min(tmax_max, 1.0 / (50 * 1.2 * f0))
    wr = os.path.join(c["dir"], name + ".txt")

    def ctl(tm):
        return "\n".join(["set wr_singlescale", "set wr_vecnames",
                          f"tran {tm:.4e} {t_end:.6e} 0 {tm:.4e} uic", f"wrdata {wr} v(ck)"])
    _run(c, name, body, ctl, tmax)
    d = _load(wr, 2)
    rise = _cross(d[:, 0], d[:, 1], vdd / 2)
    out = {}
    for s0, lv in zip(starts, levels):
        r = rise[(rise >= s0 + settle) & (rise < s0 + seg)]
        if len(r) < ncyc + 1:
            raise sr.SimError(f"{name}: supply {vdd + lv:.3f} V: {len(r)} ck edges, {ncyc + 1} needed")
        r = r[:ncyc + 1]
        out[lv] = ncyc / (r[-1] - r[0])
    return out


def ck_high(c, points, name="vcock"):
    """{(band, vctrl): the highest level of ck over the measured cycles, V}."""
    return {k: v["ck_high"] for k, v in sweep(c, points, name).items()}


def loaded_checks(c, points, guess, p_counts=(1, 14), n_periods=2, name="vcoload", ncyc=NCYC,
                  tmax_max=TMAX_MAX, reltol=None, count=True):
    """The loaded points and the mmd's divider periods in one ngspice run (real loads on ck).

    The run starts at points[0] (band 31 at the top of the window in bench vco), where the mmd's
    fdiv periods are counted, then visits the other points in the given order, each settled for
    settle_time (at most LOAD_SETTLE) and measured over ncyc cycles as in sweep. guess:
    {(band, vctrl): Hz} measured earlier in the same call; the step is period/50 at 1.01 times the
    fastest guess, at most tmax_max.

    The mmd divides by 16 + p_counts[0] from the start. Its first n_periods whole periods after
    MMD_START are counted, and P steps to p_counts[1] once the last of them has begun. The cells
    read P from a latch that closes 7 ring cycles before each output edge (spice/mmd.sp), so a
    period that began before the step still runs at the old P, the next one may take either, and
    the n_periods after it are counted at the new P. P then returns to p_counts[0] for the other
    points. points[0]'s own cycles are its last ncyc before it is left, by when it has settled.
    Returns (points' results as sweep's, {p: (errors, details)}), errors being the periods that
    are not 16 + p ring periods.

    count=False: no divider periods are counted and P stays at p_counts[0]; points[0] is measured
    over its last ncyc cycles in a segment that ends ncyc + 1 cycles after LOAD_START, and the
    second dict is empty."""
    if not os.path.exists(MMD_SP):
        raise sr.SimError("loaded_checks: spice/mmd.sp is not there")
    points = [(int(b), float(v)) for b, v in points]
    r0, r1 = 16 + p_counts[0], 16 + p_counts[1]
    cycle = 1.0 / (0.99 * guess[points[0]])

    # mmd counts at the first point
    t_count0 = MMD_START
    t_switch = t_count0 + (n_periods + 0.3) * r0 * cycle
    t_left = t_switch + (r0 + max(r0, r1) + (n_periods + 0.1) * r1) * cycle
    if not count:
        t_left = LOAD_START + (ncyc + 1) / (0.9 * guess[points[0]])

    # the loaded points after it; the loads' check allows 0.5 %, so no wait need be longer
    # than LOAD_SETTLE (0.1 %)
    waits = [0.0] + [min(LOAD_SETTLE, settle_time(points[i - 1], p))
                     for i, p in enumerate(points) if i]
    segs = [t_left] + [w + (ncyc + 1) / (0.9 * guess[p]) for w, p in zip(waits[1:], points[1:])]
    starts = list(np.concatenate([[0.0], np.cumsum(segs)[:-1]]))
    t_end = float(np.sum(segs))
    f_cap = 1.01 * max(guess[p] for p in points)
    tmax = min(tmax_max, 1.0 / (50 * f_cap))
    ic = _core_ic(c, points[0][0], points[0][1], name + "_op")
    band_steps = [(s0, p[0]) for s0, p in zip(starts, points)]
    vc_steps = [(s0, p[1]) for s0, p in zip(starts, points)]
    p_steps = [(0.0, p_counts[0]), (t_switch, p_counts[1]), (t_left, p_counts[0])]
    if not count:
        p_steps = [(0.0, p_counts[0])]
    wr = os.path.join(c["dir"], name + ".txt")

    def ctl(tm):
        return "\n".join(["set wr_singlescale", "set wr_vecnames",
                          f"tran {tm:.4e} {t_end:.6e} 0 {tm:.4e} uic",
                          f"wrdata {wr} v(ck) i(vdda) i(vddd) v(fdiv) v(mout)"])
    _run(c, name, _path(c, band_steps, vc_steps, t_end, ic=ic, p_steps=p_steps), ctl, tmax, reltol)
    d = _load(wr, 6)
    t, ck, ia, idg, fdiv, mout = (d[:, k] for k in range(6))
    if t[-1] < 0.999 * t_end:
        raise sr.SimError(f"{name}: transient stopped at {t[-1]:.3e} s of {t_end:.3e} s")
    vh = c["vdd"] / 2
    rise = _cross(t, ck, vh)
    f_step = 1.0 / (50 * tmax) * 1.05

    # loaded points
    out = {}
    for k, (s0, g, w, p) in enumerate(zip(starts, segs, waits, points)):
        if k == 0:
            r = rise[rise < t_left][-(ncyc + 1):]
        else:
            r = rise[(rise >= s0 + w) & (rise < s0 + g)][:ncyc + 1]
        if len(r) < ncyc + 1:
            raise sr.SimError(f"{name}: band {p[0]} vctrl {p[1]}: {len(r)} ck edges in the "
                              f"window, {ncyc + 1} needed")
        if 1.0 / np.min(np.diff(r)) > f_step:
            raise sr.SimError(f"{name}: band {p[0]} vctrl {p[1]}: ring faster than the step allows")
        m = (t >= r[0]) & (t <= r[-1])
        tw = t[m]
        out[p] = {"f": ncyc / (r[-1] - r[0]), "ck_high": float(ck[m].max()),
                  "ck_low": float(ck[m].min()),
                  "p_osc": -c["vdd"] * _integ(ia[m], tw) / (tw[-1] - tw[0]),
                  "p_dig": -c["vdd"] * _integ(idg[m], tw) / (tw[-1] - tw[0])}

    if not count:
        return out, {}

    # mmd periods: at p_counts[0] the first n_periods after t_count0 (each began before the
    # step), at p_counts[1] the n_periods after the first period begun after it
    fr, mr = _cross(t, fdiv, vh), _cross(t, mout, vh)
    e0 = fr[(fr > t_count0) & (fr < t_left)][:n_periods + 1]
    e1 = fr[(fr > t_switch) & (fr < t_left)][1:n_periods + 2]
    mmd = {}
    for p, ratio, e in ((p_counts[0], r0, e0), (p_counts[1], r1, e1)):
        if len(e) < n_periods + 1:
            raise sr.SimError(f"{name}: P {p}: only {len(e)} fdiv edges where {n_periods + 1}"
                              " were needed")
        if p == p_counts[0] and e[n_periods - 1] > t_switch:
            raise sr.SimError(f"{name}: P {p}: a counted period began after P stepped")
        counts = [int(np.sum((rise > e[j]) & (rise <= e[j + 1]))) for j in range(n_periods)]
        me = mr[(mr > e[0] - 0.5 * cycle) & (mr <= e[-1])]
        mcounts = [int(np.sum((rise > me[j]) & (rise <= me[j + 1]))) for j in range(len(me) - 1)]
        rr = rise[(rise > e[0]) & (rise <= e[-1])]
        if 1.0 / np.min(np.diff(rr)) > f_step:
            raise sr.SimError(f"{name}: P {p}: ring faster than the step allows")
        mmd[p] = (sum(1 for n in counts if n != ratio),
                  {"fdiv_counts": counts, "mout_counts": mcounts,
                   "f_ring": (len(rr) - 1) / (rr[-1] - rr[0])})
    return out, mmd


def gate_checks(c, f_ck, name="vcogates", n_on=37, hold=20e-9, reltol=None):
    """precnt and obuf at an ideal ck of f_ck, en on for ~n_on cycles at odd phases; see the doc."""
    tck = 1.0 / f_ck
    tr = tck / 10
    # en's edges at fixed phases of ck, 0.37 and 0.66 of a period after a rising vdd/2 crossing
    # (ck crosses at 0.55 + k periods): an edge within ~0.25 period before a rising edge is in
    # the gate's aperture, where ck AND l leaves a sliver (a fixed 0.2 ns here put en's fall 9 ps
    # before an edge at 9.04 GHz, ss_cold)
    t_on = (int(0.2e-9 * f_ck) + 3 + 0.55 + 0.37) * tck
    t_off = t_on + (n_on + 0.29) * tck
    t_read = t_off + 3 * tck
    t_end = t_read + hold + tck
    body = ["Vdd vddd 0 {vdd}",
            f"Vck ck 0 pulse(0 {{vdd}} {tck / 2:.6e} {tr:.6e} {tr:.6e} {tck / 2 - tr:.6e} {tck:.6e})",
            f"Ven en 0 pwl(0 0 {t_on:.6e} 0 {t_on + 10e-12:.6e} {{vdd}} {t_off:.6e} {{vdd}}"
            f" {t_off + 10e-12:.6e} 0)",
            f"Ven2 en2 0 pwl(0 0 {t_on + 0.31 * tck:.6e} 0 {t_on + 0.31 * tck + 10e-12:.6e} {{vdd}}"
            f" {t_off + 0.45 * tck:.6e} {{vdd}} {t_off + 0.45 * tck + 10e-12:.6e} 0)",
            "xpre vddd 0 ck en q3 q2 q1 q0 c16 precnt",
            "xobuf vddd 0 ck en2 out obuf",
            "Nldp outl out vddd vddd pmos_lvt nfin=36",
            "Nldn outl out 0 0 nmos_lvt nfin=36",
            "Cw_outl outl 0 {cwire}",
            "Cl_outl outl 0 4f",
            "* the logic's inputs on q and c16: one small gate each",
            ] + [f"Cq{k} q{k} 0 0.5f" for k in range(4)] + ["Cc16 c16 0 0.5f",
            f".ic v(vddd)={c['vdd']}"]
    tmax = min(TMAX_MAX, tck / 50)
    wr = os.path.join(c["dir"], name + ".txt")
    def ctl(tm):
        return "\n".join(["set wr_singlescale", "set wr_vecnames",
                          f"tran {tm:.4e} {t_end:.6e} 0 {tm:.4e} uic",
                          f"wrdata {wr} v(ck) v(xpre.l) v(out) v(q3) v(q2) v(q1) v(q0) v(c16)"])
    _run(c, name, "\n".join(body) + "\n", ctl, tmax, reltol)
    d = _load(wr, 9)
    t = d[:, 0]
    w = {k: d[:, i + 1] for i, k in enumerate(["ck", "l", "out", "q3", "q2", "q1", "q0", "c16"])}
    vh = c["vdd"] / 2
    # precnt's gated clock is not a node: stage 0 evaluates while ck AND l (l: en through a pass
    # open while ck is low). Its pulses are the stretches where both are above half their high
    # level; a change of l within a high phase of ck would show as a short pulse (a runt).
    on = (t > t_on + 2 * tck) & (t < t_off - tck)
    l_hi = float(np.median(w["l"][on]))
    w["gck"] = np.where((w["ck"] > vh) & (w["l"] > 0.5 * l_hi), c["vdd"], 0.0)
    res_l = {"precnt_l_high_v": l_hi,
             "precnt_l_low_v": float(np.max(w["l"][(t > t_read) & (w["ck"] > vh)]))}

    def q_at(tx):
        return sum((1 << b) for b in (3, 2, 1, 0) if np.interp(tx, t, w[f"q{b}"]) > vh)

    def pulses(v):
        r, f_ = _cross(t, v, vh), _cross(t, v, vh, False)
        hi = [f_[f_ > x][0] - x for x in r if np.any(f_ > x)]
        return r, (min(hi) if hi else None)
    res = dict(res_l)
    ckr = _cross(t, w["ck"], vh)
    gr, gmin = pulses(w["gck"])
    gr = gr[(gr > t_on) & (gr < t_read)]
    q_a, q_b, q_c = q_at(t_on - 0.1e-9), q_at(t_read), q_at(t_end - 0.1e-9)
    n_ck = int(np.sum((ckr > t_on) & (ckr < t_off)))
    res["precnt_edges"] = len(gr)
    res["precnt_ck_edges"] = n_ck
    res["precnt_q"] = (q_a, q_b, q_c)
    res["precnt_err"] = int((q_b - q_a) % 16 != len(gr) % 16) + int(abs(len(gr) - n_ck) > 1) + \
        int(q_c != q_b) + int(gmin is None or gmin < 0.3 * tck)
    res["precnt_min_high"] = gmin / tck if gmin else 0.0
    c16r = _cross(t, w["c16"], vh)
    res["precnt_c16_edges"] = len(c16r)
    orr, omin = pulses(w["out"])
    orr = orr[(orr > t_on) & (orr < t_read)]
    n_ck2 = int(np.sum((ckr > t_on + 0.31 * tck) & (ckr < t_off + 0.45 * tck)))
    res["obuf_edges"] = len(orr)
    res["obuf_ck_edges"] = n_ck2
    res["obuf_min_high"] = omin / tck if omin else 0.0
    m = (t > t_on + 3 * tck) & (t < t_off - tck)
    res["obuf_high_v"] = float(w["out"][m].max())
    res["obuf_low_v"] = float(w["out"][m].min())
    res["obuf_err"] = int(abs(len(orr) - n_ck2) > 1) + int(omin is None or omin < 0.3 * tck) + \
        int(res["obuf_high_v"] < 0.9 * c["vdd"]) + int(res["obuf_low_v"] > 0.1 * c["vdd"])
    return res
