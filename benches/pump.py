"""Bench pump: the phase detector, charge pump and loop filter at one corner (project bench).

Runs, at the corner signoff sets (cells pfd, cp, lf, bias from $SIGNOFF_NETLIST):
  1. the pump current of every code at vctrl = 0.325 V and of codes 0, 8, 15 at 0.20 and 0.45 V
     (pumplib.pump_currents: up alone, then dn alone, the DN bias held at its idle value, the
     output held by an ideal source);
  2. the PFD reset pulse seen in the pump's UP and DN current, ref and fb in phase
     (pumplib.overlap), and the net charge one pump delivers per cycle in that state
     (pumplib.inphase_charge);
  3. the loop filter's presets, their settling and the preset path's leakage;
  4. the pfd alone with fb stopped for 1 us while ref runs (pumplib.missing_edge), run beside
     the others as a second ngspice process;
  5. the start of the lock deck (pumplib.startup): every node at 0 V, vdd on at t = 0, pfd in
     reset for 3 ns, vctrl and C1 preset; code 0, where the pump's own loops are slowest.
Figures (all from this call's simulations):
  icp_c00_ua .. icp_c15_ua   UP current per code at 0.325 V (uA)
  icp_span                   largest over smallest of those
  icp_step_max_pct           largest step between adjacent codes (%)
  icp_window_pct             largest change of a code's UP current over 0.20-0.45 V, against its
                             value at 0.325 V (%), codes 0/8/15
  updn_mismatch_max_pct      largest |UP - DN| / mean over codes 0/8/15 and 0.20/0.325/0.45 V (%)
  pfd_overlap_ps             time both UP and DN current exceed half the code-8 static current
  pfd_qwidth_ps              the smaller pulse charge over the static current (charge width)
  pump_ton_ps                UP current 10 % to 90 % of its static value
  inphase_spe_ps             net charge per cycle at zero phase offset / Icp (code 8): the pump's
                             share of the static phase error before device mismatch
  preset_vlo_v, preset_vmid_v, preset_vhi_v   vctrl with hold = 1, vsel 00 / 01 / 10 (11 = vmid,
                             checked)
  preset_settle_ns           the trim's presets in turn (0 V to vmid, vmid to vlo, vlo to vhi):
                             the slowest step's time until vctrl and C1 stay within 1 % of its size
  lf_leak_na                 largest current the filter draws from vctrl with hold = 0
  start_ns                   from that start, the time after which the pump stays at its steady
                             UP current (1 %), its net charge per in-phase cycle at its steady
                             value (Icp x 1 ps) and its dump at its steady offset from vctrl
                             (2 mV); the bias cell's start included
  start_bias_ns              the same for the bias cell's ibn current alone (1 %)
  missing_edge_errors        reference cycles of the 1 us fb gap in which UP was not held on or
                             DN not held off, plus a missed set or release
  missing_edge_drift_mv      largest move of up, upb, dn, dnb through the gap (mV)
"""
import os
import sys
import threading
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pumplib as pl  # noqa: E402
import spicerun as sr  # noqa: E402

WINDOW = (0.20, 0.325, 0.45)
EDGE_CODES = (0, 8, 15)
START_STOP = 120e-9
START_GRIDS = (50e-12, 20e-12, 5e-12)


def main():
    c = sr.corner()
    t0 = time.time()
    info(f"pump bench at {c['name']}: vdd {c['vdd']} V, {c['temp']} C, rfac {c['rfac']}, "
         f"cfac {c['cfac']}")

    held = {}

    def hold_run():
        try:
            held.update(pl.missing_edge(c, "pfd_missing_edge"))
        except sr.SimError as e:
            held["error"] = e

    side = threading.Thread(target=hold_run)
    side.start()

    mid = pl.pump_currents(c, range(16), [0.325], "pump_codes")
    edge = pl.pump_currents(c, EDGE_CODES, [0.20, 0.45], "pump_window")
    allp = dict(mid)
    allp.update(edge)

    up = [mid[(k, 0.325)][0] for k in range(16)]
    for k in range(16):
        sr.figure(f"icp_c{k:02d}_ua", up[k] * 1e6)
    if any(up[k + 1] <= up[k] for k in range(15)):
        raise sr.SimError("the pump current is not monotonic in the code")
    sr.figure("icp_span", max(up) / min(up))
    sr.figure("icp_step_max_pct", 100 * max(up[k + 1] / up[k] - 1 for k in range(15)))

    mis, win = [], []
    for k in EDGE_CODES:
        for v in WINDOW:
            iu, idn = allp[(k, v)]
            m = 100 * (iu - idn) / (0.5 * (iu + idn))
            mis.append(abs(m))
            info(f"code {k:2d} vctrl {v:.3f} V: up {iu * 1e6:8.3f} uA, dn {idn * 1e6:8.3f} uA, "
                 f"mismatch {m:+.3f} %")
        ref = allp[(k, 0.325)][0]
        win.append(max(abs(allp[(k, v)][0] / ref - 1) for v in WINDOW) * 100)
    sr.figure("icp_window_pct", max(win))
    sr.figure("updn_mismatch_max_pct", max(mis))

    ov = pl.overlap(c, "pump_overlap", code=8, vctrl=0.325, istat=up[8])
    sr.figure("pfd_overlap_ps", ov["overlap_s"] * 1e12)
    sr.figure("pfd_qwidth_ps", ov["qwidth_s"] * 1e12)
    sr.figure("pump_ton_ps", ov["ton_s"] * 1e12)
    info(f"UP pulse {ov['up_width_s'] * 1e12:.1f} ps, DN pulse {ov['dn_width_s'] * 1e12:.1f} ps, "
         f"charge UP {ov['q_up'] * 1e15:.3f} fC, DN {ov['q_dn'] * 1e15:.3f} fC, "
         f"UP peak {ov['peak_frac']:.2f} x static")
    q = pl.inphase_charge(c, "pump_inphase", code=8, vctrl=0.325)
    sr.figure("inphase_spe_ps", q / up[8] * 1e12)
    info(f"net charge per cycle in phase: {q * 1e15:+.4f} fC")

    pv = pl.presets(c, "lf_presets")
    if abs(pv[3] - pv[1]) > 1e-4:
        raise sr.SimError(f"vsel 11 gives {pv[3]:.4f} V, not vmid {pv[1]:.4f} V")
    sr.figure("preset_vlo_v", pv[0])
    sr.figure("preset_vmid_v", pv[1])
    sr.figure("preset_vhi_v", pv[2])
    info(f"presets over vdd: {pv[0] / c['vdd']:.4f} {pv[1] / c['vdd']:.4f} {pv[2] / c['vdd']:.4f}")
    worst, steps = pl.preset_settle_ns(c, "lf_settle")
    info("preset steps to 1 % of their size: " + ", ".join(f"{k} {v:.1f} ns" for k, v in steps.items()))
    sr.figure("preset_settle_ns", worst)
    sr.figure("lf_leak_na", pl.lf_leak(c, "lf_leak") * 1e9)

    st = pl.startup(c, "pump_start", code=0, t_stop=START_STOP, grids=START_GRIDS)
    sr.figure("start_ns", st["t_pump"] * 1e9, "{:.1f}")
    sr.figure("start_bias_ns", st["t_bias"] * 1e9, "{:.1f}")
    info(f"start, code 0: UP current {st['t_up'] * 1e9:.1f} ns, net charge a cycle "
         f"{st['t_q'] * 1e9:.1f} ns, dump {st['t_dump'] * 1e9:.1f} ns; then UP {st['i_up'] * 1e6:.2f} uA, "
         f"net {st['q_last'] * 1e15:+.4f} fC a cycle, dump - vctrl {st['dump_off'] * 1e3:+.2f} mV, "
         f"vctrl moved {st['vctrl_move'] * 1e3:+.2f} mV over the start")

    side.join()
    if "error" in held:
        raise held["error"]
    sr.figure("missing_edge_errors", held["errors"], "{:d}")
    sr.figure("missing_edge_drift_mv", held["drift_v"] * 1e3)
    info(f"fb stopped for {held['cycles']} reference cycles")
    sr.times(t0)


def info(text):
    sr.info(text)


if __name__ == "__main__":
    sr.bench_main(main, "pump")
