"""Known answers for the start-up event model (model/acquire.py)."""
import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import acquire as A  # noqa: E402
import calib  # noqa: E402
import loopmodel as L  # noqa: E402

PRESETS = {"vlo": 0.2096, "vmid": 0.3244, "vhi": 0.4391}
VS = (0.20, 0.2625, 0.325, 0.3875, 0.45)
T = L.T_REF


def band_mid(b):
    """A band plan like the tt ring's: 4.45 GHz at band 0, steps shrinking from 138 to 91 MHz."""
    return 4.45e9 + 138e6 * b - (47e6 / 62) * b * b


def tuning(b, v, share=0.14, bend=-0.02):
    x = (v - PRESETS["vmid"]) / 0.23
    return band_mid(b) * (1 + share * x + bend * x * x)


def corner(scale=1.0, pump=None, **kw):
    curves = {b: (VS, tuple(scale * tuning(b, v) for v in VS)) for b in range(32)}
    fmid = {b: scale * tuning(b, PRESETS["vmid"]) for b in range(32)}
    pump = pump or {k: (1.03 * x, x) for k, x in enumerate(L.ICP_NOM)}
    args = dict(curves=curves, fmid=fmid, presets=dict(PRESETS), pump={0.0: pump}, r1=12e3,
                c1=15e-12, c2=0.47e-12, t_pfd=35e-12)
    args.update(kw)
    return A.Corner(**args)


def flat_corner(f):
    """Every band runs at f at vmid, with a straight 14 % tuning share over 0.23 V."""
    c = corner()
    for b in range(32):
        c.curves[b] = (VS, tuple(f * (1 + 0.14 * (v - PRESETS["vmid"]) / 0.23) for v in VS))
        c.fmid[b] = f
    return c


def blocks(**over):
    """A dictionary shaped as benches/blocklib.py returns it, from the synthetic corner."""
    lock = {}
    for n in (20.0, 22.0, 22.25, 24.0, 26.0):
        b = min(range(32), key=lambda k: abs(tuning(k, PRESETS["vmid"]) - n * L.F_REF))
        lock[n] = {"band": b, "f_lo": tuning(b, PRESETS["vlo"]),
                   "f_mid": tuning(b, PRESETS["vmid"]), "f_hi": tuning(b, PRESETS["vhi"]),
                   "code": 2, "i_up": 26e-6, "i_dn": 25e-6,
                   "i_up_codes": tuple(1.03 * x for x in L.ICP_NOM), "i_dn_codes": L.ICP_NOM}
    d = {"corner": "synthetic", "presets": dict(PRESETS),
         "filter": {"r1": 12e3, "c1": 15e-12, "c2": 0.47e-12},
         "pfd": {"delay": 20e-12, "overlap": 35e-12, "reset": 60e-12}, "lock": lock}
    d.update(over)
    return d


# ---------------------------------------------------------------- counting
def test_count_is_whole_ring_cycles_between_reference_edges():
    c = flat_corner(22.25 * L.F_REF)             # 356 ring cycles in 16 reference cycles
    counts = set()
    for phase in np.linspace(0.0, 0.999, 7):
        ring = A.HeldRing(c, 0.0, phase, 5, PRESETS["vmid"])
        counts.add(ring.count(16))
    assert counts == {356}
    c = flat_corner(22.26 * L.F_REF)             # 356.16 cycles: 356 or 357 by phase
    got = [A.HeldRing(c, 0.0, ph, 5, PRESETS["vmid"]).count(16) for ph in (0.1, 0.9)]
    assert got == [356, 357]


def test_count_follows_the_preset_settling():
    # a linear ring: the count is f0 W T + K (v_from - v_to) tau (1 - exp(-W T / tau)) cycles
    f0, k, tau = 5.5e9, 3.0e9, 30e-9
    c = flat_corner(f0)
    c.curves[3] = (VS, tuple(f0 + k * (v - PRESETS["vlo"]) for v in VS))
    c.tau_preset = tau
    ring = A.HeldRing(c, 0.0, 0.5, 3, PRESETS["vmid"])
    ring.select("vlo")
    got = ring.count(75)
    settling = k * (PRESETS["vmid"] - PRESETS["vlo"]) * tau * (1 - math.exp(-75 * T / tau))
    exact = f0 * 75 * T + settling
    assert got == math.floor(0.5 + exact)
    assert abs(got - f0 * 75 * T) > 5              # the settling adds about ten cycles


# ---------------------------------------------------------------- calibration
@pytest.mark.parametrize("n", [20.0, 22.25, 23 + 37 / 64, 26.0])
def test_band_pick_is_the_band_nearest_in_count(n):
    c = corner()
    chip = A.Synth(c, 0.4, 0.3)
    chip.held.wait(calib.BIAS_WAIT)
    nint, nfrac = A.split_ratio(n)
    cal = chip.calibrate(nint, nfrac)
    target = n * L.F_REF * calib.BAND_WINDOW * T
    near = min(range(32),
               key=lambda b: abs(tuning(b, PRESETS["vmid"]) * calib.BAND_WINDOW * T - target))
    assert abs(cal["band"] - near) <= 1
    assert abs(tuning(cal["band"], PRESETS["vmid"]) - n * L.F_REF) < 0.75 * 138e6
    # the counts at the presets, and the code from them as the logic takes it
    assert abs(cal["n_lo"] - tuning(cal["band"], PRESETS["vlo"]) * calib.KVCO_WINDOW * T) < 2
    assert abs(cal["n_hi"] - tuning(cal["band"], PRESETS["vhi"]) * calib.KVCO_WINDOW * T) < 2
    r64 = calib.ratio64(nint, nfrac, "mash3")
    assert cal["code"] == calib.trim_code(cal["n_lo"], cal["n_hi"], r64)
    # the sequencer's time from reset to the close request, as the RTL spends it
    cycles = calib.BIAS_WAIT + calib.cycles_to_close(len(cal["windows"]), cal["code"])
    assert cal["t_cal"] == pytest.approx(cycles * T, abs=1e-15)


def test_target_out_of_reach_is_a_failure_not_a_number():
    slow = corner(scale=0.6)                     # band 31 tops out near 4.4 GHz
    with pytest.raises(A.CalibrationFailed):
        A.lock_time_us(slow, ns=(26,), phases=2)
    fast = corner(scale=1.6)                     # band 0 starts near 7.1 GHz
    with pytest.raises(A.CalibrationFailed):
        A.lock_time_us(fast, ns=(20,), phases=2)


def test_loop_that_cannot_settle_is_a_failure_not_a_number():
    # a pump a thousand times too weak: the first pulse's error is never worked off
    weak = corner(pump={k: (1e-3 * x, 1e-3 * x) for k, x in enumerate(L.ICP_NOM)})
    with pytest.raises(A.NotLocked):
        A.lock_time_us(weak, ns=(22,), phases=1)


def test_flat_kvco_is_a_calibration_failure():
    c = corner()
    for b in range(32):
        c.curves[b] = (VS, tuple(band_mid(b) * (1 + 1e-9 * i) for i in range(len(VS))))
    c.rings.clear()
    with pytest.raises(A.CalibrationFailed):
        A.lock_time_us(c, ns=(22,), phases=1)


# ---------------------------------------------------------------- acquisition and lock time
def test_loop_closed_on_frequency_and_phase_locks_at_the_first_window():
    n = 22
    c = flat_corner(n * L.F_REF)
    chip = A.Synth(c, 0.0, 0.0)
    chip.held.set_band(7)
    chip.held.wait(10)
    # the divider's edges a thousandth of a period after reference edges 10, 11, 12, ...; the
    # close request waits for the third of them
    chip.div_phase = chip.held.phase + 0.001 * n
    t_close = chip.close(n, 0, 7, 2)
    assert t_close == pytest.approx((10.001 + A.CLOSE_EDGE) * T, abs=1e-15)
    t_lock, _ = chip.settle(n, t_close)
    assert t_lock == pytest.approx((11 + A.CLOSE_EDGE + A.WINDOW) * T, abs=1e-15)


def test_frequency_error_at_close_delays_the_lock():
    n = 22
    times = []
    for offset in (0.0, 0.01, -0.01):
        c = flat_corner(n * L.F_REF * (1 + offset))
        chip = A.Synth(c, 0.0, 0.0)
        chip.held.set_band(7)
        chip.held.wait(10)
        chip.div_phase = chip.held.phase + 0.001 * n
        t_close = chip.close(n, 0, 7, 2)
        times.append(chip.settle(n, t_close)[0] - t_close)
    assert times[0] == pytest.approx((A.WINDOW + 1) * T, abs=0.01 * T)
    assert times[1] > times[0] + 25 * T and times[2] > times[0] + 25 * T


def test_lock_time_is_the_worst_in_either_order():
    c = corner()
    w1, d1 = A.lock_time_us(c, ns=(20, 26), phases=3)
    w2, d2 = A.lock_time_us(c, ns=(26, 20), phases=3)
    assert w1 == w2 == max(d1[20]["worst_us"], d1[26]["worst_us"])
    assert d1[20]["worst_us"] != d1[26]["worst_us"]
    assert d1 == d2
    # calibration plus acquisition: the close follows the sequencer's five or six band windows
    # and three divider edges
    for d in d1.values():
        earliest = (calib.BIAS_WAIT + calib.cycles_to_close(5, 0)) * T * 1e6
        latest = (calib.BIAS_WAIT + calib.cycles_to_close(6, 15)) * T * 1e6 + 0.02
        assert earliest <= d["close_us"] <= latest
        assert d["close_us"] < d["worst_us"] < 5.0


def test_lock_time_from_blocks():
    w, d = A.lock_time_us(blocks(), ns=(22.25,), phases=2)
    assert 1.8 < w < 5.0
    assert d[22.25]["codes"] and d[22.25]["bands"]
    assert d[22.25]["preset_tau_ns"] == 0.0


def test_slow_preset_moves_the_kvco_count():
    # 900 ns to 1 %, over twice the 400 ns that the Kvco windows wait after each preset change,
    # so n_lo counts high and n_hi low
    b = blocks()
    b["presets"]["settle_ns"] = 900.0
    w, d = A.lock_time_us(b, ns=(22.25,), phases=2)
    assert d[22.25]["preset_tau_ns"] == pytest.approx(900.0 / math.log(100))
    w0, d0 = A.lock_time_us(blocks(), ns=(22.25,), phases=2)
    assert d[22.25]["kvco_count_err_pct"] < d0[22.25]["kvco_count_err_pct"] - 1.0


# ---------------------------------------------------------------- vctrl's window (design review R27)
def table_corner(name, gain=1.0):
    """The logic bench's core on a committed ring table, the filter of spice/lf.sp at the corner's
    R and C factors."""
    rf, cf = {"tt": (1.0, 1.0), "ss_cold": (1.2, 1.2), "ff_hot": (0.8, 1.2)}[name]
    table = calib.RingTable.read(os.path.join(HERE, "cases", f"ring_{name}.csv"))
    pump = {k: (gain * x, gain * x) for k, x in enumerate(L.ICP_NOM)}
    return A.corner_from_table(table, pump, 4e3 * rf, 45e-12 * cf, 1.41e-12 * cf, 30e-12, name)


def test_phase_step_of_a_period_stays_under_the_window_count():
    # A reference late (or early) by nearly a period drives vctrl down (up) by over 0.1 V, and
    # the loop brings it back within 20 mV of the lock point in far fewer than the loss count.
    # The steps stay 0.3 ns inside the period: the modulator's pattern moves the divider edge by up
    # to ~0.27 ns, so an early step of 3.9 ns can land past the previous divider edge and slip a
    # cycle instead (it did once ICP_NOM came from the matched pump).
    c = table_corner("ff_hot", gain=0.8)
    down = A.window_run(c, 22, 16, 3.7e-9, 0.02)
    up = A.window_run(c, 22, 16, -3.7e-9, 0.02)
    assert down[1] < -0.1 and up[1] > 0.1
    assert 10 < down[0] < calib.OUTSIDE_LOSS / 2 and 10 < up[0] < calib.OUTSIDE_LOSS / 2
    # half the step, about half the peak and a shorter run
    half = A.window_run(c, 22, 16, 1.85e-9, 0.02)
    assert 0.4 < half[1] / down[1] < 0.6 and half[0] < down[0]
    # no step: the modulator's ripple alone stays within 20 mV
    assert A.window_run(c, 22, 16, 0.0, 0.02)[0] == 0


@pytest.mark.parametrize("name", ["tt", "ss_cold", "ff_hot"])
def test_window_count_covers_the_loop_response_at_every_table(name):
    for gain in (0.8, 1.2):
        c = table_corner(name, gain)
        for nint, nfrac in ((20, 0), (26, 0)):
            for step in (3.9e-9, -3.9e-9):
                run, _ = A.window_run(c, nint, nfrac, step, 0.005)
                assert run < calib.OUTSIDE_LOSS


def test_lock_point_out_of_the_window_loses_lock():
    # The synthetic band plan locks within half a band step of vmid (0.324 V): inside the window
    # at 0.7 V, above its top at 0.45 V (0.289 V).
    c = corner()
    assert c.supply() == pytest.approx(0.699, abs=1e-3)
    assert A.lock_time_us(c, ns=(22,), phases=1)[0] < 5.0
    c.vdd = 0.45
    with pytest.raises(A.NotLocked, match="lost"):
        A.lock_time_us(c, ns=(22,), phases=1)


# ---------------------------------------------------------------- missing or garbled input
@pytest.mark.parametrize("part,value", [("presets", {"vlo": 0.3, "vmid": 0.2, "vhi": 0.4}),
                                        ("filter", {"r1": 12e3, "c1": float("nan"), "c2": 0.5e-12}),
                                        ("filter", {"r1": 12e3, "c1": 15e-12}),
                                        ("pfd", {"delay": 20e-12}),
                                        ("lock", {}),
                                        ("presets", None),
                                        ("presets", {**PRESETS, "settle_ns": -5.0})])
def test_garbled_blocks_fail(part, value):
    b = blocks()
    b[part] = value
    with pytest.raises(ValueError):
        A.lock_time_us(b, ns=(22,), phases=1)


def test_missing_part_and_bad_ratio_fail():
    b = blocks()
    del b["filter"]
    with pytest.raises(ValueError):
        A.lock_time_us(b, ns=(22,), phases=1)
    with pytest.raises(ValueError):
        A.lock_time_us(blocks(), ns=(26.5,), phases=1)
    with pytest.raises(ValueError):
        A.lock_time_us(blocks(), ns=(22.01,), phases=1)
    with pytest.raises(ValueError):
        A.lock_time_us("blocks", ns=(22,), phases=1)


# ---------------------------------------------------------------- ratio steps (design review R8)
def test_r8_sequence_loads_the_small_step_and_restarts_for_26():
    b = blocks()
    r = A.r8_sequence(b)
    (a0, b0), (a1, b1), (a2, b2) = r["segments"].values()
    assert a0 == 0.0 and b0 <= a1 < b1 <= a2 < b2 == r["total"]
    # the closed-loop load needs no calibration: well under the sequencer's windows
    assert b1 - a1 < calib.cycles_to_close(5, 0) * T
    # the restart runs the band search and both Kvco windows again, without the bias wait
    assert b2 - a2 > (calib.cycles_to_close(5, 0) + A.WINDOW) * T
    assert r["band_26"] > min(e["band"] for e in b["lock"].values())
    assert A.r8_longest(r) == max(b0 - a0, b1 - a1, b2 - a2)
