"""Bench refspur: reference spur of the PFD, pump and filter in integer-mode lock.

Three runs in this call:
  1. the static phase offset: a nominal pfd and pump at each of vctrl 0.20, 0.325 and 0.45 V
     (output held by a source), three reference cycles at a ref-to-fb offset of -20, 0, +20 ps;
     the offset at which a cycle's net charge is zero (as bench pfdcp finds it);
  2. lock: for each vctrl a pfd, pump (code 8) and loop filter with C1 and vctrl started at that
     vctrl, ref and fb from 250 MHz sources through inverter pairs, fb at the offset of run 1;
     vctrl over the last four reference cycles, its slow drift removed, gives the amplitude of the
     fundamental at 250 MHz (A1) and of the second and third harmonics;
  3. the ring's frequency at 0.20, 0.325 and 0.45 V (vcolib.sweep, 4 cycles a point) at band 31,
     where the gain is largest (the fine range is a fixed share of the frequency); the gain at a
     window end is the chord to the middle, and in the middle the larger of the two chords.
Narrow-band FM: spur = 20 log10(Kvco A1 / (2 f_ref)) dBc, worst over the window: ref_spur_dbc.
"""
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pfdcp  # noqa: E402
import pumplib as pl  # noqa: E402
import spicerun as sr  # noqa: E402
import vcolib  # noqa: E402

VCTRL = (0.20, 0.325, 0.45)
F_REF = 250e6
PERIOD = 1 / F_REF
RISE = 15e-12
CODE = 8
BAND = 31
T_EN = 20e-9
T_FIRST = 21e-9
LOCK_CYCLES = 8
RING_CYCLES = 4
STEPS = (10e-12, 5e-12)         # short-step grids over the edges
# Retries as pumplib.LADDER, with the moved grid before gear: at ff_cold the lock deck stopped at
# 23.035 ns with trap and gear alike on the 10 ps grid and ran with the grid moved by 3 ps.
LADDER = (("trap", 0, 0.0), ("trap", 0, 0.3), ("gear", 0, 0.55), ("trap", 1, 0.0), ("gear", 1, 0.3))


def fourier(t, v, f0, harmonics=3):
    """Amplitudes of f0 and its harmonics in v(t) over whole periods, a straight-line drift
    removed first. t need not be evenly spaced."""
    n = int(np.floor((t[-1] - t[0]) * f0 + 1e-6))
    if n < 1:
        raise sr.SimError("fourier: less than one period")
    m = t <= t[0] + n / f0 + 1e-15
    t, v = t[m], v[m]
    v = v - np.polyval(np.polyfit(t, v, 1), t)
    span = t[-1] - t[0]
    out = []
    for h in range(1, harmonics + 1):
        w = 2 * np.pi * h * f0
        a = 2 / span * np.trapezoid(v * np.cos(w * t), t)
        b = 2 / span * np.trapezoid(v * np.sin(w * t), t)
        out.append(float(np.hypot(a, b)))
    return out


def bias_and_clocks(vdd, refs, fbs_list, step, shift=0.0):
    lines = [pl.drive(vdd, CODE, T_EN, refs, PERIOD, RISE, ramp=True),
             pfdcp.driver("dr", "ck", "ref")]
    windows = [(0.0, 1.2e-9, 25e-12), (T_EN - 20e-12, T_EN + 150e-12)]
    for i, fbs in enumerate(fbs_list):
        lines.append(f"Vckf{i} ckf{i} 0 {pl.clock_pwl(fbs, PERIOD, RISE)}\n")
        lines.append(pfdcp.driver(f"df{i}", f"ckf{i}", f"fb{i}"))
    # Short steps on one grid from the ref edges, widened to take in every fb edge: windows of
    # their own for fb edges a few ps off that grid would double the time points.
    spread = max(abs(f - r) for fbs in fbs_list for r, f in zip(refs, fbs))
    lead = step * np.ceil(spread / step - 1e-6)
    for e in refs:
        windows += [(e - 20e-12 - lead, e + pfdcp.RISE_WINDOW + lead, step),
                    (e + PERIOD / 2 - 20e-12 - lead, e + PERIOD / 2 + 100e-12 + lead, step)]
    lines.append(f"Vsteps steps 0 {pl.step_points(windows, shift=shift)}\n")
    return "".join(lines)


def run_steps(c, name, deck, control, first=0, tries=None):
    """Run deck(step, shift) on the rungs of pumplib's ladder (STEPS as the short-step grids);
    returns (values, the rung's index)."""
    vals, _, k = pl.run_ladder(c, name, lambda step, shift: (deck(step, shift), control), STEPS,
                               "steps over the edges", LADDER, first, tries)
    return vals, k


def static_offsets(c, first=0):
    refs = [T_FIRST + k * PERIOD for k in range(len(pfdcp.OFFSETS) + 1)]
    offs = (0.0,) + pfdcp.OFFSETS
    fbs = [r + o for r, o in zip(refs, offs)]
    body = ""
    for i, v in enumerate(VCTRL):
        body += (f"Xp{i} vdd vss ref fb0 en up{i} upb{i} dn{i} dnb{i} pfd\n"
                 f"Xc{i} vdd vss up{i} upb{i} dn{i} dnb{i} icp3 icp2 icp1 icp0 ibp ibn o{i} cp\n"
                 f"Vq{i} o{i} 0 {v}\n")
    ctl = [f"tran 5p {refs[-1] + PERIOD - 0.4e-9:.4e} 0 200p uic"]
    for i in range(len(VCTRL)):
        for k, r in enumerate(refs[1:]):
            ctl.append(f"meas tran q{i}_{k} integ i(vq{i}) from={r - 0.5e-9:.4e} "
                       f"to={r + PERIOD - 0.5e-9:.4e}")
        ctl.append("print " + " ".join(f"q{i}_{k}" for k in range(len(refs) - 1)))
    vals, rung = run_steps(c, "refspur_offset",
                           lambda step, shift: bias_and_clocks(c["vdd"], refs, [fbs], step, shift)
                           + body, "\n".join(ctl), first)
    out = {}
    for i, v in enumerate(VCTRL):
        q = sr.need(vals, *[f"q{i}_{k}" for k in range(len(refs) - 1)])
        out[v] = pfdcp.zero_offset(q, pfdcp.OFFSETS)
    return out, rung


def lock_ripple(c, offsets, rung):
    refs = [T_FIRST + k * PERIOD for k in range(LOCK_CYCLES)]
    fbs_list = [[r + offsets[v] for r in refs] for v in VCTRL]
    body = "Vh hold 0 0\nVs1 vsel1 0 0\nVs0 vsel0 0 {vdd}\n"
    ic = []
    for i, v in enumerate(VCTRL):
        body += (f"Xp{i} vdd vss ref fb{i} en up{i} upb{i} dn{i} dnb{i} pfd\n"
                 f"Xc{i} vdd vss up{i} upb{i} dn{i} dnb{i} icp3 icp2 icp1 icp0 ibp ibn vc{i} cp\n"
                 f"Xl{i} vdd vss vc{i} hold vsel1 vsel0 lf\n")
        ic += [f"v(vc{i})={v}", f"v(xl{i}.c1n)={v}"]
    body += ".ic " + " ".join(ic) + "\n"
    out = os.path.join(c["dir"], "refspur_lock.dat")
    t0 = refs[-4] - 0.5e-9
    t1 = t0 + 4 * PERIOD
    vecs = " ".join(f"v(vc{i})" for i in range(len(VCTRL)))
    ctl = [f"tran 5p {t1 + 0.1e-9:.4e} 0 200p uic", f"linearize {vecs}", f"wrdata {out} {vecs}"]
    run_steps(c, "refspur_lock",
              lambda step, shift: bias_and_clocks(c["vdd"], refs, fbs_list, step, shift) + body,
              "\n".join(ctl), rung, 1)
    try:
        a = np.loadtxt(out)
    except (OSError, ValueError) as e:
        raise sr.SimError(f"lock: no waveform ({e})") from e
    t = a[:, 0]
    m = (t >= t0) & (t <= t1)
    res = {}
    for i, v in enumerate(VCTRL):
        vc = a[m, 2 * i + 1]
        res[v] = {"harm": fourier(t[m], vc, F_REF), "mean": float(vc.mean()),
                  "drift": float(vc[-1] - vc[0])}
    return res


def main():
    c = sr.corner()
    t0 = time.time()
    sr.info(f"refspur bench at {c['name']}: vdd {c['vdd']} V, {c['temp']} C, code {CODE}, "
            f"ring band {BAND}")
    # four cycles a point: the gain is then within 6 % of ten cycles' (0.5 dB of spur)
    try:
        sweep = vcolib.sweep(c, [(BAND, v) for v in VCTRL], "refspur_ring", ncyc=RING_CYCLES)
    except sr.SimError:
        raise sr.SimError(f"refspur_ring: the ring's run failed; see its logs in {c['dir']}") \
            from None
    ring = {p: r["f"] for p, r in sweep.items()}
    chords = [(ring[(BAND, VCTRL[k + 1])] - ring[(BAND, VCTRL[k])]) / (VCTRL[k + 1] - VCTRL[k])
              for k in range(len(VCTRL) - 1)]
    gains = {VCTRL[0]: chords[0], VCTRL[1]: max(chords), VCTRL[2]: chords[1]}
    # The lock deck runs on the rung (grid and method) its offsets were found on, so that fb sits
    # at the lock point of that grid: with the offsets on another grid the ripple rose by up to
    # 7 dB. A lock deck that stops sends both decks to the next rung.
    rung = 0
    while True:
        offsets, rung = static_offsets(c, rung)
        try:
            lock = lock_ripple(c, offsets, rung)
            break
        except pl.Stopped as e:
            if rung == len(LADDER) - 1:
                raise
            rung += 1
            sr.info(f"{e}; the offsets and the lock deck again on rung {rung + 1}")

    spurs = []
    for v in VCTRL:
        kvco = gains[v]
        if not kvco > 0:
            raise sr.SimError(f"the ring's gain at {v} V is not positive")
        a1, a2, a3 = lock[v]["harm"]
        spur = 20 * np.log10(kvco * a1 / (2 * F_REF))
        spurs.append(spur)
        sr.info(f"vctrl {v:.3f} V: offset {offsets[v] * 1e12:+.2f} ps, Kvco "
                f"{kvco / 1e9:.3f} GHz/V, ripple {a1 * 1e6:.2f} / {a2 * 1e6:.2f} / "
                f"{a3 * 1e6:.2f} uV at 1, 2, 3 x f_ref, vctrl mean {lock[v]['mean']:.4f} V, "
                f"drift {lock[v]['drift'] * 1e6:+.1f} uV over 4 cycles, spur {spur:.1f} dBc")
    sr.figure("ref_spur_dbc", max(spurs), "{:.2f}")
    sr.times(t0)


if __name__ == "__main__":
    sr.bench_main(main, "refspur")
