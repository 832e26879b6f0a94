"""Bench precnt: the calibration prescaler's count over successive windows, no clear between them.

precnt has no clear port (second review, case 2). The logic reads q once at each stop and counts a
window as
    count = 16 x (c16 rising edges since the previous read) + q_end - q_start
where q_start is the q read at the previous stop and c16 rises once a wrap (15 -> 0). This bench
checks that rule on transistors at this call's corner.

Deck: precnt alone on one vdd, ck from an ideal rail-to-rail pulse (edges 0.1 period). Loads: a
{cwire} route on each output, and on c16 the input of the logic's c16 counter, stood in for by a
2+2-fin inverter (a clock-buffer input) with its own {cwire}. Power-up: uic, every node at 0 V
but vdd; en low for 3 ns, so the counter starts from whatever state the power-up leaves.
Then en is high for WINDOWS[run] ck cycles each, at odd phases of ck (RISE / FALL: en's edges at
that fraction of a period after a rising ck edge, 0.1 after .. 0.25 before one), with GAP of en
low between windows, no reset anywhere; the last window (0 cycles) is a stop alone, HOLD long:
q and c16 must not move.

Two runs, one ngspice each, one after the other:
  hi  windows 333, 17, 1, 16, 63, 0 at 12 GHz at every corner: at least 1.2 x the ring's
      highest frequency at every corner (f_high, bench vco, doc/dev/vco-notes.md: 6.94 GHz ss_cold
      .. 8.45 GHz ff_hot; 12 GHz is 1.42 x the highest). A fixed value does not go stale when the
      ring's band table moves, and is the mmd bench's rating.
  lo  windows 50, 17, 1, 16, 33, 0 at 3 GHz: below the ring's lowest band (3.26 GHz ss_cold):
      the longest half periods the dynamic nodes hold.
The largest time step is set for each run in RUNS; a run that aborts with "timestep too small" is
run once more at half the step.

Reads (threshold vdd/2): read 0 at T_READ0 (en low since 0); read k READ_AFTER after window k's en
falls (en stays low until the next window, GAP later). A q bit within 0.25..0.75 vdd at a read is
ambiguous and makes its window an error; the info line gives the worst bit's distance from its
rail at the read.
For window k, over (read k-1, read k]:
  c16_edges  rising vdd/2 crossings of c16 (the edge the logic's counter counts);
  gated      pulses of stage 0's evaluation, ck AND l (l: en latched through the transmission
             gate that is open while ck is low, probed as xpre.l): stretches where ck is above
             vdd/2 and l above half its high level, at least 0.3 period long (shorter: a runt);
  n_ck       ck rising edges between en's rising and falling vdd/2 crossings (checked against
             the planned n).
The latch is transparent while ck is low and holds while ck is high, so with en's edges away from
the rising ck edge it passes exactly the ck edges between en's edges: gated - n_ck = 0 is the stated
offset (the vco bench allows +-1); an en edge within a few ps of a rising ck edge may move one
edge in or out of a window, which the formula then counts as well (both ends read the same q).
Figures (both runs together):
  count_errors        windows whose formula count differs from gated, or with an ambiguous read
  window_err_max      largest |count - gated|, cycles
  gate_offset_errors  windows whose gated - n_ck is not 0, or with a runt
Per window an info line: n, n_ck, gated, c16 edges, q_start, q_end, count, difference.
"""
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicerun as sr  # noqa: E402

# ck cycles a window, per run; 0: a stop alone (hold). Sized for a run under 2 minutes a corner:
# 3 GHz costs 4x the steps a cycle (2 ps cap), so lo has three wraps at most a window.
WINDOWS = {"hi": [333, 17, 1, 16, 63, 0], "lo": [50, 17, 1, 16, 33, 0]}
# en's edges, as a fraction of a period after a rising ck edge: < 0.5 while ck is high (latch
# closed), none within 0.25 period before a rising edge (l's own delay through the pass gate: at
# 0.88, 10 ps before the edge at 12 GHz, ss_cold gave a runt, doc/dev/div-notes.md)
RISE = [0.37, 0.71, 0.13, 0.62, 0.29, 0.55]
FALL = [0.23, 0.66, 0.41, 0.74, 0.17, 0.54]
# ck frequency and largest time step a run: 2 ps is the step ASAP7 decks need at 12 GHz; at 3 GHz
# the counter's nodes move only near ck's edges (33 ps), and 4 ps still gives 80 steps a period
RUNS = [("hi", 12e9, 2e-12), ("lo", 3e9, 4e-12)]
T_START = 2e-9           # en low from power-up
T_READ0 = 1.5e-9         # first read of q
GAP = 1.2e-9             # en low between windows: a read, then at least 0.2 ns to the next rise
HOLD = 5e-9              # the last window, a stop alone: q held this long
READ_AFTER = 0.8e-9      # a read follows en's fall by this (the ripple ends within a period)
EN_EDGE = 10e-12         # en's own edge
RUNT = 0.3               # a gated pulse shorter than this (periods) is a runt, not a gated edge


def _cross(t, v, th, rising=True):
    s = v > th
    idx = np.where(s[1:] & ~s[:-1])[0] if rising else np.where(~s[1:] & s[:-1])[0]
    return t[idx] + (th - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def plan(f, windows):
    """en's edges and the read times for the windows at ck frequency f."""
    tck = 1.0 / f
    td, tr = tck / 2, tck / 10
    def edge(m):                           # m-th rising vdd/2 crossing of ck
        return td + tr / 2 + m * tck
    m = int(np.ceil((T_START - edge(0)) / tck))
    wins, reads = [], [T_READ0]
    for i, n in enumerate(windows):
        if n == 0:                         # a stop alone: one more read HOLD later
            reads.append(reads[-1] + HOLD)
            wins.append((n, None, None))
            continue
        t_on = edge(m) + RISE[i % len(RISE)] * tck
        t_off = edge(m + n) + FALL[i % len(FALL)] * tck
        wins.append((n, t_on, t_off))
        reads.append(t_off + READ_AFTER)
        m = m + n + int(np.ceil(GAP / tck))
    return wins, reads, reads[-1] + 0.2e-9


def deck(c, f, wins):
    tck = 1.0 / f
    tr = tck / 10
    pts = ["0 0"]
    for n, t_on, t_off in wins:
        if n:
            pts += [f"{t_on:.6e} 0", f"{t_on + EN_EDGE:.6e} {{vdd}}",
                    f"{t_off:.6e} {{vdd}}", f"{t_off + EN_EDGE:.6e} 0"]
    b = ["Vdd vddd 0 {vdd}",
         f"Vck ck 0 pulse(0 {{vdd}} {tck / 2:.6e} {tr:.6e} {tr:.6e} {tck / 2 - tr:.6e} {tck:.6e})",
         "Ven en 0 pwl(" + " ".join(pts) + ")",
         "xpre vddd 0 ck en q3 q2 q1 q0 c16 precnt",
         "* routes to the logic",
         ] + [f"Cr_q{k} q{k} 0 {{cwire}}" for k in (3, 2, 1, 0)] + [
         "Cr_c16 c16 0 {cwire}",
         "* stand-in for the logic's c16 counter input: a clock-buffer input, 2 fins a side",
         "Nsp c16b c16 vddd vddd pmos_lvt nfin=2",
         "Nsn c16b c16 0 0 nmos_lvt nfin=2",
         "Cw_c16b c16b 0 {cwire}",
         f".ic v(vddd)={c['vdd']}"]
    return "\n".join(b) + "\n"


def simulate(c, name, f, windows, tmax):
    wins, reads, t_end = plan(f, windows)
    wr = os.path.join(c["dir"], name + ".txt")
    body = deck(c, f, wins)

    def ctl(tm):
        return "\n".join(["set wr_singlescale", "set wr_vecnames",
                          f"tran {tm:.4e} {t_end:.6e} 0 {tm:.4e} uic",
                          f"wrdata {wr} v(ck) v(en) v(xpre.l) v(q3) v(q2) v(q1) v(q0) v(c16)"])
    _, _, tmax = sr.run_ladder(c, name, lambda tm: (body, ctl(tm)), (tmax, tmax / 2))
    d = np.loadtxt(wr, skiprows=1)
    os.remove(wr)                          # waveforms are not kept
    if d.ndim != 2 or d.shape[1] != 9 or d[-1, 0] < 0.999 * t_end:
        raise sr.SimError(f"{name}: waveform file incomplete (shape {d.shape})")
    return wins, reads, d, tmax


def judge(c, name, f, wins, reads, d):
    """Per-window results (list of dicts) from the waveforms."""
    t = d[:, 0]
    w = {k: d[:, i + 1] for i, k in enumerate(["ck", "en", "l", "q3", "q2", "q1", "q0", "c16"])}
    vdd, vh, tck = c["vdd"], c["vdd"] / 2, 1.0 / f
    on = np.zeros_like(t, dtype=bool)
    for n, t_on, t_off in wins:
        if n > 2:
            on |= (t > t_on + 2 * tck) & (t < t_off - tck)
    l_hi = float(np.median(w["l"][on]))
    if l_hi < vh:
        raise sr.SimError(f"{name}: l does not follow en (median {l_hi:.3f} V while en is high)")
    ckr = _cross(t, w["ck"], vh)
    # stage 0's gated clock ck AND l: its pulses (start, width); a gated edge is a pulse of at
    # least RUNT periods, a shorter one is a runt (l moving while ck is high)
    gate = (w["ck"] > vh) & (w["l"] > 0.5 * l_hi)
    g_r = np.where(gate[1:] & ~gate[:-1])[0]
    g_f = np.where(~gate[1:] & gate[:-1])[0]
    pulses = np.array([(t[i], t[g_f[g_f > i][0]] - t[i]) for i in g_r if np.any(g_f > i)]
                      ).reshape(-1, 2)
    c16r = _cross(t, w["c16"], vh)
    enr, enf = _cross(t, w["en"], vh), _cross(t, w["en"], vh, False)

    def read(tx):
        lv = [float(np.interp(tx, t, w[f"q{b}"])) for b in (3, 2, 1, 0)]
        q = sum(1 << b for b, v in zip((3, 2, 1, 0), lv) if v > vh)
        amb = any(0.25 * vdd < v < 0.75 * vdd for v in lv)
        margin = max(min(abs(v), abs(vdd - v)) for v in lv)     # worst bit off its rail, V
        return q, amb, margin
    out = []
    q_prev, amb_prev, _ = read(reads[0])
    for k, (n, t_on, t_off) in enumerate(wins):
        a, b = reads[k], reads[k + 1]
        q_end, amb_end, margin = read(b)
        e16 = int(np.sum((c16r > a) & (c16r <= b)))
        p = pulses[(pulses[:, 0] > a) & (pulses[:, 0] <= b)]
        ng = int(np.sum(p[:, 1] >= RUNT * tck))
        runts = int(np.sum(p[:, 1] < RUNT * tck))
        wmin = float(p[:, 1].min()) if len(p) else None
        if n:
            n_ck = int(np.sum((ckr > t_on) & (ckr < t_off)))
            if n_ck != n:
                raise sr.SimError(f"{name}: window {k}: {n_ck} ck edges while en was high, "
                                  f"{n} planned (bench timing)")
            if len(enr[(enr > a) & (enr < b)]) != 1 or len(enf[(enf > a) & (enf < b)]) != 1:
                raise sr.SimError(f"{name}: window {k}: en edges not where planned")
        else:
            n_ck = 0
        count = 16 * e16 + q_end - q_prev
        out.append({"n": n, "n_ck": n_ck, "gated": ng, "c16": e16, "q_start": q_prev,
                    "q_end": q_end, "count": count, "diff": count - ng,
                    "ambiguous": amb_prev or amb_end, "margin": margin,
                    "runts": runts, "min_pulse": (wmin / tck) if wmin is not None else None})
        q_prev, amb_prev = q_end, amb_end
    return out, l_hi


def main():
    c = sr.corner()
    t0 = time.time()
    errs = gate_errs = 0
    err_max = 0
    for tag, f, step in RUNS:
        t1 = time.time()
        name = f"precnt_{tag}"
        wins, reads, d, tmax = simulate(c, name, f, WINDOWS[tag], step)
        res, l_hi = judge(c, name, f, wins, reads, d)
        sr.info(f"{tag}: ck {f / 1e9:.3f} GHz at {c['name']}, step {tmax * 1e12:.2f} ps,"
                f" {d.shape[0]} points, wall {time.time() - t1:.0f} s; l high {l_hi:.3f} V")
        for k, r in enumerate(res):
            bad = r["diff"] != 0 or r["ambiguous"]
            gbad = r["gated"] - r["n_ck"] != 0 or r["runts"] > 0
            errs += int(bad)
            gate_errs += int(gbad)
            err_max = max(err_max, abs(r["diff"]))
            mp = f"{r['min_pulse']:.2f}" if r["min_pulse"] is not None else "-"
            sr.info(f"{tag} window {k}: n {r['n']}, ck edges en high {r['n_ck']}, gated"
                    f" {r['gated']}, c16 edges {r['c16']}, q {r['q_start']} -> {r['q_end']},"
                    f" count 16x{r['c16']}+{r['q_end']}-{r['q_start']} -> {r['count']},"
                    f" count-gated {r['diff']}, runts {r['runts']},"
                    f" shortest gated pulse {mp} period,"
                    f" q at the read {1e3 * r['margin']:.0f} mV off its rail (worst bit)"
                    + (" AMBIGUOUS READ" if r["ambiguous"] else "")
                    + (" COUNT ERROR" if r["diff"] else "") + (" GATE OFFSET" if gbad else ""))
    sr.figure("count_errors", errs, "{:d}")
    sr.figure("window_err_max", err_max, "{:d}")
    sr.figure("gate_offset_errors", gate_errs, "{:d}")
    sr.times(t0)


if __name__ == "__main__":
    sr.bench_main(main, "precnt")
