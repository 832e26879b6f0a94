"""Bench vco: the oscillator path over 32 bands x the control window, at this call's corner.

Runs (all at this corner, in this call; benches/vcolib.py builds the decks):
  1. bias + vtoi + ring, 32 bands x vctrl 0.20 / 0.325 / 0.45 V: the tuning table. ck carries a
     4 fF stand-in here; the restoring stage isolates the ring from ck's load, which run 2 checks.
  2. the same path with its real loads on ck (obuf en=1 into a copy of its last stage, precnt en=0,
     the mmd with the retime flop), bands 0/16/31 at both window ends and the band nearest
     6.5 GHz mid-window: ck's high level, the power, and the check that the loads do not move
     the frequency (within LOAD_TOL of run 1, else the bench fails).
  3. the corner factor k = f(band 16, 0.325 V) / the same at tt, the tt value simulated now
     (at tt, run 1's own point).
  4. the mmd clocked by the ring at band 31, top of the window, P = 1 and P = 14: fdiv periods
     that are not 16 + P ring periods, over 8 periods.
  5. precnt and obuf at an ideal ck of 1.2 x f_high, en toggled at odd phases: precnt_err counts
     failed checks (q step = gated edges mod 16, gated edges = ck edges +-1, q held 20 ns after the
     stop, no gated pulse shorter than 0.3 period); obuf_err likewise (pulses, runts, levels 0.1/0.9 vdd).
Figures: f_low_ghz (band 0 at 0.20 V), f_high_ghz (band 31 at 0.45 V), overlap_min_pct (least
f_hi(b) - f_lo(b+1) as % of the band step f_mid(b+1) - f_mid(b)), fine_steps_min (least fine range
f_hi(b) - f_lo(b) in band steps), kvco_bNN_ghz_per_v, k_corner, ck_high_min_v, ck_low_max_v,
p_osc_mw and p_dig_mw (at f_p_ghz), mmd_err_p1, mmd_err_p14, precnt_err, obuf_err (at gate_f_ghz).
"""
import concurrent.futures
import os
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicerun as sr  # noqa: E402
import vcolib  # noqa: E402

WINDOW = (0.20, 0.325, 0.45)
BANDS = range(32)
LOAD_TOL = 0.005          # loaded and unloaded ring frequency agree within 0.5 %
F_POWER = 6.5e9


def main():
    t_start = time.time()
    c = sr.corner()
    # 1. tuning table (core + ck stand-in)
    pts = [(b, v) for b in BANDS for v in WINDOW]
    core = vcolib.sweep(c, pts, "vco_table", loads=False)
    f = {p: core[p]["f"] for p in pts}
    sr.info(f"tuning table at {c['name']} (band: f at vctrl 0.20 / 0.325 / 0.45 V, GHz)")
    for b in BANDS:
        sr.info(f"  band {b:2d}: " + " / ".join(f"{f[(b, v)] / 1e9:.4f}" for v in WINDOW))
    # 2. loaded points
    mid = WINDOW[1]
    b_p = min(BANDS, key=lambda b: abs(f[(b, mid)] - F_POWER))
    lpts = [(b, v) for b in (0, 16, 31) for v in (WINDOW[0], WINDOW[-1])] + [(b_p, mid)]
    lpts = list(dict.fromkeys(lpts))
    loaded = vcolib.sweep(c, lpts, "vco_loaded", loads=True, ndeck=2)
    # 3. the tt reference, simulated now (at tt, run 1 holds it)
    if c["name"] == "tt":
        ftt = f[(16, mid)]
    else:
        ftt = vcolib.sweep(vcolib.tt_corner(c), [(16, mid)], "vco_ttref", loads=False)[(16, mid)]["f"]
    for p in lpts:
        d = abs(loaded[p]["f"] / f[p] - 1)
        sr.info(f"loaded check band {p[0]} vctrl {p[1]}: {loaded[p]['f'] / 1e9:.4f} GHz with the"
                f" loads, {f[p] / 1e9:.4f} without ({100 * d:.3f} %), ck {loaded[p]['ck_low']:.3f}"
                f"..{loaded[p]['ck_high']:.3f} V")
        if d > LOAD_TOL:
            raise sr.SimError(f"band {p[0]} vctrl {p[1]}: the loads move f by {100 * d:.2f} %"
                              f" (> {100 * LOAD_TOL} %): the table without them is not valid")
    # 4. mmd period errors at band 31, top of the window
    top = (31, WINDOW[-1])
    errs = {}
    if os.path.exists(vcolib.MMD_SP):
        with concurrent.futures.ThreadPoolExecutor(2) as ex:
            futs = {p: ex.submit(vcolib.mmd_errors, c, top[0], top[1], p, f[top], 8,
                                 f"vco_mmd_p{p}") for p in (1, 14)}
            for p, fu in futs.items():
                errs[p], det = fu.result()
                sr.info(f"mmd at P={p}, ring {det['f_ring'] / 1e9:.4f} GHz: fdiv periods in ring"
                        f" cycles {det['fdiv_counts']} (mout {det['mout_counts']})")
    else:
        sr.info("spice/mmd.sp not there: no mmd period errors measured")

    # 5. precnt and obuf gates at 1.2 x this corner's top frequency (ideal ck)
    f_gate = 1.2 * f[top]
    g = vcolib.gate_checks(c, f_gate, "vco_gates")
    sr.info(f"gates at {f_gate / 1e9:.3f} GHz: precnt q {g['precnt_q'][0]} -> {g['precnt_q'][1]}"
            f" (20 ns later {g['precnt_q'][2]}) for {g['precnt_edges']} gated edges"
            f" ({g['precnt_ck_edges']} ck edges while en was high), shortest gated pulse"
            f" {g['precnt_min_high']:.2f} of a period; obuf {g['obuf_edges']} pulses"
            f" ({g['obuf_ck_edges']} ck edges), shortest {g['obuf_min_high']:.2f},"
            f" out {g['obuf_low_v']:.3f}..{g['obuf_high_v']:.3f} V")

    # figures
    step, overlap, fine = [], [], []
    bad = 0
    for b in range(31):
        st = f[(b + 1, mid)] - f[(b, mid)]
        ov = f[(b, WINDOW[-1])] - f[(b + 1, WINDOW[0])]
        step.append(st)
        if st <= 0:
            bad += 1
            overlap.append(-999.0)
            sr.info(f"bands {b} and {b + 1} not monotonic at {mid} V")
        else:
            overlap.append(100.0 * ov / st)
            fine.append((f[(b, WINDOW[-1])] - f[(b, WINDOW[0])]) / st)
    i_ov = min(range(31), key=lambda i: overlap[i])
    sr.info(f"band steps {min(step) / 1e6:.1f}..{max(step) / 1e6:.1f} MHz; least overlap between"
            f" bands {i_ov} and {i_ov + 1}")
    sr.figure("f_low_ghz", f[(0, WINDOW[0])] / 1e9)
    sr.figure("f_high_ghz", f[(31, WINDOW[-1])] / 1e9)
    sr.figure("overlap_min_pct", min(overlap))
    sr.figure("bands_not_monotonic", bad)
    if fine:
        sr.figure("fine_steps_min", min(fine))
    sr.figure("band_step_max_mhz", max(step) / 1e6)
    for b in BANDS:
        sr.figure(f"kvco_b{b:02d}_ghz_per_v",
                  (f[(b, WINDOW[-1])] - f[(b, WINDOW[0])]) / (WINDOW[-1] - WINDOW[0]) / 1e9)
    sr.figure("k_corner", f[(16, mid)] / ftt)
    sr.info(f"k reference: band 16 at {mid} V: {f[(16, mid)] / 1e9:.4f} GHz here,"
            f" {ftt / 1e9:.4f} GHz at tt (simulated in this call)")
    chk = [p for p in lpts if p[0] in (0, 16, 31)]
    sr.figure("ck_high_min_v", min(loaded[p]["ck_high"] for p in chk))
    sr.figure("ck_high_min_frac", min(loaded[p]["ck_high"] for p in chk) / c["vdd"])
    sr.figure("ck_low_max_v", max(loaded[p]["ck_low"] for p in chk))
    pp = loaded[(b_p, mid)]
    sr.figure("f_p_ghz", pp["f"] / 1e9)
    sr.figure("p_osc_mw", pp["p_osc"] * 1e3)
    sr.figure("p_dig_mw", pp["p_dig"] * 1e3)
    sr.info(f"power at band {b_p}, {mid} V ({pp['f'] / 1e9:.3f} GHz): bias + vtoi + ring"
            f" {pp['p_osc'] * 1e3:.3f} mW; obuf (into its load) + precnt (off) + mmd + retime"
            f" {pp['p_dig'] * 1e3:.3f} mW")
    for p in (1, 14):
        if p in errs:
            sr.figure(f"mmd_err_p{p}", errs[p])
    sr.figure("gate_f_ghz", f_gate / 1e9)
    sr.figure("precnt_err", g["precnt_err"])
    sr.figure("obuf_err", g["obuf_err"])
    sr.info(f"wall time {time.time() - t_start:.0f} s at {c['name']}")


if __name__ == "__main__":
    sr.bench_main(main, "vco")
