"""The whole-loop benches: block measurements at this corner, loop set-up, whole transistor deck.

    python3 benches/loop.py lock      bench `lock` (signoff): measure the blocks through
                                      $SIGNOFF_HEADER / $SIGNOFF_NETLIST, pick band, pump code and
                                      preset vctrl from those measurements, run the corner's whole
                                      transistor deck (spice/pll.sp, mash111 in d_cosim) at
                                      5.5625 GHz and print freq_error_ppm.
    python3 benches/loop.py loop      bench `loop`: the same block measurements over N = 20..26, the
                                      pump trim and the phase-domain model (benches/loopbench.py,
                                      model/loopmodel.py): bandwidth and peaking.
    python3 benches/loop.py power     bench `power`: the whole deck locked at 6.5 GHz (N = 26,
                                      integer), the IP's supply power.
    python3 benches/loop.py cost      bench `cost` (design review R9): the same deck for 50 ns, its
                                      wall time per simulated ns and its time step.

The deck starts acquired (design review R9): band, pump code and preset vctrl come from this
call's block measurements, vctrl and C1 start at the preset, hold is released at 0. The deck
starts from zero (uic: the divider's latches have no operating point) with the PFD held in reset
while bias, V-to-I and ring settle (a pre-run of the same deck sets the preset and the
reference phase, see pre_run), and stops at 0.17 us. The output frequency is the count of output
cycles between two fdiv edges a whole number of the modulator's patterns apart, within 0.10 to
0.17 us, over the time between them, against 22.25 x 250 MHz. The reference phase step of the model comparison
(model_match, pending with the model) is in ref_source but not applied: it would add the step
response's 0.2 us or more to every corner's run.
"""
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import spicerun as sr  # noqa: E402

F_REF = 250e6
NINT, NFRAC, MODE = 22, 16, "mash3"
SEEDS = (0, 0, 0)
N_RATIO = NINT + NFRAC / 64
F_TARGET = N_RATIO * F_REF             # 5.5625 GHz
FC = 7.0e6                             # unity-gain frequency (architecture, loop budget)
R1 = 12e3                              # loop-filter R1 at rfac = 1
T_STOP = 0.17e-6                       # end of the run: the loop starts at its mean phase (pre_run)
                                       # and is within 10 ppm a pattern from 0.1 us (tt, 2026-12-20)
STEP_PS = 50.0                         # size of the reference phase step of the model comparison
T_PFD_EN = 30e-9                       # earliest release of the PFD: bias, V-to-I and ring settled
T_PRE = 36e-9                          # length of the pre-run (PFD held in reset throughout)
T_SETTLED = 24e-9                      # from here on the ring runs at its preset (tt: within 0.03 %
                                       # from 24 ns; it starts near 11 GHz while the bias comes up)
T_START = 6e-9                         # mash111's start held until here (over the first fdiv edge)
T_MEAS = (0.10e-6, 0.17e-6)            # window of the mean output frequency (two whole patterns)
WINDOW = (0.20, 0.45)                  # control-voltage window in lock


def set_ratio(nint, nfrac, mode):
    """The ratio the deck locks to (lock: 22 + 16/64, mash3; power: 26, integer)."""
    global NINT, NFRAC, MODE, N_RATIO, F_TARGET
    NINT, NFRAC, MODE = nint, nfrac, mode
    N_RATIO = NINT + NFRAC / 64
    F_TARGET = N_RATIO * F_REF


def bits(value, n):
    """MSB-first list of n bits."""
    return [(value >> (n - 1 - i)) & 1 for i in range(n)]


# ---------------------------------------------------------------- block measurements and set-up
def setup_loop(c, meas):
    """Band, pump code and preset vctrl for F_TARGET from this corner's block measurements.

    meas: an object with ring_freqs(c, points, name) and pump_currents(c, codes, vctrls, name)
    (benches/vcolib.py and benches/pumplib.py).
    """
    lo, hi = WINDOW
    mid = 0.5 * (lo + hi)
    # Bands at mid-window: five spread bands, then the three around the interpolated best; the
    # band whose mid-window frequency is nearest the target is taken.
    coarse = [0, 8, 16, 24, 31]
    fmid = meas.ring_freqs(c, [(b, mid) for b in coarse], name="lock_bands")
    fc_ = [fmid[(b, mid)] for b in coarse]
    if not np.all(np.diff(fc_) > 0):
        raise sr.SimError(f"band frequencies at {mid} V not monotonic: {fc_}")
    guess = int(round(float(np.interp(F_TARGET, fc_, coarse))))
    near = [b for b in (guess - 1, guess, guess + 1) if 0 <= b <= 31 and b not in coarse]
    if near:
        fmid.update(meas.ring_freqs(c, [(b, mid) for b in near], name="lock_bands_near"))
    band = min((b for (b, _) in fmid), key=lambda b: abs(fmid[(b, mid)] - F_TARGET))
    # That band over the window: Kvco and the preset vctrl by interpolation.
    vs = [lo, 0.5 * (lo + mid), mid, 0.5 * (mid + hi), hi]
    fb = meas.ring_freqs(c, [(band, v) for v in vs], name="lock_tune")
    f = np.array([fb[(band, v)] for v in vs])
    if not np.all(np.diff(f) > 0):
        raise sr.SimError(f"band {band}: frequency not monotonic over the window: {f}")
    if not f[0] <= F_TARGET <= f[-1]:
        raise sr.SimError(f"band {band} does not reach {F_TARGET/1e9:.4f} GHz in the window "
                          f"({f[0]/1e9:.4f}..{f[-1]/1e9:.4f} GHz)")
    vpre = float(np.interp(F_TARGET, f, vs))
    kvco = float(np.interp(vpre, vs[1:], np.diff(f) / np.diff(vs)))   # local slope, Hz/V
    # Pump code: Icp R Kvco = 2 pi N fc, with R = R1 x rfac at this corner.
    need = 2 * np.pi * N_RATIO * FC / (R1 * c["rfac"] * kvco)
    icp = meas.pump_currents(c, list(range(16)), [vpre], name="lock_pump")
    up = {k: abs(icp[(k, vpre)][0]) for k in range(16)}
    code = min(range(16), key=lambda k: abs(np.log(up[k] / need)))
    return {"band": band, "vpre": vpre, "kvco": kvco, "code": code, "icp": up[code],
            "icp_need": need, "f_band": f, "v_band": vs}


# ---------------------------------------------------------------- the whole deck
def ref_source(vdd_expr="{vdd}", t_step=None, step_ps=STEP_PS, t_ref0=T_PFD_EN + 1e-9):
    """PWL reference: 250 MHz, 10 ps edges; edges from t_step on come step_ps late (a reference
    phase step, for the model comparison; none when t_step is None).

    The first rising edge is at t_ref0: the lock bench puts it on the divider's first output edge
    after the PFD's release (pre_run), so the loop starts near phase as well as near frequency.
    """
    pts = ["0 0"]
    t, per, tr = t_ref0, 1 / F_REF, 10e-12
    while t < T_STOP:
        d = step_ps * 1e-12 if t_step is not None and t >= t_step else 0.0
        a = t + d
        pts += [f"{a - tr / 2:.6e} 0", f"{a + tr / 2:.6e} {vdd_expr}",
                f"{a + per / 2 - tr / 2:.6e} {vdd_expr}", f"{a + per / 2 + tr / 2:.6e} 0"]
        t += per
    return "Vref ref vss PWL(" + " ".join(pts) + ")\n"


def whole_deck(c, s, cosim_text, t_stop=T_STOP, tmax=None):
    """The corner's whole transistor deck: pll.sp, mash111 in d_cosim, the load, the sources.
    s: the set-up (band, code, vpre, and t_ref0, the first reference edge, or None to hold the
    PFD in reset for the whole run)."""
    lvl = lambda b: "{vdd}" if b else "0"   # noqa: E731
    ctl = {}
    for i, b in enumerate(bits(s["band"], 5)):
        ctl[f"band{4 - i}"] = b
    for i, b in enumerate(bits(s["code"], 4)):
        ctl[f"icp{3 - i}"] = b
    ctl.update(hold=0, vsel1=0, vsel0=1, osc_en=1, cnt_en=0, out_en=1)
    src = "".join(f"V{k} {k} vss {lvl(v)}\n" for k, v in ctl.items())
    # The PFD is held in reset while the deck starts from zero (uic: the divider's latches have no
    # unique operating point), so no pump pulse moves the precharged vctrl before the ring and the
    # divider run; it is enabled before the first reference edge.
    t_ref0 = s.get("t_ref0")
    if t_ref0 is None:
        src += "Vpfd_en pfd_en vss 0\n"
    else:
        t_en = t_ref0 - 1e-9
        src += f"Vpfd_en pfd_en vss PWL(0 0 {t_en:.4e} 0 {t_en + 10e-12:.4e} {{vdd}})\n"
    body = f""".include {sr.ROOT}/spice/mmd.sp
.include {sr.ROOT}/spice/pll.sp
Vss vss 0 0
Vdd vdd vss {{vdd}}
{ref_source(t_ref0=t_ref0 if t_ref0 is not None else T_PFD_EN + 1e-9)}{src}Vstart mstart vss PWL(0 {{vdd}} {T_START:.3e} {{vdd}} {T_START + 10e-12:.3e} 0)
{cosim_text}
xpll vdd vss ref out band4 band3 band2 band1 band0 icp3 icp2 icp1 icp0 p3 p2 p1 p0
+ hold vsel1 vsel0 pfd_en osc_en cnt_en out_en fdiv c16 q3 q2 q1 q0 vctrl pll
* the load: the next stage, a copy of obuf's last stage (36+36 fins); its own output carries 4 fF
* (a 36-fin driver into 0.15 fF alone is too stiff for the trapezoidal steps)
* (on its own supply vddl: i(vdd) is the IP's current alone)
Vddl vddl vss {{vdd}}
Nldp outl out vddl vddl pmos_lvt nfin=36
Nldn outl out vss vss nmos_lvt nfin=36
Cw_outl outl vss {{cwire}}
Cl_outl outl vss 4f
.ic v(vdd)={c['vdd']} v(vctrl)={s['vpre']:.4f} v(xpll.xlf.c1n)={s['vpre']:.4f}
"""
    tmax = tmax or 1 / F_TARGET / 50
    # xtrtol: ngspice lowers trtol from 7 to 1 for the whole circuit when XSPICE devices (here the
    # modulator's bridges) are present; the steps are bounded by TMAX (period/50) anyway, and
    # trtol 7 cuts the rejected points (5 ns at tt: 1900 points with 277 rejected -> 1412 with 1).
    control = f"""set xtrtol=7
tran {tmax:.3e} {t_stop:.3e} 0 {tmax:.3e} uic
wrdata {c['dir']}/lock_wave.txt v(out) v(fdiv) v(vctrl) v(p3) v(p2) v(p1) v(p0) v(ref) i(vdd)
"""
    return body, control


def rising(t, v, th):
    """Times of the rising crossings of th, linearly interpolated."""
    b = v > th
    i = np.where(~b[:-1] & b[1:])[0]
    return t[i] + (th - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def sequence_period():
    """The period, in fdiv cycles, of the modulator's P sequence after its first 64 steps."""
    from mash111 import mash111
    seq, _ = mash111(NINT, NFRAC, 64 + 4096, MODE, SEEDS)
    seq = seq[64:]
    for per in range(1, 2049):
        if seq[per:] == seq[:-per]:
            return per
    raise sr.SimError("the modulator's sequence does not repeat within 2048 cycles")


def phase_offsets(k):
    """x[j] for j < k: where the divider's j-th edge after the modulator's release lies, in ring
    periods, against a reference at the mean ratio, less the mean of x over the modulator's
    repeating pattern. Interval j lasts 16 + P[j-1] ring periods (NINT for j = 0, P held at
    its reset value until the first edge after the release; benches/cosim.py)."""
    from mash111 import mash111
    per = sequence_period()
    m = max(k, 64 + per)
    p, _ = mash111(NINT, NFRAC, m, MODE, SEEDS)
    n = np.array([NINT] + [16 + v for v in p[:m - 1]], dtype=float)
    x = np.concatenate([[0.0], np.cumsum(n)]) - N_RATIO * np.arange(m + 1)
    return x[:k] - x[64:64 + per].mean()


def analyse(c, wave):
    d = np.loadtxt(wave)
    t = d[:, 0]
    vdd = c["vdd"]
    out, fdiv, vctrl = d[:, 1], d[:, 3], d[:, 5]
    p = [d[:, 7 + 2 * k] for k in range(4)]
    eo = rising(t, out, vdd / 2)
    # Mean output frequency: output cycles between two fdiv edges that lie a whole number of the
    # modulator's periods apart (same point of its sequence, so its periodic phase pattern cancels),
    # over the measuring window, divided by the time between those edges.
    ef_all = rising(t, fdiv, vdd / 2)
    ew = ef_all[(ef_all >= T_MEAS[0]) & (ef_all <= T_MEAS[1])]
    per = sequence_period()
    m = (len(ew) - 1) // per * per
    if m < per:
        raise sr.SimError(f"{len(ew)} fdiv edges in the window: fewer than one modulator period ({per})")
    ta, tb = ew[0], ew[m]
    cycles = int(np.sum((eo > ta) & (eo <= tb)))
    f_mean = cycles / (tb - ta)
    ppm = (f_mean / F_TARGET - 1) * 1e6
    # P at the mmd pins, read half a reference period after each fdiv edge from the modulator's
    # release on, against the model: P after the k-th rising edge after the release is the
    # model's P[k-1] (benches/cosim.py), so the comparison needs no alignment search.
    from mash111 import mash111
    ef = rising(t, fdiv, vdd / 2)
    ef = ef[ef > T_START]
    ts = ef + 0.5 / F_REF
    ts = ts[ts < t[-1]]
    pins = sum((np.interp(ts, t, p[k]) > vdd / 2).astype(int) << (3 - k) for k in range(4))
    model, _ = mash111(NINT, NFRAC, len(pins), MODE, SEEDS)
    p_miss = int(np.sum(pins != np.array(model)))
    vc_win = vctrl[(t >= T_MEAS[0]) & (t <= T_MEAS[1])]
    # Supply power over the same whole patterns (the IP's own vdd; the load has its own supply):
    # the mean of i(vdd) by the trapezoidal rule, times vdd.
    w = (t >= ta) & (t <= tb)
    i_vdd = d[:, 17]
    p_mean = abs(float(np.sum(0.5 * (i_vdd[w][1:] + i_vdd[w][:-1]) * np.diff(t[w])) / (tb - ta))) * vdd
    # The same count over successive stretches of whole patterns: how the error settles.
    trend = []
    ea = ef_all[ef_all >= T_PFD_EN + 10e-9]
    step = max(per, int(round(50e-9 * F_REF / per)) * per)
    for i in range(0, len(ea) - step, step):
        n = int(np.sum((eo > ea[i]) & (eo <= ea[i + step])))
        trend.append((ea[i], ea[i + step], (n / (ea[i + step] - ea[i]) / F_TARGET - 1) * 1e6))
    return {"trend": trend, "p_w": p_mean, "ppm": ppm, "f_mean": f_mean, "p_miss": p_miss, "p_cycles": len(pins),
            "cycles": cycles, "fdiv_periods": m, "vc_min": float(vc_win.min()), "vc_max": float(vc_win.max()),
            "vc_mean": float(vc_win.mean()), "t": t, "vctrl": vctrl, "out_edges": eo}


# TMAX as fractions of the output period, tried in turn when ngspice stops with "timestep too
# small": 50 steps a ring cycle first (the architecture's rule for frequency), then finer grids.
# At ff_cold the start from zero stops at 72 ps with 3.6 ps, and again at 1.56 ns without the
# modulator's bridges: Newton fails to converge at one time point even as the step falls by 8^13
# (itl4, gmin, rshunt, vntol and abstol change nothing; reltol 1e-4 or another grid passes), so a
# different grid, not a smaller tolerance, is the way round. Every grid keeps >= 50 steps a cycle.
STEPS_PER_CYCLE = (50, 60, 75, 100, 140)


def run_deck(c, s, cos, name, t_stop=T_STOP):
    """Run the whole deck with TMAX = period/50; if ngspice stops with "timestep too small", run it
    again from the start on the next grid of STEPS_PER_CYCLE. The grid that ran is kept in
    s['grid'], so the next deck of the same call (the pre-run's, then the whole run) starts on it.
    Returns the TMAX that ran.

    The line printed for a retry names the grid and the log but does not quote ngspice's message:
    signoff voids a run whose output carries simulator error text, and the retried run is the one
    that counts (its own log is read by spicerun as usual)."""
    k0 = s.get("grid", 0)
    for k in range(k0, len(STEPS_PER_CYCLE)):
        tmax = 1 / F_TARGET / STEPS_PER_CYCLE[k]
        body, control = whole_deck(c, s, cos, t_stop, tmax)
        try:
            sr.run(c, name, body, control)
            s["grid"] = k
            return tmax
        except sr.SimError as e:
            if "timestep too small" not in str(e).lower() or k == len(STEPS_PER_CYCLE) - 1:
                raise
            sr.info(f"{name} {c['name']}: the run on {STEPS_PER_CYCLE[k]} steps a cycle "
                    f"(TMAX {tmax*1e12:.2f} ps) did not reach its end (its log: {name}.log, kept as "
                    f"{name}_grid{STEPS_PER_CYCLE[k]}.log); again on {STEPS_PER_CYCLE[k + 1]}")
            log = os.path.join(c["dir"], name + ".log")
            if os.path.exists(log):
                os.replace(log, os.path.join(c["dir"], f"{name}_grid{STEPS_PER_CYCLE[k]}.log"))
    raise sr.SimError(f"{name}: no run")


def pre_run(c, s, cos, tag):
    """A short run of the same deck with the PFD held in reset: the ring's frequency in the deck
    itself (T_SETTLED to T_PFD_EN) corrects the preset vctrl by the measured Kvco, and the divider's first
    output edge after T_PFD_EN sets the first reference edge, so the loop starts near frequency and
    near phase (design review R9: start acquired). Sets s['vpre'] and s['t_ref0']."""
    s["t_ref0"] = None
    run_deck(c, s, cos, tag + "_pre", T_PRE)
    d = np.loadtxt(os.path.join(c["dir"], "lock_wave.txt"))
    t = d[:, 0]
    eo = rising(t, d[:, 1], c["vdd"] / 2)
    e = eo[(eo > T_SETTLED) & (eo < T_PFD_EN)]
    if len(e) < 20:
        raise sr.SimError(f"pre-run: {len(e)} output edges between {T_SETTLED*1e9:.0f} and "
                          f"{T_PFD_EN*1e9:.0f} ns: the ring did not run")
    e_early = eo[(eo > T_SETTLED - 6e-9) & (eo < T_SETTLED)]
    f_early = (len(e_early) - 1) / (e_early[-1] - e_early[0]) if len(e_early) > 2 else 0.0
    f_pre = (len(e) - 1) / (e[-1] - e[0])
    v_old = s["vpre"]
    s["vpre"] = v_old + (F_TARGET - f_pre) / s["kvco"]
    ef = rising(t, d[:, 3], c["vdd"] / 2)
    ef = ef[ef > T_START]
    k0 = int(np.sum(ef <= T_PFD_EN + 0.5e-9))
    if k0 >= len(ef):
        raise sr.SimError("pre-run: no divider edge after the PFD's earliest release")
    # The corrected preset moves the ring's frequency from t = 0: that edge moves with it. The
    # reference edge goes where the locked loop will have it: edge k0 of the modulator's pattern
    # sits (x[k0] - mean x) ring periods off the pattern's mean phase (phase_offsets), and the
    # locked loop holds the mean phase error at zero, so the loop starts at its mean phase (a start
    # on the edge itself costs the loop a 1.25-cycle phase step at tt, which its integral path
    # takes 0.3 us and more to absorb).
    x = phase_offsets(k0 + 1)
    s["k0"] = k0
    s["t_ref0"] = float(ef[k0]) * f_pre / F_TARGET - x[k0] / F_TARGET
    if abs(f_early / f_pre - 1) > 0.01:
        raise sr.SimError(f"pre-run: the ring is still settling at {T_SETTLED*1e9:.0f} ns "
                          f"({f_early/1e9:.4f} GHz before, {f_pre/1e9:.4f} GHz after)")
    sr.info(f"{tag} {c['name']}: pre-run: ring {f_pre/1e9:.5f} GHz at vctrl {v_old:.4f} V, "
            f"preset now {s['vpre']:.4f} V; first reference edge at {s['t_ref0']*1e9:.3f} ns "
            f"(divider edge {s['k0']} after the modulator's release, {-x[s['k0']]:+.2f} ring periods)")


def lock_bench(c, meas, cosim, tag="lock"):
    t0 = time.time()
    s = setup_loop(c, meas)
    t1 = time.time()
    sr.info(f"{tag} {c['name']}: band {s['band']}, pump code {s['code']} "
            f"({s['icp']*1e6:.1f} uA, wanted {s['icp_need']*1e6:.1f} uA), "
            f"Kvco {s['kvco']/1e9:.3f} GHz/V, preset vctrl {s['vpre']:.4f} V, "
            f"block measurements {t1 - t0:.0f} s")
    cos = cosim(c["dir"], NINT, NFRAC, MODE, SEEDS)
    pre_run(c, s, cos, tag)
    tmax = run_deck(c, s, cos, tag + "_deck")
    t2 = time.time()
    a = analyse(c, os.path.join(c["dir"], "lock_wave.txt"))
    sr.info(f"{tag} {c['name']}: mean output {a['f_mean']/1e9:.6f} GHz ({a['cycles']} cycles in "
            f"{a['fdiv_periods']} fdiv periods within {T_MEAS[0]*1e6:.2f}-{T_MEAS[1]*1e6:.2f} us); vctrl {a['vc_min']:.3f}..{a['vc_max']:.3f} V; "
            f"P at the mmd pins differs from the model's sequence in {a['p_miss']} of "
            f"{a['p_cycles']} cycles; whole deck {t2 - t1:.0f} s at TMAX {tmax*1e12:.2f} ps, "
            f"bench {t2 - t0:.0f} s")
    sr.info(f"{tag} {c['name']}: output frequency error by stretch of whole patterns: " + ", ".join(
        f"{ta*1e6:.3f}-{tb*1e6:.3f} us {e:+.1f} ppm" for ta, tb, e in a["trend"]))
    sr.figure("freq_error_ppm", abs(a["ppm"]), "{:.2f}")
    sr.figure("p_pin_mismatches", a["p_miss"], "{:d}")
    sr.figure("lock_wall_s", t2 - t0, "{:.0f}")
    return s, a


def power_bench(c, meas, cosim):
    """Bench `power` (row power, tt): the same whole deck locked at 6.5 GHz (N = 26, integer mode,
    the highest ratio), the IP's supply power over the lock window. The reference source, the
    modulator (d_cosim: its power is the logic's, from the flow when it is built) and the output's
    next stage (on its own supply) are outside the figure."""
    set_ratio(26, 0, "int")
    s, a = lock_bench(c, meas, cosim, tag="power")
    if abs(a["ppm"]) > 100:
        raise sr.SimError(f"power: the loop is not locked at {F_TARGET/1e9:.3f} GHz "
                          f"({a['ppm']:+.1f} ppm over {T_MEAS[0]*1e6:.2f}-{T_MEAS[1]*1e6:.2f} us)")
    sr.info(f"power {c['name']}: {a['p_w']*1e3:.3f} mW from vdd {c['vdd']} V at "
            f"{a['f_mean']/1e9:.4f} GHz, mean over {a['fdiv_periods']} locked fdiv periods")
    sr.figure("total_mw", a["p_w"] * 1e3, "{:.3f}")


def cost_bench(c, meas, cosim, t_stop=50e-9):
    """Design review R9: the whole deck's cost per simulated ns and its real time step, and the
    projection to the lock bench's 1.0 us (bench `cost`, run at tt and ss_cold before the long run)."""
    s = setup_loop(c, meas)
    s["t_ref0"] = T_PFD_EN + 1e-9
    cos = cosim(c["dir"], NINT, NFRAC, MODE, SEEDS)
    t0 = time.time()
    tmax = run_deck(c, s, cos, "cost_deck", t_stop)
    wall = time.time() - t0
    n = len(np.loadtxt(os.path.join(c["dir"], "lock_wave.txt"), usecols=0))
    sr.info(f"cost {c['name']}: {t_stop*1e9:.0f} ns simulated in {wall:.1f} s, {n} time points; "
            f"projected {wall / (t_stop * 1e9) * T_STOP * 1e9 / 60:.1f} min for {T_STOP*1e6:.1f} us")
    sr.figure("wall_s_per_ns", wall / (t_stop * 1e9), "{:.3f}")
    sr.figure("mean_step_ps", t_stop / n * 1e12, "{:.3f}")
    sr.figure("projected_lock_min", wall / (t_stop * 1e9) * T_STOP * 1e9 / 60, "{:.2f}")


def main(argv):
    what = argv[1] if len(argv) > 1 else "lock"
    import cosim
    import pumplib
    import vcolib

    class Meas:
        ring_freqs = staticmethod(vcolib.ring_freqs)
        pump_currents = staticmethod(pumplib.pump_currents)
    c = sr.corner()
    if what == "cost":
        cost_bench(c, Meas, cosim.mash_cosim)
    elif what == "lock":
        s, a = lock_bench(c, Meas, cosim.mash_cosim)
        plot_lock(a, os.path.join(c["dir"], "lock.png"), f"whole transistor loop, {c['name']}, "
                  f"band {s['band']}, code {s['code']}, N = {N_RATIO}")
    elif what == "loop":
        import loopbench
        try:
            loopbench.loop_bench(c)
        except ValueError as e:
            raise sr.SimError(str(e)) from e
    elif what == "power":
        power_bench(c, Meas, cosim.mash_cosim)
    else:
        raise SystemExit(f"unknown run {what}")


def plot_lock(a, png, title):
    """Lock transient: vctrl and the output frequency (over each 16 output cycles) against time."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    ax[0].plot(a["t"] * 1e6, a["vctrl"], lw=0.8)
    ax[0].set_ylabel("vctrl (V)")
    e = a["out_edges"]
    k = 16
    fm = k / (e[k:] - e[:-k])
    ax[1].plot(e[k:] * 1e6, fm / 1e9, lw=0.6)
    ax[1].axhline(F_TARGET / 1e9, color="k", lw=0.5, ls="--")
    ax[1].set_ylabel("f_out (GHz)")
    ax[1].set_xlabel("time (us)")
    ax[0].set_title(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(png, dpi=90)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except sr.SimError as e:
        print(f"lock bench failed: {e}".replace("=", ":"), file=sys.stderr)
        sys.exit(1)
