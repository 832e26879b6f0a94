"""Bench `loop`: the phase-domain model on this corner's block measurements, N = 20 to 26."""
import importlib.util
import os
import sys
import time
from dataclasses import replace

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))
import blocklib  # noqa: E402
import loopmodel as L  # noqa: E402
import spicerun as sr  # noqa: E402
import spurs  # noqa: E402

NS = tuple(float(n) for n in range(L.N_MIN, L.N_MAX + 1))
N_FRAC = 22.25                            # 5.5625 GHz: fractional-mode lock point, the gain curve
GAINS = (("g08", 0.8), ("g12", 1.2))      # forced loop-gain errors (design review R1)
WANT = {"filter", "pfd", "lock", "gain_curve", "spread"}


def spur_ratios():
    return [(nint, k, nint + k / 64) for nint, k in spurs.ratios()]


def report_blocks(c, m):
    p, f, d = m["presets"], m["filter"], m["pfd"]
    sr.info(f"loop {c['name']}: presets vlo {p['vlo']:.4f} V, vmid {p['vmid']:.4f} V, "
            f"vhi {p['vhi']:.4f} V (vdd {c['vdd']}, rfac {c['rfac']}, cfac {c['cfac']})")
    sr.info(f"loop {c['name']}: filter fitted to its AC impedance: R1 {f['r1'] / 1e3:.3f} kOhm, "
            f"C1 {f['c1'] * 1e12:.3f} pF, C2 {f['c2'] * 1e12:.4f} pF, worst fit error "
            f"{f['fit_err_pct']:.2f} % of |Z| over {f['f'][0]:.0f} Hz to {f['f'][-1] / 1e9:.0f} GHz")
    r = m["ring_load"]
    sr.info(f"loop {c['name']}: ring frequencies from the core with a 4 fF stand-in on ck, scaled "
            f"by {r['ratio']:.5f}, the loaded over the core frequency at band {r['band']}, vmid")
    sr.info(f"loop {c['name']}: pfd delay {d['delay'] * 1e12:.1f} ps, overlap "
            f"{d['overlap'] * 1e12:.1f} ps, reset pulse {d['reset'] * 1e12:.1f} ps")
    g = m["gain_curve"]
    sr.info(f"loop {c['name']}: gain curve at N {g['n']}, code {g['code']}, vctrl "
            f"{g['vctrl']:.4f} V (offset ps: charge fC): "
            + ", ".join(f"{o * 1e12:+.0f}: {q * 1e15:+.3f}" for o, q in zip(g["offset"], g["charge"])))


def loop_figures(c, m):
    """bw, peaking and the gain error over N = 20..26 at the nominal pump and at the mismatch seeds
    of largest and smallest UP (part spread: each seed's Icp is the nominal one times its UP
    ratio, DN following UP through the dump loop); the forced-gain figures at the nominal pump."""
    spread = m.get("spread")
    seeds = list(spread["seeds"]) if spread else []
    if spread:
        sr.info(f"loop {c['name']}: pump spread over seeds 1001..1032: seed {seeds[0]} (largest UP) "
                f"and seed {seeds[1]} (smallest) join the nominal pump in bw, peaking and the gain "
                "error")
    worst = {"": [], "g08": [], "g12": []}
    errors = []
    for n in NS:
        e = m["lock"][n]
        p = L.measured_loop(m, n)
        fg = L.figures(p)
        worst[""].append(fg)
        for tag, k in GAINS:
            worst[tag].append(L.figures(L.with_gain(p, k)))
        errors.append(L.gain_error(p))
        sr.info(f"N {n:g}: band {e['band']} ({e['f_lo'] / 1e9:.4f} / {e['f_mid'] / 1e9:.4f} / "
                f"{e['f_hi'] / 1e9:.4f} GHz at the presets), vlock {e['vlock']:.4f} V, counts "
                f"{e['count_lo']} / {e['count_hi']} in 0.3 us, Kvco {e['kvco'] / 1e9:.4f} GHz/V, "
                f"code {e['code']} (UP {e['i_up'] * 1e6:.2f} DN {e['i_dn'] * 1e6:.2f} uA), gain error "
                f"{100 * errors[-1]:+.1f} %; fc {fg['fc'] / 1e6:.3f} MHz, PM {fg['pm']:.1f} deg, "
                f"bandwidth {fg['bw'] / 1e6:.3f} MHz, peaking {fg['peaking']:.3f} dB")
        for s in seeds:
            r = spread["ratio"][s][n]
            ps = replace(p, icp=p.icp * r)
            fs = L.figures(ps)
            worst[""].append(fs)
            errors.append(L.gain_error(ps))
            sr.info(f"N {n:g}, seed {s}: UP x {r:.4f}, gain error {100 * errors[-1]:+.1f} %; bandwidth "
                    f"{fs['bw'] / 1e6:.3f} MHz, peaking {fs['peaking']:.3f} dB")
    for tag, rows in worst.items():
        sfx = f"_{tag}" if tag else ""
        sr.figure(f"bw_min{sfx}_mhz", min(x["bw"] for x in rows) / 1e6)
        sr.figure(f"bw_max{sfx}_mhz", max(x["bw"] for x in rows) / 1e6)
        sr.figure(f"peaking{sfx}_db", max(x["peaking"] for x in rows))
    sr.figure("pm_min_deg", min(x["pm"] for x in worst[""]))
    sr.figure("gain_err_max_pct", 100 * max(abs(g) for g in errors))


def spur_figures(c, m):
    res = {}
    for nint, k, n in spur_ratios():
        r = spurs.frac_spur(L.measured_loop(m, n), m["gain_curve"], nint, k)
        res[f"{nint}+{k}/64"] = r
        sr.info(f"spur {nint}+{k}/64: largest line {r['dbc']:.2f} dBc at {r['f'] / 1e6:.4f} MHz "
                f"(quantisation alone {r['dbc_linear']:.2f} dBc at {r['f_linear'] / 1e6:.4f} MHz); "
                f"PFD offsets {r['tau_min'] * 1e12:.0f}..{r['tau_max'] * 1e12:.0f} ps about a static "
                f"{r['t0'] * 1e12:+.1f} ps, gain curve measured over {r['curve_min'] * 1e12:.0f}.."
                f"{r['curve_max'] * 1e12:.0f} ps")
    name, r = spurs.worst(res)
    sr.info(f"spur: worst at {name}: divider quantisation through this corner's loop, folded by "
            "the measured pump gain curve; no device noise, no reference spur")
    sr.figure("frac_spur_dbc", r["dbc"], "{:.2f}")


def present(module):
    """A model another part supplies is imported only when its file is there; once there, an
    error in it fails the bench."""
    return importlib.util.find_spec(module) is not None


def noise_figures(c, m):
    """The jitter estimate and the free ring's FOM; with NOISE_CHECK=1 in the environment (make
    noise-check) the estimate is then checked against transients with noise sources."""
    if not present("noiselib"):
        sr.info("rj_int_ps, rj_frac_ps: the noise model (benches/noiselib.py) is not there")
        return
    import noiselib
    r = noiselib.jitter(c, m)
    sr.figure("rj_int_ps", r["rj_int_ps"])
    sr.figure("rj_frac_ps", r["rj_frac_ps"])
    sr.figure("ring_l_1mhz_dbc", r["ring_l_1mhz_dbc"], "{:.2f}")
    sr.figure("ring_power_mw", r["ring_power_mw"])
    sr.figure("ring_fom_dbc", r["ring_fom_dbc"], "{:.2f}")
    noiselib.plot(r, os.path.join(c["dir"], "phase_noise.png"),
                  f"phase noise by source, 5.5 GHz, N = 22 integer, {c['name']}, loop bench\n"
                  f"estimate from .noise and ISF kicks, {time.strftime('%Y-%m-%d')}")
    if os.environ.get("NOISE_CHECK") == "1":
        noiselib.known_answer(c, r)


def lock_time_figure(c, m):
    if not present("acquire"):
        sr.info("lock_time_us: the start-up model (model/acquire.py) is not there")
        return
    import acquire
    worst, details = acquire.lock_time_us(m, [int(n) for n in NS])
    for n, d in details.items():
        sr.info(f"lock time N {n}: worst {d['worst_us']:.3f} us, mean {d['mean_us']:.3f} us")
    sr.figure("lock_time_us", worst)


def loop_bench(c):
    t_start = time.time()
    ns = list(NS) + [N_FRAC] + [n for _, _, n in spur_ratios()]
    m = blocklib.measure(c, ns, WANT, gain_n=N_FRAC)
    sr.info(f"loop {c['name']}: block measurements {time.time() - t_start:.0f} s ("
            + ", ".join(f"{k} {v:.0f} s" for k, v in m["wall"].items()) + ")")
    report_blocks(c, m)
    loop_figures(c, m)
    spur_figures(c, m)
    noise_figures(c, m)
    lock_time_figure(c, m)
    sr.info(f"loop {c['name']}: wall time {time.time() - t_start:.0f} s")


if __name__ == "__main__":
    sr.bench_main(lambda: loop_bench(sr.corner()), "loop")
