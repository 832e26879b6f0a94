"""Bench icpmm: the pump's UP current under device mismatch, bias and cp mismatched together.

Every seed of SEEDS gets its own copy of the bias and cp cells, each device with
delvtrand = svt1 / sqrt(nfin) x a normal draw (numpy default_rng(seed), the bias cell's devices
first, then the pump's, in file order). A seed runs two decks, DC sweeps of operating points over
vctrl 0.20, 0.325 and 0.45 V. The first holds its bias and a copy U of its pump for every code, up
on and the dump held at vctrl, whose output current into a source at vctrl is UP. The second holds
the bias and, for codes 0, 8 and 15, a copy A that idles (up = dn = 0) with its dump loop free,
which sets nb as in lock, and a copy D with dn on, its dump held and its nb following A's: D's
output current is DN. The nominal cells run the same decks first, and their bias's node voltages
start every seed's decks.

Figures:
  icp_err_max_pct        worst |UP / nominal - 1| over the seeds, codes 0, 8, 15, vctrl 0.20, 0.325
                         and 0.45 V (nominal: the same code and vctrl at this corner, no mismatch)
  icp_step_seed_max_pct  worst step UP(k + 1) / UP(k) - 1 between adjacent codes at any seed, 0.325 V
  icp_nonmonotonic       seeds with a code whose UP is below the code below it, 0.325 V
  dn_err_max_pct         the same worst error of DN
  icp_sigma_pct          standard deviation of UP / nominal - 1 over the seeds, code 8, 0.325 V
  icp_span_seed_min      least UP(15) / UP(0) over the seeds, 0.325 V
and, as info lines, the seeds and points of the worsts and the nominal table.
"""
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicerun as sr  # noqa: E402

SEEDS = tuple(range(1001, 1033))
CODES = tuple(range(16))
EDGE_CODES = (0, 8, 15)
VCTRL = (0.20, 0.325, 0.45)
V_MID = 0.325
WORKERS = 2
DUMP_RANGE = 60e-3
# Solver options tried in turn when a deck finds no operating point. Newton never converges
# directly on the bias cell, and at ss_cold a few mismatched decks defeated gmin and source
# stepping on the first options and solved on another. rshunt (10 GOhm on every node) moves no
# current read here by more than 1e-5.
OPTIONS = ("itl6=500 rshunt=1e10", "itl6=500 rshunt=1e10 noopiter", "itl6=500 rshunt=1e9 gminsteps=20",
           "itl1=300 itl6=500 rshunt=1e10")


# ---------------------------------------------------------------- measurements
def _table(ups, where):
    """A seed's {code: UP} at one vctrl as a checked list over CODES."""
    try:
        row = [float(ups[k]) for k in CODES]
    except (KeyError, TypeError, ValueError) as e:
        raise ValueError(f"{where}: no current for every code ({e})") from None
    if not all(math.isfinite(x) and x > 0 for x in row):
        raise ValueError(f"{where}: a current is not a positive number")
    return row


def worst_error(currents, nominal, points):
    """(|x / nominal - 1| worst, seed, point) over seeds and points.

    currents: {seed: {point: A}}, nominal: {point: A}; every point must be there and positive."""
    worst = None
    for p in points:
        nom = nominal.get(p)
        if nom is None or not (math.isfinite(nom) and nom > 0):
            raise ValueError(f"nominal current at {p} missing or not positive")
        for s, row in currents.items():
            x = row.get(p)
            if x is None or not (math.isfinite(x) and x > 0):
                raise ValueError(f"seed {s}: current at {p} missing or not positive")
            e = abs(x / nom - 1)
            if worst is None or e > worst[0]:
                worst = (e, s, p)
    if worst is None:
        raise ValueError("no seed or no point")
    return worst


def steps(row):
    """UP(k + 1) / UP(k) - 1 for adjacent codes of one table."""
    row = _table(dict(enumerate(row)) if isinstance(row, (list, tuple)) else row, "steps")
    return [row[k + 1] / row[k] - 1 for k in range(len(row) - 1)]


def worst_step(tables):
    """(largest step, seed, lower code) over the seeds' tables {seed: [UP(k)]}."""
    worst = None
    for s, row in tables.items():
        for k, x in enumerate(steps(row)):
            if worst is None or x > worst[0]:
                worst = (x, s, k)
    if worst is None:
        raise ValueError("no seed")
    return worst


def nonmonotonic(tables):
    """Seeds, in order, with a code whose current is below the code below it."""
    return sorted(s for s, row in tables.items() if any(x < 0 for x in steps(row)))


def extremes(values):
    """(seed of the largest value, seed of the smallest) of {seed: value}."""
    if not values:
        raise ValueError("no seed")
    for s, v in values.items():
        if not (math.isfinite(v) and v > 0):
            raise ValueError(f"seed {s}: value {v} is not a positive number")
    return max(values, key=values.get), min(values, key=values.get)


# ---------------------------------------------------------------- the decks
def subckt(text, name):
    m = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", text, re.M | re.S | re.I)
    if not m:
        raise sr.SimError(f"cell {name} is not in the netlist")
    return m.group(0)


def mismatched(text, name, rng, svt1):
    """The subckt under a new name, each device with its seeded threshold offset, in file order."""
    out = []
    for line in text.splitlines():
        head = line.split("$")[0]
        if re.match(r"^\.subckt\s", line, re.I):
            parts = line.split()
            parts[1] = name
            line = " ".join(parts)
        elif re.match(r"^\.ends\b", line, re.I):
            line = f".ends {name}"
        elif re.match(r"^N", head):
            m = re.search(r"\bnfin\s*=\s*(\d+)", head)
            if not m:
                raise sr.SimError(f"device without nfin: {head.strip()}")
            dv = svt1 / np.sqrt(int(m.group(1))) * rng.standard_normal()
            line = head.rstrip() + f" delvtrand={dv:.6e}"
        out.append(line)
    return "\n".join(out)


def cells(c, seed):
    """(deck text, bias name, cp name) of one seed's copies, or the nominal cells for seed None."""
    with open(c["netlist"]) as f:
        text = f.read()
    bias, cp = subckt(text, "bias"), subckt(text, "cp")
    if seed is None:
        return "", "bias", "cp"
    rng = np.random.default_rng(seed)
    names = (f"bias_s{seed}", f"cp_s{seed}")
    return (mismatched(bias, names[0], rng, c["svt1"]) + "\n" +
            mismatched(cp, names[1], rng, c["svt1"]) + "\n"), names[0], names[1]


def _bits(code, vdd):
    return [vdd if (code >> b) & 1 else 0.0 for b in (3, 2, 1, 0)]


def _run_sweep(c, name, lines, vecs, vctrls, nodeset, want_nodes):
    """One DC sweep over the points of vctrls (vc follows a sweep index through a PWL, so the
    points need not be evenly spaced); ({vector: [value a point]}, the bias's nodes)."""
    if nodeset:
        lines = lines + [".nodeset " + " ".join(f"v({n})={v:.6g}" for n, v in sorted(nodeset.items()))]
    if len(vctrls) == 1:
        lines = lines + [f"Bvc vc 0 V={vctrls[0]}"]
    else:
        lines = lines + ["Bvc vc 0 V=pwl(v(sweep), " + ", ".join(f"{i}, {v:.6g}" for i, v in enumerate(vctrls)) + ")"]
    out = os.path.join(c["dir"], name + ".txt")
    ctl = (["op", "print all"] if want_nodes else []) + [
        f"dc vsweep 0 {len(vctrls) - 0.5} 1", "set wr_singlescale", f"wrdata {out} v(vc) " + " ".join(vecs)]
    for k, opts in enumerate(OPTIONS):
        try:
            _, log = sr.run(c, name, "\n".join(lines + [f".options {opts}"]) + "\n", "\n".join(ctl))
            break
        except sr.SimError as e:
            if k == len(OPTIONS) - 1:
                raise sr.SimError(f"{name}: no operating point with any of the solver options "
                                  f"({e})") from None
            kept = os.path.join(c["dir"], f"{name}_opt{k}.log")
            os.replace(os.path.join(c["dir"], name + ".log"), kept)
            sr.info(f"{name}: no operating point with options {k + 1} (log {os.path.basename(kept)}); "
                    f"again with options {k + 2}")
    # the bias cell's nodes only: a nodeset of the pumps' nodes too made some seeds' solution fail
    nodes = {m.group(1): float(m.group(2)) for m in re.finditer(
        r"^\s*(xb\.\w+|ibp|ibn|iref)\s*=\s*([-+0-9.e]+)\s*$", log, re.M | re.I)}
    try:
        d = np.loadtxt(out, ndmin=2)
    except (OSError, ValueError) as e:
        raise sr.SimError(f"{name}: no sweep data ({e})") from None
    if d.shape != (len(vctrls), len(vecs) + 2):
        raise sr.SimError(f"{name}: sweep data of shape {d.shape}")
    for i, v in enumerate(vctrls):
        if abs(d[i, 1] - v) > 1e-6:
            raise sr.SimError(f"{name}: sweep point {i} is not at {v} V")
    return {vec: d[:, j + 2] for j, vec in enumerate(vecs)}, nodes


def deck(c, seed, codes, vctrls, dn_codes, name, nodeset=None, want_nodes=False):
    """One seed's operating points, each a DC sweep over vctrls (every point started from the
    last): the bias with a U copy for every code in codes, then the bias with an A and D pair for
    every code in dn_codes (one deck with all of them found no solution at ss_cold for some
    seeds). nodeset: {node: V} of the bias to start from. Returns ({(code, vctrl): (UP, DN or
    None, A's dump - vctrl or None)}, {node: V} of the bias when want_nodes)."""
    vctrls = list(vctrls)
    text, bias, cp = cells(c, seed)
    head = [text + "Vdd vdd 0 {vdd}", "Vss vss 0 0", "Vsweep sweep 0 0",
            f"Xb vdd vss vdd ibp ibn iref {bias}",
            "Nird iref iref vdd vdd pmos_slvt nfin=576 l=168n",
            "Nibn mref ibn vss vss nmos_lvt nfin=4", "Vm mref 0 0.3",
            "Vhi hi 0 {vdd}", "Vlo lo 0 0"]

    def pins(k):
        return " ".join("hi" if (k >> b) & 1 else "lo" for b in (3, 2, 1, 0))

    lines = list(head)
    for k in codes:
        lines += [f"Xu{k} vdd vss hi lo lo hi {pins(k)} ibp ibn ou{k} {cp}",
                  f"Vu{k} ou{k} vc 0", f"Eu{k} xu{k}.dump 0 vc 0 1"]
    col, nodes = _run_sweep(c, name, lines, [f"i(vu{k})" for k in codes], vctrls, nodeset,
                            want_nodes)
    res = {(k, v): (float(col[f"i(vu{k})"][i]), None, None)
           for k in codes for i, v in enumerate(vctrls)}
    if not dn_codes:
        return res, nodes
    lines = list(head)
    for k in dn_codes:
        lines += [f"Xa{k} vdd vss lo hi lo hi {pins(k)} ibp ibn oa{k} {cp}",
                  f"Va{k} oa{k} vc 0",
                  f"Xd{k} vdd vss lo hi hi lo {pins(k)} ibp ibn od{k} {cp}",
                  f"Vd{k} od{k} vc 0", f"Ed{k} xd{k}.dump 0 vc 0 1",
                  f"En{k} xd{k}.nb 0 xa{k}.nb 0 1"]
    vecs = [x for k in dn_codes for x in (f"i(vd{k})", f"v(xa{k}.dump)")]
    col, _ = _run_sweep(c, name + "_dn", lines, vecs, vctrls, nodeset or nodes, False)
    for k in dn_codes:
        for i, v in enumerate(vctrls):
            up = res[(k, v)][0] if (k, v) in res else None
            res[(k, v)] = (up, float(-col[f"i(vd{k})"][i]), float(col[f"v(xa{k}.dump)"][i] - v))
    return res, nodes


def seed_currents(c, codes, vctrls, dn_codes, seeds=SEEDS, tag="mm"):
    """({seed: {(code, vctrl): (UP, DN, dump offset)}} (see deck), the nominal table): the nominal
    cells first, then the seeds, two ngspice runs at a time, each started from the nominal
    operating point (mismatched decks at ss_cold found none of their own by gmin or source
    stepping)."""
    nom, nodes = deck(c, None, codes, vctrls, dn_codes, f"{tag}_nom", want_nodes=True)
    with ThreadPoolExecutor(WORKERS) as ex:
        futs = {s: ex.submit(deck, c, s, codes, vctrls, dn_codes, f"{tag}_{s}", nodes)
                for s in seeds}
        return {s: f.result()[0] for s, f in futs.items()}, nom


# ---------------------------------------------------------------- bench
def main():
    c = sr.corner()
    t0 = time.time()
    res, nom = seed_currents(c, CODES, VCTRL, EDGE_CODES)
    up = {s: {p: r[0] for p, r in row.items()} for s, row in res.items()}
    dn = {s: {p: r[1] for p, r in row.items()} for s, row in res.items()}
    edge = [(k, v) for k in EDGE_CODES for v in VCTRL]
    for p in edge:
        sr.info(f"nominal code {p[0]:2d} vctrl {p[1]:.3f} V: UP {nom[p][0] * 1e6:8.3f} uA, "
                f"DN {nom[p][1] * 1e6:8.3f} uA, dump {nom[p][2] * 1e3:+.2f} mV")

    e, s, p = worst_error(up, {q: nom[q][0] for q in edge}, edge)
    sr.figure("icp_err_max_pct", 100 * e)
    sr.info(f"worst UP error: seed {s}, code {p[0]}, vctrl {p[1]:.3f} V: "
            f"{up[s][p] * 1e6:.3f} uA against {nom[p][0] * 1e6:.3f} uA")
    e, s, p = worst_error(dn, {q: nom[q][1] for q in edge}, edge)
    sr.figure("dn_err_max_pct", 100 * e)
    sr.info(f"worst DN error: seed {s}, code {p[0]}, vctrl {p[1]:.3f} V")

    tables = {s: [up[s][(k, V_MID)] for k in CODES] for s in up}
    x, s, k = worst_step(tables)
    sr.figure("icp_step_seed_max_pct", 100 * x)
    sr.info(f"worst step: seed {s}, code {k} to {k + 1}")
    bad = nonmonotonic(tables)
    sr.figure("icp_nonmonotonic", len(bad), "{:d}")
    if bad:
        sr.info("seeds not monotonic: " + " ".join(str(b) for b in bad))
    sr.figure("icp_span_seed_min", min(t[-1] / t[0] for t in tables.values()))
    dev = [up[s][(8, V_MID)] / nom[(8, V_MID)][0] - 1 for s in up]
    sr.figure("icp_sigma_pct", 100 * float(np.std(dev)))

    nt = [nom[(k, V_MID)][0] for k in CODES]
    sr.info("nominal UP at 0.325 V (uA): " + " ".join(f"{x * 1e6:.2f}" for x in nt))
    sr.info("nominal steps (%): " + " ".join(f"{100 * x:.1f}" for x in steps(nt)))
    off = max(abs(r[2]) for row in list(res.values()) + [nom] for r in row.values() if r[2] is not None)
    sr.info(f"largest idle dump offset from vctrl over the seeds: {off * 1e3:.1f} mV")
    if off > DUMP_RANGE:
        raise sr.SimError(f"a seed's dump sits {off * 1e3:.0f} mV from vctrl: its dump loop is "
                          "out of range")
    sr.times(t0)


if __name__ == "__main__":
    sr.bench_main(main, "icpmm")
