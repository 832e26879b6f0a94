"""Charge pump and loop filter measurements shared by the pump bench and the lock script.

Each function runs its own ngspice deck at the corner `c` (spicerun.corner()) with the cells of
$SIGNOFF_NETLIST (bias, pfd, cp, lf) and returns what it measured; nothing is cached or shared.
The bias is the cell `bias` with en = 1.

pump_currents(c, codes, vctrls, name) -> {(code, vctrl): (i_up, i_dn)}
    Amperes, both positive, for every code in `codes` and every control voltage in `vctrls`
    (volts); the pump output is held at vctrl by an ideal source. One ngspice start; for each point
    the operating point is the idle state (up = dn = 0), where the pump's servo has set the dump to
    vctrl. The transient then turns up and dn on together (the output takes i_up - i_dn, and the
    dump, which then carries neither current, holds), then turns up off with dn still on (the
    output takes -i_dn); each is averaged 0.4..0.9 ns after its switch. The servo's integrator
    moves far less than 0.1 % in that time (slew ~0.1 V/us). Raises SimError if a point's idle dump
    is more than 60 mV from vctrl (servo out of range) or a current is not positive.
    Cost: ~1.5 s a point. Keep tmax at 10 ps or less for any deck that switches the code: the
    kit's models need it through the decoder's transitions.

presets(c, name) -> {vsel: volts}
    vsel = 0, 1, 2, 3 (vsel1 vsel0 = 00 vlo, 01 vmid, 10 vhi, 11 vmid): the loop filter's vctrl
    with hold = 1 at this corner's vdd, the filter alone (the idle pump adds no current to vctrl),
    from the operating point; checks that the C1 node sits at the same voltage.

preset_settle_ns(c, name) -> ns
    hold rises at 10 ns with vsel = 01; vctrl and C1 start at 0 V: the time both are within 1 % of
    the final value.

lf_leak(c, name) -> A
    Largest current the loop filter draws from vctrl with hold = 0, vctrl held at 0.20 and 0.45 V,
    vsel 00 and 10: the preset path's leakage.

overlap(c, name, code=8, vctrl=0.325, istat=None) -> dict
    The PFD reset pulse seen by the pump. ref and fb are one 250 MHz clock (in phase), each through
    an inverter pair; the pfd drives two pumps, one with its up pair (its dn pair idle) and one
    with its dn pair (its up pair idle), so the UP and DN current are measured apart, each into an
    ideal source at vctrl. The second edge after en rises is measured; the currents are smoothed
    over 4 ps (trap ringing). Keys: overlap_s (time both currents exceed half the static current
    istat, from pump_currents if not given), q_up, q_dn (pulse charges, C), qwidth_s (smaller
    charge / istat), up_width_s, dn_width_s (half-height widths), ton_s (UP current 10 % to 90 %
    of istat), peak_frac (UP peak / istat), i_static.

inphase_charge(c, name, code=8, vctrl=0.325, ncyc=2) -> C
    One pump driven by the pfd with ref and fb in phase: the net charge into vctrl (held by an
    ideal source) over the last of `ncyc` reference cycles. Divided by Icp it is the pump's share
    of the static phase error at zero phase offset, before device mismatch.
"""
import os

import numpy as np

import spicerun as sr

PRESET_SEL = (0, 1, 2, 3)


def _bits(code, vdd):
    return [vdd if (code >> b) & 1 else 0.0 for b in (3, 2, 1, 0)]


def pump_currents(c, codes, vctrls, name="pump_currents", tmax=10e-12):
    vdd = c["vdd"]
    pts = [(int(k), float(v)) for v in vctrls for k in codes]
    if not pts:
        raise sr.SimError("pump_currents: no points asked")
    e = 10e-12                      # edge of the up and dn steps
    # Both on from t0 (no current left for the dump, which holds: su, sd and the servo stay
    # where the idle state left them), then up off at t1 with dn still on.
    t0, t1, t_end = 0.3e-9, 1.3e-9, 2.3e-9

    def pwl(on, off, hi):
        lo = vdd - hi
        return f"pwl(0 {lo} {on} {lo} {on + e} {hi} {off} {hi} {off + e} {lo})"

    body = f"""
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Xb vdd vss vdd ibp ibn bias
Vup up 0 {pwl(t0, t1, vdd)}
Vupb upb 0 {pwl(t0, t1, 0.0)}
Vdn dn 0 {pwl(t0, t_end + 1e-9, vdd)}
Vdnb dnb 0 {pwl(t0, t_end + 1e-9, 0.0)}
Vb3 icp3 0 0
Vb2 icp2 0 0
Vb1 icp1 0 0
Vb0 icp0 0 0
Vout vctrl 0 0.325
Xcp vdd vss up upb dn dnb icp3 icp2 icp1 icp0 ibp ibn vctrl cp
"""
    # Each point: the operating point is the idle state with the servo settled (dump at vctrl);
    # the transient turns up and dn on together (the output takes i_up - i_dn), then up off
    # (the output takes -i_dn), averaging the output current 0.4..0.9 ns after each switch.
    ctl = []
    for i, (k, v) in enumerate(pts):
        for b, lvl in zip((3, 2, 1, 0), _bits(k, vdd)):
            ctl.append(f"alter vb{b} dc = {lvl}")
        ctl.append(f"alter vout dc = {v}")
        ctl.append(f"tran 5p {t_end:.4e} 0 {tmax:.4e}")
        ctl.append(f"meas tran im{i} avg i(vout) from={t0 + 0.4e-9:.4e} to={t0 + 0.9e-9:.4e}")
        ctl.append(f"meas tran id{i} avg i(vout) from={t1 + 0.4e-9:.4e} to={t1 + 0.9e-9:.4e}")
        ctl.append(f"meas tran dd{i} avg v(xcp.dump) from=0 to={t0:.4e}")
        ctl.append(f"print im{i} id{i} dd{i}")
        ctl.append("destroy all")
    vals, _ = sr.run(c, name, body, "\n".join(ctl))
    out = {}
    for i, p in enumerate(pts):
        im, idn, dd = sr.need(vals, f"im{i}", f"id{i}", f"dd{i}")
        iu = im - idn
        if abs(dd - p[1]) > 60e-3:
            raise sr.SimError(f"pump_currents: {p}: the idle dump sits {1e3 * (dd - p[1]):.1f} mV "
                              "from vctrl (servo out of range)")
        # i(vout) is the current into vout's + node from the circuit: positive when the pump
        # pushes charge into vctrl.
        out[p] = (iu, -idn)
        if not (iu > 0 and -idn > 0):
            raise sr.SimError(f"pump_currents: {p} gave up {iu:.3g} A, dn {-idn:.3g} A")
    return out


def _lf_body(hold, vsel, vctrl_src=None):
    """The filter alone: supplies, hold, vsel, and an ideal source on vctrl if given."""
    s1, s0 = ((vsel >> 1) & 1, vsel & 1)
    lines = [
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        f"Vhold hold 0 {hold}",
        f"Vs1 vsel1 0 {{{s1}*vdd}}",
        f"Vs0 vsel0 0 {{{s0}*vdd}}",
        "Xlf vdd vss vctrl hold vsel1 vsel0 lf",
    ]
    if vctrl_src is not None:
        lines.append(f"Vout vctrl 0 {vctrl_src}")
    return "\n".join(lines) + "\n"


def presets(c, name="presets"):
    body = _lf_body("{vdd}", 0)
    ctl = []
    for s in PRESET_SEL:
        ctl.append(f"alter vs1 dc = {c['vdd'] * ((s >> 1) & 1)}")
        ctl.append(f"alter vs0 dc = {c['vdd'] * (s & 1)}")
        ctl.append("op")
        ctl.append(f"let pv{s} = v(vctrl)")
        ctl.append(f"let pc{s} = v(xlf.c1n)")
        ctl.append(f"print pv{s} pc{s}")
        ctl.append("destroy all")
    vals, _ = sr.run(c, name, body, "\n".join(ctl))
    out = {}
    for s in PRESET_SEL:
        v, vc = sr.need(vals, f"pv{s}", f"pc{s}")
        if abs(v - vc) > 1e-3:
            raise sr.SimError(f"presets: vsel {s}: vctrl {v:.4f} V but C1 at {vc:.4f} V")
        out[s] = v
    return out


def preset_settle_ns(c, name="preset_settle"):
    """hold rises at 10 ns with vsel = 01 (vmid); C1 and vctrl start at 0 V."""
    body = _lf_body("pwl(0 0 10n 0 10.02n {vdd})", 1)
    # The transient starts from an empty filter (uic); the value at 1.5 us is the target.
    body2 = body + ".ic v(vctrl)=0 v(xlf.c1n)=0\n"
    ctl = [
        "tran 0.1n 1.5u 0 1n uic",
        "let vfin = v(vctrl)[length(v(vctrl))-1]",
        "let cfin = v(xlf.c1n)[length(v(vctrl))-1]",
        "let lo = 0.99*vfin",
        "meas tran tv when v(vctrl)=lo rise=last",
        "meas tran tc when v(xlf.c1n)=lo rise=last",
        "print tv tc vfin cfin",
    ]
    vals, _ = sr.run(c, name, body2, "\n".join(ctl))
    tv, tcap, vfin, cfin = sr.need(vals, "tv", "tc", "vfin", "cfin")
    if abs(vfin - cfin) > 2e-3:
        raise sr.SimError(f"preset_settle: not settled by 1.5 us ({vfin:.4f} vs {cfin:.4f} V)")
    return (max(tv, tcap) - 10e-9) * 1e9


def lf_leak(c, name="lf_leak"):
    body = _lf_body(0, 0, vctrl_src="0.2")
    ctl = []
    i = 0
    for v in (0.2, 0.45):
        for s in (0, 2):
            ctl.append(f"alter vs1 dc = {c['vdd'] * ((s >> 1) & 1)}")
            ctl.append(f"alter vs0 dc = {c['vdd'] * (s & 1)}")
            ctl.append(f"alter vout dc = {v}")
            ctl.append("op")
            ctl.append(f"let lk{i} = abs(i(vout))")
            ctl.append(f"print lk{i}")
            ctl.append("destroy all")
            i += 1
    vals, _ = sr.run(c, name, body, "\n".join(ctl))
    return max(sr.need(vals, *[f"lk{j}" for j in range(i)]))


def overlap(c, name="overlap", code=8, vctrl=0.325, istat=None):
    vdd = c["vdd"]
    if istat is None:
        istat = pump_currents(c, [code], [vctrl], name + "_static")[(code, vctrl)][0]
    b = _bits(code, vdd)
    per, tr = 4e-9, 15e-12
    t_ck = 1.5e-9                   # first rising edge; en rises at 1 ns (pfd armed)
    t_meas = t_ck + per             # the second edge is measured
    body = f"""
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Xb vdd vss vdd ibp ibn bias
Ven en 0 pwl(0 0 1n 0 1.02n {{vdd}})
* ref and fb: one 250 MHz clock, in phase, each through its own inverter pair (real edges)
Vck ck 0 pulse(0 {{vdd}} {t_ck} {tr} {tr} {per / 2 - tr} {per})
Nr1p r1 ck vdd vdd pmos_lvt nfin=2
Nr1n r1 ck vss vss nmos_lvt nfin=2
Nr2p ref r1 vdd vdd pmos_lvt nfin=2
Nr2n ref r1 vss vss nmos_lvt nfin=2
Nf1p f1 ck vdd vdd pmos_lvt nfin=2
Nf1n f1 ck vss vss nmos_lvt nfin=2
Nf2p fb f1 vdd vdd pmos_lvt nfin=2
Nf2n fb f1 vss vss nmos_lvt nfin=2
Xpfd vdd vss ref fb en up upb dn dnb pfd
Vb3 icp3 0 {b[0]}
Vb2 icp2 0 {b[1]}
Vb1 icp1 0 {b[2]}
Vb0 icp0 0 {b[3]}
* pump U takes the up pair (its dn pair idle), pump D the dn pair (its up pair idle)
Vi0 lo 0 0
Vi1 hi 0 {{vdd}}
Vou ou 0 {vctrl}
Vod od 0 {vctrl}
Xu vdd vss up upb lo hi icp3 icp2 icp1 icp0 ibp ibn ou cp
Xd vdd vss lo hi dn dnb icp3 icp2 icp1 icp0 ibp ibn od cp
"""
    out = os.path.join(c["dir"], name + ".dat")
    w0, w1 = t_meas - 0.1e-9, t_meas + 0.5e-9
    ctl = [f"tran 1p {w1:.4e} 0 2p",
           f"linearize i(vou) i(vod)",
           f"wrdata {out} i(vou) i(vod)"]
    sr.run(c, name, body, "\n".join(ctl))
    try:
        a = np.loadtxt(out)
    except (OSError, ValueError) as e:
        raise sr.SimError(f"overlap: no waveform ({e})") from e
    t, iu, idn = a[:, 0], a[:, 1], -a[:, 3]
    m = (t >= w0) & (t <= w1)
    t, iu, idn = t[m], iu[m], idn[m]
    if len(t) < 100:
        raise sr.SimError("overlap: too few points in the window")
    # trap integration rings at the time step in a current drawn from an ideal source: a 4 ps
    # moving average (the data are on a 1 ps grid) removes it before thresholds are taken
    k = np.ones(4) / 4.0

    def pulse(i):
        base = np.median(i[t < t_meas])         # idle current before the edge
        x = i - base
        q = float(np.sum(0.5 * (x[1:] + x[:-1]) * np.diff(t)))
        xs = np.convolve(x, k, mode="same")
        above = np.where(xs > 0.5 * istat)[0]
        if len(above) == 0:
            raise sr.SimError("overlap: the pulse never reaches half the static current")
        return q, t[above[0]], t[above[-1]], xs

    qu, ur, uf, xu = pulse(iu)
    qd, dr, df, xd = pulse(idn)
    # turn-on: the UP current's rise from 10 % to 90 % of the static current
    i10 = np.where(xu > 0.1 * istat)[0][0]
    i90 = np.where(xu > 0.9 * istat)[0]
    if len(i90) == 0:
        raise sr.SimError("overlap: the UP current never reaches 90 % of its static value")
    ton = t[i90[0]] - t[i10]
    return {"overlap_s": min(uf, df) - max(ur, dr), "q_up": qu, "q_dn": qd,
            "qwidth_s": min(qu, qd) / istat, "up_width_s": uf - ur, "dn_width_s": df - dr,
            "ton_s": ton, "peak_frac": xu.max() / istat, "i_static": istat}


def inphase_charge(c, name="inphase", code=8, vctrl=0.325, ncyc=2):
    """Net charge per reference cycle into vctrl (held by an ideal source) from one pump driven by
    the pfd with ref and fb in phase, over the last of `ncyc` cycles: the pump's share of the static
    phase error at zero phase offset (net charge / Icp), before mismatch. Returns coulombs."""
    vdd = c["vdd"]
    b = _bits(code, vdd)
    per, tr = 4e-9, 15e-12
    t_ck = 1.5e-9
    body = f"""
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Xb vdd vss vdd ibp ibn bias
Ven en 0 pwl(0 0 1n 0 1.02n {{vdd}})
Vck ck 0 pulse(0 {{vdd}} {t_ck} {tr} {tr} {per / 2 - tr} {per})
Nr1p r1 ck vdd vdd pmos_lvt nfin=2
Nr1n r1 ck vss vss nmos_lvt nfin=2
Nr2p ref r1 vdd vdd pmos_lvt nfin=2
Nr2n ref r1 vss vss nmos_lvt nfin=2
Nf1p f1 ck vdd vdd pmos_lvt nfin=2
Nf1n f1 ck vss vss nmos_lvt nfin=2
Nf2p fb f1 vdd vdd pmos_lvt nfin=2
Nf2n fb f1 vss vss nmos_lvt nfin=2
Xpfd vdd vss ref fb en up upb dn dnb pfd
Vb3 icp3 0 {b[0]}
Vb2 icp2 0 {b[1]}
Vb1 icp1 0 {b[2]}
Vb0 icp0 0 {b[3]}
Vout vctrl 0 {vctrl}
Xcp vdd vss up upb dn dnb icp3 icp2 icp1 icp0 ibp ibn vctrl cp
"""
    t1 = t_ck + (ncyc - 1) * per - 0.5e-9
    t2 = t1 + per
    ctl = [f"tran 1p {t2:.4e} 0 2p",
           f"meas tran qnet integ i(vout) from={t1:.4e} to={t2:.4e}",
           "print qnet"]
    vals, _ = sr.run(c, name, body, "\n".join(ctl))
    return sr.need(vals, "qnet")
