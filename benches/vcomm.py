"""Bench vcomm: band overlap and fine range under device mismatch, fixed seeds 1001..1032.

Mismatch: for each seed, numpy default_rng(seed).standard_normal gives one draw per MOS device in a
fixed order: the devices of vtoi, then of bias, then of ring, each in its netlist order. A device
gets delvtrand={svt1/sqrt(nfin)*draw} (svt1 from this corner's header). The cells come from
$SIGNOFF_NETLIST; the mismatched copies are written into the decks as vtoi_sNNNN, bias_sNNNN,
ring_sNNNN.

What is simulated (all at this call's corner, in this call):
  1. Settled points (see 3), matched cells, vring held at 0.40 V: vtoi's output current at band 0 /
     0.20 V and band 31 / 0.45 V, which sets the current span of run 2.
  2. Transient, matched ring alone (its own vring decoupling, ck with a 4 fF stand-in as in vcolib),
     fed by an ideal current into vring, stepped over NI currents spanning 0.7 x run 1's least to
     1.5 x its largest (a seed's iref scales every unit): per current, after SETTLE, the frequency
     from ck's rising vdd/2 crossings over NCYC whole cycles and the mean of vring over those
     cycles. This is the ring's load line I(V) and its curve f(I).
  3. Settled points, per seed and once matched: bias (en = 1) and vtoi, both of that seed, start
     from 0 V (uic) and settle for T_START; vtoi drives the ring's load line from run 2 (a B-source
     I = pwl(v(vring)) with {200f*cfac} on vring, linear beyond the table's ends, which no point
     may use) over band 0..31 x vctrl 0.45 / 0.20 V, one slow transient (at each level the odd
     bands downwards, then the even ones; T_POINT after a step down, T_POINT_V after any other),
     each value the load line's current at vring's mean over the point's last T_AVG: the current
     into vring. (A DC sweep over the band codes did not converge, and neither did some
     mismatched bias cells' operating points at ss_cold; see doc/dev/failures-vco.md.)
  4. Transient check, the two worst (seed, band) pairs by overlap: bias, vtoi AND ring mismatched
     (that seed's draws), the ring oscillating (vcolib's core deck, one deck a window end), at
     both bands of the pair and both window ends: measured frequencies, the overlap and fine range
     from them, and the mapped frequencies' error against them.
What is mapped: run 3's currents go to frequency through run 2's matched f(I). So in runs 1-3 the
ring is matched; its mismatch enters only in run 4.

Figures (worst over seeds and bands, the definitions of bench vco): overlap_min_pct (least
f_hi(b) - f_lo(b+1) as % of the step, the mean of f(b+1) - f(b) at both window ends; a pair
with either end's step not positive counts -999;
the least of the mapped worst and run 4's measured overlaps), overlap_mapped_min_pct,
overlap_tran_min_pct, fine_steps_min (least f_hi(b) - f_lo(b) in local steps), step_ratio_max /
step_ratio_min (a seed's step over the matched step at the same band, both mapped),
bands_not_monotonic (most over seeds), f_low_max_ghz, f_high_min_ghz (worst range ends over seeds),
the seeds and bands of the worst cases, matched mapped f_low/f_high, map_err_max_pct (run 4).
"""
import concurrent.futures
import os
import re
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicerun as sr  # noqa: E402
import vcolib  # noqa: E402

SEEDS = range(1001, 1033)
WINDOW = (0.20, 0.45)
MM_CELLS = ("vtoi", "bias", "ring")   # draw order
NI = 15               # currents in the ring's table
SETTLE = 0.8e-9       # after a current step (vring: ~0.3 ns)
NCYC = 3              # whole cycles a current
V_HOLD = 0.40         # vring for run 1
# Settling of a point in the DC transient. The LSB's unit is the slowest to switch on (4k+2 ->
# 4k+1 read 0.19 % low after 0.5 ns), so a level visits the odd bands downwards, then the even
# ones: band0 switches once a level, at a step up. Against 4 ns a point the currents then read
# within 0.04 % (seed 1030, tt).
T_POINT = 1.0e-9      # two bands down
# A vctrl step or a step up: the jump from band 0 at 0.45 V to band 31 at 0.20 V left seed 1019's
# bias (ss_cold) 10 % high in current after 3 ns, halving each ns; settled after 10 ns
T_POINT_V = 10e-9
T_AVG = 0.2e-9        # the value is the mean over the segment's last T_AVG
# The bias from 0 V: settled in ~3 ns at tt, but some mismatched cells have a 10 ns tail (seed
# 1026, tt: the current at band 31 read 2.2 % low after 13 ns, 0.3 % after 33 ns)
T_START = 60e-9
# Its largest time step (no oscillator in that deck): at 200 ps the currents agree with those at
# 100 ps within 0.02 % (seed 1001, ss_cold). The jump from band 1 to band 30 stops some seeds
# there (time step too small at xbias.vbn: seeds 1012 and 1032 at ss_cold, at every step down to
# 90 ps), and such a deck runs again with gear at 100 ps, which passes them and agrees with the
# trapezoidal rule at 50 ps within 0.05 % (at 200 ps only within 0.25 %). Gear serves here alone:
# the deck reads settled values, not a ring's period.
T_STEP = 200e-12
T_STEP_GEAR = 100e-12
WORKERS = 1
N_CHECK = 2           # (seed, band) pairs checked by transient
NCYC_CHECK = 2        # whole cycles a point of the transient check
CHECK_CAP = 1.06      # the mapped frequency to the measured one, at most (map error <= 0.64 %)


def cells_from_netlist(path):
    """{name: (header line, [body lines])} of the netlist's subcircuits."""
    with open(path) as f:
        text = f.read()
    out = {}
    for m in re.finditer(r"^\.subckt\s+(\w+)([^\n]*)\n(.*?)^\.ends\b[^\n]*$", text, re.M | re.S | re.I):
        body = [ln for ln in m.group(3).splitlines() if ln.strip() and not ln.startswith("*")]
        out[m.group(1).lower()] = (m.group(2), body)
    for c in MM_CELLS:
        if c not in out:
            raise sr.SimError(f"cell {c} not in {path}")
    return out


def mos_lines(body):
    """Indices and fin counts of the MOS devices (names start with N) in a body."""
    res = []
    for i, ln in enumerate(body):
        if ln[0] in "Nn":
            m = re.search(r"\bnfin\s*=\s*(\d+)", ln, re.I)
            if not m:
                raise sr.SimError(f"device without nfin: {ln}")
            res.append((i, int(m.group(1))))
    return res


def mm_text(cells, seed):
    """The mismatched copies of MM_CELLS for one seed (names <cell>_s<seed>) and the name map."""
    n = {c: len(mos_lines(cells[c][1])) for c in MM_CELLS}
    z = np.random.default_rng(seed).standard_normal(sum(n.values()))
    k = 0
    text, names = [], {}
    for c in MM_CELLS:
        ports, body = cells[c]
        body = list(body)
        for i, nf in mos_lines(body):
            ln = re.sub(r"\s\$.*$", "", body[i]).rstrip()
            body[i] = f"{ln} delvtrand={{svt1/sqrt({nf})*({z[k]:.6f})}}"
            k += 1
        names[c] = f"{c}_s{seed}"
        text += [f".subckt {names[c]}{ports}"] + body + [f".ends {names[c]}"]
    return "\n".join(text) + "\n", names


def dc_currents(c, name, extra="", names=None, v_hold=None, table=None, points=None):
    """The settled current into vring at band 0..31 x WINDOW: bias (en = 1) and vtoi, same copies;
    v_hold: vring held by a source; table: (V, I) of the ring's load line instead (with {200f*cfac}
    on vring, a ninth of the ring's own Cv: the points are settled values, and only vring's settling
    depends on it). Solved as a slow transient from every node at 0 V (the bias starts
    by itself in T_START), then one point a segment (see T_POINT), the value taken as the mean
    over the segment's last T_AVG (with the load line, the line's current at the mean vring). A
    DC sweep through the band codes failed to converge (no Newton voltage limiting in the OSDI
    models; a ramped code passes through states with pull-ups and passes half on), and so did the
    operating point of some mismatched bias cells at ss_cold.
    points: (band, vctrl) pairs in that order instead. Returns {(band, vctrl): (I into vring,
    vring)}."""
    names = names or {"bias": "bias", "vtoi": "vtoi"}
    vdd = c["vdd"]
    pts = list(points or [])
    if not pts:
        pts = [(b, v) for v in (WINDOW[1], WINDOW[0])
               for b in list(range(31, -1, -2)) + list(range(30, -1, -2))]

    # the first point's code is applied from the start, so T_START is its settling
    segs = [T_POINT if i == 0 or (p[1] == pts[i - 1][1] and p[0] < pts[i - 1][0]) else T_POINT_V
            for i, p in enumerate(pts)]
    starts = list(T_START + np.concatenate([[0.0], np.cumsum(segs)[:-1]]))
    t_end = T_START + float(np.sum(segs))
    b = [extra.rstrip(), "Vdd vdd 0 {vdd}", "Ven en 0 {vdd}",
         f"xbias vdd 0 en ibp ibn iref {names['bias']}",
         "Vc vctrl 0 " + vcolib._pwl([(s, p[1]) for s, p in zip(starts, pts)], t_end)]
    for k in range(5):
        lv = [(s, vdd * ((p[0] >> k) & 1)) for s, p in zip(starts, pts)]
        b.append(f"Vb{k} band{k} 0 " + vcolib._pwl(lv, t_end))
    b += [f"xvtoi vdd 0 vctrl band4 band3 band2 band1 band0 ibn iref vring {names['vtoi']}",
          "Vm vring vrl 0"]
    if v_hold is not None:
        b.append(f"Vhold vrl 0 {v_hold}")
    else:
        vt, it = table
        # linear beyond the ends, so the solver has a slope everywhere (no point may use it)
        s0 = (it[1] - it[0]) / (vt[1] - vt[0])
        s1 = (it[-1] - it[-2]) / (vt[-1] - vt[-2])
        lt = [(0.0, it[0] - s0 * vt[0])] + list(zip(vt, it)) + \
              [(vdd + 0.2, it[-1] + s1 * (vdd + 0.2 - vt[-1]))]
        # the argument clamped to the table's extended range: the start-up solver may try any voltage
        b.append(f"Bload vrl 0 I = pwl(max(min(v(vrl), {vdd + 0.2:.4g}), 0), "
                 + ", ".join(f"{v:.6g}, {i:.6g}" for v, i in lt)
                 + ")")
        b.append("Cv vrl 0 {200f*cfac}")
    # under uic a capacitor to vdd would otherwise start as if vdd were 0 V
    b.append(f".ic v(vdd)={vdd:.6g} v(en)={vdd:.6g}")
    wr = os.path.join(c["dir"], name + ".txt")

    def ctl(tm):
        return "\n".join(["set wr_singlescale", "set wr_vecnames",
                          f"tran {tm / 4:.4e} {t_end:.6e} 0 {tm:.4e} uic",
                          f"wrdata {wr} v(vrl) i(vm)"])
    body = "\n".join(b) + "\n"
    method = {T_STEP: "", T_STEP_GEAR: ".option method=gear\n"}

    def deck(tmax):
        return body + method[tmax], ctl(tmax)
    sr.run_ladder(c, name, deck, [T_STEP, T_STEP_GEAR])
    d = np.loadtxt(wr, skiprows=1)
    os.remove(wr)
    t, vr, i = d[:, 0], d[:, 1], d[:, 2]
    if t[-1] < 0.999 * t_end:
        raise sr.SimError(f"{name}: transient stopped at {t[-1]:.3e} s")
    out = {}
    for s0, g, p in zip(starts, segs, pts):
        # the waveform's samples in the window plus its ends, interpolated: the step may be
        # longer than the window
        a, e = s0 + g - T_AVG, s0 + g
        tw = np.concatenate([[a], t[(t > a) & (t < e)], [e]])
        v_mean = vcolib._integ(np.interp(tw, t, vr), tw) / T_AVG
        if table is None:
            out[p] = (vcolib._integ(np.interp(tw, t, i), tw) / T_AVG, v_mean)
            continue
        # Into the load line the current is read from vring: i(vm) also carries Cv's current,
        # whose trapezoidal estimate alternates from step to step (+-4 % at 100 ps steps) while
        # vring itself is smooth
        if not vt[0] <= v_mean <= vt[-1]:
            raise sr.SimError(f"{name}: band {p[0]} vctrl {p[1]}: vring {v_mean:.4f} V outside"
                              f" the ring's table {vt[0]:.4f}..{vt[-1]:.4f} V")
        out[p] = (float(np.interp(v_mean, vt, it)), v_mean)
    return out


def ring_table(c, i_lo, i_hi, name="vcomm_ring"):
    """Matched ring fed by an ideal current stepped over NI values: (I, mean vring, f) arrays."""
    cur = np.linspace(i_lo, i_hi, NI)
    f_lo_est = 1.8e9      # below the least current's frequency at every corner (checked: edges)
    seg = SETTLE + (NCYC + 2) / (f_lo_est * (cur / i_lo) ** 0.7)  # f grows faster than I^0.7
    starts = 0.5e-9 + np.concatenate([[0.0], np.cumsum(seg)[:-1]]) + 1.0e-9
    t_end = float(starts[-1] + seg[-1])
    pts = [(0.0, cur[0])]
    for s, i in zip(starts[1:], cur[1:]):
        pts += [(s, pts[-1][1]), (s + 20e-12, i)]
    pts.append((t_end, cur[-1]))
    pwl = " ".join(f"{t:.6e} {i:.6e}" for t, i in pts)
    body = "\n".join([
        "Vdd vdd 0 {vdd}",
        "Ven en 0 pwl(0 0 0.1n 0 0.12n {vdd})",
        f"Iring vdd vrs pwl({pwl})",
        "Vm vrs vring 0",
        "xring vdd 0 vring en ck ring",
        "Cck_stand_in ck 0 4f"]) + "\n"
    wr = os.path.join(c["dir"], name + ".txt")
    tmax = min(vcolib.TMAX_MAX, 1.0 / (50 * 11e9))

    def ctl(tm):
        return "\n".join(["set wr_singlescale", "set wr_vecnames",
                          f"tran {tm:.4e} {t_end:.6e} 0 {tm:.4e}",
                          f"wrdata {wr} v(ck) v(vring)"])
    vcolib._run(c, name, body, ctl, tmax)
    d = np.loadtxt(wr, skiprows=1)
    os.remove(wr)
    t, ck, vr = d[:, 0], d[:, 1], d[:, 2]
    if t[-1] < 0.999 * t_end:
        raise sr.SimError(f"{name}: transient stopped at {t[-1]:.3e} s")
    rise = vcolib._cross(t, ck, c["vdd"] / 2)
    f, vm = [], []
    for s, g, i in zip(starts, seg, cur):
        r = rise[(rise >= s + SETTLE) & (rise < s + g)]
        if len(r) < NCYC + 1:
            raise sr.SimError(f"{name}: {i * 1e6:.1f} uA: {len(r)} ck edges, {NCYC + 1} needed")
        r = r[:NCYC + 1]
        f.append(NCYC / (r[-1] - r[0]))
        m = (t >= r[0]) & (t <= r[-1])
        vm.append(vcolib._integ(vr[m], t[m]) / (t[m][-1] - t[m][0]))
        if 1.0 / np.min(np.diff(r)) > 1.0 / (50 * tmax) * 1.05:
            raise sr.SimError(f"{name}: ring faster than the step allows")
    f, vm = np.array(f), np.array(vm)
    if np.any(np.diff(f) <= 0) or np.any(np.diff(vm) <= 0):
        raise sr.SimError(f"{name}: f or vring not monotonic in the current")
    return cur, vm, f


def metrics(f):
    """Per band pair: step, overlap %, fine range in steps (the vco bench's definitions: the step
    is the mean of f(b+1) - f(b) at the window's two ends, and a pair is non-monotonic if either
    end's step is not positive)."""
    lo, hi = WINDOW
    s_lo = np.array([f[(b + 1, lo)] - f[(b, lo)] for b in range(31)])
    s_hi = np.array([f[(b + 1, hi)] - f[(b, hi)] for b in range(31)])
    st = 0.5 * (s_lo + s_hi)
    ov = np.array([f[(b, hi)] - f[(b + 1, lo)] for b in range(31)])
    fine = np.array([f[(b, hi)] - f[(b, lo)] for b in range(31)])
    good = (s_lo > 0) & (s_hi > 0)
    ovp = np.where(good, 100.0 * ov / np.where(good, st, 1.0), -999.0)
    fst = np.where(good, fine / np.where(good, st, 1.0), np.inf)
    return st, ovp, fst, int(np.sum(~good))


def main():
    t_start = time.time()
    c = sr.corner()
    cells = cells_from_netlist(c["netlist"])
    nmos = {k: len(mos_lines(cells[k][1])) for k in MM_CELLS}
    sr.info(f"vcomm at {c['name']}: seeds {SEEDS[0]}..{SEEDS[-1]}, draws a seed: "
            + ", ".join(f"{k} {v}" for k, v in nmos.items()))
    # 1. current span, matched, vring held
    held = dc_currents(c, "vcomm_span", v_hold=V_HOLD, points=[(0, WINDOW[0]), (31, WINDOW[-1])])
    i0, i1 = held[(0, WINDOW[0])][0], held[(31, WINDOW[-1])][0]
    sr.info(f"span at vring {V_HOLD} V: {i0 * 1e6:.1f} .. {i1 * 1e6:.1f} uA")
    # 2. the ring's load line and f(I), matched
    cur, vm, fr = ring_table(c, 0.7 * i0, 1.5 * i1)
    sr.info("ring table (I uA: vring V, f GHz): " + "; ".join(
        f"{i * 1e6:.0f}: {v:.4f}, {x / 1e9:.3f}" for i, v, x in zip(cur, vm, fr)))

    def fmap(i, tag):
        if i < cur[0] or i > cur[-1]:
            raise sr.SimError(f"{tag}: {i * 1e6:.1f} uA outside the ring table "
                              f"{cur[0] * 1e6:.1f}..{cur[-1] * 1e6:.1f} uA")
        return float(np.interp(i, cur, fr))

    # 3. DC per seed (and matched) into the load line
    jobs = {0: ("", None)}
    for s in SEEDS:
        jobs[s] = mm_text(cells, s)
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as ex:
        futs = {s: ex.submit(dc_currents, c, f"vcomm_dc{s}", jobs[s][0], jobs[s][1], None,
                             (vm, cur)) for s in jobs}
        dc = {s: fu.result() for s, fu in futs.items()}
    f = {s: {p: fmap(v[0], f"seed {s} band {p[0]} vctrl {p[1]}") for p, v in d.items()}
         for s, d in dc.items()}
    st0, ov0, fs0, _ = metrics(f[0])
    sr.info(f"matched, mapped: f {f[0][(0, WINDOW[0])] / 1e9:.4f} .. {f[0][(31, WINDOW[-1])] / 1e9:.4f}"
            f" GHz, least overlap {ov0.min():.1f} % (bands {int(ov0.argmin())}/{int(ov0.argmin()) + 1}),"
            f" least fine range {fs0.min():.2f} steps")
    fine16_0 = f[0][(16, WINDOW[-1])] - f[0][(16, WINDOW[0])]
    span_0 = f[0][(31, WINDOW[0])] - f[0][(0, WINDOW[0])]
    res = {}
    for s in SEEDS:
        st, ov, fs, nb = metrics(f[s])
        ratio = st / st0
        res[s] = {"ov": ov, "fs": fs, "ratio": ratio, "nb": nb,
                  "flo": f[s][(0, WINDOW[0])], "fhi": f[s][(31, WINDOW[-1])],
                  # the common factors: fine range (Hz) at band 16 and mean step, over matched
                  "fine16": (f[s][(16, WINDOW[-1])] - f[s][(16, WINDOW[0])]) / fine16_0,
                  "span": (f[s][(31, WINDOW[0])] - f[s][(0, WINDOW[0])]) / span_0}
        b = int(ov.argmin())
        sr.info(f"seed {s}: f {res[s]['flo'] / 1e9:.4f} .. {res[s]['fhi'] / 1e9:.4f} GHz, least"
                f" overlap {ov[b]:.1f} % at bands {b}/{b + 1}, least fine range {fs.min():.2f}"
                f" steps, step ratio {ratio.min():.3f} .. {ratio.max():.3f}, non-monotonic {nb};"
                f" over matched: fine range at band 16 x{res[s]['fine16']:.3f}, mean step"
                f" x{res[s]['span']:.3f}")

    def worst(key, fn):
        s = fn(SEEDS, key=lambda x: fn(res[x][key]))
        arr = res[s][key]
        b = int(arr.argmin() if fn is min else arr.argmax())
        return s, b, float(arr[b])
    s_ov, b_ov, ov_min = worst("ov", min)
    s_fs, b_fs, fs_min = worst("fs", min)
    s_rx, b_rx, r_max = worst("ratio", max)
    s_rn, b_rn, r_min = worst("ratio", min)
    # 4. transient check: the N_CHECK worst (seed, band) pairs, ring mismatched too
    pairs = sorted(((float(res[s]["ov"][b]), s, b) for s in SEEDS for b in range(31)))
    checks = []
    for _ov, s, b in pairs:
        if s not in [x[1] for x in checks]:
            checks.append((_ov, s, b))
        if len(checks) == N_CHECK:
            break
    ov_tran, map_err = [], []

    def check(item):
        _ovm, s, b = item
        text, names = jobs[s]
        tr = {}
        # one deck a window end: a mismatched bias can take 10 ns to recover from a vctrl step
        # (T_POINT_V), one band down settles in 0.4 ns
        for v in reversed(WINDOW):
            pts = [(b + 1, v), (b, v)]
            # the mapped frequencies stand in for the pilot run: the ring's own mismatch moves
            # them by about 1 %, and a point may run 12 % below its guess
            cap = CHECK_CAP * max(f[s][p] for p in pts)
            for attempt in range(2):
                got, tmax = vcolib._sweep_one(c, pts, f"vcomm_tr{s}_{int(1000 * v)}_{attempt}",
                                              cap, lambda p: 0.88 * f[s][p], loads=False,
                                              cells=names, extra=text, settle=vcolib.settle_time,
                                              ncyc=NCYC_CHECK, spare=1.0,
                                              tmax_max=vcolib.TMAX_STABLE)
                f_max = max(x["f"] for x in got.values())
                if 50 * tmax * f_max <= 1.0:
                    break
                cap = 1.02 * f_max
            else:
                raise sr.SimError(f"seed {s}: the transient check stayed faster than its step")
            tr.update(got)
        return tr
    trs = [check(item) for item in checks]
    for (ovm, s, b), tr in zip(checks, trs):
        pts = [(bb, v) for bb in (b, b + 1) for v in WINDOW]
        ft = {p: tr[p]["f"] for p in pts}
        lo, hi = WINDOW
        s_lo, s_hi = ft[(b + 1, lo)] - ft[(b, lo)], ft[(b + 1, hi)] - ft[(b, hi)]
        stp = 0.5 * (s_lo + s_hi)
        ovt = 100.0 * (ft[(b, hi)] - ft[(b + 1, lo)]) / stp if min(s_lo, s_hi) > 0 else -999.0
        err = max(abs(f[s][p] / ft[p] - 1) for p in pts) * 100
        ov_tran.append(ovt)
        map_err.append(err)
        sr.info(f"transient check seed {s} bands {b}/{b + 1} (ring mismatched too): f "
                + ", ".join(f"{p[0]}@{p[1]}: {ft[p] / 1e9:.4f} (mapped {f[s][p] / 1e9:.4f})"
                            for p in pts)
                + f" GHz; overlap {ovt:.1f} % (mapped {ovm:.1f} %), mapped f off by <= {err:.2f} %")
    rs = np.array([res[s]["ratio"] for s in SEEDS])
    sd = rs.std(axis=0, ddof=1)
    sr.info("step ratio sigma over seeds, by step b/b+1: " + ", ".join(
        f"{b}: {sd[b]:.3f}" for b in range(31)))
    for k, t in (("fine16", "fine range at band 16"), ("span", "mean band step")):
        x = np.array([res[s][k] for s in SEEDS])
        sr.info(f"{t} over matched: {x.min():.3f} .. {x.max():.3f}, sigma {x.std(ddof=1):.3f}")
    sr.figure("overlap_min_pct", min([ov_min] + ov_tran))
    sr.figure("overlap_mapped_min_pct", ov_min)
    sr.figure("overlap_tran_min_pct", min(ov_tran))
    sr.figure("overlap_worst_seed", s_ov, "{:d}")
    sr.figure("overlap_worst_band", b_ov, "{:d}")
    sr.figure("fine_steps_min", fs_min)
    sr.figure("fine_worst_seed", s_fs, "{:d}")
    sr.figure("fine_worst_band", b_fs, "{:d}")
    sr.figure("step_ratio_max", r_max)
    sr.figure("step_ratio_max_seed", s_rx, "{:d}")
    sr.figure("step_ratio_max_band", b_rx, "{:d}")
    sr.figure("step_ratio_min", r_min)
    sr.figure("step_ratio_min_seed", s_rn, "{:d}")
    sr.figure("step_ratio_min_band", b_rn, "{:d}")
    sr.figure("bands_not_monotonic", max(res[s]["nb"] for s in SEEDS), "{:d}")
    sr.figure("f_low_max_ghz", max(res[s]["flo"] for s in SEEDS) / 1e9)
    sr.figure("f_high_min_ghz", min(res[s]["fhi"] for s in SEEDS) / 1e9)
    sr.figure("f_low_matched_ghz", f[0][(0, WINDOW[0])] / 1e9)
    sr.figure("f_high_matched_ghz", f[0][(31, WINDOW[-1])] / 1e9)
    sr.figure("overlap_matched_min_pct", float(ov0.min()))
    sr.figure("map_err_max_pct", max(map_err))
    sr.times(t_start)


if __name__ == "__main__":
    sr.bench_main(main, "vcomm")
