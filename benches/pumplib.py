"""Charge pump and loop filter measurements shared by the pump bench and the lock script.

Each function runs its own ngspice deck at the corner `c` (spicerun.corner()) with the cells of
$SIGNOFF_NETLIST (bias, pfd, cp, lf) and returns what it measured; nothing is cached or shared.
The bias is the cell `bias` with en = 1.

pump_currents(c, codes, vctrls, name) -> {(code, vctrl): (i_up, i_dn)}
    Amperes, both positive, for every code in `codes` and every control voltage in `vctrls`
    (volts); the pump output is held at vctrl by an ideal source. Two ngspice starts, DC only:
    first the idle state (up = dn = 0) of every point, where the dump loop sets the DN bias nb so
    that the dump sits at vctrl; then, with nb held at that value by a source on xcp.nb (the state
    a pulse of the PFD sees: the loop does not move within a pulse), up alone and dn alone into
    vctrl, in a short transient from the idle operating point, each averaged 0.15..0.4 ns after its
    switch, before the dump (left with the other current) has moved far enough for the off
    switches to leak (at DC it runs to a rail and they do: 2.6 % at ff_hot). A transient with both
    switched on and the loop free would let the loop answer the dump switches' charge (the dump
    floats then) and report that as mismatch. Raises SimError if a
    point's idle dump is more than 60 mV from vctrl (loop out of range) or a current is not
    positive. Cost: ~0.3 s a point.

presets(c, name) -> {vsel: volts}
    vsel = 0, 1, 2, 3 (vsel1 vsel0 = 00 vlo, 01 vmid, 10 vhi, 11 vmid): the loop filter's vctrl
    with hold = 1 at this corner's vdd, the filter alone (the idle pump adds no current to vctrl),
    from the operating point; checks that the C1 node sits at the same voltage.

preset_settle_ns(c, name) -> (ns, {step: ns})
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

missing_edge(c, name, vctrl=0.325, gap=1e-6, grids=(500e-12, ...)) -> dict
    The pfd alone, loaded by copies of the pump's four steering switches, from ref and fb, one
    250 MHz clock in phase, each through an inverter pair. fb's rising edges stop for `gap`
    seconds after its second edge and then run again in phase with ref. Through the gap UP must
    stay on and DN off: the outputs are checked in every reference cycle of the gap against their
    rails (10 % of vdd). Keys: errors (reference cycles of the gap in which an output leaves its
    rail, plus one if UP is not on 0.5-1.5 ns after the first unanswered ref edge, plus one if UP
    is still on 1 ns after the fb edge that ends the gap), cycles (reference cycles checked),
    drift_v (largest move of the cycle-mean levels of up, upb, dn, dnb over the gap). The switch
    loads' source and drain sit at vctrl. grids as for startup.

startup(c, name, code=8, vpre=None, t_stop=120e-9, grids=(5e-12,)) -> dict
    The lock deck's start: every node at 0 V (uic), vdd on at t = 0, pfd held in reset (en = 0)
    for 3 ns, vctrl and the C1 node (c1n) set by .ic to vpre (default: vmid = 0.4634 vdd), ref and
    fb one 250 MHz clock in phase from 4.3 ns. The bias (cell bias, en = 1) drives the pfd-driven
    pump into its filter and a static copy (up alone) into an ideal source at vpre. Times (s)
    after which each stays settled: t_bias (a 4-fin contract mirror of ibn within 1 % of its final
    current), t_up (the copy's UP current within 1 %), t_q (the driven pump's net charge per
    reference cycle within Icp x 1 ps of the last cycle's: UP and DN matched as in steady state),
    t_dump (its dump minus vctrl within 2 mV of the final offset, sampled 0.3 ns before each
    reference edge), t_pump = max(t_up, t_q, t_dump); also i_up, q_last (C, last cycle),
    dump_off (V), vctrl_move (V: vctrl at t_stop minus vpre). Raises SimError if anything settles
    later than t_stop - 20 ns. grids: the transient's largest steps for the rungs of LADDER
    (run_ladder); short steps over the pfd's edges are set by breakpoints either way.
"""
import os

import numpy as np

import spicerun as sr

PRESET_SEL = (0, 1, 2, 3)


# bias as the pump sees it; iref goes into a copy of vtoi's reference diode. The bias cell's
# operating point at ss_cold takes more Newton iterations than the default 100 since iref has its
# PTAT share (gmin and source stepping then failed at xb.vbn), so the limits are raised.
BIAS = ("Xb vdd vss vdd ibp ibn iref bias\n"
        "Nird iref iref vdd vdd pmos_slvt nfin=576 l=168n  $ iref's load: vtoi's reference diode\n"
        ".options itl1=500 itl6=500\n")

# Retries of a run that stops: (method, grid index, shift of the short-step grid as a share of
# its spacing). At ff_cold the stops came back at the same time on every grid with trap and gear
# alike, and a run with its breakpoints moved by a few ps went through, so the later rungs move
# them. Every retry also finds the operating point by gmin stepping first (noopiter): at ff_hot
# the in-phase deck's operating point failed at the bias cell's vbn and passed that way.
LADDER = (("trap", 0, 0.0), ("gear", 0, 0.0), ("trap", 0, 0.3), ("gear", 1, 0.55), ("trap", 2, 0.8))


def stop_point(log):
    """Where a run stopped, in the bench's own words (time reached and node), or None if the
    log shows no stopped transient or operating point."""
    try:
        with open(log, errors="replace") as f:
            stop = sr.stop_info(f.read())
    except OSError:
        return None
    if stop is None:
        return None
    kind, t, node = stop
    where = f" at node {node}" if node else ""
    if kind == "op":
        return f"found no operating point{where}"
    if t is None:
        return f"stopped on too short a step{where}"
    return f"stopped at {t * 1e9:.3f} ns{where}"


def rung_text(rung, grids, label="largest step"):
    method, g, shift = rung
    text = method
    if grids:
        text += f", {label} {grids[min(g, len(grids) - 1)] * 1e12:.3g} ps"
    return text + (f", short steps moved by {shift:.2f} of their spacing" if shift else "")


class Stopped(sr.SimError):
    """A run that stopped on every rung it was given (time reached and node in the message)."""


def run_ladder(c, name, deck, grids, label="largest step", ladder=LADDER, first=0, tries=None):
    """Run deck(tmax, shift) -> (body, control) on the rungs of `ladder` in turn, from rung
    `first` and at most `tries` of them, until one reaches its end; returns (values, log text,
    the rung's index). grids: the largest steps the rungs take by index (None for a deck with no
    transient), or what `label` names. The first rung of LADDER runs the deck as it is. A run that
    stops keeps its log as NAME_rungK.log. A stop on the last rung tried raises Stopped, any
    other failure SimError."""
    log = os.path.join(c["dir"], name + ".log")
    last = len(ladder) if tries is None else min(len(ladder), first + tries)

    def said(rung):
        return rung_text(rung, grids, label)

    for k in range(first, last):
        method, g, shift = rung = ladder[k]
        body, control = deck(grids[min(g, len(grids) - 1)] if grids else None, shift)
        if k:
            body += f".options method={method} noopiter\n"
        try:
            vals, text = sr.run(c, name, body, control)
            if k:
                sr.info(f"{name}: ran on rung {k + 1} ({said(rung)})")
            return vals, text, k
        except sr.SimError:
            where = stop_point(log)
            if where is None:
                raise sr.SimError(f"{name}: the run failed on rung {k + 1}; see {log}") from None
            kept = f"{name}_rung{k + 1}.log"
            os.replace(log, os.path.join(c["dir"], kept))
            if k == last - 1:
                logs = f"log {kept}" if k == first else f"logs {name}_rung{first + 1}.log to {kept}"
                raise Stopped(f"{name}: {where} on rung {k + 1} ({said(rung)}), the last it was "
                              f"given ({logs})") from None
            sr.info(f"{name}: {where} on rung {k + 1} ({said(rung)}, log {kept}); "
                    f"again with {said(ladder[k + 1])}")
    raise sr.SimError(f"{name}: no rung to run")


def _bits(code, vdd):
    return [vdd if (code >> b) & 1 else 0.0 for b in (3, 2, 1, 0)]


def code_sources(code, vdd):
    """Sources holding the pump code on icp3..icp0."""
    return "".join(f"Vb{b} icp{b} 0 {lvl}\n" for b, lvl in zip((3, 2, 1, 0), _bits(code, vdd)))


def drive(vdd, code, t_en, refs, period, rise, ramp=False):
    """Supplies (vdd ramped in 1 ns from 0 if ramp), the bias, en rising at t_en, the pump code,
    and the reference clock on ck with rising edges at refs."""
    supply = "pwl(0 0 1n {vdd})" if ramp else "{vdd}"
    return f"""Vdd vdd 0 {supply}
Vss vss 0 0
{BIAS}Ven en 0 pwl(0 0 {t_en:.4e} 0 {t_en + 20e-12:.4e} {{vdd}})
{code_sources(code, vdd)}Vck ck 0 {clock_pwl(refs, period, rise)}
"""


def input_pairs(ck_ref, ck_fb, wired=True):
    """ref and fb from their clocks, each through an inverter pair (real edges); wired adds
    {cwire} on the four nodes."""
    lines = []
    for out, mid, ck in (("ref", "r1", ck_ref), ("fb", "f1", ck_fb)):
        tag = out[0]
        for node, gate, stage in ((mid, ck, 1), (out, mid, 2)):
            why = "$ small, for a gate's edge"
            lines += [f"N{tag}{stage}p {node} {gate} vdd vdd pmos_lvt nfin=2   {why}",
                      f"N{tag}{stage}n {node} {gate} vss vss nmos_lvt nfin=2   {why}"]
            if wired:
                lines.append(f"C{tag}{stage} {node} vss {{cwire}}")
    return "\n".join(lines) + "\n"


def pump_currents(c, codes, vctrls, name="pump_currents", tmax=10e-12):
    """See the module text. tmax: the time-step ceiling of the measuring transient."""
    vdd = c["vdd"]
    pts = [(int(k), float(v)) for v in vctrls for k in codes]
    if not pts:
        raise sr.SimError("pump_currents: no points asked")

    def deck(up, dn, force_nb):
        return f"""
Vdd vdd 0 {{vdd}}
Vss vss 0 0
{BIAS}Vup up 0 {vdd * up}
Vupb upb 0 {vdd * (1 - up)}
Vdn dn 0 {vdd * dn}
Vdnb dnb 0 {vdd * (1 - dn)}
Vb3 icp3 0 0
Vb2 icp2 0 0
Vb1 icp1 0 0
Vb0 icp0 0 0
Vout vctrl 0 0.325
Xcp vdd vss up upb dn dnb icp3 icp2 icp1 icp0 ibp ibn vctrl cp
""" + ("Vfn xcp.nb 0 0.2\n" if force_nb else "")

    def setpoint(k, v):
        return [f"alter vb{b} dc = {lvl}" for b, lvl in zip((3, 2, 1, 0), _bits(k, vdd))] + \
               [f"alter vout dc = {v}"]

    # 1. the idle state: the dump loop sets nb (DN matched to UP with the dump at vctrl)
    ctl = []
    for i, (k, v) in enumerate(pts):
        ctl += setpoint(k, v) + ["op", f"let nb{i} = v(xcp.nb)", f"let dd{i} = v(xcp.dump)",
                                 f"print nb{i} dd{i}", "destroy all"]
    idle, _, _ = run_ladder(c, name + "_idle",
                            lambda tm, sh: (deck(0, 0, False), "\n".join(ctl)), None)
    # 2. nb held at its idle value (the operating point is then the idle state again): up alone
    # from t0, dn alone from t1, each into vctrl, averaged 0.15..0.4 ns after its switch, while the
    # dump (left with one current and 0.33 pF) has moved by less than 0.2 V
    t0, t1, t_end, e = 0.2e-9, 0.7e-9, 1.2e-9, 10e-12

    def pwl(on, off, hi):
        lo = vdd - hi
        return f"pwl(0 {lo} {on} {lo} {on + e} {hi} {off} {hi} {off + e} {lo})"

    body = deck(0, 0, True)
    for src, (on, off, hi) in {"Vup up": (t0, t1, vdd), "Vupb upb": (t0, t1, 0.0),
                               "Vdn dn": (t1, t_end + 1e-9, vdd),
                               "Vdnb dnb": (t1, t_end + 1e-9, 0.0)}.items():
        body = body.replace(src + " 0 ", src + f" 0 {pwl(on, off, hi)} $ ", 1)

    def control(tm):
        ctl = []
        for i, (k, v) in enumerate(pts):
            nb = sr.need(idle, f"nb{i}")
            ctl += setpoint(k, v) + [
                f"alter vfn dc = {nb:.7f}",
                f"tran 5p {t_end:.4e} 0 {tm:.4e}",
                f"meas tran iu{i} avg i(vout) from={t0 + 0.15e-9:.4e} to={t0 + 0.4e-9:.4e}",
                f"meas tran id{i} avg i(vout) from={t1 + 0.15e-9:.4e} to={t1 + 0.4e-9:.4e}",
                f"print iu{i} id{i}", "destroy all"]
        return "\n".join(ctl)

    vals, _, _ = run_ladder(c, name, lambda tm, sh: (body, control(tm)), (tmax, tmax / 2, tmax / 4))
    for i in range(len(pts)):
        vals[f"id{i}"] = -sr.need(vals, f"id{i}")
    out = {}
    for i, p in enumerate(pts):
        dd = sr.need(idle, f"dd{i}")
        iu, idn = sr.need(vals, f"iu{i}", f"id{i}")
        if abs(dd - p[1]) > 60e-3:
            raise sr.SimError(f"pump_currents: {p}: the idle dump sits {1e3 * (dd - p[1]):.1f} mV "
                              "from vctrl (dump loop out of range)")
        # i(vout) is the current into vout's + node from the circuit: positive when the pump
        # pushes charge into vctrl.
        out[p] = (iu, idn)
        if not (iu > 0 and idn > 0):
            raise sr.SimError(f"pump_currents: {p} gave up {iu:.3g} A, dn {idn:.3g} A")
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
    vals, _, _ = run_ladder(c, name, lambda tm, sh: (body, "\n".join(ctl)), None)
    out = {}
    for s in PRESET_SEL:
        v, vc = sr.need(vals, f"pv{s}", f"pc{s}")
        if abs(v - vc) > 1e-3:
            raise sr.SimError(f"presets: vsel {s}: vctrl {v:.4f} V but C1 at {vc:.4f} V")
        out[s] = v
    return out


PRESET_STEPS = ((1, "0 V to vmid"), (0, "vmid to vlo"), (2, "vlo to vhi"))
PRESET_SEGMENT = 1.2e-6      # each preset's time before the next: over 15 time constants at ss_cold


def preset_settle_ns(c, name="preset_settle"):
    """The presets as pumptrim steps them, from an empty filter: hold rises at 10 ns with vmid,
    then vlo and vhi follow PRESET_SEGMENT apart. Each step's time until vctrl and C1 both stay
    within 1 % of the step's size from the level they end at. Returns (worst step in ns,
    {step: ns}); raises SimError if a segment has not settled to 0.1 % of its step by its end."""
    t0 = 10e-9
    times = [t0 + k * PRESET_SEGMENT for k in range(len(PRESET_STEPS))]
    t_end = times[-1] + PRESET_SEGMENT

    def source(name_, node, bit):
        pts = ["0", "0"]
        level = 0
        for t, (sel, _) in zip(times, PRESET_STEPS):
            new = (sel >> bit) & 1
            pts += [f"{t:.4e}", f"{{{level}*vdd}}", f"{t + 20e-12:.4e}", f"{{{new}*vdd}}"]
            level = new
        return f"{name_} {node} 0 pwl({' '.join(pts)})"

    body = "\n".join([
        "Vdd vdd 0 {vdd}", "Vss vss 0 0",
        f"Vhold hold 0 pwl(0 0 {t0:.4e} 0 {t0 + 20e-12:.4e} {{vdd}})",
        source("Vs1", "vsel1", 1), source("Vs0", "vsel0", 0),
        "Xlf vdd vss vctrl hold vsel1 vsel0 lf",
        ".ic v(vctrl)=0 v(xlf.c1n)=0"]) + "\n"
    wr = os.path.join(c["dir"], name + ".txt")
    ctl = ["set wr_singlescale", "set wr_vecnames",
           "tran 0.1n {end:.4e} 0 {{tmax}} uic".format(end=t_end),
           f"wrdata {wr} v(vctrl) v(xlf.c1n)"]
    run_ladder(c, name, lambda tm, sh: (body, "\n".join(ctl).format(tmax=f"{tm:.4e}")),
               (1e-9, 0.5e-9, 0.25e-9))
    if not os.path.exists(wr):
        raise sr.SimError(f"{name}: no waveform written")
    d = np.loadtxt(wr, skiprows=1)
    os.remove(wr)
    if d.ndim != 2 or d.shape[1] != 3 or d[-1, 0] < 0.999 * t_end:
        raise sr.SimError(f"{name}: the waveform does not reach the run's end")
    return settle_steps(d[:, 0], d[:, 1:], times, PRESET_SEGMENT, [n for _, n in PRESET_STEPS])


def settle_steps(t, v, starts, segment, names, share=0.01, tail=0.1, tail_share=1e-3):
    """Settling of a stepped waveform: t (s), v (n x k, every column a node that must settle),
    steps at `starts`, each `segment` long. For each step, the time after its start from which
    every column stays within `share` of the step's size of the level it ends at. Returns (worst
    ns, {name: ns}); raises SimError if a step is under 1 mV or still moves by more than
    `tail_share` of its size over the last `tail` of its segment."""
    t = np.asarray(t, float)
    v = np.asarray(v, float).reshape(len(t), -1)
    out = {}
    for start, name in zip(starts, names):
        end = start + segment
        inside = (t >= start) & (t <= end)
        if np.count_nonzero(inside) < 10:
            raise sr.SimError(f"settling: too few points in step '{name}'")
        worst = 0.0
        for k in range(v.shape[1]):
            before = float(np.interp(start, t, v[:, k]))
            ts, vs = t[inside], v[inside, k]
            final = vs[-1]
            size = abs(final - before)
            if size < 1e-3:
                raise sr.SimError(f"settling: step '{name}' moves by {size * 1e3:.2f} mV only")
            late = ts >= end - tail * segment
            if np.ptp(vs[late]) > tail_share * size:
                raise sr.SimError(f"settling: step '{name}' has not settled by its segment's end")
            out_band = np.nonzero(np.abs(vs - final) > share * size)[0]
            if len(out_band):
                j = out_band[-1]
                worst = max(worst, float(ts[min(j + 1, len(ts) - 1)] - start))
        out[name] = worst * 1e9
    return max(out.values()), out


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
    vals, _, _ = run_ladder(c, name, lambda tm, sh: (body, "\n".join(ctl)), None)
    return max(sr.need(vals, *[f"lk{j}" for j in range(i)]))


def _inphase_pfd(code, vdd, t_ck, per, tr):
    """Deck lines shared by overlap and inphase_charge: bias, the pfd enabled at 1 ns, ref and fb
    from one 250 MHz clock in phase, each through its own inverter pair (real edges), and the
    pump code's sources."""
    return f"""
Vdd vdd 0 {{vdd}}
Vss vss 0 0
{BIAS}Ven en 0 pwl(0 0 1n 0 1.02n {{vdd}})
Vck ck 0 pulse(0 {{vdd}} {t_ck} {tr} {tr} {per / 2 - tr} {per})
{input_pairs("ck", "ck", wired=False)}Xpfd vdd vss ref fb en up upb dn dnb pfd
{code_sources(code, vdd)}"""


def overlap(c, name="overlap", code=8, vctrl=0.325, istat=None):
    vdd = c["vdd"]
    if istat is None:
        istat = pump_currents(c, [code], [vctrl], name + "_static")[(code, vctrl)][0]
    per, tr = 4e-9, 15e-12
    t_ck = 1.5e-9                   # first rising edge; en rises at 1 ns (pfd armed)
    t_meas = t_ck + per             # the second edge is measured
    body = _inphase_pfd(code, vdd, t_ck, per, tr) + f"""* pump U takes the up pair (its dn pair idle), pump D the dn pair (its up pair idle)
Vi0 lo 0 0
Vi1 hi 0 {{vdd}}
Vou ou 0 {vctrl}
Vod od 0 {vctrl}
Xu vdd vss up upb lo hi icp3 icp2 icp1 icp0 ibp ibn ou cp
Xd vdd vss lo hi dn dnb icp3 icp2 icp1 icp0 ibp ibn od cp
"""
    out = os.path.join(c["dir"], name + ".dat")
    w0, w1 = t_meas - 0.1e-9, t_meas + 0.5e-9
    run_ladder(c, name, lambda tm, sh: (body, f"tran 1p {w1:.4e} 0 {tm:.4e}\n"
                                        f"linearize i(vou) i(vod)\nwrdata {out} i(vou) i(vod)"),
               (2e-12, 1.5e-12, 1e-12))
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
    per, tr = 4e-9, 15e-12
    t_ck = 1.5e-9
    body = _inphase_pfd(code, vdd, t_ck, per, tr) + f"""Vout vctrl 0 {vctrl}
Xcp vdd vss up upb dn dnb icp3 icp2 icp1 icp0 ibp ibn vctrl cp
"""
    t1 = t_ck + (ncyc - 1) * per - 0.5e-9
    t2 = t1 + per
    vals, _, _ = run_ladder(c, name, lambda tm, sh: (body, f"tran 1p {t2:.4e} 0 {tm:.4e}\n"
                                                     f"meas tran qnet integ i(vout) from={t1:.4e} "
                                                     f"to={t2:.4e}\nprint qnet"),
                            (2e-12, 1.5e-12, 1e-12))
    return sr.need(vals, "qnet")


def startup(c, name="startup", code=8, vpre=None, t_stop=120e-9, grids=(5e-12,)):
    vdd = c["vdd"]
    vpre = 0.4634 * vdd if vpre is None else vpre
    per, tr, t_ref0, t_en = 4e-9, 10e-12, 4.3e-9, 3e-9
    body = f"""
Vdd vdd 0 {{vdd}}
Vss vss 0 0
{BIAS}Vm mref 0 0.3
Nm mref ibn vss vss nmos_lvt nfin=4
Ven en 0 pwl(0 0 {t_en:.4e} 0 {t_en + 10e-12:.4e} {{vdd}})
Vref ref 0 pulse(0 {{vdd}} {t_ref0:.4e} {tr} {tr} {per / 2 - tr} {per})
Vfb fb 0 pulse(0 {{vdd}} {t_ref0:.4e} {tr} {tr} {per / 2 - tr} {per})
{code_sources(code, vdd)}Xpfd vdd vss ref fb en up upb dn dnb pfd
Xcp vdd vss up upb dn dnb icp3 icp2 icp1 icp0 ibp ibn vcp cp
Vq vcp vctrl 0
Vh hold 0 0
Vs1 vsel1 0 0
Vs0 vsel0 0 {{vdd}}
Xlf vdd vss vctrl hold vsel1 vsel0 lf
.ic v(vctrl)={vpre:.5f} v(xlf.c1n)={vpre:.5f}
* a static copy with up alone into an ideal source at vpre: the UP current over time
Vhi hi 0 {{vdd}}
Vlo lo 0 0
Vou ou 0 {vpre:.5f}
Xu vdd vss hi lo lo hi icp3 icp2 icp1 icp0 ibp ibn ou cp
"""
    out = os.path.join(c["dir"], name + ".dat")
    vecs = "i(vm) i(vou) v(vctrl) v(xcp.dump)"
    edges = np.arange(t_ref0, t_stop - per, per)
    # shorter steps over the pfd's switching (step_points): a 5 ps ceiling alone aborted at ff_cold,
    # and the release from reset needs 2 ps there when the steps between edges grow to 50 ps.
    # The last 80 ps after a rising edge are for a slow reset: with two more inverter pairs in it
    # the deck stopped at ss_hot 175 ps after an edge, past a window that closed at 160 ps.
    windows = [(t_en - 20e-12, t_en + 60e-12, 2e-12), (t_en + 60e-12, t_en + 150e-12)]
    for e in np.arange(t_ref0, t_stop, per):
        windows += [(e - 20e-12, e + 160e-12), (e + 160e-12, e + 240e-12, 20e-12),
                    (e + per / 2 - 20e-12, e + per / 2 + 100e-12)]
    ctl = []
    # net charge into vctrl over each reference cycle (from 0.5 ns before an edge to 0.5 ns
    # before the next), integrated on the simulator's own time points
    for k, e in enumerate(edges):
        ctl.append(f"meas tran q{k} integ i(vq) from={e - 0.5e-9:.4e} to={e + per - 0.5e-9:.4e}")
        ctl.append(f"print q{k}")
    ctl += [f"linearize {vecs}", f"wrdata {out} {vecs}"]
    vals, _, _ = run_ladder(c, name, lambda tm, sh: (
        body + f"Vsteps steps 0 {step_points(windows, shift=sh)}\n",
        f"tran 5p {t_stop:.4e} 0 {tm:.4e} uic\n" + "\n".join(ctl)), grids)
    try:
        a = np.loadtxt(out)
    except (OSError, ValueError) as e:
        raise sr.SimError(f"startup: no waveform ({e})") from e
    t = a[:, 0]
    ib, iu, vc, dump = -a[:, 1], a[:, 3], a[:, 5], a[:, 7]
    tail = t > t_stop - 5e-9

    def fin(v):
        return float(np.mean(v[tail]))

    def settled(t_s, ok):
        bad = np.where(~ok)[0]
        return float(t_s[bad[-1]]) if len(bad) else 0.0

    iuf = fin(iu)
    if not iuf > 0:
        raise sr.SimError(f"startup: no UP current at the end ({iuf:.3g} A)")
    q = np.array(sr.need(vals, *[f"q{k}" for k in range(len(edges))]), dtype=float)
    r = {"t_bias": settled(t, np.abs(ib / fin(ib) - 1) < 0.01),
         "t_up": settled(t, np.abs(iu / iuf - 1) < 0.01),
         # a cycle's net charge within Icp x 1 ps of the last cycle's (counted from its edge)
         "t_q": settled(edges + per, np.abs(q - q[-1]) < iuf * 1e-12)}
    # the dump between pulses: 0.3 ns before each reference edge (before the first, every 0.25 ns)
    ts = np.concatenate([np.arange(0.25e-9, t_ref0 - 0.3e-9, 0.25e-9),
                         np.arange(t_ref0 + per - 0.3e-9, t_stop, per)])
    d = np.interp(ts, t, dump - vc)
    off = float(d[-1])
    r["t_dump"] = settled(ts, np.abs(d - off) < 2e-3)
    r["t_pump"] = max(r["t_up"], r["t_q"], r["t_dump"])
    r.update(i_up=iuf, q_last=float(q[-1]), dump_off=off, vctrl_move=float(vc[-1] - vpre))
    late = [k for k in ("t_bias", "t_up", "t_q", "t_dump") if r[k] > t_stop - 20e-9]
    if late:
        raise sr.SimError(f"startup: {', '.join(late)} not settled by {t_stop * 1e9:.0f} ns")
    return r



def clock_pwl(edges, per, tr):
    """A clock with real edges as a PWL source, levels {vdd} and 0, rising at `edges` (s)."""
    pts = [(0.0, 0)]
    for e in edges:
        pts += [(e, 0), (e + tr, 1), (e + per / 2, 1), (e + per / 2 + tr, 0)]
    return "pwl(" + " ".join(f"{t:.6e} {{{v}*vdd}}" for t, v in pts) + ")"


def step_points(windows, spacing=10e-12, shift=0.0):
    """A PWL source for a node of its own, with a corner every `spacing` seconds inside each
    (start, stop) or (start, stop, spacing) window, the corners moved later by `shift` times the
    window's spacing.

    BSIM-CMG transients here abort when a long time step runs into a switching event, and a
    ceiling of a few ps on the step costs ten times the points of a 1 us run. A source's corners
    are breakpoints, so these keep the step short where gates switch and let it grow between.
    """
    ts = set()
    for w in windows:
        h = w[2] if len(w) > 2 else spacing
        ts.update(round(t + shift * h, 14) for t in np.arange(w[0], w[1], h))
    ts = sorted(t for t in ts if t >= 0)
    return "pwl(" + " ".join(f"{t:.6e} {i % 2}" for i, t in enumerate(ts)) + ")"


def step_limit(windows, step, tau=10e-12):
    """Deck lines that hold the time step near `step` (s) inside each (start, stop) or
    (start, stop, step) window without a breakpoint grid.

    A breakpoint cuts the next step to a tenth of the gap to the following one, so a 10 ps grid
    costs five time points each 10 ps. Here the truncation error of two RC-filtered phase-modulated
    sources sets the step instead. Their phase runs fast inside the windows (about four steps a
    period) and slowly between them, so the step grows where nothing switches. The error estimate
    misses a window entered on a long step, so a breakpoint at each window's start sets a short
    one there. Run it with method=gear: trap rings on the bias cell's fast nodes at these steps
    and the transient stops.
    """
    def softplus(x):
        return f"(uramp({x})+{tau / 2:.4e}*ln(1+exp(-abs({x})*{2 / tau:.5e})))"

    merged = []
    for w in sorted((w[0], w[1], w[2] if len(w) > 2 else step) for w in windows):
        if merged and w[0] <= merged[-1][1]:
            last = merged[-1]
            merged[-1] = (last[0], max(last[1], w[1]), min(last[2], w[2]))
        else:
            merged.append(w)
    terms, marks = [], set()
    for a, b, h in merged:
        rate = 2 * np.pi / (3.7 * h)
        terms.append(f"{rate:.5e}*({softplus(f'time-{a:.6e}')}-{softplus(f'time-{b:.6e}')})")
        marks.add(round(a, 14))
    phase = f"({2 * np.pi / 2e-9:.5e}*time+" + "+".join(terms) + ")"
    marks = sorted(t for t in marks if t > 0)
    pwl = "pwl(0 0 " + " ".join(f"{t:.6e} {(i + 1) % 2}" for i, t in enumerate(marks)) + ")"
    return (f"Vsteps steps 0 {pwl}\n"
            f"Bsteps1 step1 0 V=1+0.5*sin({phase})\nRsteps1 step1 step1f 10\nCsteps1 step1f 0 1p\n"
            f"Bsteps2 step2 0 V=1+0.5*cos({phase})\nRsteps2 step2 step2f 10\nCsteps2 step2f 0 1p\n")


def missing_edge(c, name="missing_edge", vctrl=0.325, gap=1e-6,
                 grids=(500e-12, 200e-12, 50e-12, 20e-12)):
    vdd = c["vdd"]
    per, tr, t_ck, t_en = 4e-9, 15e-12, 1.5e-9, 1e-9
    first_missing = 2
    resume = first_missing + int(round(gap / per))
    t_set = t_ck + first_missing * per
    t_resume = t_ck + resume * per
    t_end = t_resume + 2 * per
    ref_edges = [t_ck + k * per for k in range(resume + 2)]
    fb_edges = [e for k, e in enumerate(ref_edges) if not first_missing <= k < resume]
    windows = [(t_en - 20e-12, t_en + 150e-12)]
    for k, e in enumerate(ref_edges):
        # in the gap a ref edge moves only the input gates, and the clock's own corners are
        # breakpoints enough there
        if not first_missing < k < resume:
            windows += [(e - 160e-12, e + 260e-12), (e + per / 2 - 20e-12, e + per / 2 + 80e-12)]
    body = f"""
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Ven en 0 pwl(0 0 {t_en:.4e} 0 {t_en + 20e-12:.4e} {{vdd}})
Vck ck 0 {clock_pwl(ref_edges, per, tr)}
Vckf ckf 0 {clock_pwl(fb_edges, per, tr)}
{input_pairs("ck", "ckf")}Xpfd vdd vss ref fb en up upb dn dnb pfd
* the pump's four steering switches as the load
Vlv lv 0 {vctrl}
Nuv lv upb lv vdd pmos_slvt nfin=32
Nud lv up lv vdd pmos_slvt nfin=32
Ndv lv dn lv vss nmos_slvt nfin=32
Ndd lv dnb lv vss nmos_slvt nfin=32
"""
    out = os.path.join(c["dir"], name + ".dat")
    # the input gates' breakpoints (Vsteps) set the step at the edges
    run_ladder(c, name, lambda tm, sh: (body + f"Vsteps steps 0 {step_points(windows, shift=sh)}\n",
                                        f"tran 5p {t_end:.4e} 0 {tm:.4e}\n"
                                        f"wrdata {out} v(up) v(upb) v(dn) v(dnb)"), grids)
    try:
        a = np.loadtxt(out)
    except (OSError, ValueError) as e:
        raise sr.SimError(f"missing_edge: no waveform ({e})") from e
    t = a[:, 0]
    up, upb, dn, dnb = a[:, 1], a[:, 3], a[:, 5], a[:, 7]
    lim = 0.1 * vdd
    errors, cycles = 0, 0
    levels = []
    for k in range(first_missing + 1, resume + 1):
        m = (t >= t_ck + (k - 1) * per + 0.5e-9) & (t < t_ck + k * per - 0.1e-9)
        if not np.any(m):
            raise sr.SimError(f"missing_edge: no time points in reference cycle {k}")
        cycles += 1
        errors += int(up[m].min() < vdd - lim or upb[m].max() > lim or dn[m].max() > lim
                      or dnb[m].min() < vdd - lim)
        levels.append([up[m].mean(), upb[m].mean(), dn[m].mean(), dnb[m].mean()])
    levels = np.array(levels)
    drift = float(np.abs(levels - levels[0]).max())
    on = up[(t > t_set + 0.5e-9) & (t < t_set + 1.5e-9)]
    if len(on) == 0 or on.min() < vdd - lim:
        errors += 1
    after = up[(t > t_resume + 1e-9) & (t < t_resume + 1.5e-9)]
    if len(after) == 0 or after.max() > lim:
        errors += 1
    return {"errors": errors, "cycles": cycles, "drift_v": drift}
