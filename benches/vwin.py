"""Bench vwin: the window comparator's thresholds under mismatch, its decisions, kickback and current.

Every seed (1001..1032) gets its own copy of the vwin cell, each device with delvtrand = svt1 /
sqrt(nfin) x a normal draw (numpy default_rng(seed), the devices in file order). The copies run in
two decks of one transient each, clocked together at 250 MHz from a pulse source through two
inverters, each output loaded by {cwire} and a 1-fin inverter. Each copy's vctrl sees the loop
filter as the comparators see it in lock: C2 and R1 in parallel to a source that stands for C1
(45 pF, which a kickback hardly moves). A step of that source moves vctrl at once through C2, so a
new level is in place by the next sample.

The decks search both thresholds of every copy at once, one decision a reference cycle: the run
stops after each sample, reads hi and lo, and moves each copy's source by bisection (ngspice's
stop, alter and resume). Eight decisions an edge over +-48 mV around the target leave a bracket of
0.375 mV. Then four fixed levels, 10 mV inside and outside each edge, alternating, give the
decision errors. A third deck runs one matched copy at each of 0.20, 0.325 and 0.45 V for the
supply current, the kickback charge per sample and vctrl's ripple at the reference frequency.

Figures: vwin_offset_max_mv (worst |threshold - target| over seeds and both edges, the targets
4/14 and 9/14 of this corner's vdd, that is 0.2857 and 0.6429 vdd), vwin_errors (wrong outputs at
the four levels, both outputs, every seed), vwin_current_ua (mean supply current, worst of the
three levels), vwin_kick_fc (largest charge into vctrl over one sampling edge), vwin_ripple_uv
(amplitude of vctrl's 250 MHz component).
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
SPAN = 0.048
BITS = 8
MARGIN = 0.010
PERIOD = 4e-9
RISE = 20e-12
T_FIRST = 2e-9                  # first rising edge of the reference
T_READ = 1.2e-9                 # after the sampling (falling) edge: outputs read, sources moved
STEP = 5e-12                    # time step over the edges
LEVELS = (0.20, 0.325, 0.45)    # nominal deck
NOMINAL_CYCLES = 6
EDGE_WINDOW = 1.0e-9            # kickback charge: from 50 ps before an edge to this after it


def checks():
    """The error levels in run order: (edge, sign), sign +1 outside the window, -1 inside."""
    return [("lo", -1), ("lo", +1), ("hi", -1), ("hi", +1)]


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


def common(cycles, copies):
    """Supply, clock and its driver (a 4-fin and a 2-fin-a-copy inverter), short steps over the
    edges."""
    edges = [T_FIRST + k * PERIOD for k in range(cycles + 1)]
    windows = [(0.0, 1.2e-9)]
    for e in edges:
        windows += [(e - 20e-12, e + 0.3e-9), (e + PERIOD / 2 - 20e-12, e + PERIOD / 2 + 0.8e-9),
                    (e + PERIOD / 2 + T_READ - 10e-12, e + PERIOD / 2 + T_READ + 0.1e-9)]
    return ("Vdd vdd 0 pwl(0 0 1n {vdd})\n"
            f"Vck ck0 0 {pl.clock_pwl(edges, PERIOD, RISE)}\n"
            + inverter("dr1", "ck0", "ckb", 4) + inverter("dr2", "ckb", "clk", 2 * copies)
            + pl.step_limit(windows, STEP) + ".options method=gear\n")


def copy_lines(tag, cell, vdd_node, source):
    """One cell copy: its vctrl network (C2 and R1 to the source), outputs loaded."""
    return (f"Vs{tag} vs{tag} 0 {source}\n"
            f"C2{tag} vc{tag} vs{tag} {{1.41p*cfac}}\n"
            f"R1{tag} vc{tag} vs{tag} {{4k*rfac}}\n"
            f"Vm{tag} vc{tag} vp{tag} 0\n"
            f"Cw_vp{tag} vp{tag} 0 {{cwire}}\n"
            f"X{tag} {vdd_node} 0 vp{tag} clk hi{tag} lo{tag} {cell}\n"
            f"Cw_hi{tag} hi{tag} 0 {{cwire}}\n"
            f"Cw_lo{tag} lo{tag} 0 {{cwire}}\n"
            + inverter(f"h{tag}", f"hi{tag}", f"hil{tag}", 1)
            + inverter(f"l{tag}", f"lo{tag}", f"lol{tag}", 1))


def initial_ic(tags, vdd, start):
    """Taps and vctrl at their levels from the start (the taps' RC is ~30 ns). Under uic a capacitor
    starts at the difference of its nodes' .ic values, so the source node is listed too."""
    ic = []
    for tag in tags:
        ic += [f"v(x{tag}.thi)={RATIO['hi'] * vdd:.6f}", f"v(x{tag}.tlo)={RATIO['lo'] * vdd:.6f}",
               f"v(vc{tag})={start:.6f}", f"v(vp{tag})={start:.6f}", f"v(vs{tag})={start:.6f}"]
    return ".ic " + " ".join(ic) + "\n"


def search_control(c, seeds, targets):
    """Control lines of a search deck: the probes of every copy and both outputs at each."""
    vdd = c["vdd"]
    lines = []
    plan = [("lo", None)] * BITS + [("hi", None)] * BITS + [(e, s) for e, s in checks()]
    for s in seeds:
        lines += [f"let lb{s} = {targets['lo'] - SPAN:.6f}", f"let ub{s} = {targets['lo'] + SPAN:.6f}",
                  f"let p{s} = {targets['lo']:.6f}"]
    t_read = T_FIRST + PERIOD / 2 + T_READ
    lines += [f"stop when time > {t_read:.6e}",
              f"tran 1p {T_FIRST + (len(plan) + 0.5) * PERIOD:.6e} 0 200p uic"]
    for k, (edge, sign) in enumerate(plan):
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
            if nxt_sign is not None:
                lines.append(f"let p{s} = {level(nxt_edge, nxt_sign, targets[nxt_edge]):.6f}")
            elif nxt_edge != edge:
                lines += [f"let lb{s} = {targets[nxt_edge] - SPAN:.6f}",
                          f"let ub{s} = {targets[nxt_edge] + SPAN:.6f}",
                          f"let p{s} = {targets[nxt_edge]:.6f}"]
            lines.append(f"alter vs{s} dc = $&p{s}")
        t_read += PERIOD
        lines += ["delete all", f"stop when time > {t_read:.6e}", "resume"]
    names = [f"{x}_{s}_{k}" for s in seeds for k in range(len(plan)) for x in "phl"]
    for i in range(0, len(names), 12):
        lines.append("print " + " ".join(names[i:i + 12]))
    return "\n".join(lines) + "\n", plan


def run_search(c, name, seeds, cell_text, targets):
    cells = "\n".join(mismatched(cell_text, f"vwin_{s}", s, c["svt1"]) for s in seeds)
    control, plan = search_control(c, seeds, targets)
    body = (common(len(plan) + 1, len(seeds)) + cells + "\n"
            + "".join(copy_lines(str(s), f"vwin_{s}", "vdd", f"{targets['lo']:.6f}") for s in seeds)
            + initial_ic([str(s) for s in seeds], c["vdd"], targets["lo"]))
    vals, _ = sr.run(c, name, body, control)
    out = {}
    for s in seeds:
        rows = []
        for k in range(len(plan)):
            p, h, lo = sr.need(vals, f"p_{s}_{k}", f"h_{s}_{k}", f"l_{s}_{k}")
            rows.append((p, h, lo))
        out[s] = rows
    return out, plan


def run_nominal(c, name, cell_text):
    """Matched copies at LEVELS, each on its own supply source: mean current, kickback charge
    per edge and vctrl's ripple, over the last four cycles."""
    vdd = c["vdd"]
    tags = [f"n{i}" for i in range(len(LEVELS))]
    body = common(NOMINAL_CYCLES, len(tags))
    for i, (tag, v) in enumerate(zip(tags, LEVELS)):
        body += f"Vdd{tag} vdd{tag} 0 pwl(0 0 1n {{vdd}})\n"
        body += copy_lines(tag, "vwin", f"vdd{tag}", f"{v:.4f}")
    body += "".join(initial_ic([tag], vdd, v) for tag, v in zip(tags, LEVELS))
    t0 = T_FIRST + (NOMINAL_CYCLES - 4) * PERIOD
    t1 = T_FIRST + NOMINAL_CYCLES * PERIOD
    wr = os.path.join(c["dir"], name + ".txt")
    vecs = " ".join(f"v(vc{t}) v(vs{t}) i(vm{t}) i(vdd{t})" for t in tags)
    control = (f"tran 1p {t1 + 0.1e-9:.6e} 0 200p uic\n"
               "set wr_singlescale\n"
               f"wrdata {wr} {vecs}\n")
    sr.run(c, name, body, control)
    try:
        d = np.loadtxt(wr)
    except (OSError, ValueError) as e:
        raise sr.SimError(f"{name}: no waveform ({e})") from e
    os.remove(wr)
    t = d[:, 0]
    if t[-1] < t1:
        raise sr.SimError(f"{name}: the run stopped at {t[-1] * 1e9:.3f} ns")
    res = {}
    for i, (tag, v) in enumerate(zip(tags, LEVELS)):
        vc, vs, im, idd = d[:, 1 + 4 * i], d[:, 2 + 4 * i], d[:, 3 + 4 * i], d[:, 4 + 4 * i]
        m = (t >= t0) & (t <= t1)
        current = -np.trapezoid(idd[m], t[m]) / (t1 - t0)
        kicks = []
        for k in range(NOMINAL_CYCLES - 4, NOMINAL_CYCLES):
            for e in (T_FIRST + k * PERIOD, T_FIRST + k * PERIOD + PERIOD / 2):
                w = (t >= e - 50e-12) & (t <= e + EDGE_WINDOW)
                kicks.append(np.trapezoid(im[w], t[w]))
        ripple = fundamental(t[m], (vc - vs)[m], 1 / PERIOD)
        res[v] = {"current": current, "kick": kicks, "ripple": ripple,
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
        futs = [pool.submit(run_search, c, f"vwin_mc{i}", g, cell_text, targets)
                for i, g in enumerate(groups)]
        futs.append(pool.submit(run_nominal, c, "vwin_nominal", cell_text))
        results = [f.result() for f in futs]
    nominal = results.pop()

    thresholds, readings = {}, []
    for rows, plan in results:
        for s, seq in rows.items():
            thresholds[s] = {}
            for edge in RATIO:
                idx = [k for k, (e, sign) in enumerate(plan) if e == edge and sign is None]
                out = 1 if edge == "hi" else 2
                thresholds[s][edge] = threshold([seq[k][0] for k in idx],
                                                [bit(seq[k][out], vdd) for k in idx], edge)
            for k, (edge, sign) in enumerate(plan):
                if sign is not None:
                    readings.append((expected(edge, sign), (seq[k][1], seq[k][2])))
            errs = count_errors([(expected(e, sg), (seq[k][1], seq[k][2]))
                                 for k, (e, sg) in enumerate(plan) if sg is not None], vdd)
            sr.info(f"seed {s}: thresholds {thresholds[s]['lo']:.4f} "
                    f"({(thresholds[s]['lo'] - targets['lo']) * 1e3:+.2f} mV), "
                    f"{thresholds[s]['hi']:.4f} ({(thresholds[s]['hi'] - targets['hi']) * 1e3:+.2f} mV)"
                    f", wrong outputs {errs}")
    off, s_worst, e_worst = worst_offset(thresholds, targets)
    for edge in RATIO:
        x = np.array([thresholds[s][edge] - targets[edge] for s in SEEDS]) * 1e3
        sr.info(f"{edge} edge: offset mean {x.mean():+.2f} mV, sigma {x.std(ddof=1):.2f} mV, "
                f"{x.min():+.2f} .. {x.max():+.2f} mV")
    sr.info(f"worst offset at seed {s_worst}, {e_worst} edge")
    for v, r in nominal.items():
        k = np.array(r["kick"]) * 1e15
        sr.info(f"matched at {v:.3f} V: supply {r['current'] * 1e6:.2f} uA, charge into vctrl at "
                f"the rising edges {k[0::2].mean():+.3f} fC, at the falling (sampling) edges "
                f"{k[1::2].mean():+.3f} fC, net a cycle {r['net'] * 1e15:+.4f} fC, ripple at "
                f"250 MHz {r['ripple'] * 1e6:.1f} uV, spur {20 * np.log10(1e9 * r['ripple'] / (2 / PERIOD)):.1f}"
                " dBc at a gain of 1 GHz/V")
    sr.figure("vwin_offset_max_mv", off * 1e3)
    sr.figure("vwin_errors", count_errors(readings, vdd), "{:d}")
    sr.figure("vwin_current_ua", max(r["current"] for r in nominal.values()) * 1e6)
    sr.figure("vwin_kick_fc", max(abs(q) for r in nominal.values() for q in r["kick"]) * 1e15)
    sr.figure("vwin_ripple_uv", max(r["ripple"] for r in nominal.values()) * 1e6)
    sr.times(t_start)


if __name__ == "__main__":
    sr.bench_main(main, "vwin")
