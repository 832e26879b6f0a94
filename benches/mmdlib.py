"""The divider path's deck builder and measurements, shared by benches/mmd.py and the vco bench.

The divider under test is spice/mmd.sp (four 2/3 cells, P register) and the retime cell, as the
loop wires them (spice/pll.sp): xmmd vdd vss ck p3 p2 p1 p0 mout mmd; xret vdd vss mout ck fdiv
retime. The rising edge of fdiv is the fdiv edge. fdiv drives one inverter (stand-in for the PFD's
input) and an XSPICE clock input (stand-in for the MASH's d_cosim bridge: no load).

P is applied the way the loop applies it: an XSPICE d_state machine clocked by fdiv itself steps
through the recorded sequence, so P changes a few ps after each rising fdiv edge as the simulated
edges fall (adc_bridge at vdd/2, 1 ps clock delay, dac_bridge edges of 5 ps). Its timing is
checked against the simulated fdiv edges in analyse().

Timing rule of the divider (spice/mmd.sp): the period that starts at fdiv edge j lasts 16 + P ring
cycles, P being the value at the p pins just before edge j (set by the logic after edge j-1).

Public:
    mmd_period_errors(c, f_ck, p, n_periods, name) -> int
        for the vco bench: builds its own deck (this divider + retime, ck from an ideal
        rail-to-rail pulse source at f_ck, static P = p), runs it at corner c and returns the
        count of fdiv periods whose length differs from 16 + p ring cycles, over n_periods
        periods after the P register's first load. Raises SimError when it cannot measure.
    mmd_hook(ck, p, tag) -> (netlist text, vectors); hook_errors(c, t, cols, n_periods) -> int
        the same count with the divider clocked by a node of a larger deck (the ring's ck).
    run_sequence(c, f_ck, plist, p_init, name) -> dict of measurements (used by benches/mmd.py)
"""
import os

import numpy as np

import spicerun as sr

MMD_SP = os.path.join(sr.ROOT, "spice", "mmd.sp")
T_SKIP = 2        # ring cycles of power-up glitches (uic start) ignored
T_LEVELS = 40     # ring cycles of start-up (uic, one period of the P register's power-up value)
                  # left out of node_levels()
PDELAY_MAX = 40e-12   # a p pin must change within this time after its fdiv edge


def _cross(t, v, th, rising):
    """Times where v crosses th (linear interpolation), rising or falling."""
    s = v > th
    idx = np.where(s[1:] & ~s[:-1])[0] if rising else np.where(~s[1:] & s[:-1])[0]
    return t[idx] + (th - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def _state_file(path, seq):
    """d_state table: state k drives seq[k] on p3..p0; every clock edge steps to k+1 (last holds)."""
    with open(path, "w") as f:
        f.write("* P sequence for the mmd bench: state k drives P[k] on p3 p2 p1 p0\n")
        for k, p in enumerate(seq):
            bits = " ".join("1s" if (p >> b) & 1 else "0s" for b in (3, 2, 1, 0))
            nxt = min(k + 1, len(seq) - 1)
            f.write(f"{k} {bits} 0 -> {nxt}\n")
            f.write(f"{k} {bits} 1 -> {nxt}\n")


def _deck(c, f_ck, name, seq=None, p_static=None):
    """Deck body: supply, ideal ck, P source, mmd + retime, fdiv load."""
    tck = 1.0 / f_ck
    tr = tck / 10
    body = [f".include {MMD_SP}",
            "Vdd vdd 0 {vdd}",
            "* ck: ideal rail-to-rail pulse, 10 % edges, 50 % duty at the mid-level",
            f"Vck ck 0 pulse(0 {{vdd}} {tck / 2:.6e} {tr:.6e} {tr:.6e} {tck / 2 - tr:.6e} {tck:.6e})",
            "xmmd vdd 0 ck p3 p2 p1 p0 mout mmd",
            "xret vdd 0 mout ck fdiv retime",
            "* fdiv load: one inverter for the PFD's input (the MASH's bridge adds none)",
            "Nlp fdivb fdiv vdd vdd pmos_lvt nfin=2",
            "Nln fdivb fdiv 0 0 nmos_lvt nfin=2",
            "Cw_fdivb fdivb 0 {cwire}"]
    if seq is not None:
        sf = os.path.join(c["dir"], name + "_p.txt")
        _state_file(sf, seq)
        body += ["* P: a state machine clocked by fdiv steps through the recorded sequence",
                 "Vzero pz 0 0",
                 "Aadc [fdiv pz] [dfdiv dz] adc_p",
                 "Ast [dz] dfdiv dz [dp3 dp2 dp1 dp0] st_p",
                 "Adac [dp3 dp2 dp1 dp0] [p3 p2 p1 p0] dac_p",
                 ".model adc_p adc_bridge(in_low={vdd/2} in_high={vdd/2} "
                 "rise_delay=1e-12 fall_delay=1e-12)",
                 ".model dac_p dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} "
                 "t_rise=5e-12 t_fall=5e-12)",
                 f'.model st_p d_state(clk_delay=1e-12 reset_delay=1e-12 state_file="{sf}" '
                 "reset_state=0)"]
    else:
        for b in (3, 2, 1, 0):
            lvl = "{vdd}" if (p_static >> b) & 1 else "0"
            body.append(f"Vp{b} p{b} 0 {lvl}")
    return "\n".join(body) + "\n"


# internal nodes probed by run_sequence(probes=True): cell 0's co (a TSPC stage-3 node that floats
# while ck is low and clocks cell 1), cell 3's clock co2 and its four dynamic C2MOS nodes (the
# divider's longest holds: ~11 ring cycles)
PROBES = ["xmmd.co0", "xmmd.co2", "xmmd.x3.ma", "xmmd.x3.mb", "xmmd.x3.sa", "xmmd.x3.sb"]


def _simulate(c, f_ck, name, n_cycles, seq=None, p_static=None, extra=()):
    tck = 1.0 / f_ck
    tstop = n_cycles * tck
    wr = os.path.join(c["dir"], name + ".txt")
    ctl = ["set wr_singlescale", "set wr_vecnames",
           f"tran {tck / 50:.6e} {tstop:.6e} 0 {tck / 50:.6e} uic",
           f"meas tran iavg avg i(vdd) from={tstop / 4:.6e} to={tstop:.6e}",
           "print iavg",
           f"wrdata {wr} v(ck) v(mout) v(fdiv) v(xret.ckd) v(xmmd.mo3) "
           "v(p3) v(p2) v(p1) v(p0)" + "".join(f" v({x})" for x in extra)]
    vals, _ = sr.run(c, name, _deck(c, f_ck, name, seq, p_static), "\n".join(ctl))
    iavg = sr.need(vals, "iavg")
    d = np.loadtxt(wr, skiprows=1)
    if not os.environ.get("MMDLIB_KEEP"):
        os.remove(wr)      # waveforms are not kept
    if d.ndim != 2 or d.shape[0] < 100 or d.shape[1] != 10 + len(extra):
        raise sr.SimError(f"{name}: waveform file has shape {d.shape}")
    if d[-1, 0] < 0.999 * tstop:
        raise sr.SimError(f"{name}: transient stopped at {d[-1, 0]:.3e} s of {tstop:.3e} s")
    w = {k: d[:, i + 1] for i, k in enumerate(
        ["ck", "mout", "fdiv", "ckd", "mo3", "p3", "p2", "p1", "p0"])}
    for i, x in enumerate(extra):
        w[x] = d[:, 10 + i]
    w["t"] = d[:, 0]
    w["power_w"] = -iavg * c["vdd"]
    w["points"] = d.shape[0]
    return w


def analyse(c, f_ck, w, n_periods, seq=None):
    """Period errors, retime margins, delays; raises SimError when the run cannot be judged."""
    t, vh = w["t"], c["vdd"] / 2
    ckr = _cross(t, w["ck"], vh, True)
    tck = 1.0 / f_ck if f_ck else float(np.median(np.diff(ckr)))
    fr = _cross(t, w["fdiv"], vh, True)
    ff = _cross(t, w["fdiv"], vh, False)
    mr = _cross(t, w["mout"], vh, True)
    mf = _cross(t, w["mout"], vh, False)
    sdf = _cross(t, w["ckd"], vh, False)          # the retime's sampling instants
    # periods are counted from the first fdiv edge after the P register's first load (the
    # first rising mo3 after the power-up glitches): from there on, each period's P is defined
    lr = _cross(t, w["mo3"], vh, True)
    lr = lr[lr > T_SKIP * tck]
    if len(lr) == 0:
        raise sr.SimError("the P register was never loaded (no rising mo3)")
    first = np.where(fr > lr[0])[0]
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
    res["startup"] = [round(x / tck, 2) for x in fr[:k0 + 1]]
    res["lengths"] = lens
    res["p_used"] = ps
    if seq is not None:
        # the stimulus: P just before edge j is state j of the sequence, and each p pin changes
        # within PDELAY_MAX after an fdiv edge (checked against the simulated edges)
        for j in range(1, min(len(fr), len(seq))):
            if p_at(fr[j] - 1e-12) != seq[j]:
                raise sr.SimError(f"stimulus: P before fdiv edge {j} is {p_at(fr[j] - 1e-12)},"
                                  f" the sequence says {seq[j]}")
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
        # the P register's load (rising mo3) against the fdiv edges: the time the logic has
        # from a rising fdiv edge to the load (setup) and from the load to the next fdiv edge,
        # after which it may change P again (hold)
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
    dm = []
    for x in mr[(mr > t0) & (mr < t1)]:
        dm.append(x - ckr[ckr < x][-1])
    dm = np.array(dm)
    res["mout_delay_ps"] = (1e12 * dm.min(), 1e12 * dm.max())
    res["mout_spread_ps"] = 1e12 * (dm.max() - dm.min())
    # fdiv: delay from the falling ck edge, and its high time in ring cycles
    ckf = _cross(t, w["ck"], vh, False)
    dq = [x - ckf[ckf < x][-1] for x in fr[(fr > t0) & (fr < t1)]]
    res["fdiv_delay_ps"] = (1e12 * min(dq), 1e12 * max(dq))
    hi = [ff[ff > x][0] - x for x in fr[(fr > t0) & (fr < t1)] if np.any(ff > x)]
    res["fdiv_high_cycles"] = (min(hi) / tck, max(hi) / tck)
    res["power_uw"] = 1e6 * w["power_w"]
    return res


def _cycles(seq, n_periods):
    """Ring cycles to simulate: start-up (power-up glitches, then one period of the P register's
    power-up value, at most 31 + 2 + 3), the counted periods and one more, 4 cycles of margin."""
    return 36 + sum(16 + p for p in seq[1:n_periods + 2]) + 4


def node_levels(c, f_ck, w):
    """Noise on the nodes that float (from run_sequence(probes=True)'s waveforms), in mV from the
    rail each should hold:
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
    for a in ckr[(ckr > T_LEVELS * tck)][:-1]:
        i = (t >= a + 0.5 * tck) & (t <= a + 0.98 * tck)
        if not np.any(i):
            raise sr.SimError("node_levels: no time points in a ck-low half")
        lo, hi = w["xmmd.co0"][i].min(), w["xmmd.co0"][i].max()
        co0 = max(co0, vdd if lo < vh < hi else (hi if hi < vh else vdd - lo))
    r2 = _cross(t, w["xmmd.co2"], vh, True)
    f2 = _cross(t, w["xmmd.co2"], vh, False)
    r2, f2 = r2[r2 > T_LEVELS * tck], f2[f2 > T_LEVELS * tck]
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


def run_sequence(c, f_ck, plist, p_init, name, n_periods=40, probes=False):
    """mmd + retime at f_ck with P stepped by fdiv through [p_init] + plist. probes=True adds
    node_levels()' figures to the result."""
    seq = [p_init] + list(plist)
    if len(seq) < n_periods + 2:
        raise sr.SimError("P sequence shorter than the run")
    n_cyc = _cycles(seq, n_periods)
    w = _simulate(c, f_ck, name, n_cyc, seq=seq, extra=PROBES if probes else ())
    res = analyse(c, f_ck, w, n_periods, seq)
    res["points"] = w["points"]
    if probes:
        res.update(node_levels(c, f_ck, w))
    return res


def mmd_hook(ck, p, tag):
    """For a larger deck whose own node ck clocks the divider (a ring's restored output): the
    netlist lines of this divider + retime + fdiv load at a static P, and the vectors that
    hook_errors() needs, in order, for the deck's wrdata (with set wr_singlescale). The deck
    must run its transient with uic (the divider's latches have no unique operating point)."""
    n = [f".include {MMD_SP}",
         f"xmmd_{tag} vdd 0 {ck} p3_{tag} p2_{tag} p1_{tag} p0_{tag} mout_{tag} mmd",
         f"xret_{tag} vdd 0 mout_{tag} {ck} fdiv_{tag} retime",
         f"Nlp_{tag} fdivb_{tag} fdiv_{tag} vdd vdd pmos_lvt nfin=2",
         f"Nln_{tag} fdivb_{tag} fdiv_{tag} 0 0 nmos_lvt nfin=2",
         f"Cw_fdivb_{tag} fdivb_{tag} 0 {{cwire}}"]
    for b in (3, 2, 1, 0):
        n.append(f"Vp{b}_{tag} p{b}_{tag} 0 " + ("{vdd}" if (p >> b) & 1 else "0"))
    vecs = [f"v({ck})", f"v(mout_{tag})", f"v(fdiv_{tag})", f"v(xret_{tag}.ckd)",
            f"v(xmmd_{tag}.mo3)"] + [f"v(p{b}_{tag})" for b in (3, 2, 1, 0)]
    return "\n".join(n) + "\n", vecs


def hook_errors(c, t, cols, n_periods):
    """Wrong fdiv periods from a larger deck's waveforms: t the time vector, cols the vectors
    named by mmd_hook() in its order (numpy arrays). ck's period is measured from cols[0]."""
    w = {k: v for k, v in zip(["ck", "mout", "fdiv", "ckd", "mo3", "p3", "p2", "p1", "p0"],
                              cols)}
    w["t"] = t
    w["power_w"] = float("nan")
    return analyse(c, None, w, n_periods)["errors"]


def mmd_period_errors(c, f_ck, p, n_periods, name):
    """Count of wrong fdiv periods at a static P (ideal ck at f_ck). See the module's doc."""
    n_cyc = _cycles([p] * (n_periods + 2), n_periods)
    w = _simulate(c, f_ck, name, n_cyc, p_static=p)
    return analyse(c, f_ck, w, n_periods)["errors"]
