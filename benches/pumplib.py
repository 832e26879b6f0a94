"""Charge pump and loop filter measurements shared by the pump bench and the lock script.

Each function runs its own ngspice deck at the corner `c` (spicerun.corner()), with the cells of
$SIGNOFF_NETLIST (bias, pfd, cp, lf), and returns what it measured; nothing is cached or shared.

pump_currents(c, codes, vctrls, name)
    {(code, vctrl): (i_up, i_dn)} in amperes, both positive, for every code in `codes` and every
    control voltage in `vctrls` (volts). One ngspice start: for each point the deck's operating
    point is the idle state (up = dn = 0), so the pump's servo has settled the dump at vctrl; then
    up is held at 1 (dn = 0) and the current into the output, which an ideal source holds at vctrl,
    is averaged over 0.4..0.9 ns after the switch; then, after 1.5 ns idle, dn is held at 1 (up = 0)
    and the current out of the output averaged the same way. The servo's integrator moves by less
    than 0.1 % of the trim in that time (its slew is ~0.1 V/us), so the values are the static ones.
    The bias is the cell `bias` (en = 1).

presets(c, name)
    {vsel: volts} for vsel = 0, 1, 2, 3 (vsel1 vsel0 = 00 vlo, 01 vmid, 10 vhi, 11 vmid): the loop
    filter's vctrl with hold = 1 at this corner's vdd, the filter alone (the idle pump adds no
    current to vctrl), from the operating point.

preset_settle_ns(c, name)
    Time for vctrl and C1 (precharged to 0 V) to come within 1 % of the vmid preset after hold
    rises, the filter alone.

lf_leak(c, name)
    Largest current (A, absolute) that the loop filter draws from vctrl with hold = 0, vctrl held at
    0.20 and 0.45 V and vsel at 00 and 10: the preset path's leakage.

overlap(c, name, code=8, vctrl=0.325)
    The PFD reset pulse seen by the pump. ref and fb are the same 250 MHz clock (in phase); the pfd
    drives two pumps, one with its up pair and one with its dn pair (the other pair held idle), so
    the UP and the DN current are measured apart, each into an ideal source at vctrl. Returns a dict:
    overlap_s (the time both currents exceed half the static current of the code), up_width_s,
    dn_width_s, ton_s (10-90 % rise of the UP current), peak_frac (the UP pulse's peak over the
    static UP current), i_static (A).
"""
import spicerun as sr

PRESET_SEL = (0, 1, 2, 3)


def _bits(code, vdd):
    return [vdd if (code >> b) & 1 else 0.0 for b in (3, 2, 1, 0)]


def pump_currents(c, codes, vctrls, name="pump_currents"):
    vdd = c["vdd"]
    pts = [(int(k), float(v)) for v in vctrls for k in codes]
    if not pts:
        raise sr.SimError("pump_currents: no points asked")
    e = 10e-12                      # edge of every stimulus step
    ramp = 100e-9                   # vctrl moves between groups as a ramp
    settle_code, settle_v = 300e-9, 800e-9
    tu, tidle, td = 1.0e-9, 1.5e-9, 1.0e-9
    bits = {b: [(0.0, _bits(pts[0][0], vdd)[3 - b])] for b in range(4)}
    vo = [(0.0, pts[0][1])]
    up, dn = [(0.0, 0.0)], [(0.0, 0.0)]
    win = []
    t = 0.0
    for i, (k, v) in enumerate(pts):
        if i:
            for b in range(4):
                lvl = _bits(k, vdd)[3 - b]
                bits[b] += [(t, bits[b][-1][1]), (t + e, lvl)]
            moved = v != vo[-1][1]
            if moved:
                vo += [(t, vo[-1][1]), (t + ramp, v)]
            t += settle_v if moved else settle_code
        else:
            t += 20e-9              # the operating point is already the settled idle state
        u0 = t
        d0 = u0 + tu + tidle
        up += [(u0, 0.0), (u0 + e, vdd), (u0 + tu, vdd), (u0 + tu + e, 0.0)]
        dn += [(d0, 0.0), (d0 + e, vdd), (d0 + td, vdd), (d0 + td + e, 0.0)]
        win.append((u0, d0))
        t = d0 + td + 0.5e-9
    t_end = t

    def pwl(pairs, invert=False):
        return "pwl(" + " ".join(f"{tt:.6e} {(vdd - x) if invert else x:.6g}"
                                 for tt, x in pairs) + ")"

    body = f"""
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Xb vdd vss vdd ibp ibn bias
Vup up 0 {pwl(up)}
Vupb upb 0 {pwl(up, True)}
Vdn dn 0 {pwl(dn)}
Vdnb dnb 0 {pwl(dn, True)}
Vb3 icp3 0 {pwl(bits[3])}
Vb2 icp2 0 {pwl(bits[2])}
Vb1 icp1 0 {pwl(bits[1])}
Vb0 icp0 0 {pwl(bits[0])}
Vout vctrl 0 {pwl(vo)}
Xcp vdd vss up upb dn dnb icp3 icp2 icp1 icp0 ibp ibn vctrl cp
"""
    ctl = [f"tran 5p {t_end:.6e} 0 0.5n", "let ddump = v(xcp.dump) - v(vctrl)"]
    names = []
    for i, (u0, d0) in enumerate(win):
        ctl.append(f"meas tran iu{i} avg i(vout) from={u0 + 0.4e-9:.6e} to={u0 + 0.9e-9:.6e}")
        ctl.append(f"meas tran id{i} avg i(vout) from={d0 + 0.4e-9:.6e} to={d0 + 0.9e-9:.6e}")
        ctl.append(f"meas tran dd{i} avg ddump from={u0 - 2e-9:.6e} to={u0 - 0.1e-9:.6e}")
        names += [f"iu{i}", f"id{i}", f"dd{i}"]
    for j in range(0, len(names), 6):
        ctl.append("print " + " ".join(names[j:j + 6]))
    vals, _ = sr.run(c, name, body, "\n".join(ctl))
    out = {}
    for i, p in enumerate(pts):
        iu, idn, dd = sr.need(vals, f"iu{i}", f"id{i}", f"dd{i}")
        if abs(dd) > 30e-3:
            raise sr.SimError(f"pump_currents: {p}: the servo had not settled (dump - vctrl "
                              f"{dd * 1e3:.2f} mV)")
        # i(vout) is the current into vout's + node from the circuit: positive when the pump
        # pushes charge into vctrl.
        out[p] = (iu, -idn)
        if not (iu > 0 and -idn > 0):
            raise sr.SimError(f"pump_currents: {p} gave up {iu:.3g} A, dn {-idn:.3g} A")
    return out


def _lf_body(hold, vsel, vctrl_src=None, ic=False):
    vdd_lvl = "{vdd}"
    s1, s0 = ((vsel >> 1) & 1, vsel & 1)
    lines = [
        f"Vdd vdd 0 {vdd_lvl}",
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


def overlap(c, name="overlap", code=8, vctrl=0.325):
    vdd = c["vdd"]
    istat = pump_currents(c, [code], [vctrl], name + "_static")[(code, vctrl)][0]
    b = _bits(code, vdd)
    per, ncyc = 4e-9, 4
    tr = 15e-12
    body = f"""
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Xb vdd vss vdd ibp ibn bias
Ven en 0 pwl(0 0 1.5n 0 1.52n {{vdd}})
* ref and fb: one 250 MHz clock, in phase, each through its own inverter pair (real edges)
Vck ck 0 pulse(0 {{vdd}} 2n {tr} {tr} {per / 2 - tr} {per})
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
    t_last = 2e-9 + (ncyc - 1) * per
    w0, w1 = t_last - 0.3e-9, t_last + 0.5e-9
    half, p10, p90 = 0.5 * istat, 0.1 * istat, 0.9 * istat
    ctl = [
        f"tran 0.5p {t_last + 1e-9} 0 1p",
        "let iu = i(vou)",
        "let idn = -i(vod)",
        f"meas tran ur when iu={half} rise=last from={w0} to={w1}",
        f"meas tran uf when iu={half} fall=last from={w0} to={w1}",
        f"meas tran dr when idn={half} rise=last from={w0} to={w1}",
        f"meas tran df when idn={half} fall=last from={w0} to={w1}",
        f"meas tran u10 when iu={p10} rise=last from={w0} to={w1}",
        f"meas tran u90 when iu={p90} rise=last from={w0} to={w1}",
        f"meas tran upk max iu from={w0} to={w1}",
        "print ur uf dr df u10 u90 upk",
    ]
    vals, _ = sr.run(c, name, body, "\n".join(ctl))
    ur, uf, dr, df, u10, u90, upk = sr.need(vals, "ur", "uf", "dr", "df", "u10", "u90", "upk")
    if not (ur < uf and dr < df):
        raise sr.SimError("overlap: pulse edges out of order")
    return {"overlap_s": min(uf, df) - max(ur, dr), "up_width_s": uf - ur, "dn_width_s": df - dr,
            "ton_s": u90 - u10, "peak_frac": upk / istat, "i_static": istat}
