"""Bench mmd: the divider path (spice/mmd.sp + retime) in transistors at the corner signoff sets.

ck comes from an ideal rail-to-rail source with smooth edges. P comes from a recorded mash111
sequence (model/mash111.py), stepped by the simulated fdiv edges: an XSPICE state machine clocked
by fdiv changes P a few ps after each rising fdiv edge, as in the loop, and the delay is checked
against the simulated edges. The machine holds its first value until the P register's second
load after power-up, so counted period k holds P = seq[k] at every corner (mmdlib).

Runs (periods counted from the first fdiv edge after that load):
    5g56   5.5625 GHz, MASH3 NINT 22 NFRAC 16 from reset, 8 periods: one whole repeat of its
           sequence (P 4..9)                                        -> mmd_err_5g56
    6g5    6.5 GHz, integer NINT 26 (P = 10), 2 periods (P constant) -> mmd_err_6g5
    top    6.4961 GHz, MASH3 NINT 25 NFRAC 63, the 5 periods after its 5th (P 10 9 12 8 11,
           the shortest stretch holding every P of 8..12)           -> mmd_err_top
    12g    12 GHz (1.25 x the ring's planned 9.6 GHz top at tt), 16 periods of a stress sequence:
           every P of 0..15 (ratios 16..31) once, with steps between the extremes -> mmd_err_12g
    5g0    5.0 GHz, the loop's lowest ring frequency, P = 0 then 15: the longest holds of the
           dynamic nodes (ratio 31: 6.2 ns periods)                 -> mmd_err_5g0
The retime margins hardly depend on P and scale with the ck period, so the worst setup and hold
are those of the 12 GHz run, which holds every P.
An error is an fdiv period whose length in ring cycles (rising fdiv to rising fdiv, over the ck
period) is not within 0.1 of an integer or differs from 16 + P, P being the value at the p pins
just before the period's first edge (mmd.sp's timing rule).

Retime margins, worst over the run (raw times, nothing subtracted): the retime samples mout at
the falling edge of its internal clock ckd (ck delayed by four inverters). Setup = from each mout
transition (vdd/2) to the next sampling instant (ckd falling, vdd/2); hold = from each sampling
instant to the next mout transition. setup_margin_ps and hold_margin_ps are the worst over all
runs; the per-run values are printed with the run's suffix.
mout_spread_ps: spread over P of the delay from the rising ck edge to the rising mout edge
(all periods of the MASH and stress runs); at the 4.5 ps step it resolves about 1 ps.
p_setup_ps, p_hold_ps: time from a rising fdiv edge to the P register's load, and from the load
to the next rising fdiv edge (the logic's window for P).
Floating nodes (mmdlib.node_levels, every run, worst printed): co0_noise_mv, cell 0's co (TSPC
stage 3, floats while ck is low, clocks cell 1) from its rail over the ck-low halves;
dyn_hold_mv, cell 3's dynamic C2MOS nodes from their rail over their hold phases; dyn_droop_mv,
the largest change of one of them over one hold (leakage).
mmd_power_6g5_uw: supply power over the counted periods of the 6g5 run.
Each run's info line gives its start-up, time points and wall time a point (one ngspice thread).
"""
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "model"))
import spicerun as sr          # noqa: E402
import mmdlib                  # noqa: E402
from mash111 import mash111    # noqa: E402

STRESS = [0, 15, 1, 14, 2, 13, 3, 12, 4, 11, 5, 10, 6, 9, 7, 8, 15, 0, 15, 0, 14, 1, 8, 7]
RUNS = [  # suffix, f_ck, nint, nfrac, mode, start in the sequence, periods, P values they hold
    ("12g", 12e9, None, None, "stress", 0, 16, set(range(16))),
    ("top", 250e6 * (25 + 63 / 64), 25, 63, "mash3", 5, 5, set(range(8, 13))),
    ("5g56", 5.5625e9, 22, 16, "mash3", 0, 8, set(range(4, 10))),
    ("5g0", 5.0e9, None, None, "stress", 0, 2, {0, 15}),
    ("6g5", 6.5e9, 26, 0, "int", 0, 2, {10}),
]


def one(c, run):
    suffix, f, nint, nfrac, mode, start, n_per, held = run
    if mode == "stress":
        seq = STRESS[start:]
    else:
        seq, sat = mash111(nint, nfrac, start + n_per + 2, mode)
        if any(sat):
            raise sr.SimError(f"{suffix}: the MASH sequence saturates")
        seq = seq[start:]
    t0 = time.time()
    r = mmdlib.run_sequence(c, f, seq, "mmd_" + suffix, n_per, probes=True)
    if set(r["p_used"]) != held:
        raise sr.SimError(f"{suffix}: the counted periods hold P {sorted(set(r['p_used']))}, "
                          f"not {sorted(held)}")
    r["wall_s"] = time.time() - t0
    return suffix, r


def main():
    c = sr.corner()
    t0 = time.time()
    # Two decks side by side. In the order of RUNS each worker gets about half of the 30,000 time
    # points at tt (12g, 5g0 and 6g5 on one, top and 5g56 on the other).
    with ThreadPoolExecutor(max_workers=2) as ex:
        res = dict(ex.map(lambda r: one(c, r), RUNS))
    for suffix, *_ in RUNS:
        r = res[suffix]
        pd = ("{:.1f}..{:.1f} ps after fdiv".format(*r["p_delay_ps"]) if r["p_delay_ps"]
              else "never (P constant)")
        sr.info(f"{suffix}: start-up {r['startup_cycles']:.1f} cycles,"
                f" {len(r['lengths'])} periods, lengths {r['lengths'][:12]}..."
                f" P {r['p_used'][:12]}..."
                f" mout delay {r['mout_delay_ps'][0]:.2f}..{r['mout_delay_ps'][1]:.2f} ps,"
                f" fdiv delay from ck fall {r['fdiv_delay_ps'][0]:.2f} ps,"
                f" fdiv high {r['fdiv_high_cycles'][0]:.2f} cycles,"
                f" P pins change {pd},"
                f" co0 noise {r['co0_mv']:.0f} mV, cell 3 dynamic nodes {r['hold_mv']:.0f} mV"
                f" from the rail (droop {r['droop_mv']:.1f} mV),"
                f" supply {r['power_uw']:.0f} uW, {r['points']} points, wall {r['wall_s']:.0f} s"
                f" ({1e3 * r['wall_s'] / r['points']:.2f} ms a point)")
        sr.figure(f"mmd_err_{suffix}", r["errors"], "{:d}")
        sr.figure(f"setup_margin_{suffix}_ps", r["setup_ps"], "{:.2f}")
        sr.figure(f"hold_margin_{suffix}_ps", r["hold_ps"], "{:.2f}")
    sr.figure("setup_margin_ps", min(r["setup_ps"] for r in res.values()), "{:.2f}")
    sr.figure("hold_margin_ps", min(r["hold_ps"] for r in res.values()), "{:.2f}")
    sr.figure("mout_spread_ps", max(res[s]["mout_spread_ps"]
                                    for s in ("5g56", "top", "12g", "5g0")), "{:.3f}")
    sr.figure("co0_noise_mv", max(r["co0_mv"] for r in res.values()), "{:.1f}")
    sr.figure("dyn_hold_mv", max(r["hold_mv"] for r in res.values()), "{:.1f}")
    sr.figure("dyn_droop_mv", max(r["droop_mv"] for r in res.values()), "{:.1f}")
    sr.figure("p_setup_ps", min(r["p_setup_ps"] for r in res.values()), "{:.1f}")
    sr.figure("p_hold_ps", min(r["p_hold_ps"] for r in res.values()), "{:.1f}")
    sr.figure("mmd_power_6g5_uw", res["6g5"]["power_uw"], "{:.1f}")
    sr.times(t0)


def sweep(freqs_ghz):
    """By hand, not a signoff bench: `python3 benches/mmd.py --sweep 14 16 ...` under signoff's
    environment (or the same SIGNOFF_* variables). MASH3 25 + 63/64, 6 periods a frequency,
    prints errors and retime margins as info lines only (no figures)."""
    c = sr.corner()
    seq, _ = mash111(25, 63, 8, "mash3")
    for fg in freqs_ghz:
        try:
            r = mmdlib.run_sequence(c, fg * 1e9, seq, f"sweep_{fg:g}", 6)
            sr.info(f"{c['name']} {fg:g} GHz: errors {r['errors']}, setup {r['setup_ps']:.1f} ps,"
                    f" hold {r['hold_ps']:.1f} ps, lengths {r['lengths']}")
        except sr.SimError as e:
            sr.info(f"{c['name']} {fg:g} GHz: FAIL {e}")


if __name__ == "__main__":
    try:
        if len(sys.argv) > 2 and sys.argv[1] == "--sweep":
            sweep([float(x) for x in sys.argv[2:]])
            sys.exit(0)
        main()
    except sr.SimError as e:
        print(f"mmd bench failed: {e}".replace("=", ":"), file=sys.stderr)
        sys.exit(1)
