"""Bench vwin: the window comparator's thresholds under mismatch, decisions, kickback, current.

Every seed (1001..1032) gets its own copy of the vwin cell, each device with delvtrand = svt1 /
sqrt(nfin) x a normal draw (numpy default_rng(seed), the devices in file order). The copies run in
four decks of one transient each (one edge and half the seeds a deck), clocked together at 250 MHz
from a pulse source through two inverters, each output loaded by {cwire} and a 1-fin inverter. Each copy's vctrl sees the loop
filter as the comparators see it in lock: C2 and R1 in parallel to a source that stands for C1
(45 pF, which a kickback hardly moves), with R1 cut to 1 kOhm in the search decks (R1_SEARCH). A
step of that source moves vctrl at once through C2, so a new level is in place by the next sample.

A deck searches its edge's threshold of every copy at once, one decision a reference cycle: the
run stops after each sample, reads hi and lo, and moves each copy's source by bisection (ngspice's
stop, alter and resume). Seven decisions over +-32 mV around the target leave a bracket of
0.5 mV. Then two fixed levels, 10 mV inside and 10 mV outside the edge, give the decision
errors. A third deck runs one matched copy at each of 0.20, 0.325 and 0.45 V for the
supply current, the kickback charge per sample and vctrl's ripple at the reference frequency.

Figures: vwin_offset_max_mv (worst |threshold - target| over seeds and both edges, the targets
4/14 and 9/14 of this corner's vdd, that is 0.2857 and 0.6429 vdd), vwin_errors (wrong outputs at
the four levels, both outputs, every seed), vwin_current_ua (mean supply current, worst of the
three levels), vwin_kick_fc (largest charge into vctrl in a half period, that is one edge's
kickback), vwin_ripple_uv (amplitude of vctrl's 250 MHz component, worst of the three levels).
"""
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pumplib as pl  # noqa: E402
import spicerun as sr  # noqa: E402

SEEDS = list(range(1001, 1033))
GROUPS = 2
RATIO = {"lo": 4 / 14, "hi": 9 / 14}
SPAN = 0.032
BITS = 7
WARM = 2
# R1 of the search decks. A probe's step reaches vctrl through C2 less the cells' ~40 fF of input,
# and the rest settles through R1: with the loop's 4 kOhm 1.7 % of each step was still missing at
# the next sample (thresholds read up to 0.4 mV low when approached from below), with 1 kOhm 0.4 %.
# The nominal deck keeps 4 kOhm for the kickback and ripple.
R1_SEARCH = "1k"
MARGIN = 0.010
PERIOD = 4e-9
RISE = 20e-12
T_FIRST = 150e-9                # first rising edge; the taps settle before it (see initial_ic)
T_READ = 1.2e-9                 # after the sampling (falling) edge: outputs read, sources moved
# Rungs of the retry ladder: the time step over the edges and the method. Transients here stop
# now and then on a collapsing step at one grid and pass at another (ff_cold stopped 0.19 ns
# after a sampling edge on the first rung).
LADDER = ((5e-12, "gear"), (3e-12, "gear"), (5e-12, "trap"))
EDGE_STEPS = (0.15e-9, 0.45e-9)  # short steps after the reset and the sampling edges
LEVELS = (0.20, 0.325, 0.45)    # nominal deck
NOMINAL_CYCLES = 8


def checks(edge):
    """The error levels of an edge in run order: (edge, sign), sign +1 outside the window, -1
    inside. They alternate, so each decision follows one of the other kind."""
    return [(edge, -1), (edge, +1)]


def level(edge, sign, target):
    """vctrl of an error level: MARGIN outside (sign +1) or inside (sign -1) the edge's target."""
    outward = -1 if edge == "lo" else +1
    return target + sign * outward * MARGIN


def expected(edge, sign):
    """(hi, lo) at an error level: inside the window both are 0, outside one edge its output is 1."""
    if sign < 0:
        return (0, 0)
    return (1, 0) if edge == "hi" else (0, 1)


def bit(v, vdd):
    """A logic level read from an output voltage: 1, 0, or None between 0.2 and 0.8 vdd."""
    if not np.isfinite(v):
        raise sr.SimError(f"output level {v} is not a number")
    if v > 0.8 * vdd:
        return 1
    if v < 0.2 * vdd:
        return 0
    return None


def threshold(probes, asserted, edge):
    """The threshold from a search's probes (V) and whether the edge's output was asserted at
    each: hi is asserted above the threshold, lo below it. The threshold lies between the highest
    probe on the low side and the lowest probe on the high side; returns their midpoint. Raises
    if the decisions are not consistent with one threshold, or all fell on one side (the
    threshold is beyond the probes)."""
    if len(probes) != len(asserted) or not probes:
        raise sr.SimError(f"{edge}: {len(probes)} probes and {len(asserted)} decisions")
    if edge not in RATIO:
        raise sr.SimError(f"unknown edge {edge}")
    above = []
    below = []
    for p, a in zip(probes, asserted):
        if a is None or not np.isfinite(p):
            raise sr.SimError(f"{edge}: probe {p} gave no logic level")
        over = bool(a) if edge == "hi" else not a
        (above if over else below).append(p)
    if not above or not below:
        raise sr.SimError(f"{edge}: every decision on one side, threshold beyond "
                          f"{min(probes):.4f}..{max(probes):.4f} V")
    if max(below) >= min(above):
        raise sr.SimError(f"{edge}: decisions not monotonic in vctrl (below up to "
                          f"{max(below):.4f} V, above from {min(above):.4f} V)")
    return 0.5 * (max(below) + min(above))


def worst_offset(thresholds, targets):
    """(largest |threshold - target|, its seed, its edge) over {seed: {edge: V}} and
    {edge: V}."""
    worst = None
    for s in sorted(thresholds):
        for edge in sorted(thresholds[s]):
            off = abs(thresholds[s][edge] - targets[edge])
            if not np.isfinite(off):
                raise sr.SimError(f"seed {s} {edge}: threshold is not a number")
            if worst is None or off > worst[0]:
                worst = (off, s, edge)
    if worst is None:
        raise sr.SimError("no thresholds")
    return worst


def count_errors(readings, vdd):
    """Wrong outputs over readings [(expected (hi, lo), read (v_hi, v_lo))]: an output counts as
    wrong at the other level or between the levels."""
    if not readings:
        raise sr.SimError("no decisions read")
    wrong = 0
    for want, got in readings:
        if len(want) != 2 or len(got) != 2:
            raise sr.SimError(f"reading {want}, {got} is not a pair")
        for w, v in zip(want, got):
            wrong += int(bit(v, vdd) != w)
    return wrong


def fundamental(t, v, f0):
    """Amplitude of the f0 component of v(t) over whole periods from t[0]: a least-squares fit of
    an offset, a straight-line drift and the f0 tone together, each sample weighted by its share
    of the time (t need not be evenly spaced). A drift removed on its own first would take part
    of the tone with it."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if len(t) < 8 or len(t) != len(v) or not np.all(np.isfinite(v)) or not np.all(np.isfinite(t)):
        raise sr.SimError("fundamental: no usable waveform")
    n = int(np.floor((t[-1] - t[0]) * f0 + 1e-6))
    if n < 1:
        raise sr.SimError("fundamental: less than one period")
    m = t <= t[0] + n / f0 + 1e-15
    t, v = t[m] - t[0], v[m]
    w = np.sqrt(np.gradient(t))
    x = 2 * np.pi * f0 * t
    basis = np.column_stack([np.ones_like(t), t * f0, np.cos(x), np.sin(x)])
    coef = np.linalg.lstsq(basis * w[:, None], v * w, rcond=None)[0]
    return float(np.hypot(coef[2], coef[3]))


# ---------------------------------------------------------------- decks
def subckt(text, name):
    m = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", text, re.M | re.S | re.I)
    if not m:
        raise sr.SimError(f"cell {name} is not in the netlist")
    return m.group(0)


def mismatched(text, name, seed, svt1):
    """The subckt under a new name, each device with its seeded threshold offset."""
    rng = np.random.default_rng(seed)
    out = []
    for line in text.splitlines():
        head = line.split("$")[0]
        if re.match(r"^\.subckt\s", line, re.I):
            parts = line.split()
            parts[1] = name
            line = " ".join(parts)
        elif re.match(r"^\.ends", line, re.I):
            line = f".ends {name}"
        elif re.match(r"^N", head):
            m = re.search(r"\bnfin\s*=\s*(\d+)", head)
            if not m:
                raise sr.SimError(f"device without nfin: {head.strip()}")
            dv = svt1 / np.sqrt(int(m.group(1))) * rng.standard_normal()
            line = head.rstrip() + f" delvtrand={dv:.6e}"
        out.append(line)
    return "\n".join(out)


def inverter(name, inp, out, fins, vdd="vdd"):
    j = f"asej={{jarea({fins})}} adej={{jarea({fins})}} psej={{jperim({fins})}} pdej={{jperim({fins})}}"
    return (f"N{name}p {out} {inp} {vdd} {vdd} pmos_lvt nfin={fins} {j}\n"
            f"N{name}n {out} {inp} 0 0 nmos_lvt nfin={fins} {j}\n"
            f"Cw_{name} {out} 0 {{cwire}}\n")


def common(cycles, copies, rung):
    """Supply, clock and its driver (a 4-fin and a 2-fin-a-copy inverter), short steps over the
    edges at the rung's step and method."""
    step, method = rung
    edges = [T_FIRST + k * PERIOD for k in range(cycles + 1)]
    windows = [(0.0, 0.5e-9)]
    for e in edges:
        windows += [(e - 20e-12, e + EDGE_STEPS[0]),
                    (e + PERIOD / 2 - 20e-12, e + PERIOD / 2 + EDGE_STEPS[1]),
                    (e + PERIOD / 2 + T_READ - 10e-12, e + PERIOD / 2 + T_READ + 0.1e-9)]
    # high from the start, so the cells start in their reset state (see initial_ic)
    pts = [(0.0, 1)]
    for k, e in enumerate(edges):
        if k:
            pts += [(e, 0), (e + RISE, 1)]
        pts += [(e + PERIOD / 2, 1), (e + PERIOD / 2 + RISE, 0)]
    clock = "pwl(" + " ".join(f"{a:.6e} {{{b}*vdd}}" for a, b in pts) + ")"
    return ("Vdd vdd 0 {vdd}\n"
            f"Vck ck0 0 {clock}\n"
            + inverter("dr1", "ck0", "ckb", 4) + inverter("dr2", "ckb", "clk", 2 * copies)
            + pl.step_limit(windows, step) + f".options method={method}\n")


def copy_lines(tag, cell, vdd_node, source, r1="4k"):
    """One cell copy: its vctrl network (C2 and R1 to the source), outputs loaded."""
    return (f"Vs{tag} vs{tag} 0 {source}\n"
            f"C2{tag} vc{tag} vs{tag} {{1.41p*cfac}}\n"
            f"R1{tag} vc{tag} vs{tag} {{{r1}*rfac}}\n"
            f"Vm{tag} vc{tag} vp{tag} 0\n"
            f"Cw_vp{tag} vp{tag} 0 {{cwire}}\n"
            f"X{tag} {vdd_node} 0 vp{tag} clk hi{tag} lo{tag} {cell}\n"
            f"Cw_hi{tag} hi{tag} 0 {{cwire}}\n"
            f"Cw_lo{tag} lo{tag} 0 {{cwire}}\n"
            + inverter(f"h{tag}", f"hi{tag}", f"hil{tag}", 1)
            + inverter(f"l{tag}", f"lo{tag}", f"lol{tag}", 1))


def initial_ic(tags, vdd, start):
    """The state at t = 0 (uic, vdd on, clock high): taps and vctrl at their levels, both
    comparators and their latches in reset, the clock nodes at their levels. Under uic a
    capacitor starts at the difference of its nodes' .ic values, so the source node is listed
    too. The devices' inner nodes still start at 0 V, and the first step kicks the taps by 5 to
    10 mV, so the clock stays high for T_FIRST while the taps settle. (The operating point is no
    way round: with the dummies' drain and source on one node it was singular, and with 16
    copies gmin and source stepping failed.)"""
    ic = ["v(ckb)=0", f"v(clk)={vdd:.6f}"]
    high = ("hxv", "hxr", "hov", "hor", "hib", "lob")
    low = ("clkb", "lxv", "lxr", "lov", "lor")
    for tag in tags:
        ic += [f"v(x{tag}.thi)={RATIO['hi'] * vdd:.6f}", f"v(x{tag}.tlo)={RATIO['lo'] * vdd:.6f}",
               f"v(vc{tag})={start:.6f}", f"v(vp{tag})={start:.6f}", f"v(vs{tag})={start:.6f}",
               f"v(hi{tag})=0", f"v(lo{tag})=0", f"v(hil{tag})={vdd:.6f}", f"v(lol{tag})={vdd:.6f}",
               f"v(x{tag}.htail)={0.3 * vdd:.6f}", f"v(x{tag}.ltail)={0.6 * vdd:.6f}"]
        ic += [f"v(x{tag}.{n})={vdd:.6f}" for n in high] + [f"v(x{tag}.{n})=0" for n in low]
    return ".ic " + " ".join(ic) + "\n"


def search_control(c, seeds, targets, edge):
    """Control lines of a search deck for one edge: the probes of every copy and both outputs at
    each, then the edge's error levels."""
    vdd = c["vdd"]
    lines = []
    # The first samples are not used: the taps move by up to 2 mV over the first cycles (at
    # ff_cold, with a time constant of three cycles) as the kicks set in.
    plan = [(edge, 0)] * WARM + [(edge, None)] * BITS + checks(edge)
    for s in seeds:
        lines += [f"let lb{s} = {targets[edge] - SPAN:.6f}", f"let ub{s} = {targets[edge] + SPAN:.6f}",
                  f"let p{s} = {targets[edge]:.6f}"]
    t_read = T_FIRST + PERIOD / 2 + T_READ
    lines += [f"stop when time > {t_read:.6e}",
              f"tran 1p {T_FIRST + (len(plan) + 0.5) * PERIOD:.6e} 0 200p uic"]
    for k, (_, sign) in enumerate(plan):
        lines.append("let n = length(time)")
        for s in seeds:
            lines += [f"let p_{s}_{k} = p{s}", f"let h_{s}_{k} = v(hi{s})[n-1]",
                      f"let l_{s}_{k} = v(lo{s})[n-1]"]
        if k + 1 == len(plan):
            break
        nxt_edge, nxt_sign = plan[k + 1]
        for s in seeds:
            if sign is None:
                # asserted: hi above the threshold, lo below it. Note that ">" would redirect
                # the output of a control line, so the comparison is "gt"
                out = f"h_{s}_{k}" if edge == "hi" else f"l_{s}_{k}"
                if edge == "hi":
                    lines += [f"let d = {out} gt {vdd / 2:.4f}",
                              f"let ub{s} = ub{s} + d * (p{s} - ub{s})",
                              f"let lb{s} = lb{s} + (1 - d) * (p{s} - lb{s})"]
                else:
                    lines += [f"let d = {out} gt {vdd / 2:.4f}",
                              f"let lb{s} = lb{s} + d * (p{s} - lb{s})",
                              f"let ub{s} = ub{s} + (1 - d) * (p{s} - ub{s})"]
                lines.append(f"let p{s} = (lb{s} + ub{s}) / 2")
            if nxt_sign in (-1, +1):
                lines.append(f"let p{s} = {level(nxt_edge, nxt_sign, targets[nxt_edge]):.6f}")
            lines.append(f"alter vs{s} dc = $&p{s}")
        t_read += PERIOD
        lines += ["delete all", f"stop when time > {t_read:.6e}", "resume"]
    names = [f"{x}_{s}_{k}" for s in seeds for k in range(len(plan)) for x in "phl"]
    for i in range(0, len(names), 12):
        lines.append("print " + " ".join(names[i:i + 12]))
    return "\n".join(lines) + "\n", plan


def run_rungs(c, name, deck):
    """Run deck(rung) -> (body, control) on the rungs of LADDER in turn until one reaches its end;
    a run that stopped keeps its log as NAME_rungK.log. Returns the values."""
    log = os.path.join(c["dir"], name + ".log")
    for k, rung in enumerate(LADDER):
        body, control = deck(rung)
        try:
            vals, _ = sr.run(c, name, body, control)
            if k:
                sr.info(f"{name}: ran on rung {k + 1} ({rung[0] * 1e12:.3g} ps, {rung[1]})")
            return vals
        except sr.SimError:
            try:
                with open(log, errors="replace") as f:
                    stopped = sr.stop_info(f.read()) is not None
            except OSError:
                stopped = False
            if not stopped or k == len(LADDER) - 1:
                raise
            os.replace(log, os.path.join(c["dir"], f"{name}_rung{k + 1}.log"))
            sr.info(f"{name}: rung {k + 1} ({rung[0] * 1e12:.3g} ps, {rung[1]}) did not reach its "
                    f"end (log kept as {name}_rung{k + 1}.log)")
    raise sr.SimError(f"{name}: no rung given")


def run_search(c, name, seeds, cell_text, targets, edge):
    """One search deck: every seed's copy, vctrl starting at the edge's target. The two edges run
    in decks of their own, because a step of 0.25 V from one to the other still left mV on
    vctrl at the next sample (the cells' 40 fF of input against C2, recovering through R1)."""
    cells = "\n".join(mismatched(cell_text, f"vwin_{s}", s, c["svt1"]) for s in seeds)
    control, plan = search_control(c, seeds, targets, edge)
    rest = (cells + "\n"
            + "".join(copy_lines(str(s), f"vwin_{s}", "vdd", f"{targets[edge]:.6f}", R1_SEARCH)
                      for s in seeds)
            + initial_ic([str(s) for s in seeds], c["vdd"], targets[edge]))
    vals = run_rungs(c, name, lambda rung: (common(len(plan) + 1, len(seeds), rung) + rest, control))
    out = {}
    for s in seeds:
        rows = []
        for k in range(len(plan)):
            p, h, lo = sr.need(vals, f"p_{s}_{k}", f"h_{s}_{k}", f"l_{s}_{k}")
            rows.append((p, h, lo))
        out[s] = rows
    return out, plan


def run_nominal(c, name):
    """Matched copies at LEVELS, each on its own supply source, over the last four of
    NOMINAL_CYCLES: mean supply current, the charge into vctrl in each half period (from 50 ps
    before an edge to 50 ps before the next, so each holds one edge's kickback and its settling)
    and the amplitude of vctrl's ripple at the reference frequency."""
    vdd = c["vdd"]
    tags = [f"n{i}" for i in range(len(LEVELS))]
    rest = ""
    for tag, v in zip(tags, LEVELS):
        rest += f"Vdd{tag} vdd{tag} 0 {{vdd}}\n"
        rest += copy_lines(tag, "vwin", f"vdd{tag}", f"{v:.4f}")
    rest += "".join(initial_ic([tag], vdd, v) for tag, v in zip(tags, LEVELS))
    t0 = T_FIRST + (NOMINAL_CYCLES - 4) * PERIOD - 50e-12
    t1 = t0 + 4 * PERIOD
    wr = os.path.join(c["dir"], name + ".txt")
    vecs = " ".join(f"v(vc{t}) v(vs{t}) i(vm{t}) i(vdd{t})" for t in tags)
    control = (f"tran 1p {t1 + 0.1e-9:.6e} 0 200p uic\n"
               "set wr_singlescale\n"
               f"wrdata {wr} {vecs}\n")
    run_rungs(c, name, lambda rung: (common(NOMINAL_CYCLES, len(tags), rung) + rest, control))
    try:
        d = np.loadtxt(wr)
    except (OSError, ValueError) as e:
        raise sr.SimError(f"{name}: no waveform ({e})") from e
    os.remove(wr)
    t = d[:, 0]
    if t[-1] < t1:
        raise sr.SimError(f"{name}: the run stopped at {t[-1] * 1e9:.3f} ns")
    res = {}
    for i, v in enumerate(LEVELS):
        vc, vs, im, idd = d[:, 1 + 4 * i], d[:, 2 + 4 * i], d[:, 3 + 4 * i], d[:, 4 + 4 * i]
        m = (t >= t0) & (t <= t1)
        halves = []
        for k in range(8):
            a = t0 + k * PERIOD / 2
            w = (t >= a) & (t <= a + PERIOD / 2)
            halves.append(np.trapezoid(im[w], t[w]))
        res[v] = {"current": -np.trapezoid(idd[m], t[m]) / (t1 - t0),
                  "rising": halves[0::2], "falling": halves[1::2],
                  "ripple": fundamental(t[m], (vc - vs)[m], 1 / PERIOD),
                  "net": np.trapezoid(im[m], t[m]) / 4}
    return res


def main():
    c = sr.corner()
    t_start = time.time()
    vdd = c["vdd"]
    targets = {e: r * vdd for e, r in RATIO.items()}
    sr.info(f"vwin bench at {c['name']}: vdd {vdd} V, {c['temp']} C, svt1 {c['svt1']} V, "
            f"targets {targets['lo']:.4f} and {targets['hi']:.4f} V, {len(SEEDS)} seeds")
    with open(c["netlist"]) as f:
        cell_text = subckt(f.read(), "vwin")
    size = -(-len(SEEDS) // GROUPS)
    groups = [SEEDS[i:i + size] for i in range(0, len(SEEDS), size)]
    with ThreadPoolExecutor(max_workers=2) as pool:
        futs = [pool.submit(run_search, c, f"vwin_{edge}{i}", g, cell_text, targets, edge)
                for edge in RATIO for i, g in enumerate(groups)]
        futs.append(pool.submit(run_nominal, c, "vwin_nominal"))
        results = [f.result() for f in futs]
    nominal = results.pop()

    thresholds, readings, wrong = {}, [], {}
    for rows, plan in results:
        edge = plan[0][0]
        idx = [k for k, (_, sign) in enumerate(plan) if sign is None]
        out = 1 if edge == "hi" else 2
        for s, seq in rows.items():
            thresholds.setdefault(s, {})[edge] = threshold(
                [seq[k][0] for k in idx], [bit(seq[k][out], vdd) for k in idx], edge)
            mine = [(expected(e, sign), (seq[k][1], seq[k][2]))
                    for k, (e, sign) in enumerate(plan) if sign in (-1, +1)]
            readings += mine
            wrong[s] = wrong.get(s, 0) + count_errors(mine, vdd)
    for s in SEEDS:
        th = thresholds.get(s, {})
        if set(th) != set(RATIO):
            raise sr.SimError(f"seed {s}: thresholds of {sorted(th)} only")
        sr.info(f"seed {s}: thresholds {th['lo']:.4f} ({(th['lo'] - targets['lo']) * 1e3:+.2f} mV), "
                f"{th['hi']:.4f} ({(th['hi'] - targets['hi']) * 1e3:+.2f} mV), wrong outputs {wrong[s]}")
    off, s_worst, e_worst = worst_offset(thresholds, targets)
    for edge in RATIO:
        x = np.array([thresholds[s][edge] - targets[edge] for s in SEEDS]) * 1e3
        sr.info(f"{edge} edge: offset mean {x.mean():+.2f} mV, sigma {x.std(ddof=1):.2f} mV, "
                f"{x.min():+.2f} .. {x.max():+.2f} mV")
    sr.info(f"worst offset at seed {s_worst}, {e_worst} edge")
    for v, r in nominal.items():
        up, down = np.mean(r["rising"]) * 1e15, np.mean(r["falling"]) * 1e15
        sr.info(f"matched at {v:.3f} V: supply {r['current'] * 1e6:.2f} uA; charge into vctrl from "
                f"the rising edge {up:+.3f} fC, from the falling (sampling) edge {down:+.3f} fC, net "
                f"{r['net'] * 1e15:+.4f} fC a cycle; ripple at 250 MHz {r['ripple'] * 1e6:.1f} uV, "
                f"{20 * np.log10(1e9 * r['ripple'] * PERIOD / 2):.1f} dBc of spur at a gain of "
                "1 GHz/V (add 20 log10 of the gain in GHz/V)")
    sr.figure("vwin_offset_max_mv", off * 1e3)
    sr.figure("vwin_errors", count_errors(readings, vdd), "{:d}")
    sr.figure("vwin_current_ua", max(r["current"] for r in nominal.values()) * 1e6)
    sr.figure("vwin_kick_fc", max(abs(q) for r in nominal.values()
                                  for q in r["rising"] + r["falling"]) * 1e15)
    sr.figure("vwin_ripple_uv", max(r["ripple"] for r in nominal.values()) * 1e6)
    sr.times(t_start)


if __name__ == "__main__":
    sr.bench_main(main, "vwin")
