"""Bench pfdcp: static phase error of the PFD and charge pump under mismatch.

Every seed (1001..1032) gets its own copy of the pfd and cp cells, each device with
delvtrand = svt1 / sqrt(nfin) x a normal draw (numpy default_rng(seed), pfd devices first, then
cp, in file order). The copies run in two decks of one transient each. Each copy's pump output is
held by its own source at vctrl, and one nominal bias cell feeds them all (a deck with a bias cell
for each copy gave the same nominal charges). A deck starts from zero with vdd ramped, so no
operating point is asked for (with 16 copies it took minutes and failed at ff_cold). It holds the
pfd in reset for 32 ns while the bias and pumps start, and the first edge comes 5 ns after the
release.
Then, at code 8 and each of vctrl 0.20, 0.325 and 0.45 V, it runs three reference cycles at a
ref-to-fb offset of -20, 0 and +20 ps. The offset at which a cycle's net charge would be zero is
the static phase error of that seed and vctrl.

A nominal copy with fb swept from -100 to +100 ps at 0.325 V (a third, small deck) gives the gain
curve and the dead zone, and a nominal pair of pumps (one taking UP, one DN) the overlap of the
pulses.

Figures: spe_ps (worst |offset| over seeds and vctrl), spe_mean_ps, overlap_ps, dead_zone_ps
(offsets around zero where the nominal slope is under half the outer slopes), gain_ua (nominal
slope at zero offset).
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
VCTRL = (0.20, 0.325, 0.45)
OFFSETS = (-20e-12, 0.0, 20e-12)
SWEEP = (-100e-12, -50e-12, -20e-12, -10e-12, 0.0, 10e-12, 20e-12, 50e-12, 100e-12)
CODE = 8
PERIOD = 4e-9
RISE = 15e-12
# From every node at 0 V the bias and the pump at code 8 settle after 28 ns at ss_cold (the beta
# multiplier's own start, then the dump charging to vctrl), so the pfd leaves reset at 32 ns. The
# dump follows a 0.125 V step of vctrl in about 4 ns there, hence the 6 ns between levels.
T_EN = 32e-9
T_FIRST = 37e-9
GAP = 6e-9
STEPS = (5e-12, 2.5e-12)        # steps over the edges, tried in turn
LADDER = (("gear", 0, 0.0), ("gear", 1, 0.0))
RISE_WINDOW = 240e-12
FALL_WINDOW = 100e-12


def subckt(text, name):
    m = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", text, re.M | re.S | re.I)
    if not m:
        raise sr.SimError(f"cell {name} is not in the netlist")
    return m.group(0)


def mismatched(text, name, rng, svt1):
    """The subckt under a new name, each device with its seeded threshold offset."""
    out = []
    for line in text.splitlines():
        head = line.split("$")[0]
        if re.match(r"^\.subckt\s", line, re.I):
            parts = line.split()
            parts[1] = name
            line = " ".join(parts)
        elif re.match(r"^N", head):
            m = re.search(r"\bnfin\s*=\s*(\d+)", head)
            if not m:
                raise sr.SimError(f"device without nfin: {head.strip()}")
            dv = svt1 / np.sqrt(int(m.group(1))) * rng.standard_normal()
            line = head.rstrip() + f" delvtrand={dv:.6e}"
        out.append(line)
    return "\n".join(out)


def cycle_edges():
    """Reference edges, fb offsets and vctrl of the deck's cycles: three offsets at each vctrl,
    with a pause for each vctrl step."""
    refs, offs, vcs = [], [], []
    t = T_FIRST
    for v in VCTRL:
        for off in OFFSETS:
            refs.append(t)
            offs.append(off)
            vcs.append(v)
            t += PERIOD
        t += GAP
    return refs, offs, vcs


def vctrl_pwl(refs, vcs):
    pts = [(0.0, vcs[0])]
    for k in range(1, len(refs)):
        if vcs[k] != vcs[k - 1]:
            t = refs[k - 1] + PERIOD - 0.4e-9
            pts += [(t, vcs[k - 1]), (t + 0.1e-9, vcs[k])]
    return "pwl(" + " ".join(f"{t:.6e} {v}" for t, v in pts) + ")"


def step_windows(step, *clocks):
    """Short time steps over the supply ramp, the release from reset, every rising edge of the
    clocks until the reset has ended, and every falling edge's re-arm (pumplib.step_limit)."""
    # At 2x wire load the ss corners stopped 170-190 ps after a rising edge on a 160 ps window.
    # The release from reset starts 20 ps early because ff_cold stopped right at en when its
    # window opened on en's own edge.
    windows = [(0.0, 1.2e-9, 2.5 * step), (T_EN - 20e-12, T_EN + 150e-12, step)]
    for edges in clocks:
        for e in edges:
            windows += [(e, e + RISE_WINDOW, step), (e + PERIOD / 2, e + PERIOD / 2 + FALL_WINDOW, step)]
    return windows


def driver(name, ck, out):
    """A clock buffer with real edges: 2-fin and 16-fin inverters (fan-out to many pfds)."""
    return f"""N{name}1p {name}m {ck} vdd vdd pmos_lvt nfin=4
N{name}1n {name}m {ck} vss vss nmos_lvt nfin=4
N{name}2p {out} {name}m vdd vdd pmos_lvt nfin=16
N{name}2n {out} {name}m vss vss nmos_lvt nfin=16
C{name}m {name}m vss {{cwire}}
C{name}o {out} vss {{cwire}}
"""


def deck_body(c, seeds, cells, extra, step):
    vdd = c["vdd"]
    refs, offs, vcs = cycle_edges()
    fbs = [r + o for r, o in zip(refs, offs)]
    sweep = [r + o for r, o in zip(refs, SWEEP)] if "Vqn" in extra else []
    lines = [pl.drive(vdd, CODE, T_EN, refs, PERIOD, RISE, ramp=True),
             f"Vckf ckf 0 {pl.clock_pwl(fbs, PERIOD, RISE)}\n",
             pl.step_limit(step_windows(step, refs, fbs, sweep), step), ".options method=gear\n",
             driver("dr", "ck", "ref"), driver("df", "ckf", "fb"), cells]
    pw = vctrl_pwl(refs, vcs)
    for s in seeds:
        lines.append(f"Xp{s} vdd vss ref fb en up{s} upb{s} dn{s} dnb{s} pfd_{s}\n"
                     f"Xc{s} vdd vss up{s} upb{s} dn{s} dnb{s} icp3 icp2 icp1 icp0 ibp ibn "
                     f"out{s} cp_{s}\n"
                     f"Vq{s} out{s} 0 {pw}\n")
    lines.append(extra)
    return "".join(lines), refs, offs, vcs


def nominal_sweep(c):
    """Deck lines of the nominal copy whose fb runs through SWEEP at 0.325 V."""
    refs, _, _ = cycle_edges()
    fb = [r + o for r, o in zip(refs, SWEEP)]
    return f"""Vcks cks 0 {pl.clock_pwl(fb, PERIOD, RISE)}
{driver("ds", "cks", "fbs")}Xpn vdd vss ref fbs en upn upbn dnn dnbn pfd
Xcn vdd vss upn upbn dnn dnbn icp3 icp2 icp1 icp0 ibp ibn outn cp
Vqn outn 0 0.325
"""


def nominal_overlap():
    """Deck lines of a nominal pfd driving one pump with UP only and one with DN only."""
    return """Xpo vdd vss ref fb en upo upbo dno dnbo pfd
Vlo lo 0 0
Vhi hi 0 {vdd}
Xcu vdd vss upo upbo lo hi icp3 icp2 icp1 icp0 ibp ibn ou cp
Xcd vdd vss lo hi dno dnbo icp3 icp2 icp1 icp0 ibp ibn od cp
Vou ou 0 0.325
Vod od 0 0.325
"""


def run_deck(c, name, seeds, text, extra, charges, waves):
    cells = [subckt(text, "pfd"), subckt(text, "cp")]
    copies = []
    for s in seeds:
        rng = np.random.default_rng(s)
        copies.append(mismatched(cells[0], f"pfd_{s}", rng, c["svt1"]))
        copies.append(mismatched(cells[1], f"cp_{s}", rng, c["svt1"]))
    refs, _, _ = cycle_edges()
    t_stop = refs[-1] + PERIOD - 0.4e-9
    ctl = [f"tran 5p {t_stop:.4e} 0 200p uic"]
    sources = [f"vq{s}" for s in seeds] + (["vqn"] if "Vqn" in extra else [])
    for src in sources:
        for k, r in enumerate(refs):
            ctl.append(f"meas tran q_{src}_{k} integ i({src}) from={r - 0.5e-9:.4e} "
                       f"to={r + PERIOD - 0.5e-9:.4e}")
        ctl.append("print " + " ".join(f"q_{src}_{k}" for k in range(len(refs))))
    if "Vou" in extra:
        out = os.path.join(c["dir"], name + ".dat")
        ctl.append(f"wrdata {out} i(vou) i(vod)")
        waves["file"] = out
    vals, _, _ = pl.run_ladder(
        c, name, lambda step, shift: (deck_body(c, seeds, "\n".join(copies) + "\n", extra, step)[0],
                                      "\n".join(ctl)), STEPS, "steps over the edges", LADDER)
    for src in sources:
        # i(source) is the current into its + node from the circuit: the pump's output current
        charges[src] = np.array(sr.need(vals, *[f"q_{src}_{k}" for k in range(len(refs))]))


def zero_offset(q, offsets):
    """Offset at which the net charge crosses zero, from the net charge at three offsets (the
    middle one zero): the segment below or above zero, by the sign at zero offset, extended if
    the crossing lies beyond the outer offsets."""
    qm, q0, qp = q
    om, o0, op = offsets
    if q0 > 0:
        slope = (q0 - qm) / (o0 - om)
    else:
        slope = (qp - q0) / (op - o0)
    if not slope > 0:
        raise sr.SimError("the net charge does not rise with the offset")
    return o0 - q0 / slope


def overlap_from(path, refs, istat):
    try:
        a = np.loadtxt(path)
    except (OSError, ValueError) as e:
        raise sr.SimError(f"overlap: no waveform ({e})") from e
    t, iu, idn = a[:, 0], a[:, 1], -a[:, 3]
    edge = refs[4]
    m = (t > edge - 0.1e-9) & (t < edge + 0.5e-9)
    grid = np.arange(edge - 0.1e-9, edge + 0.5e-9, 0.5e-12)
    widths = []
    for i in (iu, idn):
        base = np.median(i[(t > edge - 0.4e-9) & (t < edge - 0.05e-9)])
        x = np.interp(grid, t[m], i[m] - base)
        above = np.where(x > 0.5 * istat)[0]
        if len(above) == 0:
            raise sr.SimError("overlap: a pulse never reaches half the pump current")
        widths.append((grid[above[0]], grid[above[-1]]))
    return min(widths[0][1], widths[1][1]) - max(widths[0][0], widths[1][0])


def main():
    c = sr.corner()
    t0 = time.time()
    sr.info(f"pfdcp bench at {c['name']}: vdd {c['vdd']} V, {c['temp']} C, svt1 {c['svt1']} V, "
            f"{len(SEEDS)} seeds, code {CODE}")
    with open(c["netlist"]) as f:
        text = f.read()
    half = len(SEEDS) // 2
    charges, waves, errors = {}, {}, []

    def job(name, seeds, extra):
        try:
            run_deck(c, name, seeds, text, extra, charges, waves)
        except sr.SimError as e:
            errors.append(e)

    # the nominal sweep gets a deck of its own: its fb edges would add short steps to 16 copies
    decks = (("pfdcp_a", SEEDS[:half], nominal_overlap()), ("pfdcp_b", SEEDS[half:], ""),
             ("pfdcp_sweep", [], nominal_sweep(c)))
    with ThreadPoolExecutor(max_workers=2) as pool:
        for f in [pool.submit(job, *d) for d in decks]:
            f.result()
    if errors:
        raise errors[0]

    refs, offs, vcs = cycle_edges()
    spe, slopes, bent = [], [], []
    for s in SEEDS:
        q = charges[f"vq{s}"]
        for p, v in enumerate(VCTRL):
            qs = q[3 * p: 3 * p + 3]
            off = zero_offset(qs, OFFSETS)
            if not qs[0] < qs[1] < qs[2]:
                bent.append(f"seed {s} at {v:.3f} V")
            # charge slopes below and above zero offset: the DN and UP currents as the pulses see them
            i_dn = (qs[1] - qs[0]) / (OFFSETS[1] - OFFSETS[0])
            i_up = (qs[2] - qs[1]) / (OFFSETS[2] - OFFSETS[1])
            spe.append(off)
            slopes.append(100 * (i_up - i_dn) / (0.5 * (i_up + i_dn)))
            if s in (SEEDS[0], SEEDS[-1]):
                sr.info(f"seed {s} vctrl {v:.3f} V: offset {off * 1e12:+.2f} ps, UP "
                        f"{i_up * 1e6:.2f} uA, DN {i_dn * 1e6:.2f} uA")
    spe, slopes = np.array(spe), np.array(slopes)
    if bent:
        sr.info("net charge not rising with the offset (crossing taken on the rising segment): "
                + ", ".join(bent))
    worst = int(np.argmax(np.abs(spe)))
    sr.info(f"worst offset at seed {SEEDS[worst // 3]}, vctrl {VCTRL[worst % 3]:.3f} V")
    for p, v in enumerate(VCTRL):
        sr.info(f"vctrl {v:.3f} V: offset {spe[p::3].min() * 1e12:+.2f} .. "
                f"{spe[p::3].max() * 1e12:+.2f} ps, slope mismatch {slopes[p::3].min():+.2f} .. "
                f"{slopes[p::3].max():+.2f} %")

    # nominal gain curve at 0.325 V
    qn = charges["vqn"]
    sweep = np.array(SWEEP)
    order = np.argsort(sweep, kind="stable")
    sw, qs = sweep[order], qn[order]
    sr.info("gain curve, 0.325 V (offset ps: net charge fC): " + ", ".join(
        f"{o * 1e12:+.0f}: {q * 1e15:+.3f}" for o, q in zip(sw, qs)))
    uniq, first = np.unique(sw, return_index=True)
    qu = qs[first]
    slope = np.diff(qu) / np.diff(uniq)
    i_nom = 0.5 * (slope[0] + slope[-1])
    sr.info(f"nominal slopes at the outer offsets: DN {slope[0] * 1e6:.2f} uA, "
            f"UP {slope[-1] * 1e6:.2f} uA")
    low = np.where(slope < 0.5 * i_nom)[0]
    dead = float(np.sum(np.diff(uniq)[low])) if len(low) else 0.0
    mid = int(np.searchsorted(uniq, 0.0))
    gain = 0.5 * (slope[mid - 1] + slope[mid])

    sr.figure("spe_ps", float(np.abs(spe).max()) * 1e12)
    sr.figure("spe_mean_ps", float(spe.mean()) * 1e12)
    sr.info(f"charge-slope mismatch, worst over seeds and vctrl: {np.abs(slopes).max():.1f} % "
            "(slopes over 20 ps at the pulses' start, turn-on included: not the steady UP/DN "
            "mismatch, which the pump bench prints for the nominal pump)")
    sr.figure("overlap_ps", overlap_from(waves["file"], refs, i_nom) * 1e12, "{:.1f}")
    sr.figure("dead_zone_ps", dead * 1e12, "{:.0f}")
    sr.figure("gain_ua", gain * 1e6)
    sr.times(t0)


if __name__ == "__main__":
    sr.bench_main(main, "pfdcp")
