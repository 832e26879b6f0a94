"""Deck builder and measurements of the divider path, for benches/mmd.py.

The divider under test is spice/mmd.sp (four 2/3 cells, P register) and the retime cell, wired as
in spice/pll.sp: xmmd vdd vss ck p3 p2 p1 p0 mout mmd; xret vdd vss mout ck fdiv retime. The
rising edge of fdiv is the fdiv edge. fdiv drives one inverter (the PFD's input) and an XSPICE
clock input (the MASH's d_cosim bridge, no load).

P is applied the way the loop applies it. An XSPICE d_state machine clocked by fdiv steps through
the recorded sequence, so P changes a few ps after each rising fdiv edge (adc_bridge at vdd/2,
1 ps clock delay, dac_bridge edges of 5 ps). The machine is held in state 0 until the P
register's second load after power-up (the first can belong to the power-up state), so state k
is the P of counted period k at every corner, whatever the start-up. It stops the transient one
ring cycle after the last counted fdiv edge, so a run is as long as its own periods. analyse()
checks the timing of P against the simulated fdiv edges.

Timing rule of the divider (spice/mmd.sp): the period that starts at fdiv edge j lasts 16 + P ring
cycles, P being the value at the p pins just before edge j (set by the logic after edge j-1).
"""
import os

import numpy as np

import spicerun as sr

MMD_SP = os.path.join(sr.ROOT, "spice", "mmd.sp")
T_SKIP = 2            # ring cycles of power-up glitches (uic start) ignored
PDELAY_MAX = 40e-12   # a p pin must change within this time after its fdiv edge
CK_SHARP = 3          # ck = tanh(CK_SHARP sin(2 pi f t)), scaled to the rails
# Largest time step, then the retries. The step is absolute because the gate delays and the
# solver's trouble are: above ~5 ps the BSIM-CMG decks stop on a time step too small.
STEPS = (4.5e-12, 3.3e-12, 2.5e-12)
# Looser than the default 1e-3: the steps are set by the ceiling, and this saves Newton iterations
# at each one. The margins and counts it moves are in doc/dev/div-notes.md (Bench cost, third cut).
RELTOL = 3e-3
VECTORS = ["ck", "mout", "fdiv", "xret.ckd", "xmmd.mo3", "p3", "p2", "p1", "p0"]

# internal nodes probed by run_sequence(probes=True): cell 0's co (a TSPC stage-3 node that floats
# while ck is low and clocks cell 1), cell 3's clock co2 and its four dynamic C2MOS nodes (the
# divider's longest holds: ~11 ring cycles)
PROBES = ["xmmd.co0", "xmmd.co2", "xmmd.x3.ma", "xmmd.x3.mb", "xmmd.x3.sa", "xmmd.x3.sb"]


def _cross(t, v, th, rising):
    """Times where v crosses th (linear interpolation), rising or falling."""
    s = v > th
    idx = np.where(s[1:] & ~s[:-1])[0] if rising else np.where(~s[1:] & s[:-1])[0]
    return t[idx] + (th - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def _state_file(path, seq, n_periods):
    """d_state table: state k drives seq[k] on p3..p0 and steps to k + 1 at each clock edge, but
    state 0 only once its input (armed) is set. The fifth output (done) is set from state
    n_periods + 1 on, after the last counted fdiv edge."""
    with open(path, "w") as f:
        f.write("* P sequence for the mmd bench: state k drives P[k] on p3 p2 p1 p0, then done\n")
        for k, p in enumerate(seq):
            bits = " ".join("1s" if (p >> b) & 1 else "0s" for b in (3, 2, 1, 0))
            bits += " 1s" if k > n_periods else " 0s"
            nxt = min(k + 1, len(seq) - 1)
            f.write(f"{k} {bits} 0 -> {nxt if k else 0}\n")
            f.write(f"{k} {bits} 1 -> {nxt}\n")


def _deck(c, f_ck, name, seq, n_periods):
    """Deck body: supply, ideal ck, P source, mmd + retime, fdiv load."""
    tck = 1.0 / f_ck
    sf = os.path.join(c["dir"], name + "_p.txt")
    _state_file(sf, seq, n_periods)
    tarm = T_SKIP * tck
    body = [f".include {MMD_SP}",
            "Vdd vdd 0 {vdd}",
            "* ck: ideal rail-to-rail clock with smooth edges (10-90 % in 12 % of the period) and",
            "* 50 % duty. A pulse source puts four breakpoints in every ring cycle, each followed",
            "* by a run of short steps.",
            f"Bck ck 0 v={{vdd / 2 * (1 - tanh({CK_SHARP} * sin({2 * np.pi * f_ck:.9e} * time))"
            f" / tanh({CK_SHARP}))}}",
            "xmmd vdd 0 ck p3 p2 p1 p0 mout mmd",
            "xret vdd 0 mout ck fdiv retime",
            "* fdiv load: one inverter for the PFD's input (the MASH's bridge adds none)",
            "Nlp fdivb fdiv vdd vdd pmos_lvt nfin=2",
            "Nln fdivb fdiv 0 0 nmos_lvt nfin=2",
            "Cw_fdivb fdivb 0 {cwire}",
            "* P: a state machine clocked by fdiv, armed by the second load (rising mo3) after",
            "* T_SKIP ring cycles. The first load can still belong to the power-up state: at",
            "* ff_cold an fdiv edge followed it within 0.2 ring cycles.",
            f"Varm arm 0 pwl(0 0 {tarm:.6e} 0 {tarm + 1e-12:.6e} {{vdd}})",
            "Vzero pz 0 0",
            "Aadc [fdiv xmmd.mo3 arm pz] [dfdiv dmo3 darm dz] adc_p",
            "Aarm1 darm dmo3 NULL NULL darm1 NULL dff_p",
            "Aarm2 darm1 dmo3 NULL NULL den NULL dff_p",
            "Ast [den] dfdiv dz [dp3 dp2 dp1 dp0 ddone] st_p",
            "Adac [dp3 dp2 dp1 dp0] [p3 p2 p1 p0] dac_p",
            "* done ramps over two ring cycles and stops the run at its middle",
            "Adone [ddone] [done] done_p",
            ".model adc_p adc_bridge(in_low={vdd/2} in_high={vdd/2} "
            "rise_delay=1e-12 fall_delay=1e-12)",
            ".model dac_p dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} "
            "t_rise=5e-12 t_fall=5e-12)",
            f".model done_p dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise={2 * tck:.6e} "
            f"t_fall={2 * tck:.6e})",
            ".model dff_p d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 "
            "rise_delay=1e-12 fall_delay=1e-12)",
            f'.model st_p d_state(clk_delay=1e-12 reset_delay=1e-12 state_file="{sf}" '
            "reset_state=0)",
            f".options reltol={RELTOL:g}"]
    return "\n".join(body) + "\n"


def _cycles(seq, n_periods):
    """Upper bound of the run in ring cycles (it normally stops on done): power-up glitches, up to
    three periods before the second load, 8 cycles from that load to the fdiv edge, the counted
    periods and 4 cycles of margin."""
    return T_SKIP + 3 * 31 + 8 + sum(16 + p for p in seq[:n_periods]) + 4


def _simulate(c, f_ck, name, seq, n_periods, extra=()):
    tck = 1.0 / f_ck
    tstop = _cycles(seq, n_periods) * tck
    wr = os.path.join(c["dir"], name + ".txt")
    vecs = VECTORS + list(extra)
    body = _deck(c, f_ck, name, seq, n_periods)

    def deck(tmax):
        return body, "\n".join([
            "set wr_singlescale", "set wr_vecnames",
            "stop when v(done) > 0.5",
            f"tran {tmax:.6e} {tstop:.6e} 0 {tmax:.6e} uic",
            f"wrdata {wr} i(vdd)" + "".join(f" v({x})" for x in vecs)])

    sr.run_ladder(c, name, deck, STEPS)
    d = np.loadtxt(wr, skiprows=1)
    if not os.environ.get("MMDLIB_KEEP"):
        os.remove(wr)      # waveforms are not kept
    if d.ndim != 2 or d.shape[0] < 100 or d.shape[1] != 2 + len(vecs):
        raise sr.SimError(f"{name}: waveform file has shape {d.shape}")
    w = {"t": d[:, 0], "idd": d[:, 1], "points": d.shape[0]}
    for i, x in enumerate(vecs):
        w[x.replace("xret.", "").replace("xmmd.mo3", "mo3")] = d[:, 2 + i]
    return w


def analyse(c, f_ck, w, n_periods, seq):
    """Period errors, retime margins, delays; raises SimError when the run cannot be judged."""
    t, vh = w["t"], c["vdd"] / 2
    tck = 1.0 / f_ck
    ckr = _cross(t, w["ck"], vh, True)
    fr = _cross(t, w["fdiv"], vh, True)
    ff = _cross(t, w["fdiv"], vh, False)
    mr = _cross(t, w["mout"], vh, True)
    mf = _cross(t, w["mout"], vh, False)
    sdf = _cross(t, w["ckd"], vh, False)          # the retime's sampling instants
    # periods are counted from the first fdiv edge after the P register's second load after
    # the power-up glitches (rising mo3 after T_SKIP cycles), the edge that also arms the P
    # sequence
    lr = _cross(t, w["mo3"], vh, True)
    lr = lr[lr > T_SKIP * tck]
    if len(lr) < 2:
        raise sr.SimError("the P register was loaded fewer than twice (rising mo3)")
    first = np.where(fr > lr[1])[0]
    if len(first) == 0 or len(fr) < first[0] + n_periods + 1:
        raise sr.SimError(f"only {len(fr)} fdiv edges, {n_periods + 1} needed after the first"
                          " load of the P register")
    k0 = first[0]

    # P at the pins: a bit per pin, read just before each fdiv edge
    def p_at(tx):
        return sum((1 << b) for b in (3, 2, 1, 0) if np.interp(tx, t, w[f"p{b}"]) > vh)

    res = {}
    edges = fr[k0:k0 + n_periods + 1]
    errs, lens, ps = 0, [], []
    for j in range(n_periods):
        # ring cycles in the period: rising ck edges between the two fdiv edges (the retime
        # samples on the falling edge, so no ck edge is near an fdiv edge); the time over the
        # ck period must agree within 0.1 (no runt or double fdiv edge)
        n_cyc = int(np.sum((ckr > edges[j]) & (ckr <= edges[j + 1])))
        p = p_at(edges[j] - 1e-12)
        lens.append(n_cyc)
        ps.append(p)
        if abs((edges[j + 1] - edges[j]) / tck - n_cyc) > 0.1 or n_cyc != 16 + p:
            errs += 1
    res["errors"] = errs
    res["startup_cycles"] = edges[0] / tck
    res["lengths"] = lens
    res["p_used"] = ps

    # the stimulus: P is seq[0] up to the first counted edge and seq[k] before counted edge k,
    # and each p pin changes within PDELAY_MAX after an fdiv edge
    for j in range(min(len(fr), k0 + len(seq))):
        want = seq[max(0, j - k0)]
        if p_at(fr[j] - 1e-12) != want:
            raise sr.SimError(f"stimulus: P before fdiv edge {j} is {p_at(fr[j] - 1e-12)},"
                              f" the sequence says {want}")
    dly = []
    for b in (3, 2, 1, 0):
        for tx in np.concatenate([_cross(t, w[f"p{b}"], vh, True),
                                  _cross(t, w[f"p{b}"], vh, False)]):
            prev = fr[fr < tx]
            if len(prev) == 0 or tx - prev[-1] > PDELAY_MAX:
                raise sr.SimError(f"stimulus: p{b} changed at {tx:.4e} s, not just after an"
                                  " fdiv edge")
            dly.append(tx - prev[-1])
    res["p_delay_ps"] = (1e12 * min(dly), 1e12 * max(dly)) if dly else None

    # the P register's load (rising mo3) against the fdiv edges: the time the logic has from a
    # rising fdiv edge to the load (setup) and from the load to the next fdiv edge, after which
    # it may change P again (hold)
    ld = lr[(lr > edges[0]) & (lr < edges[-1])]
    res["p_setup_ps"] = 1e12 * min(tl - fr[fr < tl][-1] for tl in ld)
    res["p_hold_ps"] = 1e12 * min(fr[fr > tl][0] - tl for tl in ld)

    # retime margins at the sampling instants (falling ckd at vdd/2), mout edges at vdd/2
    t0, t1 = edges[0], edges[-1]
    mt = np.sort(np.concatenate([mr, mf]))
    mt = mt[(mt > t0) & (mt < t1)]
    setup = [sdf[sdf > x][0] - x for x in mt]
    hold = [x - sdf[sdf < x][-1] for x in mt]
    res["setup_ps"] = 1e12 * min(setup)
    res["hold_ps"] = 1e12 * min(hold)

    # mout delay from the rising ck edge, per period (spread over P)
    dm = np.array([x - ckr[ckr < x][-1] for x in mr[(mr > t0) & (mr < t1)]])
    res["mout_delay_ps"] = (1e12 * dm.min(), 1e12 * dm.max())
    res["mout_spread_ps"] = 1e12 * (dm.max() - dm.min())

    # fdiv: delay from the falling ck edge, and its high time in ring cycles
    ckf = _cross(t, w["ck"], vh, False)
    dq = [x - ckf[ckf < x][-1] for x in fr[(fr > t0) & (fr < t1)]]
    res["fdiv_delay_ps"] = (1e12 * min(dq), 1e12 * max(dq))
    hi = [ff[ff > x][0] - x for x in fr[(fr > t0) & (fr < t1)] if np.any(ff > x)]
    res["fdiv_high_cycles"] = (min(hi) / tck, max(hi) / tck)

    # supply power over the counted periods
    i = (t >= t0) & (t <= t1)
    res["power_uw"] = -1e6 * c["vdd"] * np.trapezoid(w["idd"][i], t[i]) / (t[i][-1] - t[i][0])
    res["t_first"] = t0
    return res


def node_levels(c, f_ck, w, t_first):
    """Noise on the nodes that float (from run_sequence(probes=True)'s waveforms) over the counted
    periods (from t_first, the first counted fdiv edge), in mV from the rail each should hold:
      co0_mv: cell 0's co during ck low (its TSPC stage 3 floats; it clocks cell 1): in each ring
              cycle, the larger of max(v) on a low cycle and vdd - min(v) on a high one over the
              ck-low half; a cycle that crosses vdd/2 there counts as vdd.
      hold_mv: cell 3's dynamic nodes over their hold phases (ma, mb while co2 is high, sa, sb
              while co2 is low), from 0.3 ring periods after the co2 edge to 0.05 before the
              next: the largest distance from the rail the node held at the start.
      droop_mv: the largest change over one such hold (leakage)."""
    t, vdd = w["t"], c["vdd"]
    vh = vdd / 2
    tck = 1.0 / f_ck
    ckr = _cross(t, w["ck"], vh, True)
    co0 = 0.0
    for a in ckr[(ckr > t_first)][:-1]:
        i = (t >= a + 0.5 * tck) & (t <= a + 0.98 * tck)
        if not np.any(i):
            raise sr.SimError("node_levels: no time points in a ck-low half")
        lo, hi = w["xmmd.co0"][i].min(), w["xmmd.co0"][i].max()
        co0 = max(co0, vdd if lo < vh < hi else (hi if hi < vh else vdd - lo))
    r2 = _cross(t, w["xmmd.co2"], vh, True)
    f2 = _cross(t, w["xmmd.co2"], vh, False)
    r2, f2 = r2[r2 > t_first], f2[f2 > t_first]
    hold, droop, n = 0.0, 0.0, 0
    for nodes, starts, ends in ((("xmmd.x3.ma", "xmmd.x3.mb"), r2, f2),
                                (("xmmd.x3.sa", "xmmd.x3.sb"), f2, r2)):
        for a in starts:
            nxt = ends[ends > a]
            if len(nxt) == 0:
                continue
            t0, t1 = a + 0.3 * tck, nxt[0] - 0.05 * tck
            if t1 <= t0:
                raise sr.SimError("node_levels: a co2 phase shorter than 0.35 ring periods")
            i = (t >= t0) & (t <= t1)
            for x in nodes:
                v = w[x][i]
                v0, v1 = np.interp(t0, t, w[x]), np.interp(t1, t, w[x])
                hold = max(hold, vdd - v.min() if v0 > vh else v.max())
                droop = max(droop, abs(v1 - v0))
                n += 1
    if n == 0:
        raise sr.SimError("node_levels: no hold phase of cell 3 found")
    return {"co0_mv": 1e3 * co0, "hold_mv": 1e3 * hold, "droop_mv": 1e3 * droop}


def run_sequence(c, f_ck, seq, name, n_periods, probes=False):
    """mmd + retime at f_ck, counted period k holding P = seq[k]. probes=True adds
    node_levels()' figures to the result."""
    if len(seq) < n_periods + 2:
        raise sr.SimError("P sequence shorter than the run")
    w = _simulate(c, f_ck, name, seq, n_periods, extra=PROBES if probes else ())
    res = analyse(c, f_ck, w, n_periods, seq)
    res["points"] = w["points"]
    if probes:
        res.update(node_levels(c, f_ck, w, res["t_first"]))
    return res
