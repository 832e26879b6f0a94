"""Noise runs for the jitter estimate, and the loop bench's entry point jitter(c, blocks).

Every run is made at the corner c in this call. The equations are in model/noise.py.
"""
import concurrent.futures
import math
import os
import re
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))
import loopmodel as L  # noqa: E402
import measure  # noqa: E402
import noise  # noqa: E402
import phasewalk  # noqa: E402
import spicerun as sr  # noqa: E402
import spurs  # noqa: E402
import vcolib  # noqa: E402

WORKERS = 1
STEP = 2.0e-12               # 90 steps a ring cycle at 5.5 GHz; 1 ps moves h's rms by 2.4 %
LEAD = 2.5e-9                # ring start before the first kick; its last cycle gives the bias points
SETTLED = 1.2e-9             # the ring's start-up is over (period within 0.5 %)

# ring kicks, sized by the charge a node takes each cycle (supply current / 3 f0)
KICK_WIDTH = 3e-12
NODE_SHARE = 0.012           # 0.15 fC at 207 uA and 5.5 GHz, about 2 % of a node's swing
NODE_KICKS, NODE_SPACING, NODE_SKIP = 14, 5, 3
SUPPLY_SHARE = 0.024         # vring's own capacitor is large
SUPPLY_KICKS, SUPPLY_SPACING, SUPPLY_SKIP = 4, 7, 4     # h of vring is nearly flat
BASE_KNOT = 12               # edges between the baseline's spline knots

# .noise
STATES = 24                  # bias points over one cycle
F_EVAL = 10e6                # where the ring's device amplitudes are read
F_SWEEP = "dec 5 1e3 1e9"
RING_NODES = ("n1", "n2", "n3")

# known-answer check (make noise-check)
# The records' sample step is also the largest time step: the solver joins the samples by straight
# lines only when it steps on or between them; a 2 ps step over 1 ps samples doubled the density.
CHECK_STEP = 2e-12
CHECK_CYCLES = 8000
CHECK_FLOOR_CYCLES = 600
CHECK_WALK = 1e-12           # sources sized for this walk a cycle (s rms), far above the floor
CHECK_SEEDS = {"white": 1, "cyclo": 2}
CHECK_FLOOR_SHARE = 0.02     # the floor's walk may be this share of the measured one
DC_SHARE = 0.005             # steady current against the ring's supply current
DC_SETTLE, DC_WINDOW = 3e-9, 4e-9
STAGES = (("n1", "n2"), ("n2", "n3"), ("n3", "n1"))      # each stage's input and output

# estimates that no run here makes
C_EDGE = 2e-15               # a gate's output node in the PFD, divider and retime
PFD_STAGES = 12              # ref and fb paths: input pair, latch, output to the pump
DIVIDER_STAGES = 8           # ring's restoring chain, retime flop, fdiv buffer
REF_FLOOR_DBC = -150.0       # info only: a reference floor at 250 MHz

# MASH3 sequence
MASH_WIDTH = 18
MASH_SEEDS = (1, 0, 0)       # the registers' reset values
MASH_LENGTH = 1 << 18
INT_N, FRAC_N = 22.0, 22.25


def _load(path, ncol):
    if not os.path.exists(path):
        raise sr.SimError(f"{os.path.basename(path)}: no waveform written")
    d = np.loadtxt(path, skiprows=1)
    os.remove(path)
    if d.ndim != 2 or d.shape[1] != ncol or d.shape[0] < 100:
        raise sr.SimError(f"{os.path.basename(path)}: waveform has shape {d.shape}")
    return d


def ports(c, cell):
    """The port names of a cell in this call's netlist."""
    with open(c["netlist"]) as f:
        m = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", f.read(), re.M | re.I)
    if not m:
        raise sr.SimError(f"no subcircuit {cell} in the netlist")
    return m.group(1).split()


def instance(c, cell, name, nets):
    """An instance line wired by port name; a port the deck does not name is an error."""
    p = ports(c, cell)
    missing = [x for x in p if x not in nets]
    if missing:
        raise sr.SimError(f"{cell} has ports {missing} that the noise deck does not drive")
    return f"{name} " + " ".join(nets[x] for x in p) + f" {cell}"


def bias_lines(c):
    """The bias cell on, and a diode to take its iref where the cell has one (the V-to-I's
    own diode is not in the deck)."""
    nets = {"vdd": "vdd", "vss": "0", "en": "vdd", "ibp": "ibp", "ibn": "ibn", "iref": "iref"}
    out = [instance(c, "bias", "xb", nets)]
    if "iref" in ports(c, "bias"):
        out.append(vcolib.iref_load(c, "Nird", "vdd"))
    return out


def read_raw(path):
    """Vectors of an ngspice ASCII raw file, {name: array}; a repeated name keeps its sum of
    squares (ngspice names some noise generators twice)."""
    if not os.path.exists(path):
        raise sr.SimError(f"{os.path.basename(path)}: no noise result written")
    with open(path) as f:
        text = f.read()
    os.remove(path)
    m = re.search(r"No\. Variables:\s*(\d+)\s*\nNo\. Points:\s*(\d+)", text)
    if not m or "Values:" not in text:
        raise sr.SimError(f"{os.path.basename(path)}: not an ASCII raw file")
    nv, npt = int(m.group(1)), int(m.group(2))
    head, vals = text.split("Values:", 1)
    names = re.findall(r"^\s*\d+\s+(\S+)\s+\S+", head.split("\nVariables:", 1)[-1], re.M)[:nv]
    try:
        nums = np.array([float(x) for x in vals.split()])
    except ValueError as e:
        raise sr.SimError(f"{os.path.basename(path)}: unreadable value ({e})") from e
    if len(names) != nv or nums.size != npt * (nv + 1):
        raise sr.SimError(f"{os.path.basename(path)}: {nums.size} numbers for {npt} points of "
                          f"{nv} vectors")
    table = nums.reshape(npt, nv + 1)[:, 1:]
    out = {}
    for k, name in enumerate(names):
        name = name.lower()
        out[name] = np.sqrt(out[name] ** 2 + table[:, k] ** 2) if name in out else table[:, k]
    return out


# ---------------------------------------------------------------- ring: pilot and kicks
def _core(c, band, vctrl, t_end, name, extra="", held=None):
    """The core deck (bias, vtoi, ring) from its operating point; held: vring held by a source at
    that voltage, vtoi's output cut (into a source of its own)."""
    ic = vcolib._core_ic(c, band, vctrl, name + "_op")
    body = vcolib._path(c, [(0.0, band)], [(0.0, vctrl)], t_end, loads=False, ic=ic)
    if held is not None:
        lines = body.splitlines()
        k = [i for i, ln in enumerate(lines) if ln.lower().startswith("xvtoi")]
        if len(k) != 1 or lines[k[0]].split()[-2] != "vring":
            raise sr.SimError(f"{name}: the core deck's vtoi does not end on vring")
        words = lines[k[0]].split()
        lines[k[0]] = " ".join(words[:-2] + ["vtoi_out", words[-1]])
        lines = [" ".join(w for w in ln.split() if not w.startswith("v(vring)="))
                 if ln.startswith(".ic") else ln for ln in lines]
        lines += [f"Vtoi_out vtoi_out 0 {held:.5f}", f"Vheld vring 0 {held:.5f}"]
        body = "\n".join(lines) + "\n"
    return body + extra


def pilot(c, d, t_first):
    """The ring's settled cycle before the first kick, from the kick run's waveform d (t, ck, n1,
    n2, n3, vring, r1, r2): period, the last cycle's node voltages at STATES phases after a ck
    rising edge, each node's lag behind n1, vring's mean, ck's slew."""
    d = d[d[:, 0] < t_first]
    t, ck, vr = d[:, 0], d[:, 1], d[:, 5]
    rise = vcolib._cross(t, ck, c["vdd"] / 2)
    if len(rise) < 8:
        raise sr.SimError(f"kick run: ring not running before the first kick ({len(rise)} ck edges)")
    period = float(np.mean(np.diff(rise[-4:])))
    a, b = rise[-2], rise[-1]
    m = (t >= a) & (t <= b)
    vmean = float(np.mean(vr[m]))
    phases = (np.arange(STATES) + 0.5) / STATES
    states = []
    for x in phases:
        ts = a + x * (b - a)
        states.append({n: float(np.interp(ts, t, d[:, k]))
                       for k, n in ((1, "ck"), (2, "n1"), (3, "n2"), (4, "n3"), (5, "vring"),
                                    (6, "r1"), (7, "r2"))})
    lags = {}
    r1 = vcolib._cross(t, d[:, 2], vmean / 2)
    for k, n in ((2, "n1"), (3, "n2"), (4, "n3")):
        rn = vcolib._cross(t, d[:, k], vmean / 2)
        rn = rn[rn > r1[-2]]
        lags[n] = float(((rn[0] - r1[-2]) / period) % 1.0)
    lo = vcolib._cross(t, ck, 0.2 * c["vdd"])[-4:-1]
    hi = vcolib._cross(t, ck, 0.8 * c["vdd"])
    rise_time = np.mean([hi[hi > x][0] - x for x in lo])
    slew = 0.6 * c["vdd"] / float(rise_time)
    return {"period": period, "phases": phases, "states": states, "lags": lags,
            "vring": vmean, "ck_slew": slew}


def kick_times(t_first, period, count, spacing):
    """Kick starts: `spacing` cycles apart plus 1/count of a cycle each, so the kicks step
    through the cycle."""
    return [t_first + k * (spacing + 1.0 / count) * period for k in range(count)]


def _pulses(times, charge):
    amp = charge / KICK_WIDTH
    r = KICK_WIDTH / 10
    pts = ["0 0"]
    for t in times:
        pts += [f"{t:.6e} 0", f"{t + r:.6e} {amp:.6e}", f"{t + KICK_WIDTH:.6e} {amp:.6e}",
                f"{t + KICK_WIDTH + r:.6e} 0"]
    return f"pwl({' '.join(pts)})"


def kick_run(c, band, vctrl, plan, name="nz_kicks", held=None):
    """One transient of the ring at (band, vctrl) with short current pulses: the node kicks into n1,
    then the supply kicks into vring. Returns the waveform (t, ck, n1, n2, n3, vring, r1, r2)."""
    t_end = plan["end"]
    body = _core(c, band, vctrl, t_end, name,
                 f"Ikick_node 0 xring.n1 {_pulses(plan['node'], plan['node_charge'])}\n"
                 f"Ikick_supply 0 vring {_pulses(plan['supply'], plan['supply_charge'])}\n", held)
    wr = os.path.join(c["dir"], name + ".txt")
    ctl = ["set wr_singlescale", "set wr_vecnames",
           f"tran {STEP:.3e} {t_end:.4e} 0 {STEP:.3e} uic",
           f"wrdata {wr} v(ck) v(xring.n1) v(xring.n2) v(xring.n3) v(vring) v(xring.r1) "
           "v(xring.r2)"]
    sr.run(c, name, body, "\n".join(ctl))
    d = _load(wr, 8)
    if d[-1, 0] < 0.999 * t_end:
        raise sr.SimError(f"{name}: transient stopped at {d[-1, 0]:.3e} s")
    return d


def edge_shifts(edges, times, skip, start=0.0, width=KICK_WIDTH):
    """Each kick's shift of the ck edges (s, positive: later) and its phase in the cycle.

    The edges are fitted at once as a smooth baseline (a cubic spline in the edge index, knots
    every BASE_KNOT edges) plus one step at each kick; the `skip` edges after a kick, still
    settling, and the edges before `start` are left out. Returns (shifts, phases, rms
    residual)."""
    from scipy.interpolate import BSpline
    edges = np.asarray(edges, float)
    n = len(edges)
    first = [int(np.searchsorted(edges, t + width / 2)) for t in times]
    if first[0] < 6 or first[-1] + skip + 3 > n:
        raise sr.SimError("kick run: too few edges around the kicks")
    keep = np.ones(n, bool)
    for i in first:
        keep[i:i + skip] = False
    keep[edges < start] = False
    if np.count_nonzero(keep[:first[0]]) < 4:
        raise sr.SimError("kick run: fewer than four settled edges before the first kick")
    idx = np.arange(n, dtype=float)
    a, b = idx[keep][0], idx[keep][-1]
    inner = np.arange(a + BASE_KNOT, b - BASE_KNOT / 2, BASE_KNOT)
    knots = np.concatenate([[a] * 4, inner, [b] * 4])
    base = BSpline.design_matrix(idx[keep], knots, 3).toarray()
    steps = np.array([[1.0 if j >= i else 0.0 for i in first] for j in np.nonzero(keep)[0]])
    mat = np.hstack([base, steps])
    sol, *_ = np.linalg.lstsq(mat, edges[keep], rcond=None)
    resid = float(np.sqrt(np.mean((mat @ sol - edges[keep]) ** 2)))
    shifts = sol[base.shape[1]:]
    phases = []
    for t, i in zip(times, first):
        j = int(np.searchsorted(edges, t + width / 2)) - 1
        per = edges[j] - edges[j - 1]
        phases.append(((t + width / 2 - edges[j]) / per) % 1.0)
    return shifts, np.array(phases), resid


def kick_plan(period, current):
    """Kick starts from the expected ring period: the node kicks from LEAD on, then the supply
    kicks once the last node kick has settled and four clean edges have passed. The charges are
    shares of what a node takes each cycle from the supply current."""
    node = kick_times(LEAD, period, NODE_KICKS, NODE_SPACING)
    supply = kick_times(node[-1] + (NODE_SKIP + 6) * period, period, SUPPLY_KICKS, SUPPLY_SPACING)
    q = current * period / 3
    return {"node": node, "supply": supply,
            "supply_start": node[-1] + (NODE_SKIP + 1) * period,
            "end": supply[-1] + (SUPPLY_SPACING + 1.0 / SUPPLY_KICKS) * period,
            "node_charge": NODE_SHARE * q, "supply_charge": SUPPLY_SHARE * q}


def isf(pil, plan, edges):
    """h (rad/C) of n1 and of vring, each at its kicks' phases; the other ring nodes are n1's,
    shifted by their lags. A kick that moves the edges earlier has a positive h. Each kind is
    fitted on its own part of the run."""
    per = pil["period"]
    out = {}
    edges = np.asarray(edges, float)
    for key, part, q, skip, start in (
            ("node", edges[edges < plan["supply"][0]], plan["node_charge"], NODE_SKIP, SETTLED),
            ("supply", edges, plan["supply_charge"], SUPPLY_SKIP, plan["supply_start"])):
        shifts, phases, resid = edge_shifts(part, plan[key], skip, start)
        out[key] = {"phase": phases, "h": -2 * np.pi * shifts / per / q, "resid": resid,
                    "shift": shifts, "edges": part}
    return out


# ---------------------------------------------------------------- ring: sources
def ring_sources(c, pil, name="nz_ring"):
    """.noise of the ring at each bias point, its nodes held through its own devices by sources
    at the sampled voltages. For every device and every sensed node (n1, n2, n3, vring), the
    noise current amplitude into that node at F_EVAL: total and its flicker part, A/rtHz over the
    states.

    The restoring chain's nodes are held too: left free at a mid-swing n3 they sit at a high-gain
    operating point whose noise would reach n3 through the gate capacitance, a path the running
    ring does not have."""
    sense = RING_NODES + ("vring",)
    held = sense + ("r1", "r2", "ck")
    body = ["Vdd vdd 0 {vdd}", "Ven en 0 {vdd}", "Vin in 0 dc 0 ac 1", "Rin in 0 1k",
            instance(c, "ring", "xring", {"vdd": "vdd", "vss": "0", "vring": "vring", "en": "en",
                                          "ck": "ck"})]
    for s in held:
        node = s if s in ("vring", "ck") else f"xring.{s}"
        body.append(f"Vf_{s} {node} 0 {pil['states'][0][s]:.6f}")
    body += [f"H_{s} o_{s} 0 Vf_{s} 1" for s in sense]
    ctl = ["set filetype=ascii"]
    files = []
    for k, st in enumerate(pil["states"]):
        ctl += [f"alter vf_{s} dc = {st[s]:.6f}" for s in held]
        for s in sense:
            f = os.path.join(c["dir"], f"{name}_{k}_{s}.raw")
            files.append((k, s, f))
            ctl += [f"noise v(o_{s}) vin lin 1 {F_EVAL:.4e} {F_EVAL:.4e} 1", "setplot noise1",
                    f"write {f}", "destroy all"]
    sr.run(c, name, "\n".join(body) + "\n", "\n".join(ctl))
    total, flick = {}, {}
    for k, s, f in files:
        v = read_raw(f)
        for vec, arr in v.items():
            m = re.fullmatch(r"onoise_(.+?)(_1overf)?", vec)
            if not m or vec.startswith("onoise_spectrum") or "_" in m.group(1).split(".")[-1]:
                continue
            dev = m.group(1)
            tab = flick if m.group(2) else total
            tab.setdefault(dev, {}).setdefault(s, np.zeros(len(pil["states"])))[k] = arr[0]
    if not total:
        raise sr.SimError(f"{name}: no device noise in the results")
    return total, flick


# ---------------------------------------------------------------- V-to-I, bias and pump
def _feed(c, band, vctrl, vring, name):
    """The oscillator path as the vco bench wires it, with the ring taken out and vring held."""
    path = vcolib._path(c, [(0.0, band)], [(0.0, vctrl)], 1e-9, loads=False, en_osc=False)
    b = [ln for ln in path.splitlines()
         if not ln.lower().startswith(("xring", "cck_stand_in", "vctrl "))]
    if not any(ln.lower().startswith("xvtoi") for ln in b):
        raise sr.SimError(f"{name}: the oscillator path has no vtoi instance")
    return b + [f"Vctrl vctrl 0 {vctrl:.5f}", f"Vf vring 0 {vring:.5f}"]


def supply_current(c, band, vctrl, vring, name="nz_feed"):
    """The current vtoi drives into vring held at `vring` (A)."""
    vals, _ = sr.run(c, name, "\n".join(_feed(c, band, vctrl, vring, name)) + "\n",
                     "op\nlet ifeed = i(vf)\nprint ifeed")
    i = sr.need(vals, "ifeed")
    if not i > 0:
        raise sr.SimError(f"{name}: vtoi drives {i * 1e6:.2f} uA into vring")
    return i


def vtoi_noise(c, band, vctrl, vring, name="nz_vtoi"):
    """.noise of the current vtoi (with bias) drives into vring, held at its running mean:
    (f, S_i A^2/Hz, the bias cell's share of S_i, gm = dI/dvctrl (A/V) from two operating points
    5 mV apart, the current itself (A), the path's supply current from vdd (A))."""
    b = _feed(c, band, vctrl, vring, name) + ["Vin in 0 dc 0 ac 1", "Rin in 0 1k", "H_o o 0 Vf 1"]
    raw = os.path.join(c["dir"], name + ".raw")
    dv = 5e-3
    ctl = ["set filetype=ascii",
           "op", "let inom = i(vf)", "print inom", "let idd = -i(vdda)", "print idd",
           f"alter vctrl dc = {vctrl - dv:.5f}", "op", "let ilo = -i(vf)", "print ilo",
           f"alter vctrl dc = {vctrl + dv:.5f}", "op", "let ihi = -i(vf)", "print ihi",
           f"alter vctrl dc = {vctrl:.5f}", "destroy all", f"noise v(o) vin {F_SWEEP} 1",
           "setplot noise1", f"write {raw}"]
    vals, _ = sr.run(c, name, "\n".join(b) + "\n", "\n".join(ctl))
    ilo, ihi, inom, idd = sr.need(vals, "ilo", "ihi", "inom", "idd")
    gm = (ilo - ihi) / (2 * dv)
    v = read_raw(raw)
    f, s = v["frequency"], v["onoise_spectrum"] ** 2
    bias = sum(a ** 2 for k, a in v.items() if re.fullmatch(r"onoise_(\w\.)?xbias\.[^_]+", k))
    if np.ndim(bias) == 0:
        raise sr.SimError(f"{name}: no bias cell device in the noise results")
    if not (inom > 0 and idd > 0):
        raise sr.SimError(f"{name}: vtoi drives {inom * 1e6:.2f} uA into vring from "
                          f"{idd * 1e6:.2f} uA of supply")
    return f, s, bias / s, abs(gm), inom, idd


def pump_noise(c, code, vctrl, name="nz_pump"):
    """.noise of the pump's output current into vctrl with UP and DN both on (the overlap),
    the dump held at vctrl: (f, S_i A^2/Hz)."""
    vdd = c["vdd"]
    # with both currents in vctrl the dump floats at DC: hold it where its loop keeps it
    b = ["Vdd vdd 0 {vdd}", "Vss vss 0 0", "Vin in 0 dc 0 ac 1", "Rin in 0 1k"] + bias_lines(c) + [
         f"Vup up 0 {vdd}", "Vupb upb 0 0", f"Vdn dn 0 {vdd}", "Vdnb dnb 0 0",
         f"Vout vctrl 0 {vctrl:.5f}", "H_o o 0 Vout 1",
         f"Vdump xcp.dump 0 {vctrl:.5f}",
         instance(c, "cp", "xcp", {x: x for x in ("vdd", "vss", "up", "upb", "dn", "dnb", "icp3",
                                                  "icp2", "icp1", "icp0", "ibp", "ibn",
                                                  "vctrl")})]
    for k, bit in zip((3, 2, 1, 0), ((code >> 3) & 1, (code >> 2) & 1, (code >> 1) & 1, code & 1)):
        b.append(f"Vb{k} icp{k} 0 {vdd * bit}")
    raw = os.path.join(c["dir"], name + ".raw")
    ctl = ["set filetype=ascii", f"noise v(o) vin {F_SWEEP}", "setplot noise1", f"write {raw}"]
    sr.run(c, name, "\n".join(b) + "\n", "\n".join(ctl))
    v = read_raw(raw)
    return v["frequency"], v["onoise_spectrum"] ** 2


# ---------------------------------------------------------------- the loop's jitter
def _loop(blocks, n):
    try:
        return L.measured_loop(blocks, n), blocks["lock"][n]
    except (KeyError, ValueError) as err:
        raise sr.SimError(f"jitter: {err}") from err


def mash_pattern(n=FRAC_N, length=MASH_LENGTH):
    """tau[n] of the modulator at ratio n, from the bit-exact port."""
    nint, nfrac = int(n), int(round((n - int(n)) * 64))
    p, sat = spurs.mash3(nint, nfrac, length, MASH_SEEDS, MASH_WIDTH)
    if np.any(sat):
        raise sr.SimError(f"MASH3 at {n}: P saturated")
    return noise.mash_time_error(p, nint, nfrac, n * L.F_REF)


def measure_sources(c, band, vctrl, code, period):
    """Every noise run at one lock point: the kick run (whose first cycles give the bias points),
    then the ring's bias points, V-to-I and pump. period is the ring's expected period there; the
    kicks' phases are read from the run itself, and their size from the supply current into vring
    held at vdd / 2 (the cascoded feed hardly minds where)."""
    t = time.time()
    plan = kick_plan(period, supply_current(c, band, vctrl, c["vdd"] / 2))
    d = kick_run(c, band, vctrl, plan)
    pil = pilot(c, d, plan["node"][0])
    edges = vcolib._cross(d[:, 0], d[:, 1], c["vdd"] / 2)
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as ex:
        f_pump = ex.submit(pump_noise, c, code, vctrl)
        f_ring = ex.submit(ring_sources, c, pil)
        f_vtoi = ex.submit(vtoi_noise, c, band, vctrl, pil["vring"])
        out = {"pilot": pil, "isf": isf(pil, plan, edges), "ring": f_ring.result(),
               "vtoi": f_vtoi.result(), "pump": f_pump.result(), "plan": plan}
    out["wall"] = time.time() - t
    return out


def ring_isf_map(src):
    """{node: (phase, h)} for n1..n3 (n1's kicks shifted by each node's lag) and vring."""
    k = src["isf"]
    lags = src["pilot"]["lags"]
    m = {n: ((k["node"]["phase"] + lags[n]) % 1.0, k["node"]["h"]) for n in RING_NODES}
    m["vring"] = (k["supply"]["phase"], k["supply"]["h"])
    return m


def ring_coefficients(src, floor=0.05):
    """(W, K, per device) of the ring from its kicks and bias points. A device counts at a sensed
    node where it reaches `floor` of its largest amplitude there (gate noise elsewhere is left
    out)."""
    total, flick = src["ring"]
    white, flk = {}, {}
    for dev, at in total.items():
        top = max(float(np.max(a)) for a in at.values())
        if top <= 0:
            continue
        nodes = {s: a for s, a in at.items() if float(np.max(a)) >= floor * top}
        ring_nodes = [s for s in nodes if s != "vring"]
        keep = sorted(ring_nodes)[:1] + (["vring"] if "vring" in nodes else [])
        if len(ring_nodes) > 1:
            raise sr.SimError(f"ring device {dev} reaches {ring_nodes}: the weights assume one")
        fa = {s: flick.get(dev, {}).get(s, np.zeros_like(at[s])) for s in keep}
        white[dev] = {s: np.sqrt(np.maximum(at[s] ** 2 - fa[s] ** 2, 0.0)) for s in keep}
        flk[dev] = fa
    states = src["pilot"]["phases"]
    return noise.ring_terms(ring_isf_map(src), states, white, flk, F_EVAL)


def spectra(c, blocks, src):
    """Output time PSDs by source at N = 22 (integer) and N = 22.25 (MASH3) on the grid."""
    f = noise.grid()
    out = {"f": f}
    temp = c["temp"]
    for mode, n in (("int", INT_N), ("frac", FRAC_N)):
        loop, e = _loop(blocks, n)
        f0 = n * L.F_REF
        w_tot, k_tot, _ = ring_coefficients(src)
        s = {"ring": noise.ring_to_time(loop, f0, noise.free_ring_sphi(w_tot, k_tot, f), f)}

        fv, sv, _, gm = src["vtoi"][:4]
        s_i = np.exp(np.interp(np.log(f), np.log(fv), np.log(sv)))
        s["vtoi_bias"] = noise.vctrl_to_time(loop, f0, s_i / gm ** 2, f)

        s["r1"] = noise.vctrl_to_time(loop, f0, noise.r1_at_vctrl(loop, temp, f), f)

        fp, sp = src["pump"]
        s_p = np.exp(np.interp(np.log(f), np.log(fp), np.log(sp)))
        duty = blocks["pfd"]["overlap"] * L.F_REF
        if mode == "frac":
            duty += float(np.mean(np.abs(src["tau_eff"]))) * L.F_REF
        slew = src["pilot"]["ck_slew"]
        kv = noise.kt_over_c(temp, C_EDGE)
        s["pump_pfd"] = (noise.pump_to_time(loop, s_p, duty, loop.icp, f)
                         + noise.edge_to_time(loop, noise.edge_jitter(kv, slew, PFD_STAGES), f))
        s["divider_retime"] = noise.edge_to_time(
            loop, noise.edge_jitter(kv, slew, DIVIDER_STAGES), f)
        if mode == "frac":
            fm, sm = noise.sequence_psd(src["tau"])
            s["mash_quantisation"] = np.interp(f, fm, sm) * noise.input_shaping(loop, f)
            fe, se = noise.sequence_psd(src["tau_eff"] - src["tau"])
            s["mash_folding"] = np.interp(f, fe, se) * noise.input_shaping(loop, f)
        s["reference_floor"] = noise.reference_to_time(loop, REF_FLOOR_DBC, f)
        out[mode] = {"loop": loop, "duty": duty, "psd": s}
    return out


def jitter(c, blocks):
    """rj_int_ps and rj_frac_ps with their sources, from runs made here at the lock points in
    blocks (benches/blocklib.py's dictionary with filter, pfd, gain_curve and the lock points
    N = 22 and 22.25). The reference is ideal; "rj_int_ref_floor_ps" is the same figure with a
    -150 dBc/Hz reference floor added (info). Prints the sources as info lines; the caller
    prints the two figures.

    The folding takes the gain curve where blocklib measured it (its own N, code and vctrl),
    divided by its own slope, so only its shape enters."""
    t = time.time()
    missing = [k for k in ("filter", "pfd", "lock", "gain_curve") if k not in blocks]
    if missing:
        raise sr.SimError(f"jitter: the block measurements lack {', '.join(missing)}")
    _, e = _loop(blocks, INT_N)
    _loop(blocks, FRAC_N)
    ratio = blocks.get("ring_load", {}).get("ratio", 1.0)
    src = measure_sources(c, e["band"], e["vlock"], e["code"], ratio / (INT_N * L.F_REF))
    tau = mash_pattern()
    gc = blocks["gain_curve"]
    tau_eff, t0, slope = noise.fold(tau, gc["offset"], gc["charge"])
    src.update(tau=tau, tau_eff=tau_eff)
    sp = spectra(c, blocks, src)
    f = sp["f"]
    res = {}
    for mode, key in (("int", "rj_int_ps"), ("frac", "rj_frac_ps")):
        s = sp[mode]["psd"]
        by = {name: noise.jitter(f, v) * 1e12 for name, v in s.items()}
        random = [name for name in by if name not in ("reference_floor", "mash_quantisation",
                                                     "mash_folding")]
        mash = ["mash_quantisation", "mash_folding"] if mode == "frac" else []
        total = sum(s[name] for name in random + mash)
        res[key] = noise.jitter(f, total) * 1e12
        res["by_source" if mode == "int" else "by_source_frac"] = by
        res[f"{key[:-3]}_ref_floor_ps"] = noise.jitter(f, total + s["reference_floor"]) * 1e12
    w_tot, k_tot, per = ring_coefficients(src)
    kick = src["isf"]
    res.update(ring_figures(c, e, src, w_tot, k_tot))
    res.update({
        "flicker_corner_hz": noise.flicker_corner(w_tot, k_tot),
        "isf_resid_ps": max(kick["node"]["resid"], kick["supply"]["resid"]) * 1e12,
        "pump_duty_int": sp["int"]["duty"], "pump_duty_frac": sp["frac"]["duty"],
        "fold_offset_ps": t0 * 1e12, "fold_slope": slope,
        "vtoi_gm": src["vtoi"][3],
        "h_supply_mean": float(np.mean(kick["supply"]["h"])) * 1e-15,
        "h_supply_kvco": 2 * np.pi * e["kvco"] / src["vtoi"][3] * 1e-15,
        "gain_curve_n": gc["n"], "wall_s": time.time() - t, "spectra": sp, "sources": src,
        "lock_point": e})
    report(res)
    return res


def ring_figures(c, e, src, w_tot, k_tot, df=1e6):
    """The free-running ring's L(df) with every source it runs with (its own devices and the
    current that vtoi and bias feed into vring), its own power (supply current into vring times
    vring's running mean) and the FOM of the two, which the thermal limit binds. The ring's
    devices alone are kept apart: the current feed takes part of their noise, so their share
    can sit past the limit of a voltage-fed ring. Also the oscillator's FOM on its supply power
    from vdd."""
    fv, sv, _, gm, i_ring, i_path = src["vtoi"]
    f0 = 1 / src["pilot"]["period"]
    s_ring = float(noise.free_ring_sphi(w_tot, k_tot, df))
    s_feed = float(np.exp(np.interp(np.log(df), np.log(fv), np.log(sv)))) * (e["kvco"] / gm / df) ** 2
    p_ring = i_ring * src["pilot"]["vring"]
    p_path = i_path * c["vdd"]
    l_devices = 10 * math.log10(s_ring / 2)
    l_free = 10 * math.log10((s_ring + s_feed) / 2)
    return {"ring_f0": f0, "ring_current": i_ring, "ring_l_1mhz_dbc": l_free,
            "ring_power_mw": p_ring * 1e3, "ring_fom_dbc": noise.fom(l_free, f0, df, p_ring),
            "devices_l_1mhz_dbc": l_devices,
            "devices_fom_dbc": noise.fom(l_devices, f0, df, p_ring),
            "fom_limit_dbc": noise.fom_limit(c["temp"]),
            "vco_power_mw": p_path * 1e3, "vco_fom_dbc": noise.fom(l_free, f0, df, p_path)}


# ---------------------------------------------------------------- known answer (make noise-check)
def _net(node):
    return node if node in ("0", "vring") else f"xring.{node}"


def check_sources(kind, vring):
    """The sources of one check run, each {"into", "from", "expr", "profile"}: a white current
    whose density follows the profile squared. "white": n1, n2 and n3 each from ground, profile 1.
    "cyclo": device-like and cyclostationary, for each stage an NMOS-like source from its output
    to ground gated by (v(in) / vring)^2 and a PMOS-like one from vring into its output gated by
    ((vring - v(in)) / vring)^2."""
    if kind == "white":
        return [{"into": n, "from": "0", "expr": "1", "profile": lambda st: 1.0}
                for n in RING_NODES]
    if kind != "cyclo":
        raise ValueError(f"check_sources: no kind {kind}")
    out = []
    for g, d in STAGES:
        out.append({"into": d, "from": "0",
                    "expr": f"v({_net(g)}) * v({_net(g)}) / {vring * vring:.6e}",
                    "profile": lambda st, g=g: (st[g] / vring) ** 2})
        out.append({"into": d, "from": "vring",
                    "expr": f"(v(vring) - v({_net(g)})) * (v(vring) - v({_net(g)})) / "
                            f"{vring * vring:.6e}",
                    "profile": lambda st, g=g: ((st["vring"] - st[g]) / vring) ** 2})
    return out


def check_prediction(src, sources, density):
    """The walk a cycle (s^2) that the ring's ISF and bias points predict for the sources at
    `density` (A^2/Hz, one-sided, times each profile squared): the estimate's own sums."""
    pil = src["pilot"]
    white = {}
    for j, so in enumerate(sources):
        a = np.sqrt(density) * np.array([so["profile"](st) for st in pil["states"]])
        nodes = [so["into"]] + ([so["from"]] if so["from"] != "0" else [])
        white[f"source{j}"] = {n: a for n in nodes}
    w_tot, _, _ = noise.ring_terms(ring_isf_map(src), pil["phases"], white, {}, 1.0)
    return phasewalk.predicted_walk(w_tot, pil["period"])


def check_run(c, band, vctrl, period, sources, density, cycles, seed, name):
    """ck's rising edges after LEAD from a transient of the ring at (band, vctrl) with the sources
    driven by seeded white records (XSPICE file sources, which set no breakpoint per sample)."""
    t_end = LEAD + cycles * period
    extra = ""
    record = os.path.join(c["dir"], name + "_record.txt")
    if sources:
        count = int(math.ceil(t_end / CHECK_STEP)) + 1
        t = np.arange(count) * CHECK_STEP
        w = phasewalk.white_records(len(sources), count, CHECK_STEP, density, seed)
        w[:, t < LEAD - 0.5e-9] = 0.0
        np.savetxt(record, np.column_stack([t, w.T]), fmt="%.6e")
        zeros, ones = " ".join(["0"] * len(sources)), " ".join(["1"] * len(sources))
        ports = " ".join(f"%v(nzw{j})" for j in range(len(sources)))
        extra = (f"Anz [{ports}] nz_record\n"
                 f".model nz_record filesource (file=\"{record}\" amploffset=[{zeros}] "
                 f"amplscale=[{ones}] timeoffset=0 timescale=1 timerelative=false "
                 f"amplstep=false)\n")
        extra += "".join(f"Bnz{j} {_net(so['from'])} {_net(so['into'])} I = v(nzw{j}) * "
                         f"{so['expr']}\n" for j, so in enumerate(sources))
    body = _core(c, band, vctrl, t_end, name, extra)
    wr = os.path.join(c["dir"], name + ".txt")
    ctl = ["set wr_singlescale", "set wr_vecnames",
           f"tran {CHECK_STEP:.3e} {t_end:.4e} 0 {CHECK_STEP:.3e} uic", f"wrdata {wr} v(ck)"]
    try:
        sr.run(c, name, body, "\n".join(ctl))
    finally:
        if os.path.exists(record):
            os.remove(record)
    d = _load(wr, 2)
    if d[-1, 0] < 0.999 * t_end:
        raise sr.SimError(f"{name}: transient stopped at {d[-1, 0]:.3e} s")
    edges = vcolib._cross(d[:, 0], d[:, 1], c["vdd"] / 2)
    return edges[edges > LEAD]


def dc_check(c, band, vctrl, period, current, name="nz_dc"):
    """Frequency pulls of a steady current into n1 and into vring, each (f(+I) - f(-I)) / 2 from
    one transient stepping through none, +I and -I into n1, then +I and -I into vring."""
    steps = [("n1", 0.0), ("n1", current), ("n1", -current), ("vring", current),
             ("vring", -current)]
    seg = DC_SETTLE + DC_WINDOW
    t_end = LEAD + len(steps) * seg
    lines = []
    for node in ("n1", "vring"):
        pts, level = ["0 0"], 0.0
        for k, (at, amp) in enumerate(steps):
            new = amp if at == node else 0.0
            t0 = LEAD + k * seg
            pts += [f"{t0:.6e} {level:.6e}", f"{t0 + 20e-12:.6e} {new:.6e}"]
            level = new
        lines.append(f"Idc_{node} 0 {_net(node)} pwl({' '.join(pts)})")
    body = _core(c, band, vctrl, t_end, name, "\n".join(lines) + "\n")
    wr = os.path.join(c["dir"], name + ".txt")
    ctl = ["set wr_singlescale", "set wr_vecnames", f"tran {STEP:.3e} {t_end:.4e} 0 {STEP:.3e} uic",
           f"wrdata {wr} v(ck)"]
    sr.run(c, name, body, "\n".join(ctl))
    d = _load(wr, 2)
    edges = vcolib._cross(d[:, 0], d[:, 1], c["vdd"] / 2)
    freq = []
    for k in range(len(steps)):
        end = LEAD + (k + 1) * seg
        window = edges[(edges > end - DC_WINDOW) & (edges < end)]
        try:
            freq.append(1 / measure.mean_period(window))
        except ValueError as err:
            raise sr.SimError(f"{name}: step {k}: {err}") from err
    return {"n1": (freq[1] - freq[2]) / 2, "vring": (freq[3] - freq[4]) / 2, "f": freq[0]}


def voltage_fed(c, res, name="nz_held"):
    """The ring's own L(1 MHz) and FOM with vring held by a source at its running mean (vtoi's
    output cut), from a kick run and bias points as the estimate's: the inverter ring that the
    thermal limit speaks of. Its power is taken as the current-fed ring's."""
    src, e = res["sources"], res["lock_point"]
    pil = src["pilot"]
    plan = src["plan"]
    d = kick_run(c, e["band"], e["vlock"], plan, name, held=pil["vring"])
    held = pilot(c, d, plan["node"][0])
    edges = vcolib._cross(d[:, 0], d[:, 1], c["vdd"] / 2)
    out = {"pilot": held, "isf": isf(held, plan, edges), "ring": ring_sources(c, held, name + "_ring")}
    w_tot, k_tot, _ = ring_coefficients(out)
    l_dbc = 10 * math.log10(float(noise.free_ring_sphi(w_tot, k_tot, 1e6)) / 2)
    return {"l_1mhz_dbc": l_dbc, "f0": 1 / held["period"], "vring": pil["vring"],
            "h_supply": float(np.mean(out["isf"]["supply"]["h"])),
            "fom_dbc": noise.fom(l_dbc, 1 / held["period"], 1e6, res["ring_power_mw"] * 1e-3)}


def known_answer(c, res):
    """The estimate against transients with noise sources of stated density: the ring's ISF and
    bias points (as the estimate uses them) predict the phase's walk, and the run measures it.
    Prints each comparison; raises SimError if one is off by more than phasewalk.TOLERANCE, or if
    the floor of a run without sources is not far below."""
    t = time.time()
    src, e = res["sources"], res["lock_point"]
    pil = src["pilot"]
    band, vctrl, period = e["band"], e["vlock"], pil["period"]
    runs, failed = {}, []
    with concurrent.futures.ThreadPoolExecutor(2) as ex:
        jobs = {"floor": ex.submit(check_run, c, band, vctrl, period, [], 0.0, CHECK_FLOOR_CYCLES,
                                   0, "nz_check_floor")}
        for kind in ("white", "cyclo"):
            so = check_sources(kind, pil["vring"])
            density = CHECK_WALK ** 2 / check_prediction(src, so, 1.0)
            runs[kind] = {"sources": so, "density": density,
                          "predicted": check_prediction(src, so, density)}
            jobs[kind] = ex.submit(check_run, c, band, vctrl, period, so, density, CHECK_CYCLES,
                                   CHECK_SEEDS[kind], f"nz_check_{kind}")
        current = DC_SHARE * res["ring_current"]
        jobs["dc"] = ex.submit(dc_check, c, band, vctrl, period, current)
        jobs["held"] = ex.submit(voltage_fed, c, res)
        edges = {k: j.result() for k, j in jobs.items()}
    try:
        floor = phasewalk.walk(edges["floor"])
        for kind, r in runs.items():
            r.update(phasewalk.walk(edges[kind]))
            r["ratio"], r["ok"] = phasewalk.compare(r["per_cycle"], r["predicted"])
    except ValueError as err:
        raise sr.SimError(f"noise check: {err}") from err
    np.savetxt(os.path.join(c["dir"], "noise_check_white_edges.txt"), edges["white"], fmt="%.15e",
               header=f"ck rising edges (s) of nz_check_white at {c['name']}: band {band}, vctrl "
                      f"{vctrl:.5f} V, density {runs['white']['density']:.4e} A^2/Hz into each of "
                      f"n1, n2, n3, seed {CHECK_SEEDS['white']}; predicted walk "
                      f"{runs['white']['predicted']:.6e} s^2 a cycle")
    for kind, r in runs.items():
        what = ("white, into n1, n2 and n3 from ground" if kind == "white" else
                "cyclostationary, NMOS-like and PMOS-like at each stage")
        sr.info(f"noise check {kind} ({what}, {r['density']:.3e} A^2/Hz, {r['cycles']} cycles): "
                f"walk {r['per_cycle'] * 1e24:.4f} +- {r['stderr'] * 1e24:.4f} ps^2 a cycle "
                f"(offset {r['offset'] * 1e24:.4f}), predicted {r['predicted'] * 1e24:.4f}, ratio "
                f"{r['ratio']:.3f}")
        sr.figure(f"noise_check_{kind}_ratio", r["ratio"])
        if not r["ok"]:
            failed.append(kind)
    share = abs(floor["per_cycle"]) / runs["white"]["per_cycle"]
    sr.info(f"noise check floor (no sources, {floor['cycles']} cycles): walk "
            f"{floor['per_cycle'] * 1e24:.2e} ps^2 a cycle, {100 * share:.3f} % of the white run's")
    sr.figure("noise_check_floor_share", share)
    if share > CHECK_FLOOR_SHARE:
        failed.append("floor")
    dc = edges["dc"]
    for node, phase, h in (("n1", src["isf"]["node"]["phase"], src["isf"]["node"]["h"]),
                           ("vring", src["isf"]["supply"]["phase"], src["isf"]["supply"]["h"])):
        want = noise.frequency_pull(noise.isf_mean(phase, h), current)
        ratio, ok = phasewalk.compare(dc[node], want)
        sr.info(f"noise check dc: {current * 1e6:.3f} uA into {node} pulls "
                f"{dc[node] / 1e6:.4f} MHz at {dc['f'] / 1e9:.4f} GHz, the ISF's mean predicts "
                f"{want / 1e6:.4f} MHz, ratio {ratio:.3f}")
        sr.figure(f"noise_check_dc_{node}_ratio", ratio)
        if not ok:
            failed.append(f"dc {node}")
    vf = edges["held"]
    sr.info(f"noise check reference: the same ring with vring held at {vf['vring']:.4f} V (vtoi's "
            f"output cut, vring's kicks {vf['h_supply'] * 1e-15:.4f} rad/fC): L(1 MHz) "
            f"{vf['l_1mhz_dbc']:.1f} dBc/Hz at {vf['f0'] / 1e9:.4f} GHz, FOM {vf['fom_dbc']:.1f} "
            f"dBc/Hz on the current-fed ring's power, against {res['devices_fom_dbc']:.1f} for "
            f"the ring's devices fed by vtoi")
    sr.info(f"noise check: wall time {time.time() - t:.0f} s")
    if failed:
        raise sr.SimError(f"noise check: {', '.join(failed)} off by more than "
                          f"{100 * phasewalk.TOLERANCE:.0f} % from the estimate's own prediction")
    return {"runs": runs, "floor": floor, "dc": dc}


# ---------------------------------------------------------------- plot
LABELS = {"ring": "ring", "vtoi_bias": "V-to-I and bias", "r1": "R1",
          "pump_pfd": "pump and PFD", "divider_retime": "divider and retime",
          "reference_floor": "reference at -150 dBc/Hz (info)"}


def plot(res, path, title):
    """Phase noise at the output by source (integer mode), the free ring dashed."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    sp = res["spectra"]
    f, s = sp["f"], sp["int"]["psd"]
    f0 = INT_N * L.F_REF
    fig, ax = plt.subplots(figsize=(6.4, 4.4), dpi=100)
    total = sum(v for k, v in s.items() if k != "reference_floor")
    ax.semilogx(f, noise.time_to_l(total, f0), "k", lw=2,
                label=f"total, {res['rj_int_ps']:.2f} ps rms")
    for name, v in s.items():
        style = ":" if name == "reference_floor" else "-"
        ax.semilogx(f, noise.time_to_l(v, f0), style, lw=1,
                    label=f"{LABELS[name]}, {res['by_source'][name]:.2f} ps")
    w_tot, k_tot, _ = ring_coefficients(res["sources"])
    ax.semilogx(f, 10 * np.log10(noise.free_ring_sphi(w_tot, k_tot, f) / 2), "--", color="gray",
                lw=1, label="ring devices, free-running")
    ax.set_xlim(noise.BAND)
    ax.set_ylim(-170, -60)
    ax.set_xlabel("offset from 5.5 GHz (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_title(title, fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def report(res):
    """Each source's share and the checks behind them, as info lines."""
    for mode, key, total in (("integer", "by_source", res["rj_int_ps"]),
                             ("MASH3", "by_source_frac", res["rj_frac_ps"])):
        for name, ps in res[key].items():
            if name == "reference_floor":
                continue
            sr.info(f"jitter {mode}: {name} {ps:.3f} ps rms, {100 * (ps / total) ** 2:.1f} % "
                    "of the variance")
    sr.info(f"jitter with a {REF_FLOOR_DBC:.0f} dBc/Hz reference floor (info): integer "
            f"{res['rj_int_ref_floor_ps']:.3f} ps, MASH3 {res['rj_frac_ref_floor_ps']:.3f} ps")
    sr.info(f"ring devices alone: L(1 MHz) {res['devices_l_1mhz_dbc']:.1f} dBc/Hz, flicker corner "
            f"{res['flicker_corner_hz'] / 1e3:.1f} kHz; kick fit residual "
            f"{res['isf_resid_ps']:.4f} ps; vring sensitivity {res['h_supply_mean']:.4g} rad/fC "
            f"from kicks, {res['h_supply_kvco']:.4g} from Kvco / gm")
    sr.info(f"free-running ring (its devices and its feed from vtoi and bias): L(1 MHz) "
            f"{res['ring_l_1mhz_dbc']:.1f} dBc/Hz, FOM {res['ring_fom_dbc']:.1f} dBc/Hz at "
            f"{res['ring_f0'] / 1e9:.4f} GHz on the ring's own {res['ring_power_mw'] * 1e3:.1f} uW "
            f"({res['ring_current'] * 1e6:.1f} uA into vring at "
            f"{res['sources']['pilot']['vring']:.4f} V), thermal limit "
            f"{res['fom_limit_dbc']:.1f} dBc/Hz; {res['vco_fom_dbc']:.1f} dBc/Hz on "
            f"{res['vco_power_mw'] * 1e3:.1f} uW from vdd")
    sr.info(f"ring devices alone (info, not an oscillator's noise: the current feed takes part "
            f"of it): FOM {res['devices_fom_dbc']:.1f} dBc/Hz on the same power")
    sr.info(f"pump on-time {100 * res['pump_duty_int']:.2f} % integer, "
            f"{100 * res['pump_duty_frac']:.2f} % MASH3; folding: mean charge zero at "
            f"{res['fold_offset_ps']:.1f} ps on the gain curve measured at N {res['gain_curve_n']}")
    for mode in ("int", "frac"):
        p = res["spectra"][mode]["loop"]
        fg = L.figures(p)
        sr.info(f"loop at N {p.n}: Icp {p.icp * 1e6:.2f} uA, Kvco {p.kvco / 1e9:.4f} GHz/V, "
                f"R1 {p.r1 / 1e3:.3f} kOhm, C1 {p.c1 * 1e12:.3f} pF, C2 {p.c2 * 1e12:.4f} pF; "
                f"fc {fg['fc'] / 1e6:.3f} MHz, bandwidth {fg['bw'] / 1e6:.3f} MHz")
    sr.info(f"noise runs: wall time {res['wall_s']:.0f} s")


def standalone(c, plot_path=None):
    """The block measurements and the jitter at this corner without the loop bench: the gain
    curve reaches past the MASH3 pattern's own peak."""
    import blocklib
    t = time.time()
    blocks = blocklib.measure(c, [FRAC_N, INT_N], {"filter", "pfd", "lock"})
    peak = float(np.max(np.abs(mash_pattern()))) * 1e12
    reach = 50 * math.ceil((peak + 40) / 50)
    offsets = sorted(set(blocklib.OFFSETS_PS) | {reach, -reach}, key=abs)
    e = blocks["lock"][FRAC_N]
    blocks["gain_curve"] = dict(blocklib.gain_curve(c, e["vlock"], e["code"], offsets_ps=offsets),
                                n=FRAC_N)
    sr.info(f"block measurements: wall time {time.time() - t:.0f} s; gain curve to +-{reach} ps "
            f"(pattern peak {peak:.0f} ps)")
    try:
        res = jitter(c, blocks)
    except ValueError as err:
        raise sr.SimError(str(err)) from err
    for key in ("rj_int_ps", "rj_frac_ps"):
        sr.figure(key, res[key])
    if plot_path:
        plot(res, plot_path, f"phase noise by source, 5.5 GHz, N = 22 integer, {c['name']}\n"
             f"estimate from .noise and ISF kicks, benches/noiselib.py, "
             f"{time.strftime('%Y-%m-%d')}")
    return res


if __name__ == "__main__":
    sr.bench_main(lambda: standalone(sr.corner(), sys.argv[1] if len(sys.argv) > 1 else None),
                  "noise")
