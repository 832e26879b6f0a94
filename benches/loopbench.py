"""Bench `loop`, rows bw_low, bw_high, peaking: closed-loop bandwidth and peaking after pump trim,
N = 20 to 26, at this call's corner, from this call's block measurements and model/loopmodel.py.

    loop_bench(c)                 c = spicerun.corner(); prints the figures (see below)
    python3 benches/loop.py loop  the same, as signoff runs it (python3 benches/loopbench.py too)

At this corner, all in this call:
 1. the filter's presets vlo, vmid, vhi (pumplib.presets: hold = 1, vsel 00, 01, 10);
 2. bands at vmid (vcolib.ring_freqs: bias, vtoi, ring with obuf, precnt and mmd as loads): bands
    0, 8, 16, 24, 31, then around each N x 250 MHz until the nearest band's two neighbours are
    measured too. The band search's pick for N is the band whose frequency at vmid is nearest
    N x 250 MHz (the search runs with hold = 1 at vmid);
 3. each picked band at vlo, (vlo + vmid)/2, (vmid + vhi)/2, vhi: the trim's counts are the ring
    cycles in T_KVCO = 0.3 us at vlo and vhi, rounded to whole cycles (precnt counts cycles); the
    lock point vlock (f = N x 250 MHz) and the local Kvco there from a parabola through the three
    measured points nearest vlock;
 4. the pump's UP and DN currents at every code at each vlock (pumplib.pump_currents);
 5. trim (model/loopmodel.py: trim_code from the counts and N), then the real loop: Icp = mean of UP
    and DN at the trimmed code and vlock, R1 x rfac, C1 and C2 x cfac, the local Kvco, N; the PFD's
    sampling as a 2 ns delay.
Figures: bw_min_mhz, bw_max_mhz, peaking_db (worst over N), pm_min_deg; the same three with the
loop gain forced to x0.8 and x1.2 (design review R1): bw_min_g08_mhz, bw_max_g08_mhz,
peaking_g08_db, bw_min_g12_mhz, bw_max_g12_mhz, peaking_g12_db; gain_err_max_pct, the worst
|Icp R1 Kvco / (2 pi N 7 MHz) - 1| of the real loop over N (row loop_gain_budget). Per N as
info lines.
"""
import math
import os
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))
import loopmodel as L  # noqa: E402
import pumplib  # noqa: E402
import spicerun as sr  # noqa: E402
import vcolib  # noqa: E402

NS = tuple(range(L.N_MIN, L.N_MAX + 1))   # integer ratios 20..26: 5.0..6.5 GHz
WINDOW = (0.20, 0.45)                     # control-voltage window in lock (architecture)
COARSE = (0, 8, 16, 24, 31)               # first look at the band table
GAINS = (("g08", 0.8), ("g12", 1.2))      # forced loop-gain errors (design review R1)


def _bands_at_mid(c, vmid):
    """{band: f at vmid} holding, for every N, the nearest band and both its neighbours."""
    fmid = {}

    def measure(bands, name):
        new = sorted(set(int(b) for b in bands if 0 <= b <= 31) - set(fmid))
        if new:
            r = vcolib.ring_freqs(c, [(b, vmid) for b in new], name)
            fmid.update({b: r[(b, vmid)] for b in new})

    measure(COARSE, "loop_bands")
    f0 = [fmid[b] for b in COARSE]
    if not np.all(np.diff(f0) > 0):
        raise sr.SimError(f"band frequencies at vmid not monotonic: {f0}")
    near = []
    for n in NS:
        g = int(round(float(np.interp(n * L.F_REF, f0, COARSE))))
        near += [g - 1, g, g + 1]
    measure(near, "loop_bands_near")
    for i in range(4):
        missing = []
        for n in NS:
            b = min(fmid, key=lambda k: abs(fmid[k] - n * L.F_REF))
            missing += [k for k in (b - 1, b + 1) if 0 <= k <= 31 and k not in fmid]
        if not missing:
            bs = sorted(fmid)
            if not np.all(np.diff([fmid[b] for b in bs]) > 0):
                raise sr.SimError("band frequencies at vmid not monotonic: "
                                  + ", ".join(f"{b}: {fmid[b] / 1e9:.4f}" for b in bs))
            return fmid
        measure(missing, f"loop_bands_more{i}")
    raise sr.SimError("band table: the nearest bands kept moving")


def _lock_point(v, f, target):
    """vlock where the band reaches `target` and the local Kvco there (Hz/V): a parabola through
    the three measured points nearest the linear estimate."""
    v, f = np.asarray(v), np.asarray(f)
    if not np.all(np.diff(f) > 0):
        raise sr.SimError(f"frequency not monotonic over the presets: {f}")
    v_lin = float(np.interp(target, f, v, left=np.nan, right=np.nan))
    if math.isnan(v_lin):                 # beyond the presets: extrapolate from the end segment
        j = 0 if target < f[0] else len(f) - 2
        v_lin = v[j] + (target - f[j]) * (v[j + 1] - v[j]) / (f[j + 1] - f[j])
    idx = np.argsort(np.abs(v - v_lin))[:3]
    a, b, cc = np.polyfit(v[idx], f[idx], 2)
    roots = [r.real for r in np.roots([a, b, cc - target]) if abs(r.imag) < 1e-12]
    if not roots:
        raise sr.SimError(f"no lock point for {target / 1e9:.4f} GHz")
    vl = min(roots, key=lambda r: abs(r - v_lin))
    if not WINDOW[0] - 0.005 <= vl <= WINDOW[1] + 0.005:
        raise sr.SimError(f"lock point {vl:.4f} V for {target / 1e9:.4f} GHz is outside the "
                          f"window {WINDOW}")
    return float(vl), float(2 * a * vl + b)


def loop_bench(c):
    t_start = time.time()
    pre = pumplib.presets(c, "loop_presets")
    vlo, vmid, vhi = pre[0], pre[1], pre[2]
    sr.info(f"loop {c['name']}: presets vlo {vlo:.4f} V, vmid {vmid:.4f} V, vhi {vhi:.4f} V "
            f"(vdd {c['vdd']}, rfac {c['rfac']}, cfac {c['cfac']})")

    fmid = _bands_at_mid(c, vmid)
    band = {n: min(fmid, key=lambda k: abs(fmid[k] - n * L.F_REF)) for n in NS}

    vq = [vlo, 0.5 * (vlo + vmid), vmid, 0.5 * (vmid + vhi), vhi]
    picked = sorted(set(band.values()))
    ft = vcolib.ring_freqs(c, [(b, v) for b in picked for v in vq if v != vmid], "loop_tune")
    for b in picked:
        ft[(b, vmid)] = fmid[b]

    per_n = {}
    for n in NS:
        b = band[n]
        f = [ft[(b, v)] for v in vq]
        n_lo, n_hi = round(f[0] * L.T_KVCO), round(f[-1] * L.T_KVCO)
        vlock, kv_real = _lock_point(vq, f, n * L.F_REF)
        # the same from vlo, vmid, vhi alone (info: would the quarter points be needed?)
        kv3 = _lock_point(vq[::2], f[::2], n * L.F_REF)[1]
        per_n[n] = {"band": b, "f": f, "n_lo": n_lo, "n_hi": n_hi,
                    "kv_count": L.kvco_counted(n_lo, n_hi),
                    "kv_secant": (f[-1] - f[0]) / (vhi - vlo),
                    "code": L.trim_code(n_lo, n_hi, n), "vlock": round(vlock, 5),
                    "kv_real": kv_real, "kv3": kv3}

    vlocks = sorted({r["vlock"] for r in per_n.values()})
    icp = pumplib.pump_currents(c, list(range(16)), vlocks, "loop_pump")

    worst = {"": [], "g08": [], "g12": []}
    g_errs = []
    for n in NS:
        r = per_n[n]
        iu, idn = icp[(r["code"], r["vlock"])]
        p = L.Loop(icp=0.5 * (iu + idn), kvco=r["kv_real"], n=n, r1=L.R1_NOM * c["rfac"],
                   c1=L.C1_NOM * c["cfac"], c2=L.C2_NOM * c["cfac"])
        fg = L.figures(p)
        worst[""].append(fg)
        for tag, k in GAINS:
            worst[tag].append(L.figures(L.with_gain(p, k)))
        g_err = p.icp * p.r1 * p.kvco / (2 * math.pi * n * L.FC) - 1
        g_errs.append(g_err)
        sr.info(f"N {n}: band {r['band']} f at vlo..vhi (5 points) "
                + " ".join(f"{x / 1e9:.5f}" for x in r["f"]) + " GHz")
        sr.info(f"N {n} ({n * L.F_REF / 1e9:.2f} GHz): band {r['band']} "
                f"({r['f'][0] / 1e9:.4f}..{r['f'][-1] / 1e9:.4f} GHz over the presets), "
                f"vlock {r['vlock']:.4f} V; counts {r['n_lo']} / {r['n_hi']} in 0.3 us; "
                f"Kvco counted {r['kv_count'] / 1e9:.4f} GHz/V (secant {r['kv_secant'] / 1e9:.4f}), "
                f"real {r['kv_real'] / 1e9:.4f} at vlock (from vlo, vmid, vhi only: "
                f"{r['kv3'] / 1e9:.4f}); code {r['code']} "
                f"(nominal {L.ICP_NOM[r['code']] * 1e6:.1f} uA, here UP {iu * 1e6:.2f} DN "
                f"{idn * 1e6:.2f} uA); Icp R Kvco / (2 pi N 7 MHz) - 1 {100 * g_err:+.1f} %; "
                f"fc {fg['fc'] / 1e6:.3f} MHz, PM {fg['pm']:.1f} deg, "
                f"bandwidth {fg['bw'] / 1e6:.3f} MHz, peaking {fg['peaking']:.3f} dB")

    for tag, rows in worst.items():
        sfx = f"_{tag}" if tag else ""
        sr.figure(f"bw_min{sfx}_mhz", min(x["bw"] for x in rows) / 1e6)
        sr.figure(f"bw_max{sfx}_mhz", max(x["bw"] for x in rows) / 1e6)
        sr.figure(f"peaking{sfx}_db", max(x["peaking"] for x in rows))
    sr.figure("pm_min_deg", min(x["pm"] for x in worst[""]))
    # the loop gain after trim against its target, worst over N (architecture: +-20 % budget)
    sr.figure("gain_err_max_pct", 100 * max(abs(g) for g in g_errs))
    sr.info(f"loop {c['name']}: wall time {time.time() - t_start:.0f} s")


if __name__ == "__main__":
    try:
        loop_bench(sr.corner())
    except (sr.SimError, ValueError) as e:
        print(f"loop bench failed: {e}".replace("=", ":"), file=sys.stderr)
        sys.exit(1)
