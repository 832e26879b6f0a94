"""Known answers for the event-driven loop (model/stepresp.py)."""
import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import mash111  # noqa: E402
import stepresp as S  # noqa: E402

N = 22
KVCO = 1.5e9
C1 = 15e-12
STEP = 0.4e-9
TOL = 0.02            # of the step, for a 1 MHz loop sampled at 250 MHz


def second_order(fn, zeta, n=N, **kw):
    """An integer-N loop with C2 = 0 and no reset delay: wn^2 = Icp Kvco / (N C1),
    2 zeta wn = Icp Kvco R1 / N."""
    wn = 2 * math.pi * fn
    icp = wn * wn * n * C1 / KVCO
    r1 = 2 * zeta / math.sqrt(icp * KVCO * C1 / n)
    args = dict(icp_up=icp, icp_dn=icp, kvco=KVCO, r1=r1, c1=C1, c2=0.0, n=n, t_pfd=0.0)
    args.update(kw)
    return S.MeasuredLoop(**args)


def closed_form(t, step, fn, zeta):
    """Divider edge minus reference edge after the reference moves `step` late:
    -step exp(-zeta wn t) (cos wd t - zeta / sqrt(1 - zeta^2) sin wd t)."""
    wn = 2 * math.pi * fn
    r = np.sqrt(complex(1 - zeta * zeta))
    wd = wn * r
    return (-step * np.exp(-zeta * wn * t) * (np.cos(wd * t) - zeta / r * np.sin(wd * t))).real


def integer_p(n=N, count=4000):
    return [n - 16] * count


def worst_share(e, t_ref0, step, fn, zeta):
    t = t_ref0 + np.arange(len(e)) / S.F_REF
    return float(np.max(np.abs(e - closed_form(t, step, fn, zeta))) / step)


# ---------------------------------------------------------------- second-order settling
@pytest.mark.parametrize("fn,zeta", [(1e6, 0.7), (1e6, 1.4), (0.7e6, 0.5)])
def test_second_order_settling_matches_the_closed_form(fn, zeta):
    loop = second_order(fn, zeta)
    e, info = S.phase_error(loop, integer_p(), N, 500, STEP)
    assert e[0] == pytest.approx(-STEP, abs=1e-15)
    assert worst_share(e, info["t_ref0"], STEP, fn, zeta) < TOL
    assert info["slips"] == 0


def test_pump_current_doubled_is_caught():
    loop = second_order(1e6, 0.7)
    e, info = S.phase_error(S.MeasuredLoop(**{**loop.__dict__, "icp_up": 2 * loop.icp_up,
                                              "icp_dn": 2 * loop.icp_dn}),
                            integer_p(), N, 500, STEP)
    assert worst_share(e, info["t_ref0"], STEP, 1e6, 0.7) > 5 * TOL


def test_swapped_sign_is_caught():
    loop = second_order(1e6, 0.7)
    e, info = S.phase_error(loop, integer_p(), N, 500, STEP)
    assert worst_share(-e, info["t_ref0"], STEP, 1e6, 0.7) > 0.5
    # reference early: the divider is late, UP pulses raise vctrl
    e2, info2 = S.phase_error(loop, integer_p(), N, 40, -STEP)
    # UP is on from the reference edge, so the first divider edge is a little early already
    assert e2[0] == pytest.approx(STEP, rel=0.05)
    assert info2["vctrl"][-1] > loop.vlock


def test_offset_is_measured_from_the_mean_phase():
    loop = second_order(1e6, 0.7)
    e, _ = S.phase_error(loop, integer_p(), N, 200, 0.0)
    assert np.max(np.abs(e)) < 1e-15


# ---------------------------------------------------------------- fractional records
def test_pattern_removed_leaves_the_integer_response():
    fn, zeta = 1e6, 0.7
    loop = second_order(fn, zeta, n=N + 16 / 64)
    p, _ = mash111.mash111(N, 16, 4096, "mash3", (1, 0, 0), 18)
    resp, pattern = S.step_response(loop, p, N, 500, STEP)
    # the pattern itself: several ring periods of the divider's own edge motion
    assert np.max(np.abs(pattern)) > 50e-12
    t = np.arange(500) / S.F_REF
    assert float(np.max(np.abs(resp - closed_form(t, STEP, fn, zeta)))) / STEP < 2 * TOL


def test_static_error_from_pump_mismatch_and_overlap():
    # Locked, the charge per cycle is zero. Iup > Idn: the divider leads by dt with
    # Idn dt = (Iup - Idn) t_pfd. Idn > Iup: it lags by dt with Iup dt = (Idn - Iup) t_pfd.
    loop = second_order(2e6, 0.8)
    t_pfd = 40e-12
    mismatch = S.MeasuredLoop(**{**loop.__dict__, "icp_up": 1.1 * loop.icp_dn, "t_pfd": t_pfd})
    e, _ = S.phase_error(mismatch, integer_p(), N, 1200, 0.0)
    assert e[-1] == pytest.approx(-0.1 * t_pfd, abs=0.05e-12)
    swapped = S.MeasuredLoop(**{**mismatch.__dict__, "icp_up": loop.icp_dn,
                                "icp_dn": 1.2 * loop.icp_dn})
    e2, _ = S.phase_error(swapped, integer_p(), N, 1200, 0.0)
    assert e2[-1] == pytest.approx(0.2 * t_pfd, abs=0.05e-12)


@pytest.mark.parametrize("points", [2, 3, 5])
def test_curve_ring_equals_linear_ring_on_a_straight_curve(points):
    loop = second_order(1e6, 0.7)
    lin = loop.ring()
    v = np.linspace(0.2, 0.45, points)
    curve = S.CurveRing(v, [lin.freq(x) for x in v])
    # a full-period pump pulse: c ~ -0.56 V, h / tau ~ 0.8; the Gauss sum stays within 1e-6 cycle
    for a, b, c, h in ((0.3, 1e3, 0.01, 4e-9), (0.33, -2e4, -0.02, 1e-9), (0.9, 3e6, -0.56, 4e-9)):
        assert curve.gain(a, b, c, 5e-9, h) == pytest.approx(lin.gain(a, b, c, 5e-9, h), abs=1e-6)


def test_curve_ring_holds_the_curvature():
    v = [0.2, 0.325, 0.45]
    f = [5.0e9, 5.4e9, 5.7e9]
    ring = S.CurveRing(v, f)
    assert [ring.freq(x) for x in v] == pytest.approx(f, rel=1e-12)
    # the parabola's slope at the middle is the secant of the ends, not the straight line's
    h = 1e-4
    assert (ring.freq(0.325 + h) - ring.freq(0.325 - h)) / (2 * h) == pytest.approx(0.7e9 / 0.25,
                                                                                  rel=1e-6)
    assert ring.freq(0.26) > 5.0e9 + (0.06 / 0.125) * 0.4e9
    with pytest.raises(ValueError):
        S.CurveRing(v, [5.0e9, 5.6e9, 5.62e9])


# ---------------------------------------------------------------- missing or garbled input
@pytest.mark.parametrize("field,value", [("icp_up", -1e-6), ("icp_dn", 0.0), ("kvco", float("nan")),
                                         ("r1", "12k"), ("c1", None), ("t_pfd", 3e-9)])
def test_garbled_loop_fails(field, value):
    loop = second_order(1e6, 0.7)
    bad = S.MeasuredLoop(**{**loop.__dict__, field: value})
    with pytest.raises(ValueError):
        S.phase_error(bad, integer_p(), N, 50, STEP)


def test_short_sequence_and_bad_start_fail():
    loop = second_order(1e6, 0.7)
    with pytest.raises(ValueError):
        S.phase_error(loop, integer_p(count=100), N, 200, STEP)
    with pytest.raises(ValueError):
        S.phase_error(loop, integer_p(), N, 0, STEP)
    with pytest.raises(ValueError):
        S.phase_error(loop, integer_p(), N, 50, float("nan"))
    with pytest.raises(ValueError):
        S.phase_error(loop, integer_p(), N, 50, 2.5e-9)
    with pytest.raises(ValueError):
        S.CurveRing([0.2, 0.3, 0.25], [5e9, 5.1e9, 5.2e9])
