"""Whole-loop benches: the lock deck on transistors and its comparison with the model.

    python3 benches/loop.py lock      bench lock: the corner's whole transistor deck at 5.5625 GHz
                                      from a stated phase error, freq_error_ppm, model_error_pct
    python3 benches/loop.py lock --order 2
                                      the same with the modulator in MASH 1-1 (1: first order)
    python3 benches/loop.py power     bench power: the same deck locked at 6.5 GHz, total_mw
    python3 benches/loop.py loop      bench loop: benches/loopbench.py
"""
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import loopmodel  # noqa: E402
import spicerun as sr  # noqa: E402

F_REF = 250e6
T_REF = 1 / F_REF
FC = 7.0e6                     # unity-gain target of the trim
WINDOW = (0.20, 0.45)          # control-voltage window in lock

POWER_CYCLES = 1               # locked reference cycles the power is averaged over
SEEDS = (1, 0, 0)              # the registers' reset seeds

T_START = 6e-9                 # mash111's start held over the first fdiv edge
T_SETTLED = 5e-9               # the ring runs at its preset from here
T_PLACE = 10e-9                # the run pauses here while the reference is placed
T_RING = 6e-9                  # the ring's frequency is counted from here, the last ns before the pause
RING_CYCLES = 20               # ring cycles that give its frequency before the release
T_STOP_MAX = 0.3e-6
START_ERROR = 0.4e-9           # stated reference phase error against the loop's mean phase
START_RANGE = (0.2e-9, 0.5e-9)
TAIL_EDGES = (50, 90)          # reference edges whose difference reads the model's slow tail
SETTLE_SHARE = 0.1             # settled: within a tenth of the start error from here on
FREQ_BIAS = 25e-6              # the model's step may move the frequency window by this share
MIN_WINDOW = 10                # divider periods in the frequency window at least
# At ss_cold the transistors' phase keeps moving by a few ps after the model's step has settled
# (a swing of -100 to -190 ppm near edge 20 that decays over about 7 edges), so the window never
# starts before reference edge 25, where tt's model criterion puts it anyway.
FREQ_FIRST = 25
PLAN_MARGIN = 1                # reference edges the deck runs past the planned window
PLAN_STEP = 0.05e-9            # the run's end is planned for slices of START_RANGE this wide
N_TRIM = 16                    # pump codes
P_LEN = 64 + 4096 + 256        # P values behind the pattern's mean phase (edges 64 on)
TUNE_CYCLES = 3                # ring cycles a tuning point is measured over (a preset, not a figure)
BAND_STEP = 0.016              # a band's step as a share of f, for the next guess
MID_SHARE = 0.975              # first guess of f(vmid) with loads over f(0.45 V) of the bare ring


class Setting:
    """The ratio a bench locks to: lock 22 + 16/64 in MASH3, power 26 integer."""

    def __init__(self, tag, nint, nfrac, mode, t_start=T_START, t_settled=T_SETTLED,
                 t_place=T_PLACE, t_ring=T_RING, pre_cycles=RING_CYCLES, options=""):
        self.tag = tag
        self.nint, self.nfrac, self.mode = nint, nfrac, mode
        self.n = nint + nfrac / 64
        self.f_target = self.n * F_REF
        self.t_start, self.t_settled, self.t_place = t_start, t_settled, t_place
        self.t_ring, self.pre_cycles = t_ring, pre_cycles
        self.options = options

    def sequence(self, count):
        from mash111 import mash111
        p, _ = mash111(self.nint, self.nfrac, count, self.mode, SEEDS)
        return p

    def ring_cycles(self, count):
        """Ring cycles in each of the first `count` fdiv intervals after the modulator's release:
        NINT for the first (P still holds its start value), then 16 + P[j - 1]."""
        p = self.sequence(max(count - 1, 1))
        return np.array([self.nint] + [16 + v for v in p[:count - 1]], dtype=float)

    def pattern(self, count):
        """x[j], j < count: fdiv edge j after the release in ring periods against a reference at the
        mean ratio, less the mean of x from edge 64 over a long stretch (the loop locks to that
        mean; the same stretch as model/stepresp.py takes for the same P sequence)."""
        if count > P_LEN:
            raise sr.SimError(f"pattern: {count} edges asked, {P_LEN} held")
        x = np.concatenate([[0.0], np.cumsum(self.ring_cycles(P_LEN + 1))]) - self.n * np.arange(P_LEN + 2)
        return x[:count] - x[64:].mean()


LOCK = Setting("lock", 22, 16, "mash3")
# The power deck places its reference from the divider's first edge (about 4 ns at tt) and not
# from the ring at C1's voltage, so it pauses at 6.5 ns and starts its reference 4 ns sooner.
# Its solver tolerances are looser: with the default abstol it took 6.9 Newton iterations a time
# point, with these 4.1, and the supply current moved by 0.02 %.
POWER = Setting("power", 26, 0, "int", t_start=2e-9, t_settled=3.5e-9, t_place=6.5e-9,
                t_ring=4e-9, pre_cycles=12, options=".options reltol=3e-3 abstol=1e-10")


def bits(value, n):
    """MSB-first list of n bits."""
    return [(value >> (n - 1 - i)) & 1 for i in range(n)]


def rising(t, v, th):
    """Times of the rising crossings of th, linearly interpolated."""
    b = v > th
    i = np.where(~b[:-1] & b[1:])[0]
    return t[i] + (th - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


# ---------------------------------------------------------------- block measurements
def power_blocks(c, st):
    """Band, preset vctrl and pump code for the power run, from this corner's oscillator path.

    A pilot run of the bare ring at three spread bands guesses the band. The guess is then measured
    with the ring's loads at the window's middle and +40 mV in one deck, and serves if a straight
    line through the two reaches the target inside the window: the power run needs a band that
    locks, not the band search's pick. Otherwise the next guess moves by the band steps the miss
    amounts to. The pump code is the one whose nominal current, scaled as V/R by vdd and rfac, is
    nearest in log to 2 pi N FC / (R1 Kvco), as the trim chooses it.
    """
    import vcolib
    from loopmodel import ICP_NOM, R1_NOM
    lo, hi = WINDOW
    mid = 0.5 * (lo + hi)
    dv = 0.04

    coarse = [0, 16, 31]
    f_top = vcolib.pilot(c, coarse, f"{st.tag}_pilot")
    ft = np.array([f_top[b] for b in coarse])
    if not np.all(np.diff(ft) > 0):
        raise sr.SimError(f"band frequencies at the window's top not monotonic: {ft}")

    def f_est(p):
        return float(np.interp(p[0], coarse, ft)) * (1.0 - 0.2 * (hi - p[1]) / (hi - lo))

    band = int(round(float(np.interp(st.f_target / MID_SHARE, ft, coarse))))
    tune = {}
    for attempt in range(4):
        pts = [(band, mid), (band, mid + dv)]
        cap = 1.15 * float(np.interp(band, coarse, ft))
        got, _ = vcolib._sweep_one(c, pts, f"{st.tag}_tune{attempt}", cap, f_est, ncyc=TUNE_CYCLES)
        tune.update({k: v["f"] for k, v in got.items()})
        f0, f1 = tune[pts[0]], tune[pts[1]]
        if f1 <= f0:
            raise sr.SimError(f"band {band}: frequency not rising with vctrl: {f0:.4e}, {f1:.4e} Hz")
        kvco = (f1 - f0) / dv
        vpre = mid + (st.f_target - f0) / kvco
        if lo <= vpre <= hi:
            break
        moves = max(1, int(round(abs(st.f_target / f0 - 1) / BAND_STEP)))
        band = min(31, max(0, band + int(np.sign(st.f_target - f0)) * moves))
    else:
        raise sr.SimError("no band reached the target in the window; measured (GHz): " + ", ".join(
            f"{b} at {v:.3f} V {f/1e9:.4f}" for (b, v), f in sorted(tune.items())))
    sr.info(f"{c['name']}: bands at the top, bare ring (GHz): "
            + ", ".join(f"{b} {f/1e9:.3f}" for b, f in zip(coarse, ft)) + "; with loads (GHz): "
            + ", ".join(f"{b} at {v:.3f} V {f/1e9:.4f}" for (b, v), f in sorted(tune.items())))

    need = 2 * np.pi * st.n * FC / (R1_NOM * c["rfac"] * kvco)
    scale = (c["vdd"] / 0.7) / c["rfac"]
    code = min(range(N_TRIM), key=lambda k: abs(np.log(ICP_NOM[k] * scale / need)))
    return {"band": band, "vpre": vpre, "vlock": vpre, "kvco": kvco, "code": code}


# ---------------------------------------------------------------- the whole deck
def core_ic(c, s, name):
    """Node voltages of bias, V-to-I and ring at the preset (ring stopped), named as in the whole
    deck: started from zero the bias takes about 10 ns to settle."""
    import vcolib
    ic = vcolib._core_ic(c, s["band"], s["vpre"], name)
    return {"xpll." + n: v for n, v in ic.items() if n not in ("vdda", "vddd")}


def whole_deck(c, st, s, cosim_text, edges, tmax, start_error, gain=None):
    """The corner's whole transistor deck and its control block.

    The deck starts with bias, V-to-I and ring at their operating point (s["ic"]), vctrl and C1
    precharged to the preset and the PFD held in reset, and the rest from zero (uic: the
    divider's latches have no operating point). The run pauses at T_PLACE, where the
    control block finds the last divider edge, the ring's frequency and that edge's place in the
    modulator's pattern, and sets the first reference edge ahead of the loop's mean phase by the
    start error; the PFD is released 1 ns before it. The run ends 1 ns after reference edge
    `edges` (the first is edge 0). With gain (fast_gain) the start error is the one that leaves
    no slow tail for the ring's offset at C1's voltage, (1 - f_c1 / f_target) gain, held within
    START_RANGE; else it is start_error.
    """
    vdd = c["vdd"]
    lvl = lambda b: "{vdd}" if b else "0"   # noqa: E731
    ctl = {}
    for i, b in enumerate(bits(s["band"], 5)):
        ctl[f"band{4 - i}"] = b
    for i, b in enumerate(bits(s["code"], 4)):
        ctl[f"icp{3 - i}"] = b
    ctl.update(hold=0, vsel1=0, vsel0=1, osc_en=1, cnt_en=0, out_en=1)
    src = "".join(f"V{k} {k} vss {lvl(v)}\n" for k, v in ctl.items())
    pw = T_REF / 2 - 10e-12
    body = f""".include {sr.ROOT}/spice/mmd.sp
.include {sr.ROOT}/spice/pll.sp
Vss vss 0 0
Vdd vdd vss {{vdd}}
* reference and PFD release: both moved by the control block at T_PLACE
Vref ref vss PULSE(0 {vdd} 1 10p 10p {pw:.4e} {T_REF:.4e})
Vpfd_en pfd_en vss PULSE(0 {vdd} 1 10p 10p 1 2)
{src}Vstart mstart vss PWL(0 {{vdd}} {st.t_start:.3e} {{vdd}} {st.t_start + 10e-12:.3e} 0)
{cosim_text}
xpll vdd vss ref out band4 band3 band2 band1 band0 icp3 icp2 icp1 icp0 p3 p2 p1 p0
+ hold vsel1 vsel0 pfd_en osc_en cnt_en out_en fdiv c16 q3 q2 q1 q0 vctrl vhi vlo pll
* next stage: a copy of obuf's last stage on its own supply, so i(vdd) is the IP's alone
Vddl vddl vss {{vdd}}
Nldp outl out vddl vddl pmos_lvt nfin=36   $ copy of obuf's last stage
Nldn outl out vss vss nmos_lvt nfin=36     $ copy of obuf's last stage
Cw_outl outl vss {{cwire}}
* a 36-fin driver into 0.15 fF alone is too stiff for the trapezoidal steps
Cl_outl outl vss 4f
* the window outputs, each into a logic input on the load supply
Cw_vhi vhi vss {{cwire}}
Cw_vlo vlo vss {{cwire}}
Nvhp vhil vhi vddl vddl pmos_lvt nfin=1 asej={{jarea(1)}} adej={{jarea(1)}} psej={{jperim(1)}} pdej={{jperim(1)}}
Nvhn vhil vhi vss vss nmos_lvt nfin=1 asej={{jarea(1)}} adej={{jarea(1)}} psej={{jperim(1)}} pdej={{jperim(1)}}
Nvlp vlol vlo vddl vddl pmos_lvt nfin=1 asej={{jarea(1)}} adej={{jarea(1)}} psej={{jperim(1)}} pdej={{jperim(1)}}
Nvln vlol vlo vss vss nmos_lvt nfin=1 asej={{jarea(1)}} adej={{jarea(1)}} psej={{jperim(1)}} pdej={{jperim(1)}}
Cw_vhil vhil vss {{cwire}}
Cw_vlol vlol vss {{cwire}}
.ic v(vdd)={vdd} v(vctrl)={s['vpre']:.4f} v(xpll.xlf.c1n)={s['vpre']:.4f}
{st.options}
"""
    if s.get("ic"):
        body += ".ic " + " ".join(f"v({n})={v:.6g}" for n, v in sorted(s["ic"].items())) + "\n"
    x = st.pattern(64)
    vh = vdd / 2
    # compose reads "a -b" as one difference, so the pattern goes in shifted to positive values
    if gain is None:
        start_lines = f"let start_error = {start_error:.4e}\n"
    else:
        lo, hi = START_RANGE
        start_lines = (f"let start_error = (1 - f_c1 / {st.f_target:.6e}) * {gain:.6e}\n"
                       f"if start_error < {lo:.3e}\n  let start_error = {lo:.3e}\nend\n"
                       f"if start_error > {hi:.3e}\n  let start_error = {hi:.3e}\nend\n")
    if isinstance(edges, int):
        plan = [(START_RANGE[1], edges)]
    else:
        plan = [(top, end) for top, end, _ in edges]
    last = max(end for _, end in plan)
    t_stop = st.t_place + 1.3e-9 + (last + 1) * T_REF + 2e-9
    # compose makes a scalar of a single value, and a scalar cannot be indexed
    if len(plan) == 1:
        end_lines = f"let t_end = t_ref0 + {plan[0][1] * T_REF + 1e-9:.4e}\n"
    else:
        end_lines = ("\n* the run's end from the plan's slice that holds the start error\n"
                     f"compose plan_top values {' '.join(f'{top + 1e-12:.4e}' for top, _ in plan)}\n"
                     f"compose plan_end values {' '.join(str(end) for _, end in plan)}\n"
                     f"let plan_i = 0\nwhile plan_i < {len(plan) - 1}\n"
                     f"  if start_error < plan_top[plan_i]\n    break\n  end\n"
                     f"  let plan_i = plan_i + 1\nend\n"
                     f"let t_end = t_ref0 + plan_end[plan_i] * {T_REF:.4e} + 1e-9\n")
    # xtrtol: ngspice drops trtol to 1 when XSPICE devices are present; the steps are bounded by
    # TMAX anyway, and trtol 7 cuts the rejected points about 270-fold.
    control = f"""set xtrtol=7
stop when time > {st.t_place:.4e}
save v(out) v(fdiv) v(vctrl) v(p3) v(p2) v(p1) v(p0) v(ref) i(vdd) v(xpll.xlf.c1n)
tran {tmax:.3e} {t_stop:.3e} 0 {tmax:.3e} uic

* ring frequency before the release, and at C1's voltage
meas tran ring_a when v(out)={vh} rise=1 from={st.t_ring:.4e}
meas tran ring_b when v(out)={vh} rise={st.pre_cycles + 1} from={st.t_ring:.4e}
let f_ring = {st.pre_cycles} / (ring_b - ring_a)
meas tran vctrl_ring avg v(vctrl) from=$&ring_a to=$&ring_b
meas tran vc1 find v(xpll.xlf.c1n) at={st.t_place - 0.05e-9:.4e}
let f_c1 = f_ring + {s['kvco']:.6e} * (vc1 - vctrl_ring)

* last divider edge and its index after the modulator's release
meas tran edge_last when v(fdiv)={vh} rise=last from={st.t_start:.4e}
let k = 0
let edge = 0
while edge < edge_last
  let k = k + 1
  meas tran edge when v(fdiv)={vh} rise=$&k from={st.t_start:.4e}
  if k > 60
    break
  end
end
let k = k - 1

* first reference edge ahead of the loop's mean phase by the start error
compose pattern values {" ".join(f"{v + 10:.6f}" for v in x)}
{start_lines}let t_ref0 = edge + ({st.n} - (pattern[k] - 10)) / f_ring - start_error
while t_ref0 < {st.t_place + 1.3e-9:.4e}
  let t_ref0 = t_ref0 + {st.n} / f_ring
end
let t_en = t_ref0 - 1e-9
let td_ref = t_ref0 - 5e-12
let td_en = t_en - 5e-12
{end_lines}print k edge f_ring f_c1 start_error t_ref0 t_end
alter @vref[pulse] = [ 0 {vdd} $&td_ref 10p 10p {pw:.4e} {T_REF:.4e} ]
alter @vpfd_en[pulse] = [ 0 {vdd} $&td_en 10p 10p 1 2 ]
delete all
stop when time > $&t_end
resume
wrdata {c['dir']}/lock_wave.txt v(out) v(fdiv) v(vctrl) v(p3) v(p2) v(p1) v(p0) v(ref) i(vdd) v(xpll.xlf.c1n)
"""
    return body, control


# TMAX as fractions of the output period, tried in turn when ngspice stops with "timestep too
# small". Every corner starts at 40, which reads the same figures as 50 at tt.
STEPS_PER_CYCLE = {"lock": (40, 60, 75, 100), "power": (40, 60, 75, 100)}


def run_deck(c, st, s, cos, name, edges, start_error, gain=None):
    """Run the whole deck on the first grid of STEPS_PER_CYCLE that reaches its end; returns TMAX."""
    grids = [1 / st.f_target / n for n in STEPS_PER_CYCLE[st.tag]]
    _, _, tmax = sr.run_ladder(c, name, lambda tm: whole_deck(c, st, s, cos, edges, tm, start_error,
                                                              gain), grids)
    return tmax


# ---------------------------------------------------------------- records of the run
def read_run(c, st, wave):
    """Edges and records of a deck's waveform: reference and divider edges, the phase error at each
    reference edge, P at the mmd pins against the model's sequence, output edges, supply current."""
    d = np.loadtxt(wave)
    t = d[:, 0]
    vh = c["vdd"] / 2
    out, fdiv, vctrl, ref = d[:, 1], d[:, 3], d[:, 5], d[:, 15]
    p = [d[:, 7 + 2 * k] for k in range(4)]
    eo = rising(t, out, vh)
    ef = rising(t, fdiv, vh)
    ef = ef[ef > st.t_start]
    er = rising(t, ref, vh)
    if len(er) < 2 or len(ef) < 3:
        raise sr.SimError(f"{len(er)} reference and {len(ef)} divider edges: the deck did not run")

    # ring before the release
    e = eo[(eo > st.t_settled) & (eo < er[0] - 1e-9)]
    if len(e) < 20:
        raise sr.SimError(f"{len(e)} output edges before the PFD's release: the ring did not run")
    f_pre = (len(e) - 1) / (e[-1] - e[0])
    e_early = eo[(eo > st.t_settled - min(3e-9, st.t_settled - 1.5e-9)) & (eo < st.t_settled)]
    if len(e_early) > 2:
        f_early = (len(e_early) - 1) / (e_early[-1] - e_early[0])
        if abs(f_early / f_pre - 1) > 0.01:
            raise sr.SimError(f"the ring is still settling at {st.t_settled*1e9:.1f} ns "
                              f"({f_early/1e9:.4f} GHz before, {f_pre/1e9:.4f} GHz after)")

    # the ring and vctrl as the control block reads them at the pause
    e = eo[eo > st.t_ring][:st.pre_cycles + 1]
    if len(e) < st.pre_cycles + 1 or e[-1] > st.t_place:
        raise sr.SimError(f"{len(e)} output edges from {st.t_ring*1e9:.0f} ns: the ring did not run "
                          "before the pause")
    f_ring = st.pre_cycles / (e[-1] - e[0])
    inside = (t > e[0]) & (t < e[-1])
    tw = np.concatenate([[e[0]], t[inside], [e[-1]]])
    vw = np.interp(tw, t, vctrl)
    vctrl_ring = float(np.sum(0.5 * (vw[1:] + vw[:-1]) * np.diff(tw)) / (e[-1] - e[0]))
    vc1 = float(np.interp(st.t_place - 0.05e-9, t, d[:, 19])) if d.shape[1] > 19 else float("nan")

    # divider edge k0 is the one the first reference edge is paired with
    k0 = int(np.argmin(np.abs(ef - er[0])))
    n_pairs = min(len(er), len(ef) - k0)
    phase = ef[k0:k0 + n_pairs] - er[:n_pairs]
    if np.any(np.abs(phase) > T_REF / 2):
        j = int(np.argmax(np.abs(phase) > T_REF / 2))
        raise sr.SimError(f"divider and reference edges part by more than half a period at "
                          f"{er[j]*1e9:.1f} ns: a cycle slip")

    # P at the mmd pins, half a reference period after each divider edge
    ts = ef + 0.5 * T_REF
    ts = ts[ts < t[-1]]
    pins = sum((np.interp(ts, t, p[k]) > vh).astype(int) << (3 - k) for k in range(4))
    p_miss = int(np.sum(pins != np.array(st.sequence(len(pins)))))
    return {"t": t, "vctrl": vctrl, "i_vdd": d[:, 17], "out_edges": eo, "fdiv_edges": ef,
            "ref_edges": er, "k0": k0, "phase": phase, "f_pre": f_pre, "f_ring": f_ring,
            "vctrl_ring": vctrl_ring, "vc1": vc1, "p_miss": p_miss,
            "p_cycles": len(pins)}


def mean_frequency(out_edges, fdiv_edges, k_a, k_b, psi):
    """Mean output frequency between divider edges k_a and k_b (indices after the modulator's
    release), corrected for the modulator's deterministic phase at both ends.

    The output cycles C counted between the two edges include the pattern x (ring periods off the
    mean ratio at each edge), and the ring's own phase moves with the pattern as the loop filters it.
    With psi[k] the model's ring phase at edge k (periods) in its run without start error, the ring
    has turned C - (psi[k_b] - psi[k_a]) periods of its mean frequency in t[k_b] - t[k_a]; over
    whole repeating patterns the correction is zero and this is the plain count. Returns the
    frequency and C.
    """
    ta, tb = fdiv_edges[k_a], fdiv_edges[k_b]
    cycles = int(np.sum((out_edges > ta) & (out_edges <= tb)))
    return (cycles - (psi[k_b] - psi[k_a])) / (tb - ta), cycles


# ---------------------------------------------------------------- comparison with the model
def compare_step(transistor, model, model_pattern, settle_share=SETTLE_SHARE):
    """Largest |transistor - model| over the settling record, as a share of the step's peak.

    All three are phase errors at successive reference edges (divider edge minus reference edge,
    s), index 0 at the first reference edge. model_pattern is the model's run with no start error:
    the modulator's deterministic part, taken out of both records before they are compared. The
    step's peak is the largest |model - model_pattern|. The settling record runs from edge 0 to the
    edge after which the model's step stays within settle_share of that peak; a transistor record
    shorter than that fails. Returns (share, settled_index, peak).
    """
    tr = np.asarray(transistor, dtype=float)
    mo = np.asarray(model, dtype=float)
    pa = np.asarray(model_pattern, dtype=float)
    for name, r in (("transistor", tr), ("model", mo), ("pattern", pa)):
        if r.ndim != 1 or len(r) < 2:
            raise ValueError(f"{name} record: {r.shape}, a list of phase errors is needed")
        if not np.all(np.isfinite(r)):
            raise ValueError(f"{name} record holds a value that is not a number")
    if len(pa) < len(mo):
        raise ValueError(f"pattern record ({len(pa)}) shorter than the model's ({len(mo)})")
    step_m = mo - pa[:len(mo)]
    peak = float(np.max(np.abs(step_m)))
    if peak <= 0:
        raise ValueError("the model's record has no step")
    outside = np.nonzero(np.abs(step_m) > settle_share * peak)[0]
    settled = int(outside[-1]) + 1
    if settled >= len(step_m):
        raise ValueError(f"the model has not settled to {settle_share} of its peak in {len(mo)} edges")
    if len(tr) <= settled:
        raise ValueError(f"transistor record ({len(tr)} edges) ends before the step settles "
                         f"(edge {settled})")
    if len(pa) <= settled:
        raise ValueError("pattern record ends before the step settles")
    step_t = tr[:settled + 1] - pa[:settled + 1]
    share = float(np.max(np.abs(step_t - step_m[:settled + 1]))) / peak
    return share, settled, peak


# ---------------------------------------------------------------- benches
def slow_rate(s, st):
    """|lambda2|, 1/s: the slow root of the loop's two-state linear form (C2 and the sampling left
    out). With e the phase error (s) and u the C1 voltage against the lock point,
        de/dt = -(Kvco/f) (u + R1 Icp e / T),   du/dt = Icp e / (C1 T),
    the roots solve l^2 + a l + a wz = 0 with a = Kvco Icp R1 / (f T) and wz = 1 / (R1 C1)."""
    icp = 0.5 * (s["i_up"] + s["i_dn"])
    a = s["kvco"] * icp * s["r1"] / (st.f_target * T_REF)
    wz = 1 / (s["r1"] * s["c1"])
    if a <= 4 * wz:
        raise sr.SimError(f"loop too slow for its zero: a {a:.3g}/s, wz {wz:.3g}/s")
    return 0.5 * (a - np.sqrt(a * a - 4 * a * wz))


def measured_loop(s, st):
    import stepresp
    return stepresp.MeasuredLoop(icp_up=s["i_up"], icp_dn=s["i_dn"], kvco=s["kvco"], r1=s["r1"],
                                 c1=s["c1"], c2=s["c2"], n=st.n, t_pfd=s["t_pfd"], vlock=s["vlock"])


def fast_gain(s, st, first=2):
    """Start error per unit ring offset (s) that leaves the model's step without a slow tail.

    The two-state form gives 1 / |lambda2|, but C2 and the sampling move that start by 1 to 4 %
    (4 % at ss_hot, where the roots are only three apart). So the model runs the preset's ring offset from two start errors, reads the slow tail as the
    step's change between TAIL_EDGES, and takes the start error where it vanishes (the tail is
    linear in the start error)."""
    import stepresp
    loop = measured_loop(s, st)
    p = st.sequence(P_LEN)
    count = TAIL_EDGES[1] + 1
    share = START_ERROR * s["slow"]
    v_start = s["vlock"] - share * st.f_target / s["kvco"]
    try:
        pattern, _ = stepresp.phase_error(loop, p, st.nint, count, 0.0, first, s["vlock"])

        def tail(e0):
            step, _ = stepresp.phase_error(loop, p, st.nint, count, -e0, first, v_start)
            m = step - pattern
            return m[TAIL_EDGES[0]] - m[TAIL_EDGES[1]]

        e1, e2 = START_ERROR, 1.1 * START_ERROR
        t1, t2 = tail(e1), tail(e2)
    except (ValueError, ArithmeticError) as e:
        raise sr.SimError(f"model: {e}") from e
    if t2 == t1:
        raise sr.SimError("model: the slow tail does not move with the start error")
    e_fast = e1 - t1 * (e2 - e1) / (t2 - t1)
    if not 0.5 * START_ERROR < e_fast < 2 * START_ERROR:
        raise sr.SimError(f"model: a start error of {e_fast*1e12:.0f} ps leaves no slow tail for the "
                          f"preset, far from the two-state form's {START_ERROR*1e12:.0f} ps")
    return e_fast / share


def lock_blocks(c, st):
    """The lock deck's set-up from benches/blocklib.py: the band search's band, the trim's code,
    the lock point and local Kvco, the pump's UP and DN current there, the filter fitted to its AC
    run and the PFD's UP-DN overlap.

    The deck starts with the ring slower than the lock point by the stated phase error over
    fast_gain: the charge the step's UP pulses put on C1 then lands the loop on frequency, and the
    step leaves no slow tail on the zero's time constant to outlast the run."""
    import blocklib
    m = blocklib.measure(c, [st.n], {"lock", "filter", "pfd"})
    e = m["lock"][st.n]
    s = {"band": e["band"], "vlock": e["vlock"], "kvco": e["kvco"], "code": e["code"],
         "i_up": e["i_up"], "i_dn": e["i_dn"], "r1": m["filter"]["r1"], "c1": m["filter"]["c1"],
         "c2": m["filter"]["c2"], "t_pfd": max(m["pfd"]["overlap"], 0.0),
         "icp_need": 2 * np.pi * st.n * FC / (loopmodel.R1_NOM * c["rfac"] * e["kvco"])}
    s["slow"] = slow_rate(s, st)
    s["gain"] = fast_gain(s, st)
    s["vpre"] = s["vlock"] - START_ERROR / s["gain"] * st.f_target / s["kvco"]
    return s


def lock_bench(c, cosim, st=LOCK, tag="lock", edges=None, start_error=START_ERROR, full=True):
    t0 = time.time()
    s = lock_blocks(c, st) if full else power_blocks(c, st)
    t1 = time.time()
    if full:
        sr.info(f"{tag} {c['name']}: band {s['band']}, pump code {s['code']} (UP {s['i_up']*1e6:.1f} "
                f"uA, DN {s['i_dn']*1e6:.1f} uA, wanted {s['icp_need']*1e6:.1f} uA), Kvco "
                f"{s['kvco']/1e9:.3f} GHz/V, lock point {s['vlock']:.4f} V, preset vctrl "
                f"{s['vpre']:.4f} V, UP-DN overlap {s['t_pfd']*1e12:.1f} ps, filter "
                f"{s['r1']/1e3:.2f} k {s['c1']*1e12:.2f} p {s['c2']*1e12:.3f} p, block measurements "
                f"{t1 - t0:.0f} s")
    else:
        sr.info(f"{tag} {c['name']}: band {s['band']}, pump code {s['code']}, Kvco "
                f"{s['kvco']/1e9:.3f} GHz/V, preset vctrl {s['vpre']:.4f} V, block measurements "
                f"{t1 - t0:.0f} s")
    if full:
        edges = run_length(s, st)
        sr.info(f"{tag} {c['name']}: start error {s['gain']*s['slow']:.4f} / |lambda2| a unit of "
                f"ring offset; the model's step leaves a frequency window from reference edge "
                + ", ".join(f"{k_a} (end {end}) up to {top*1e12:.0f} ps" for top, end, k_a in edges))
    s["ic"] = core_ic(c, s, tag + "_op")
    cos = cosim(c["dir"], st.nint, st.nfrac, st.mode, SEEDS)
    tmax = run_deck(c, st, s, cos, tag + "_deck", edges, start_error, s.get("gain"))
    t2 = time.time()
    r = read_run(c, st, os.path.join(c["dir"], "lock_wave.txt"))
    n_points = len(r["t"])
    t_stop = r["t"][-1]
    sr.info(f"{tag} {c['name']}: whole deck {t2 - t1:.0f} s for {t_stop*1e9:.0f} ns at TMAX "
            f"{tmax*1e12:.2f} ps, {n_points} time points (mean step {t_stop / n_points * 1e12:.2f} ps), "
            f"{(t2 - t1) / (t_stop * 1e9):.2f} s a simulated ns")
    at_c1 = f", {(ring_at_c1(r, s['kvco']) / st.f_target - 1) * 1e6:+.0f} ppm at C1's voltage" if full else ""
    sr.info(f"{tag} {c['name']}: ring {r['f_pre']/1e9:.5f} GHz before the release "
            f"({(r['f_pre'] / st.f_target - 1) * 1e6:+.0f} ppm{at_c1}), first reference edge "
            f"{r['ref_edges'][0]*1e9:.3f} ns, divider edge {r['k0']}, phase error there "
            f"{r['phase'][0]*1e12:+.1f} ps")
    return s, r, (t0, t1, t2, tmax)


def pattern_period(st):
    """Divider periods in which the modulator's sequence repeats from edge 64 on (8 at 22 + 16/64):
    spans of whole periods take the pattern's phase, and what the model misses of it, out."""
    cycles = st.ring_cycles(P_LEN)[64:]
    for period in range(1, MIN_WINDOW + 1):
        sums = np.convolve(cycles, np.ones(period), "valid")
        if np.ptp(sums[:MIN_WINDOW * 16]) == 0:
            return period
    return 1


def window_span(k_a, k_b, period):
    """Span of the averaged pairs in the window k_a..k_b: whole pattern periods, about half the
    window."""
    return period * max(1, (k_b - k_a) // (2 * period))


def spans_bias(m, k_a, k_b, period):
    """The share by which the model's step m (s at each reference edge) moves the mean frequency
    of the averaged spans between edges k_a and k_b (as lock_figures takes them)."""
    span = window_span(k_a, k_b, period)
    d = [m[k + span] - m[k] for k in range(k_a, k_b - span + 1)]
    return abs(float(np.mean(d))) / (span * T_REF)


def freq_start(m, settled, k_b, period):
    """The first edge from `settled` (and FREQ_FIRST) on from which the spans up to k_b move the
    frequency by at most FREQ_BIAS through the model's step m; None if there is none."""
    for k_a in range(max(settled, FREQ_FIRST), k_b - MIN_WINDOW + 1):
        if spans_bias(m, k_a, k_b, period) <= FREQ_BIAS:
            return k_a
    return None


def run_length(s, st):
    """The deck's end for each top of PLAN_STEP-wide slices of START_RANGE: a list of (top, last
    reference edge, first edge of the frequency window). The control block ends the run by the
    slice its start error falls in.

    The start can be anywhere in the slice (with the ring slow by the share that leaves no slow
    tail) and at any place in the modulator's pattern, so the model's step from the slice's top at
    each of the first two pattern periods must settle to a tenth and then leave a window of
    MIN_WINDOW periods or more that its own residue moves by at most FREQ_BIAS."""
    import stepresp
    loop = measured_loop(s, st)
    p = st.sequence(P_LEN)
    count = int(round((T_STOP_MAX - st.t_place) * F_REF))
    period = pattern_period(st)
    lo, hi = START_RANGE
    tops = list(np.arange(lo + PLAN_STEP, hi + 0.5 * PLAN_STEP, PLAN_STEP))
    patterns = {}
    plan = []
    for top in tops:
        v_start = s["vlock"] - top / s["gain"] * st.f_target / s["kvco"]
        end = None
        for first in range(1, 1 + 2 * period):
            try:
                step, _ = stepresp.phase_error(loop, p, st.nint, count, -top, first, v_start)
                if first not in patterns:
                    patterns[first], _ = stepresp.phase_error(loop, p, st.nint, count, 0.0, first,
                                                              s["vlock"])
            except (ValueError, ArithmeticError) as e:
                raise sr.SimError(f"model: {e}") from e
            m = step - patterns[first]
            late = np.nonzero(np.abs(m) > SETTLE_SHARE * top)[0]
            settled = int(late[-1]) + 1 if len(late) else 0
            for k_b in range(settled + MIN_WINDOW, count):
                k_a = freq_start(m, settled, k_b, period)
                if k_a is not None:
                    break
            else:
                raise sr.SimError(f"the model's step leaves no frequency window within "
                                  f"{FREQ_BIAS*1e6:.0f} ppm by {T_STOP_MAX*1e6:.2f} us")
            if end is None or k_b > end[0]:
                end = (k_b, k_a)
        # the deck's own start differs a little from the plan's (ring offset, the start edge's
        # phase), so it runs PLAN_MARGIN edges on
        plan.append((float(top), end[0] + PLAN_MARGIN, end[1]))
    return plan


def start_offset(r, st):
    """The first reference edge against the loop's mean phase, s (positive: reference late), from
    the deck's own divider edge before the release and the ring's frequency before it."""
    k0 = r["k0"]
    if k0 < 1:
        raise sr.SimError("no divider edge before the first reference edge")
    x = st.pattern(k0 + 1)
    mean_phase = r["fdiv_edges"][k0 - 1] + (st.n - x[k0 - 1]) / r["f_pre"]
    return float(r["ref_edges"][0] - mean_phase)


def ring_at_c1(r, kvco):
    """The ring's frequency before the release, moved to C1's voltage: vctrl still relaxes to C1
    through R1 (about 6 ns) when it is counted, and the slow root follows C1."""
    if not np.isfinite(r["vc1"]):
        raise sr.SimError("the waveform holds no C1 voltage")
    return r["f_ring"] + kvco * (r["vc1"] - r["vctrl_ring"])


def model_records(s, st, r, count, offset):
    """The model's phase error at `count` reference edges from the deck's start (stated offset,
    and the ring's frequency before the release as a preset away from the lock point), and the
    same with no start error: the modulator's deterministic pattern."""
    import stepresp
    loop = measured_loop(s, st)
    p = st.sequence(P_LEN)
    v_start = s["vlock"] + (ring_at_c1(r, s["kvco"]) - st.f_target) / s["kvco"]
    try:
        step, _ = stepresp.phase_error(loop, p, st.nint, count, offset, r["k0"], v_start)
        pattern, _ = stepresp.phase_error(loop, p, st.nint, count, 0.0, r["k0"], s["vlock"])
    except (ValueError, ArithmeticError) as e:
        raise sr.SimError(f"model: {e}") from e
    return step, pattern


def lock_figures(c, st, s, r, times):
    ph = r["phase"]
    count = len(ph)
    offset = start_offset(r, st)
    if not START_RANGE[0] - 0.01e-9 <= -offset <= START_RANGE[1] + 0.01e-9:
        raise sr.SimError(f"the start is {offset*1e12:+.1f} ps from the mean phase, outside "
                          f"{START_RANGE[0]*1e9}..{START_RANGE[1]*1e9} ns")
    model, pattern = model_records(s, st, r, count, offset)
    try:
        share, settled, peak = compare_step(ph, model, pattern)
    except ValueError as e:
        raise sr.SimError(f"comparison: {e}") from e
    step_t, step_m = ph - pattern, model - pattern
    late = np.nonzero(np.abs(step_t) > SETTLE_SHARE * abs(offset))[0]
    settled_t = int(late[-1]) + 1 if len(late) else 0
    sr.info(f"{c['name']}: start {offset*1e12:+.1f} ps from the mean phase, ring "
            f"{(r['f_pre'] / st.f_target - 1) * 1e6:+.0f} ppm; step peak {peak*1e12:.1f} ps (model); "
            f"within a tenth of the start from reference edge {settled} (model), {settled_t} "
            f"(transistors, {(r['ref_edges'][min(settled_t, count - 1)] - r['ref_edges'][0])*1e9:.0f} ns)")
    sr.info(f"{c['name']}: phase error less the pattern, every 4th reference edge (ps), transistors: "
            + " ".join(f"{v*1e12:.0f}" for v in step_t[::4]) + "; model: "
            + " ".join(f"{v*1e12:.0f}" for v in step_m[::4]))
    if settled_t >= count - 8:
        raise sr.SimError("the phase error has not settled to a tenth of the start 8 reference "
                          "edges before the end of the run")

    # mean frequency from the settled edge on: the ring's phase at each divider edge from the
    # model's run without start error, psi = x - f_target e0 (periods, up to a constant)
    k0 = r["k0"]
    x = st.pattern(k0 + count)
    psi = np.full(len(r["fdiv_edges"]), np.nan)
    psi[k0:k0 + count] = x[k0:k0 + count] - st.f_target * pattern
    # The step's fast mode still moves the phase by its size over tau1 (about 25 ns at tt), so the
    # frequency waits until the model's step moves the spans by at most FREQ_BIAS, not a tenth.
    period = pattern_period(st)
    j_a = freq_start(step_m, settled_t, count - 1, period)
    if j_a is None:
        raise sr.SimError(f"the model's step leaves no frequency window within {FREQ_BIAS*1e6:.0f} "
                          "ppm in this run")
    k_a = k0 + j_a
    sr.info(f"{c['name']}: frequency window from reference edge {j_a}; the model's own step moves "
            f"its spans by {spans_bias(step_m, j_a, count - 1, period) * 1e6:.1f} ppm")
    k_b = k0 + count - 1
    # pairs of divider edges whole pattern periods apart, averaged: other spans read the few ps
    # of phase that the model's pattern leaves at their ends
    span = window_span(k_a, k_b, period)
    if k_b - k_a < MIN_WINDOW:
        raise sr.SimError(f"{k_b - k_a} divider periods after settling: too few for the frequency")
    freqs = []
    for i in range(k_b - k_a - span + 1):
        f_i, cycles = mean_frequency(r["out_edges"], r["fdiv_edges"], k_a + i, k_a + i + span, psi)
        want = int(round(np.sum(st.ring_cycles(k_a + i + span)[k_a + i:k_a + i + span])))
        if cycles != want:
            raise sr.SimError(f"{cycles} output cycles between divider edges {k_a + i} and "
                              f"{k_a + i + span}, the divider's sequence makes {want}")
        freqs.append(f_i)
    f_mean = float(np.mean(freqs))
    ppm = (f_mean / st.f_target - 1) * 1e6
    sr.info(f"{c['name']}: mean output {f_mean/1e9:.6f} GHz over {len(freqs)} spans of {span} divider "
            f"periods from {r['fdiv_edges'][k_a]*1e6:.4f} us (spread {np.ptp(freqs) / st.f_target * 1e6:.1f} "
            f"ppm); P at the mmd pins differs from the "
            f"model's sequence in {r['p_miss']} of {r['p_cycles']} cycles")
    sr.figure("freq_error_ppm", abs(ppm), "{:.2f}")
    sr.figure("model_error_pct", 100 * share, "{:.2f}")
    sr.figure("p_pin_mismatches", r["p_miss"], "{:d}")
    return step_t, step_m


def static_p(run_dir, nint, nfrac, mode, seeds):
    """P pins held at NINT - 16 by DC sources, where mash111 in integer mode holds them, so the
    power deck builds no modulator."""
    if mode != "int" or nfrac:
        raise sr.SimError(f"static P only for an integer ratio, not {nint} + {nfrac}/64 in {mode}")
    p = nint - 16
    return "".join(f"Vp{k} p{k} vss {{vdd}}\n" if (p >> k) & 1 else f"Vp{k} p{k} vss 0\n"
                   for k in (3, 2, 1, 0))


def power_bench(c, cosim):
    """Supply power of the IP locked at 6.5 GHz (N = 26, integer): the mean of i(vdd) over whole
    reference cycles at the end of a short run from the preset. The reference source, the
    modulator and the output's next stage (on its own supply) are outside the figure."""
    s, r, times = lock_bench(c, cosim, POWER, "power", POWER_CYCLES, 0.0, full=False)
    t, i_vdd = r["t"], r["i_vdd"]
    er = r["ref_edges"]
    ph = r["phase"]
    if len(er) < POWER_CYCLES + 1 or len(ph) < POWER_CYCLES + 1:
        raise sr.SimError(f"power: {len(er)} reference edges in the run, {POWER_CYCLES + 1} needed")
    ta, tb = er[0], er[-1]
    w = (t >= ta) & (t <= tb)
    p_w = abs(float(np.sum(0.5 * (i_vdd[w][1:] + i_vdd[w][:-1]) * np.diff(t[w])) / (tb - ta))) * c["vdd"]
    sr.info(f"power {c['name']}: {p_w*1e3:.3f} mW from vdd {c['vdd']} V over {len(er) - 1} reference "
            f"cycles from {ta*1e9:.1f} ns; phase error at the reference edges "
            + " ".join(f"{v*1e12:.0f}" for v in ph) + " ps")
    if np.max(np.abs(ph)) > 0.1 * T_REF:
        raise sr.SimError("power: the loop is not in lock during the run")
    sr.figure("total_mw", p_w * 1e3, "{:.3f}")
    sr.times(times[0])


def plot_lock(png, title, r, st, step_t, step_m=None):
    """Lock transient: vctrl, the ring's frequency over each divider period, and the phase error
    with the modulator's pattern taken out (transistors, and the model where it ran)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(3, 1, figsize=(6, 5.6), sharex=True)
    ax[0].plot(r["t"] * 1e6, r["vctrl"], lw=0.8)
    ax[0].set_ylabel("vctrl (V)")
    ef = r["fdiv_edges"]
    cyc = st.ring_cycles(len(ef))[:-1]
    ax[1].plot(ef[1:] * 1e6, cyc / np.diff(ef) / 1e9, lw=0.8)
    ax[1].axhline(st.f_target / 1e9, color="k", lw=0.5, ls="--")
    ax[1].set_ylabel("f_out (GHz)")
    tr = r["ref_edges"][:len(step_t)] * 1e6
    ax[2].plot(tr, step_t * 1e12, "o-", ms=2, lw=0.8, label="transistors")
    if step_m is not None:
        n = min(len(step_m), len(tr))
        ax[2].plot(tr[:n], step_m[:n] * 1e12, lw=0.8, label="model")
    ax[2].axhline(0, color="k", lw=0.5)
    ax[2].set_ylabel("phase error (ps)")
    ax[2].set_xlabel("time (us)")
    ax[2].legend(fontsize=7)
    ax[0].set_title(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(png, dpi=90)


def lock_order(argv):
    """The modulator's order from `lock --order N` (3 when not given)."""
    if len(argv) == 2:
        return 3
    if len(argv) == 4 and argv[2] == "--order" and argv[3] in ("1", "2", "3"):
        return int(argv[3])
    raise SystemExit(f"usage: loop.py lock [--order 1|2|3], not {' '.join(argv[1:])}")


def main(argv):
    what = argv[1] if len(argv) > 1 else "lock"
    import cosim
    c = sr.corner()
    if what == "lock":
        order = lock_order(argv)
        st = LOCK if order == 3 else Setting("lock", LOCK.nint, LOCK.nfrac, f"mash{order}")
        if order != 3:
            sr.info(f"lock {c['name']}: the modulator runs at order {order}, not the default 3")
        s, r, times = lock_bench(c, cosim.mash_cosim, st)
        step_t, step_m = lock_figures(c, st, s, r, times)
        plot_lock(os.path.join(c["dir"], "lock.png"), f"whole transistor loop, {c['name']}, band "
                  f"{s['band']}, code {s['code']}, N = {st.n}" + ("" if order == 3 else f", {st.mode}"),
                  r, st, step_t, step_m)
        sr.times(times[0])
    elif what == "loop":
        import loopbench
        t0 = time.time()
        try:
            loopbench.loop_bench(c)
        except ValueError as e:
            raise sr.SimError(str(e)) from e
        sr.times(t0)
    elif what == "power":
        power_bench(c, static_p)
    else:
        raise SystemExit(f"unknown run {what}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except sr.SimError as e:
        print(f"lock bench failed: {e}".replace("=", ":"), file=sys.stderr)
        sys.exit(1)
