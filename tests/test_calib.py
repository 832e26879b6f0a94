"""Known answers for the calibration replay (model/calib.py)."""
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import calib  # noqa: E402
import loopmodel as lm  # noqa: E402


def test_register_ranges():
    for nint, nfrac in ((0, 0), (19, 63), (27, 0), (31, 63), (26, 63), (26, 1)):
        assert calib.refused(nint, nfrac)
    for nint, nfrac in ((20, 0), (22, 16), (25, 63), (26, 0)):
        assert not calib.refused(nint, nfrac)


def test_window_count():
    # 5.5 GHz over 16 reference cycles (64 ns) is 352 ring cycles exactly
    assert calib.window_count(5.5e9, 16) == 352
    assert calib.window_count(5.5e9 + 1e6, 16, phase=0.0) == 352
    assert calib.window_count(5.5e9 - 1e6, 16, phase=0.0) == 351


def ramp(base, step):
    return lambda b: base + step * b


def test_band_search_picks_the_nearest_band():
    # target 16 x 22.25 = 356 ring cycles; bands count 300 + 4 b
    r64 = calib.ratio64(22, 16, "mash3")
    band, ok, windows = calib.band_search(ramp(300, 4), r64)
    assert (band, ok) == (14, True)
    assert len(windows) <= 6
    # 302 + 4 b puts bands 13 (354) and 14 (358) two counts either side: the lower wins
    band, ok, _ = calib.band_search(ramp(302, 4), r64)
    assert band == 13
    # one count nearer above
    band, ok, _ = calib.band_search(ramp(303, 4), r64)
    assert band == 13 and ok
    band, ok, _ = calib.band_search(ramp(301, 4), r64)
    assert band == 14


def test_band_search_out_of_reach_at_both_ends():
    r64 = calib.ratio64(26, 0, "mash3")               # 416 ring cycles a window
    band, ok, _ = calib.band_search(ramp(100, 5), r64)
    assert (band, ok) == (31, False)
    band, ok, _ = calib.band_search(ramp(404, 0.1), r64)   # 3 % short: still in reach
    assert band == 31 and ok
    band, ok, _ = calib.band_search(ramp(600, 5), r64)
    assert (band, ok) == (0, False)
    band, ok, _ = calib.band_search(ramp(428, 1), r64)      # 3 % over: still in reach
    assert band == 0 and ok


def test_trim_matches_the_loop_model_and_divides_once():
    for nint, nfrac in ((20, 0), (22, 16), (26, 0)):
        r64 = calib.ratio64(nint, nfrac, "mash3")
        for d in range(20, 400, 7):
            assert calib.trim_code(1000, 1000 + d, r64) == lm.trim_code(1000, 1000 + d, r64 / 64)
    # the same gain at twice N needs twice the count difference for the same code
    assert calib.trim_code(0, 300, 20 * 64) == calib.trim_code(0, 600, 40 * 64)
    assert calib.trim_code(0, 300, 20 * 64) != calib.trim_code(0, 300, 40 * 64)
    assert calib.trim_code(500, 500, 22 * 64) is None
    assert calib.trim_code(501, 500, 22 * 64) is None


def test_lock_detector():
    assert calib.lock_events([31, 33, 32, 32, 32, 32]) == [(5, "lock")]
    assert calib.lock_events([32] * 4 + [33, 32, 33, 32]) == [(3, "lock")]
    assert calib.lock_events([32] * 4 + [33, 33]) == [(3, "lock"), (5, "loss")]
    assert calib.lock_events([32] * 4 + [32, 30]) == [(3, "lock"), (5, "loss")]
    assert calib.lock_events([32] * 4 + [34]) == [(3, "lock"), (4, "loss")]
    assert calib.lock_events([31, 33] * 40) == [(63, "timeout")]


def test_window_comparators_at_their_thresholds():
    # 0.2857 and 0.6429 of 0.7 V are 0.19999 and 0.45003 V
    assert not calib.outside_window(0.2, 0.7) and not calib.outside_window(0.45, 0.7)
    assert calib.outside_window(0.1999, 0.7) and calib.outside_window(0.4501, 0.7)
    # the window follows vdd: 0.45 V is out at 0.665 V (top 0.4275 V) and in at 0.735 V
    assert calib.outside_window(0.45, 0.665) and not calib.outside_window(0.45, 0.735)


def test_window_loss_at_exactly_the_count():
    n = calib.OUTSIDE_LOSS
    start = 4 * calib.LOCK_WINDOW               # the first flag after the lock window
    lock = [32] * 12

    def flags(runs):
        out = [False] * start
        for length, value in runs:
            out += [value] * length
        return out + [False] * (len(lock) * 32 - len(out))
    assert calib.lock_events(lock, flags([(n - 1, True)])) == [(3, "lock")]
    assert calib.lock_events(lock, flags([(n - 1, True), (1, False), (n - 1, True)])) == [(3, "lock")]
    assert calib.lock_events(lock, flags([(n, True)])) == [(3, "lock"), ((start + n - 1) // 32, "loss")]
    assert calib.lock_events(lock, flags([(5, False), (n, True)])) == [
        (3, "lock"), ((start + 5 + n - 1) // 32, "loss")]
    # flags while the lock is still being found do not count
    early = [True] * start + [False] * (len(lock) * 32 - start)
    assert calib.lock_events(lock, early) == [(3, "lock")]
    # flags past the last whole window still count
    assert calib.lock_events([32] * 4, [False] * start + [True] * n) == [(3, "lock"), (5, "loss")]


def test_window_loss_and_count_loss_whichever_comes_first():
    n = calib.OUTSIDE_LOSS
    start = 4 * calib.LOCK_WINDOW
    out = [False] * start + [True] * n + [False] * 1000     # loss within window 5
    assert calib.lock_events([32] * 4 + [32, 32, 32, 34], out) == [(3, "lock"), (5, "loss")]
    late = [False] * (start + 3 * 32) + [True] * n          # loss within window 8
    assert calib.lock_events([32] * 4 + [32, 34, 32, 32, 32, 32], late) == [(3, "lock"), (5, "loss")]
    assert calib.lock_events([32] * 4 + [32] * 6, late) == [(3, "lock"), (8, "loss")]


def test_ratio_steps():
    assert calib.step_action((22, 16, "mash3"), (22, 20, "mash3")) == "load"
    assert calib.step_action((22, 16, "mash3"), (22, 12, "mash3")) == "load"
    assert calib.step_action((22, 16, "mash3"), (22, 21, "mash3")) == "restart"
    assert calib.step_action((22, 16, "mash3"), (22, 16, "int")) == "restart"
    assert calib.step_action((22, 0, "int"), (22, 40, "int")) == "load"
    assert calib.step_action((22, 63, "mash3"), (23, 1, "mash3")) == "load"


def test_ring_table_reading(tmp_path):
    path = tmp_path / "ring.csv"
    rows = [f"{b},{v},{(3e9 + 1e8 * b) * (1 + 0.5 * (v - 0.325))}"
            for b in range(32) for v in (0.2, 0.325, 0.45)]
    path.write_text("# generated by a test, vdd 0.700 V\nband,vctrl_v,f_hz\n" + "\n".join(rows) + "\n")
    t = calib.RingTable.read(str(path))
    assert t.vdd == pytest.approx(0.7)
    assert t.f(10, 0.325) == pytest.approx(4e9)
    assert t.f(10, 0.3875) == pytest.approx(4e9 * 1.03125)
    assert t.preset("vmid") == pytest.approx(0.3248)
    path.write_text("band,vctrl_v,f_hz\n" + "\n".join(rows) + "\n")
    with pytest.raises(ValueError):
        calib.RingTable.read(str(path))
    path.write_text("# generated by a test, vdd 0.700 V\nband,vctrl_v,f_hz\n" + "\n".join(rows[:-3]) + "\n")
    with pytest.raises(ValueError):
        calib.RingTable.read(str(path))


def test_outcomes_hold_the_nominal_calibration(tmp_path):
    path = tmp_path / "ring.csv"
    rows = [f"{b},{v},{3.4e9 * 1.034 ** b * (1 + 0.56 * (v - 0.325))}"
            for b in range(32) for v in (0.2, 0.2625, 0.325, 0.3875, 0.45)]
    path.write_text("# generated by a test, vdd 0.700 V\nband,vctrl_v,f_hz\n" + "\n".join(rows) + "\n")
    t = calib.RingTable.read(str(path))
    nominal = calib.calibrate(t, 22, 16)
    reach = calib.outcomes(t, 22, 16)
    assert (nominal["band"], nominal["code"], True) in reach
    assert all(abs(b - nominal["band"]) <= 1 for b, _, _ in reach)
    slow = calib.calibrate(t, 26, 0, scale=0.5)
    assert not slow["ok"] and slow["band"] == 31


def test_neighbour_counted_afresh_after_a_kept_last_step():
    # the counts of ss_cold at 22 + 16/64 in the testbench: band 18 counted 359 at step 3 and
    # 360 in the sixth window; 352 and 360 are both 4 from 356, so the lower band stays
    seen = {16: [345], 24: [399], 20: [372], 18: [359, 360], 17: [352]}
    band, ok, windows = calib.band_search(lambda b: seen[b].pop(0), calib.ratio64(22, 16, "mash3"))
    assert (band, ok) == (17, True)
    assert windows == [(16, 345), (24, 399), (20, 372), (18, 359), (17, 352), (18, 360)]
    # no bit kept: band 0 is counted in the sixth window
    band, ok, windows = calib.band_search(lambda b: 400 + b, calib.ratio64(22, 16, "mash3"))
    assert [b for b, _ in windows] == [16, 8, 4, 2, 1, 0]
    assert band == 0 and not ok


def test_ratio_counts_the_fraction_in_every_fractional_order():
    assert calib.ratio64(22, 16, "int") == 1408
    for mode in ("mash1", "mash2", "mash3"):
        assert calib.ratio64(22, 16, mode) == 1424
