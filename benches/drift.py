"""Bench drift: the control voltage the loop needs after the chip drifts in temperature and supply.

The band is chosen once, at this corner's temperature and supply, as bandsearch chooses it: ring
frequencies at vmid (the lf preset, 0.464 vdd), the highest band not above the target, then the
nearer of it and the next band. The chip then moves to every other combination of -40/125 C and
0.665/0.735 V with the same process models, rfac and cfac, and the band held. At each of those we
find the vctrl that gives the target, and the target +-4/64 of the reference (the step that seq
loads closed-loop). The window is the absolute 0.20-0.45 V (the pump's compliance, not a ratio of
vdd), and margin_mv is the least distance of any such vctrl to its edges.

Runs (bias, vtoi and ring through vcolib's core deck, ck with its 4 fF stand-in):
  1. this corner, vmid: bands 0, 8, 16, 24, 31, whose interpolation gives each target's
     neighbourhood;
  2. this corner, vmid: the bands around each estimate until the bracket f(b) <= target < f(b+1)
     is simulated (two to four bands a target), then the choice;
  3. each other condition, the chosen bands at vctrl 0.20, vmid and 0.45 V, one deck a level and
     two decks side by side: the vctrl for a frequency comes from a quadratic through the three
     points (vctrl as a function of f), also outside the window, where the margin is then
     negative.
Figures: margin_mv; drift_max_pct, the largest frequency move at a fixed band and vctrl = vmid
from this corner to any condition, and at the four extreme corners drift_t_pct and drift_v_pct,
the same to the condition that differs in temperature only or in supply only; fine_min_pct (least
f(0.45) / f(0.20) - 1 over the chosen bands and conditions); band_NNNNmhz, the chosen bands.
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

TARGETS = (5.0e9, 5.5625e9, 6.5e9)
STEP = 4 / 64 * 250e6           # the closed-loop ratio step
V_LO, V_HI = 0.20, 0.45
VMID_RATIO = 0.464              # lf preset vsel 01
TEMPS = (-40.0, 125.0)
SUPPLIES = (0.665, 0.735)
COARSE = (0, 8, 16, 24, 31)
# The other conditions run as one deck a vctrl level, two side by side. A deck's own start
# (1 ns and the first point's 1.5 ns) is shorter than the 3 ns that a vctrl step needs.
WORKERS = 2
# Two cycles a point: at 50 steps a cycle successive periods agree within 0.03 %, and 0.1 % of f
# moves a vctrl by about 1.3 mV
NCYC = 2
# A guess stands in for the pilot run; a point may run 12 % below its guess. The ring moves up
# to ~8 % between conditions at a fixed band and vctrl, and ~10 % between vmid and a window end.
GUESS_SHARE = 0.93
FINE_PER_V = 0.8          # f(v) / f(vmid) - 1 per volt of vctrl - vmid, near the fine share
# Step caps, as multiples of a deck's fastest estimate: the coarse deck's is the pilot's top of
# the window (about 10 % over vmid), the others' the guesses (above). A deck with a point faster
# than period/50 runs again.
CAP_COARSE = 1.0
CAP_PICK = 1.15
CAP_CONDITION = 1.3


def freqs(c, points, name, cap, guess=None):
    """{(band, vctrl): f} from vcolib's core deck; guess: {(band, vctrl): Hz} in place of the
    pilot run; cap as in vcolib.sweep. The bands are visited downwards at one vctrl level at a
    time, the levels from the top, so every point but a level's first is reached by a step down
    (waits from vcolib.settle_time)."""
    order = sorted(points, key=lambda p: (-p[1], -p[0]))
    got = vcolib.sweep(c, order, name, loads=False, settle=vcolib.settle_time, ncyc=NCYC,
                       workers=1, guess=guess, spare=1.0, in_order=True, cap=cap,
                       tmax_max=vcolib.TMAX_STABLE, reltol=vcolib.RELTOL_FAST)
    return {p: v["f"] for p, v in got.items()}


def condition(c, temp, vdd):
    """c's corner at another temperature and supply: same models and params, own header."""
    with open(c["header"]) as f:
        hdr = f.read()
    hdr, n_t = re.subn(r"^\.temp\s+\S+", f".temp {temp:g}", hdr, flags=re.M)
    hdr, n_v = re.subn(r"^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd:g}", hdr, flags=re.M)
    if n_t != 1 or n_v != 1:
        raise sr.SimError("drift: the corner's header has no single .temp and .param vdd line")
    tag = f"{'m' if temp < 0 else ''}{abs(temp):g}c_{vdd * 1000:g}mv"
    path = os.path.join(c["dir"], f"header_{tag}.spice")
    with open(path, "w") as f:
        f.write(hdr)
    out = dict(c)
    out.update({"name": f"{c['name']}@{tag}", "temp": temp, "vdd": vdd, "header": path})
    return out, tag


def bracket(fmid, target):
    """(lo, hi) among the simulated bands: lo the highest with f <= target (-1 if none, then hi
    is band 0), hi the lowest above it (None if lo is 31). Raises if the bands are not monotonic."""
    bs = sorted(fmid)
    if any(fmid[a] >= fmid[b] for a, b in zip(bs, bs[1:])):
        raise sr.SimError("drift: bands not monotonic at vmid: "
                          + ", ".join(f"{b}: {fmid[b] / 1e9:.4f}" for b in bs))
    below = [b for b in bs if fmid[b] <= target]
    lo = max(below) if below else -1
    above = [b for b in bs if b > lo]
    return lo, (min(above) if above else None)


def vctrl_for(points, f_target):
    """vctrl giving f_target from three (vctrl, f) points: vctrl as a quadratic in f."""
    v = np.array([p[0] for p in points])
    f = np.array([p[1] for p in points])
    if np.any(np.diff(f) <= 0):
        raise sr.SimError(f"drift: f not rising with vctrl at {points}")
    return float(np.polyval(np.polyfit(f, v, 2), f_target))


def main():
    t_start = time.time()
    c = sr.corner()
    vmid = VMID_RATIO * c["vdd"]
    sr.info(f"drift at {c['name']}: band chosen at {c['temp']:g} C, {c['vdd']:g} V, vmid"
            f" {vmid:.4f} V; window {V_LO}-{V_HI} V (absolute)")

    # 1. coarse bands at vmid
    fmid = {b: f for (b, _), f in freqs(c, [(b, vmid) for b in COARSE], "drift_coarse",
                                         CAP_COARSE).items()}

    # 2. the bracket f(b) <= target < f(b + 1) of each target, on simulated neighbours
    chosen = {}
    for round_ in range(4):
        need = set()
        for tg in TARGETS:
            lo, hi = bracket(fmid, tg)
            if hi is not None and hi > lo + 1:
                inner = list(range(lo + 1, hi))
                if len(inner) > 3:
                    bs = sorted(fmid)
                    est = float(np.interp(tg, [fmid[b] for b in bs], bs))
                    inner = [b for b in (int(est) - 1, int(est), int(est) + 1, int(est) + 2)
                             if lo < b < hi]
                need |= set(inner)
        if not need:
            break
        if round_ == 3:
            raise sr.SimError("drift: no bracket of simulated neighbours after three rounds")
        bs = sorted(fmid)
        guess = {(b, vmid): GUESS_SHARE * float(np.interp(b, bs, [fmid[x] for x in bs]))
                 for b in need}
        got = freqs(c, [(b, vmid) for b in sorted(need)], f"drift_pick{round_}", CAP_PICK, guess)
        fmid.update({b: f for (b, _), f in got.items()})
    for tg in TARGETS:
        lo, hi = bracket(fmid, tg)
        if hi is None:
            pick = lo
        elif lo < 0:
            pick = 0
        else:
            pick = lo if tg - fmid[lo] <= fmid[hi] - tg else hi
        chosen[tg] = pick
        sr.info(f"target {tg / 1e9:.4f} GHz: band {pick} (f at vmid: "
                + ", ".join(f"band {b} {fmid[b] / 1e9:.4f}" for b in (lo, hi) if b is not None and b >= 0)
                + " GHz)")

    # 3. the other conditions, the chosen bands at three vctrl levels
    conds = [(t, v) for t in TEMPS for v in SUPPLIES
             if not (abs(t - c["temp"]) < 0.5 and abs(v - c["vdd"]) < 1e-4)]
    bands = sorted(set(chosen.values()))
    levels = (V_LO, vmid, V_HI)
    pts = [(b, v) for b in bands for v in levels]

    guess = {(b, v): GUESS_SHARE * fmid[b] * (1 + FINE_PER_V * (v - vmid)) for b, v in pts}

    # headers first: a deck must never read one that another thread is writing
    headers = {cond: condition(c, *cond) for cond in conds}

    def run(job):
        cond, k = job
        cc, tag = headers[cond]
        return cond, freqs(cc, [p for p in pts if p[1] == levels[k]], f"drift_{tag}_{k}",
                           CAP_CONDITION, guess)
    res = {cond: {} for cond in conds}
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as ex:
        for cond, got in ex.map(run, [(cond, k) for cond in conds for k in range(3)]):
            res[cond].update(got)

    margin = np.inf
    worst = None
    fine = np.inf
    drift_t, drift_v, drift_all = 0.0, 0.0, 0.0
    for cond in conds:
        f = res[cond]
        for b in bands:
            fine = min(fine, f[(b, V_HI)] / f[(b, V_LO)] - 1)
        for tg, b in chosen.items():
            move = f[(b, vmid)] / fmid[b] - 1
            same_t = abs(cond[0] - c["temp"]) < 0.5
            same_v = abs(cond[1] - c["vdd"]) < 1e-4
            drift_all = max(drift_all, abs(move))
            if same_v:
                drift_t = max(drift_t, abs(move))
            if same_t:
                drift_v = max(drift_v, abs(move))
            trio = [(v, f[(b, v)]) for v in levels]
            for off in (-STEP, 0.0, STEP):
                vc = vctrl_for(trio, tg + off)
                m = min(vc - V_LO, V_HI - vc)
                if m < margin:
                    margin, worst = m, (cond, tg, off, b, vc)
            sr.info(f"{cond[0]:g} C {cond[1]:g} V, target {tg / 1e9:.4f} GHz, band {b}: f at "
                    + " / ".join(f"{v:.3f} V {f[(b, v)] / 1e9:.4f}" for v in levels)
                    + f" GHz; move at vmid {100 * move:+.2f} %; vctrl for target -4/64, target,"
                    f" +4/64: " + ", ".join(f"{vctrl_for(trio, tg + o):.4f}" for o in (-STEP, 0, STEP))
                    + " V")
    cond, tg, off, b, vc = worst
    sr.info(f"least margin: {cond[0]:g} C {cond[1]:g} V, target {tg / 1e9:.4f} GHz"
            f" {off / 1e6:+.2f} MHz, band {b}, vctrl {vc:.4f} V")
    sr.figure("margin_mv", 1000 * margin, "{:.1f}")
    sr.figure("drift_max_pct", 100 * drift_all)
    if any(abs(t - c["temp"]) < 0.5 for t in TEMPS):
        sr.figure("drift_v_pct", 100 * drift_v)
        sr.figure("drift_t_pct", 100 * drift_t)
    sr.figure("fine_min_pct", 100 * fine)
    for tg, b in chosen.items():
        sr.figure(f"band_{tg / 1e6:.0f}mhz", b, "{:d}")
    sr.times(t_start)


if __name__ == "__main__":
    sr.bench_main(main, "drift")
