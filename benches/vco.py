"""Bench vco: the oscillator path over 32 bands x the control window, at this call's corner.

Runs (all at this corner, in this call; benches/vcolib.py builds the decks):
  1. bias + vtoi + ring, 32 bands at vctrl 0.20 and 0.45 V, and band 16 at 0.325 V: the tuning
     table. ck carries a 4 fF stand-in here; the restoring stage isolates the ring from ck's load,
     which run 2 checks. A pilot run gives the top of the window at bands 0, 16 and 31. Two
     decks run side by side: one visits the bands downwards at 0.45 V, the other downwards at
     0.20 V and then band 16 at 0.325 V; a point settles for a time set by the step that reaches
     it and is counted over NCYC cycles.
     All 64 window ends are simulated, so the overlap is taken over every adjacent pair.
  2. the same path with its real loads on ck (obuf en=1 into a copy of its last stage, precnt en=0,
     the mmd with the retime flop), in two decks: band 31 at the top of the window, where the
     mmd's fdiv periods that are not 16 + P ring periods are counted, MMD_PERIODS at P = 1 and
     then at P = 14 (vcolib.loaded_checks), and at P = 1 bands 16 and 0 at 0.45 V and bands 31,
     16 and 0 at 0.20 V: ck's high level, the power at the point nearest 6.5 GHz, and the check
     that the loads do not move the frequency (within LOAD_TOL of run 1, else the bench fails).
  3. the corner factor k = f(band 16, 0.325 V) / the same at tt, the tt value simulated now
     (at tt, run 1's own point).
  4. precnt and obuf at an ideal ck of 1.2 x f_high, en toggled at odd phases: precnt_err counts
     failed checks (q step = gated edges mod 16, gated edges = ck edges +-1, q held GATE_HOLD
     after the stop, no gated pulse shorter than 0.3 period); obuf_err likewise (pulses, runts,
     levels 0.1/0.9 vdd).
  5. supply pushing: the band and vctrl that give 5.5 GHz at this corner's vdd (the band whose
     window holds 5.5 GHz nearest its middle, vctrl interpolated between the window's ends), then
     the frequency there with the oscillator's supply at vdd -10 mV, vdd and vdd +10 mV.
Runs 2 to 5 share two workers: run 2's divider counts on one, the other decks after each other
on the second. Every ring deck takes 50 steps a cycle of its fastest point, known from the pilot
or run 1, and every deck but pushing's runs at vcolib.RELTOL_FAST.
Figures: f_low_ghz (band 0 at 0.20 V), f_high_ghz (band 31 at 0.45 V), overlap_min_pct (least
f_hi(b) - f_lo(b+1) as % of the band step, the mean of f(b+1) - f(b) at the window's two ends),
bands_not_monotonic (pairs where either end's step is not positive), fine_steps_min (least fine
range f_hi(b) - f_lo(b) in band steps), fine_min_pct / fine_max_pct (f_hi(b) / f_lo(b) - 1),
kvco_bNN_ghz_per_v, kvco_over_n_min/max_mhz_per_v (Kvco at the frequency over N = f / 250 MHz),
k_corner, ck_high_min_v, ck_low_max_v, p_osc_mw and p_dig_mw (at f_p_ghz), mmd_err_p1,
mmd_err_p14, precnt_err, obuf_err (at gate_f_ghz), push_mhz_per_mv (at push_f_ghz).
"""
import concurrent.futures
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicerun as sr  # noqa: E402
import vcolib  # noqa: E402

WINDOW = (0.20, 0.325, 0.45)
BANDS = range(32)
LOAD_TOL = 0.005          # loaded and unloaded ring frequency agree within 0.5 %
F_POWER = 6.5e9
F_PUSH = 5.5e9
# One cycle a table point: at 50 steps a cycle, successive periods agree within 0.03 %, a
# twentieth of the smallest band step
NCYC = 1
# Two with the loads: ck's load follows the divider's state, and single periods read up to 0.1 %
# off the table where two read within 0.04 %
NCYC_LOADED = 2
SPARE = 0.8               # cycles a table segment holds beyond NCYC at 0.85 of its low estimate
# The table's fastest point over the pilot's top, at most: the pilot reads band 31 within 0.1 %
# (tt and ff_cold), and a deck with a faster point runs again
TABLE_CAP = 1.03
# The table runs as two decks side by side, one at each end of the window. The low end's step is
# set for band 31 at the top over 1 + FINE_LEAST (the least fine share measured is 12.75 %,
# ss_hot), and a deck with a faster point runs again.
WORKERS = 2
FINE_LEAST = 0.10
# One band down, in ring cycles: iref's recovery from a switched unit's gate charge (~0.2 ns)
# sets it. The cycle that starts 5.7 cycles after 30 -> 29 is within 0.06 % (0.93 ns, ss_cold),
# 6.6 cycles after 16 -> 15 across a segment within 0.08 % (0.97 ns, ff_hot)
SETTLE_BAND = 6.0
SETTLE_SEGMENT = 7.0
# The supply pushing is a 0.2 % difference of two frequencies, read at 50 steps a cycle (3 ps):
# six cycles there moved it by 7 % between two runs a tenth of a mV apart in vctrl
NCYC_PUSH = 12
SETTLE_PUSH = 3.0e-9      # a 10 mV supply step (2 ns and 4 cycles read 14 % high at ss_cold)
# At a static P the divider's state repeats every output period, so a third period would only
# repeat the second
MMD_PERIODS = 2
GATE_HOLD = 5e-9         # q held after the stop (bench precnt holds its 5 ns too)
F_REF = 250e6


def table(c, decks, name):
    """The core decks side by side, each (points, share) over its points in the given order; a
    deck's step is period/50 at TABLE_CAP times share times the pilot's fastest band, and a deck
    runs once more if a point turned out faster."""
    probe = [0, 16, 31]
    top = vcolib.pilot(c, probe, name + "_pilot", reltol=vcolib.RELTOL_FAST)
    f_probe = [top[b] for b in probe]

    def f_est(p):
        # low estimate: the pilot's bands interpolated (f is concave in band), 20 % fine range
        return float(np.interp(p[0], probe, f_probe)) * (1.0 - 0.2 * (0.45 - p[1]) / 0.25)

    def settle(prev, p):
        # one band down at the same vctrl: SETTLE_BAND or SETTLE_SEGMENT cycles
        if prev is not None and prev[1] == p[1] and prev[0] - p[0] == 1:
            return (SETTLE_BAND if prev[0] >> 2 == p[0] >> 2 else SETTLE_SEGMENT) / f_est(p)
        return vcolib.settle_time(prev, p)

    def one(k):
        points, share = decks[k]
        cap = TABLE_CAP * share * max(f_probe)
        for attempt in range(2):
            got, tmax = vcolib._sweep_one(c, points, f"{name}{k}_{attempt}", cap, f_est,
                                          loads=False, settle=settle, ncyc=NCYC, spare=SPARE,
                                          tmax_max=vcolib.TMAX_STABLE,
                                          reltol=vcolib.RELTOL_FAST)
            f_max = max(v["f"] for v in got.values())
            if 50 * tmax * f_max <= 1.0:
                return got
            cap = 1.02 * f_max
        raise sr.SimError(f"{name}{k}: a point stayed faster than the deck's step")
    out = {}
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as ex:
        for got in ex.map(one, range(len(decks))):
            out.update(got)
    return out


def main():
    t_start = time.time()
    c = sr.corner()
    lo, mid, hi = WINDOW

    # 1. tuning table (core + ck stand-in), bands downwards at each level
    decks = [([(b, hi) for b in reversed(BANDS)], 1.0),
             ([(b, lo) for b in reversed(BANDS)] + [(16, mid)], 1.0 / (1.0 + FINE_LEAST))]
    core = table(c, decks, "vco_table")
    f = {p: v["f"] for p, v in core.items()}
    sr.info(f"tuning table at {c['name']} (band: f at vctrl {lo} / {hi} V, GHz)")
    for b in BANDS:
        sr.info(f"  band {b:2d}: {f[(b, lo)] / 1e9:.4f} / {f[(b, hi)] / 1e9:.4f}")
    top = (31, hi)

    # 2-5. loaded points and mmd, gates, pushing, tt reference
    # the mmd counts at the first point, band 31 at the top; then the bands downwards at each
    # level, as in the table
    lpts = [top, (16, hi), (0, hi), (31, lo), (16, lo), (0, lo)]
    p_pow = min(lpts, key=lambda p: abs(f[p] - F_POWER))
    b_push = min((b for b in BANDS if f[(b, lo)] <= F_PUSH <= f[(b, hi)]),
                 key=lambda b: abs(0.5 * (f[(b, lo)] + f[(b, hi)]) - F_PUSH), default=None)
    if b_push is None:
        raise sr.SimError(f"no band holds {F_PUSH / 1e9} GHz in the window")
    v_push = lo + (hi - lo) * (F_PUSH - f[(b_push, lo)]) / (f[(b_push, hi)] - f[(b_push, lo)])
    f_gate = 1.2 * f[top]
    f16 = f[(16, mid)]

    def ttref():
        # k lies within 0.85..1.15 at the five corners: the step is set for a tt point up to
        # 1/0.85 of this corner's, the segment for one down to 0.85 of it
        got, _ = vcolib._sweep_one(vcolib.tt_corner(c), [(16, mid)], "vco_ttref", 1.03 * f16 / 0.85,
                                   lambda p: 0.85 * f16, loads=False, settle=vcolib.settle_time,
                                   ncyc=NCYC, spare=1.0, tmax_max=vcolib.TMAX_STABLE,
                                   reltol=vcolib.RELTOL_FAST)
        return got

    # The mmd counts at the top point run on one worker, the other loaded points and the rest
    # after each other on the second. Pushing keeps the default tolerance, because it is a 0.2 %
    # difference of two frequencies.
    jobs = {"count": lambda: vcolib.loaded_checks(c, lpts[:1], f, (1, 14), MMD_PERIODS,
                                                  "vco_count", NCYC_LOADED,
                                                  tmax_max=vcolib.TMAX_STABLE,
                                                  reltol=vcolib.RELTOL_FAST),
            "loaded": lambda: vcolib.loaded_checks(c, lpts[1:], f, (1, 14), MMD_PERIODS,
                                                   "vco_loaded", NCYC_LOADED,
                                                   tmax_max=vcolib.TMAX_STABLE,
                                                   reltol=vcolib.RELTOL_FAST, count=False),
            "push": lambda: vcolib.pushing(c, b_push, round(v_push, 4), 0.010, "vco_push",
                                           SETTLE_PUSH, NCYC_PUSH, F_PUSH,
                                           tmax_max=vcolib.TMAX_STABLE),
            "gates": lambda: vcolib.gate_checks(c, f_gate, "vco_gates", hold=GATE_HOLD,
                                                reltol=vcolib.RELTOL_FAST)}
    if c["name"] != "tt":
        jobs["ttref"] = ttref
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as ex:
        futs = {k: ex.submit(job) for k, job in jobs.items()}
        res = {k: fu.result() for k, fu in futs.items()}

    loaded, errs_det = res["count"]
    loaded.update(res["loaded"][0])
    ftt = f[(16, mid)] if c["name"] == "tt" else res["ttref"][(16, mid)]["f"]
    for p in lpts:
        d = abs(loaded[p]["f"] / f[p] - 1)
        sr.info(f"loaded check band {p[0]} vctrl {p[1]}: {loaded[p]['f'] / 1e9:.4f} GHz with the"
                f" loads, {f[p] / 1e9:.4f} without ({100 * d:.3f} %), ck {loaded[p]['ck_low']:.3f}"
                f"..{loaded[p]['ck_high']:.3f} V")
        if d > LOAD_TOL:
            raise sr.SimError(f"band {p[0]} vctrl {p[1]}: the loads move f by {100 * d:.2f} %"
                              f" (> {100 * LOAD_TOL} %): the table without them is not valid")
    errs = {}
    for p in (1, 14):
        errs[p], det = errs_det[p]
        sr.info(f"mmd at P={p}, ring {det['f_ring'] / 1e9:.4f} GHz: fdiv periods in ring"
                f" cycles {det['fdiv_counts']} (mout {det['mout_counts']})")
    g = res["gates"]
    sr.info(f"gates at {f_gate / 1e9:.3f} GHz: precnt q {g['precnt_q'][0]} -> {g['precnt_q'][1]}"
            f" ({GATE_HOLD * 1e9:.0f} ns later {g['precnt_q'][2]}) for {g['precnt_edges']} gated"
            f" edges"
            f" ({g['precnt_ck_edges']} ck edges while en was high), shortest gated pulse"
            f" {g['precnt_min_high']:.2f} of a period; obuf {g['obuf_edges']} pulses"
            f" ({g['obuf_ck_edges']} ck edges), shortest {g['obuf_min_high']:.2f},"
            f" out {g['obuf_low_v']:.3f}..{g['obuf_high_v']:.3f} V")
    fp = res["push"]
    push = (fp[0.010] - fp[-0.010]) / 20.0 / 1e6
    sr.info(f"pushing at band {b_push}, vctrl {v_push:.4f} V: {fp[-0.010] / 1e9:.4f} /"
            f" {fp[0.0] / 1e9:.4f} / {fp[0.010] / 1e9:.4f} GHz at vdd -10 mV / vdd / +10 mV")

    # figures
    step, overlap, fine, share = [], [], [], []
    bad = 0
    for b in range(31):
        s_lo, s_hi = f[(b + 1, lo)] - f[(b, lo)], f[(b + 1, hi)] - f[(b, hi)]
        st = 0.5 * (s_lo + s_hi)
        step.append(st)
        if s_lo <= 0 or s_hi <= 0:
            bad += 1
            overlap.append(-999.0)
            sr.info(f"bands {b} and {b + 1} not monotonic: steps {s_lo / 1e6:.1f} MHz at {lo} V,"
                    f" {s_hi / 1e6:.1f} MHz at {hi} V")
        else:
            overlap.append(100.0 * (f[(b, hi)] - f[(b + 1, lo)]) / st)
            fine.append((f[(b, hi)] - f[(b, lo)]) / st)
    for b in BANDS:
        share.append(f[(b, hi)] / f[(b, lo)] - 1)
    i_ov = min(range(31), key=lambda i: overlap[i])
    sr.info(f"band steps {min(step) / 1e6:.1f}..{max(step) / 1e6:.1f} MHz; least overlap between"
            f" bands {i_ov} and {i_ov + 1}")
    sr.figure("f_low_ghz", f[(0, lo)] / 1e9)
    sr.figure("f_high_ghz", f[top] / 1e9)
    sr.figure("overlap_min_pct", min(overlap))
    sr.figure("bands_not_monotonic", bad)
    if fine:
        sr.figure("fine_steps_min", min(fine))
    sr.figure("fine_min_pct", 100 * min(share))
    sr.figure("fine_max_pct", 100 * max(share))
    sr.figure("band_step_max_mhz", max(step) / 1e6)
    kvn = []
    for b in BANDS:
        kv = (f[(b, hi)] - f[(b, lo)]) / (hi - lo)
        sr.figure(f"kvco_b{b:02d}_ghz_per_v", kv / 1e9)
        kvn.append(kv / (0.5 * (f[(b, hi)] + f[(b, lo)]) / F_REF))
    sr.figure("kvco_over_n_min_mhz_per_v", min(kvn) / 1e6)
    sr.figure("kvco_over_n_max_mhz_per_v", max(kvn) / 1e6)
    sr.figure("k_corner", f[(16, mid)] / ftt)
    sr.info(f"k reference: band 16 at {mid} V: {f[(16, mid)] / 1e9:.4f} GHz here,"
            f" {ftt / 1e9:.4f} GHz at tt (simulated in this call)")
    chk = [p for p in lpts if p[0] in (0, 16, 31)]
    sr.figure("ck_high_min_v", min(loaded[p]["ck_high"] for p in chk))
    sr.figure("ck_high_min_frac", min(loaded[p]["ck_high"] for p in chk) / c["vdd"])
    sr.figure("ck_low_max_v", max(loaded[p]["ck_low"] for p in chk))
    pp = loaded[p_pow]
    sr.figure("f_p_ghz", pp["f"] / 1e9)
    sr.figure("p_osc_mw", pp["p_osc"] * 1e3)
    sr.figure("p_dig_mw", pp["p_dig"] * 1e3)
    sr.info(f"power at band {p_pow[0]}, {p_pow[1]} V ({pp['f'] / 1e9:.3f} GHz): bias + vtoi + ring"
            f" {pp['p_osc'] * 1e3:.3f} mW; obuf (into its load) + precnt (off) + mmd + retime"
            f" {pp['p_dig'] * 1e3:.3f} mW")
    for p in (1, 14):
        if p in errs:
            sr.figure(f"mmd_err_p{p}", errs[p])
    sr.figure("gate_f_ghz", f_gate / 1e9)
    sr.figure("precnt_err", g["precnt_err"])
    sr.figure("obuf_err", g["obuf_err"])
    sr.figure("push_f_ghz", fp[0.0] / 1e9)
    sr.figure("push_mhz_per_mv", push)
    sr.times(t_start)


if __name__ == "__main__":
    sr.bench_main(main, "vco")
