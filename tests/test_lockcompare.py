"""Known answers for the lock bench's comparison of transistor and model phase records."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
from loop import (FREQ_FIRST, LOCK, MIN_WINDOW, POWER, START_ERROR, TAIL_EDGES, compare_step, fast_gain,  # noqa: E402
                  mean_frequency, measured_loop, pattern_period, ring_at_c1, run_length,
                  slow_rate, spans_bias, static_p, window_span)
import spicerun  # noqa: E402

EDGES = 60
T_REF = 4e-9


def step_record(n=EDGES, start=0.4e-9):
    """A damped phase step: 0.4 ns at edge 0, decaying with a 6-edge time constant and ringing."""
    k = np.arange(n)
    return start * np.exp(-k / 6.0) * np.cos(2 * np.pi * k / 30)


def pattern_record(n=EDGES + 20):
    rng = np.random.default_rng(7)
    return rng.uniform(-270e-12, 270e-12, n)


def test_equal_records_agree():
    pat = pattern_record()
    step = step_record()
    share, settled, peak = compare_step(pat[:EDGES] + step, pat[:EDGES] + step, pat)
    assert share == 0.0
    assert peak == pytest.approx(0.4e-9)
    # the step stays within a tenth of its peak from the edge after its last excursion
    assert np.all(np.abs(step[settled:]) <= 0.1 * peak)
    assert np.abs(step[settled - 1]) > 0.1 * peak


def test_known_difference():
    pat = pattern_record()
    step = step_record()
    trans = pat[:EDGES] + step
    trans[3] += 0.05 * 0.4e-9
    share, _, _ = compare_step(trans, pat[:EDGES] + step, pat)
    assert share == pytest.approx(0.05, rel=1e-9)


def test_factor_of_two_caught():
    pat = pattern_record()
    step = step_record()
    share, _, _ = compare_step(pat[:EDGES] + 2 * step, pat[:EDGES] + step, pat)
    assert share == pytest.approx(1.0)
    share, _, _ = compare_step(pat[:EDGES] + step, pat[:EDGES] + 2 * step, pat)
    assert share == pytest.approx(0.5)


def test_swapped_sign_caught():
    pat = pattern_record()
    step = step_record()
    share, _, _ = compare_step(pat[:EDGES] - step, pat[:EDGES] + step, pat)
    assert share == pytest.approx(2.0)


def test_time_shift_caught():
    """The transistor record one edge early: the share is the step's largest change in one edge."""
    pat = pattern_record()
    step = step_record(EDGES + 1)
    share, settled, peak = compare_step(pat[:EDGES] + step[1:], pat[:EDGES] + step[:EDGES], pat)
    assert share == pytest.approx(np.max(np.abs(step[1:settled + 2] - step[:settled + 1])) / peak)
    assert share > 0.15
    step3 = step_record(EDGES + 3)
    share3, _, _ = compare_step(pat[:EDGES] + step3[3:], pat[:EDGES] + step3[:EDGES], pat)
    assert share3 > 0.4


def test_pattern_left_in_caught():
    pat = pattern_record()
    step = step_record()
    share, _, _ = compare_step(step, pat[:EDGES] + step, pat)
    assert share > 0.5


def test_unequal_lengths_both_orders():
    pat = pattern_record()
    step = step_record()
    long_t, short_m = pat[:EDGES] + step, pat[:40] + step[:40]
    a = compare_step(long_t, short_m, pat)
    b = compare_step(short_m, long_t, pat)
    assert a[0] == 0.0 and b[0] == 0.0
    assert a[1] == b[1]


def test_transistor_record_too_short():
    pat = pattern_record()
    step = step_record()
    _, settled, _ = compare_step(pat[:EDGES] + step, pat[:EDGES] + step, pat)
    with pytest.raises(ValueError, match="ends before"):
        compare_step(pat[:settled] + step[:settled], pat[:EDGES] + step, pat)


def test_model_not_settled():
    pat = pattern_record()
    slow = 0.4e-9 * np.exp(-np.arange(EDGES) / 100.0)
    with pytest.raises(ValueError, match="not settled"):
        compare_step(pat[:EDGES] + slow, pat[:EDGES] + slow, pat)


@pytest.mark.parametrize("bad", [None, [], [1e-9], "0.4e-9 0.3e-9", [0.4e-9, float("nan"), 0.0],
                                 [[0.4e-9, 0.1e-9], [0.0, 0.0]]])
def test_missing_or_garbled_input_fails(bad):
    pat = pattern_record()
    good = pat[:EDGES] + step_record()
    with pytest.raises((ValueError, TypeError)):
        compare_step(bad, good, pat)
    with pytest.raises((ValueError, TypeError)):
        compare_step(good, bad, pat)
    with pytest.raises((ValueError, TypeError)):
        compare_step(good, good, bad)


def test_no_step_fails():
    pat = pattern_record()
    with pytest.raises(ValueError, match="no step"):
        compare_step(pat[:EDGES], pat[:EDGES], pat)


def test_mean_frequency_plain_count():
    """A ring at exactly 5.5625 GHz: the count between edges 22.25 periods apart on average."""
    f = 5.5625e9
    out = np.arange(1, 4000) / f
    fdiv = out[21::22][:100]          # every 22nd output edge stands in for the divider
    got, cycles = mean_frequency(out, fdiv, 10, 90, np.zeros(100))
    assert cycles == 80 * 22
    assert got == pytest.approx(f, rel=1e-12)


def test_mean_frequency_pattern_correction_sign():
    """A ring phase psi (periods) that grows by one period between the two edges: the correction
    removes it, and a swapped sign would double it."""
    f = 5.5e9
    out = np.arange(1, 4000) / f
    fdiv = out[21::22][:100]
    psi = np.zeros(100)
    psi[90] = 1.0
    got, cycles = mean_frequency(out, fdiv, 10, 90, psi)
    assert got == pytest.approx((cycles - 1) / (fdiv[90] - fdiv[10]), rel=1e-12)
    assert got < f


def test_pattern_period():
    """22 + 16/64 in MASH3 repeats every 8 divider periods; 26 integer every period."""
    assert pattern_period(LOCK) == 8
    assert pattern_period(POWER) == 1


def test_window_span_whole_periods():
    assert window_span(25, 37, 8) == 8
    assert window_span(20, 53, 8) == 16
    assert window_span(0, 12, 1) == 6


def test_spans_bias_takes_periodic_residue_out():
    """A phase ramp of 0.1 ps an edge (25 ppm at 4 ns) under a period-8 sawtooth of 4 ps, the
    shape the transistors leave against the model: spans of whole periods read the ramp alone,
    half-window spans of 6 do not."""
    k = np.arange(60)
    ramp = 0.1e-12 * k
    residue = 4e-12 * (1 - (k % 8) / 8)
    got = spans_bias(ramp + residue, 20, 32, 8)
    assert got == pytest.approx(0.1e-12 / T_REF, rel=1e-9)
    assert spans_bias(2 * ramp + residue, 20, 32, 8) == pytest.approx(2 * got, rel=1e-9)
    assert spans_bias(-ramp + residue, 20, 32, 8) == pytest.approx(got, rel=1e-9)
    assert abs(spans_bias(ramp + residue, 20, 32, 1) - got) > 0.1 * got


def test_static_p_holds_the_integer_code():
    """26 integer: P = 10 = 1010 on p3..p0, as mash111 in integer mode holds it."""
    lines = static_p("/tmp", 26, 0, "int", (1, 0, 0)).splitlines()
    assert lines == ["Vp3 p3 vss {vdd}", "Vp2 p2 vss 0", "Vp1 p1 vss {vdd}", "Vp0 p0 vss 0"]
    assert POWER.sequence(8) == [10] * 8


@pytest.mark.parametrize("nint,nfrac,mode", [(22, 16, "mash3"), (22, 16, "int"), (22, 0, "mash3")])
def test_static_p_refuses_a_fractional_ratio(nint, nfrac, mode):
    with pytest.raises(spicerun.SimError):
        static_p("/tmp", nint, nfrac, mode, (1, 0, 0))


# the tt loop of CI 05c634f's lock bench
TT = {"i_up": 62.2e-6, "i_dn": 62.4e-6, "kvco": 4.016e9, "vlock": 0.3357, "t_pfd": 27.6e-12,
      "r1": 4.0e3, "c1": 45e-12, "c2": 1.411e-12}


def tt_loop():
    s = dict(TT)
    s["slow"] = slow_rate(s, LOCK)
    s["gain"] = fast_gain(s, LOCK)
    return s


def test_ring_at_c1_moves_by_kvco():
    """vctrl 1 mV above C1 while counted: the ring at C1's voltage is Kvco x 1 mV slower."""
    r = {"f_ring": 5.55e9, "vc1": 0.332, "vctrl_ring": 0.333}
    assert ring_at_c1(r, 4e9) == pytest.approx(5.55e9 - 4e6, rel=1e-12)
    r = {"f_ring": 5.55e9, "vc1": 0.334, "vctrl_ring": 0.333}
    assert ring_at_c1(r, 4e9) == pytest.approx(5.55e9 + 4e6, rel=1e-12)


def test_ring_at_c1_without_c1_fails():
    with pytest.raises(spicerun.SimError):
        ring_at_c1({"f_ring": 5.55e9, "vc1": float("nan"), "vctrl_ring": 0.333}, 4e9)


def tail(s, e0, v_start):
    import stepresp
    loop = measured_loop(s, LOCK)
    p = LOCK.sequence(5000)
    n = TAIL_EDGES[1] + 1
    step, _ = stepresp.phase_error(loop, p, LOCK.nint, n, -e0, 2, v_start)
    pattern, _ = stepresp.phase_error(loop, p, LOCK.nint, n, 0.0, 2, s["vlock"])
    m = step - pattern
    return m[TAIL_EDGES[0]] - m[TAIL_EDGES[1]]


def test_fast_gain_leaves_no_slow_tail():
    """At tt the full model wants 1.7 % more start than the two-state form, whose start leaves a
    slow tail of about 1 ps (0.24 ps between TAIL_EDGES); the full model's start leaves a tenth of
    that or less."""
    s = tt_loop()
    assert 1.005 < s["gain"] * s["slow"] < 1.05
    share = START_ERROR * s["slow"]
    v_start = s["vlock"] - share * LOCK.f_target / s["kvco"]
    two_state = tail(s, START_ERROR, v_start)
    fast = tail(s, s["gain"] * share, v_start)
    assert abs(two_state) > 0.1e-12
    assert abs(fast) < 0.1 * abs(two_state)


def test_run_length_grows_with_the_start():
    """Each slice's end lies after its window's first edge by the window and margin at least, and
    a larger start never ends sooner."""
    plan = run_length(tt_loop(), LOCK)
    assert len(plan) == 6
    tops = [top for top, _, _ in plan]
    ends = [end for _, end, _ in plan]
    assert tops == sorted(tops) and tops[-1] == pytest.approx(0.5e-9)
    assert ends == sorted(ends)
    assert all(end >= k_a + MIN_WINDOW for _, end, k_a in plan)
    assert 30 < ends[-1] < 50


def test_frequency_window_not_before_its_first_edge():
    """A step that has gone by edge 5 still gets its window from FREQ_FIRST, a step that moves the
    spans by 1000 ppm until six edges past it gets a later one, and a run too short for a window
    after FREQ_FIRST gets none."""
    from loop import freq_start, T_REF
    flat = np.zeros(60)
    assert freq_start(flat, 5, 59, 8) == FREQ_FIRST
    k = np.arange(60)
    late = np.where(k < FREQ_FIRST + 6, 1e-3 * T_REF * (FREQ_FIRST + 6 - k), 0.0)
    assert freq_start(late, 5, 59, 8) > FREQ_FIRST
    assert freq_start(flat, 5, FREQ_FIRST + MIN_WINDOW - 1, 8) is None
