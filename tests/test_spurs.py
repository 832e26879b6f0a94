"""Known answers for the fractional spur model (model/spurs.py)."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import loopmodel as L  # noqa: E402
import mash111 as MASH  # noqa: E402
import spurs as S  # noqa: E402

R1, C1, C2, KV = 6e3, 30e-12, 0.94e-12, 3.1e9


def loop(n):
    icp = 2 * math.pi * n * L.FC / (R1 * KV)
    return L.Loop(icp=icp, kvco=KV, n=n, r1=R1, c1=C1, c2=C2)


def linear_curve(icp, span=400e-12):
    off = np.linspace(-span, span, 11)
    return {"offset": off, "charge": icp * off}


def kinked_curve(i_up, i_dn, span=400e-12):
    """UP current for positive offsets, DN for negative: a mismatch kink at zero."""
    off = np.linspace(-span, span, 11)
    return {"offset": off, "charge": np.where(off > 0, i_up, i_dn) * off}


# a period-4 pattern at N = 22: ratios 23, 22, 21, 22 give x = 0, 1, 1, 0 ring cycles, minus the
# mean: -0.5, 0.5, 0.5, -0.5, whose line at f_ref / 4 has a peak of sqrt(2) / 2 cycles
P4 = np.array([23, 22, 21, 22]) - 16


def test_divider_timing_of_the_period_four_pattern():
    tau = S.divider_timing(P4, 22.0)
    assert tau == pytest.approx(np.array([-0.5, 0.5, 0.5, -0.5]) / (22 * L.F_REF))


def test_divider_timing_sign():
    # a longer first cycle puts the next fb edge late: a positive offset, as the gain curve's
    tau = S.divider_timing(np.array([23, 21]) - 16, 22.0)
    assert tau[1] > tau[0]


def test_linear_line_of_the_period_four_pattern():
    p = loop(22.0)
    r = S.spur_of_sequence(p, linear_curve(p.icp), P4, 22.0)
    f = L.F_REF / 4
    h = abs(L.closed_loop(p, f))
    beta = h * 2 * math.pi * (math.sqrt(2) / 2) / 22       # output phase peak, rad
    assert r["f_linear"] == pytest.approx(f)
    assert r["dbc_linear"] == pytest.approx(20 * math.log10(beta / 2), abs=1e-6)


def test_linear_curve_folds_nothing():
    p = loop(22 + 1 / 64)
    r = S.frac_spur(p, linear_curve(p.icp), 22, 1)
    assert r["dbc"] == pytest.approx(r["dbc_linear"], abs=1e-6)
    assert abs(r["t0"]) < 1e-15


def test_linear_spurs_of_the_stretch_ratios():
    # the modulator's own lines through a 7 MHz loop: about -63 dBc (design review, second round:
    # -58 to -63 dBc)
    for nint, k in S.ratios():
        p = loop(nint + k / 64)
        r = S.frac_spur(p, linear_curve(p.icp), nint, k)
        assert -66 < r["dbc_linear"] < -58, (k, r)


def test_mismatch_folds_to_the_fractional_offset():
    # 20 % more DN than UP: the bend folds the shaped error down to k/64 of the reference
    p = loop(22 + 1 / 64)
    r = S.frac_spur(p, kinked_curve(p.icp, 1.2 * p.icp), 22, 1)
    assert r["dbc"] > r["dbc_linear"] + 10
    assert r["f"] / (L.F_REF / 64) == pytest.approx(round(r["f"] / (L.F_REF / 64)), abs=1e-6)


@pytest.mark.parametrize("nint, nfrac, seeds", [
    (22, 1, (1, 0, 0)), (22, 63, (1, 0, 0)), (20, 37, (5, 1234, 99999)),
    (26, 0, (1, 0, 0)), (17, 1, (262143, 262143, 262143)), (15, 60, (3, 0, 0))])
def test_mash3_equals_the_bit_exact_port(nint, nfrac, seeds):
    # the last two saturate at P = 1 and 14: the flags must match too
    p, sat = MASH.mash111(nint, nfrac, 6000, "mash3", seeds, S.WIDTH)
    q, qsat = S.mash3(nint, nfrac, 6000, seeds)
    assert np.array_equal(q, p)
    assert np.array_equal(qsat, sat)


@pytest.mark.parametrize("order, mode", [(1, "mash1"), (2, "mash2"), (3, "mash3")])
@pytest.mark.parametrize("nint, nfrac, seeds", [
    (22, 16, (1, 0, 0)), (20, 37, (5, 1234, 99999)), (17, 1, (262143, 262143, 262143)),
    (29, 53, (3, 0, 0))])
def test_every_order_equals_the_bit_exact_port(order, mode, nint, nfrac, seeds):
    p, sat = MASH.mash111(nint, nfrac, 6000, mode, seeds, S.WIDTH)
    q, qsat = S.mash(nint, nfrac, 6000, order, seeds)
    assert np.array_equal(q, p)
    assert np.array_equal(qsat, sat)


def test_first_order_line_at_a_quarter_of_the_reference():
    # 22 + 16/64 in first order: ratios 22, 22, 22, 23 against 22.25 give x = 0, -1/4, -1/2,
    # -3/4 ring cycles, a sawtooth whose line at f_ref / 4 has a peak of sqrt(2) / 4 cycles
    p = loop(22.25)
    r = S.frac_spur(p, linear_curve(p.icp), 22, 16, order=1)
    x = np.array([0.0, -0.25, -0.5, -0.75])
    x -= x.mean()
    peak = 2 * abs(np.fft.fft(x)[1]) / 4
    assert peak == pytest.approx(math.sqrt(2) / 4)
    beta = abs(L.closed_loop(p, L.F_REF / 4)) * 2 * math.pi * peak / 22.25
    assert r["f_linear"] == pytest.approx(L.F_REF / 4)
    assert r["dbc_linear"] == pytest.approx(20 * math.log10(beta / 2), abs=1e-6)


def test_order_refused():
    with pytest.raises(ValueError):
        S.mash(22, 16, 100, 4)
    with pytest.raises(ValueError):
        S.mash(22, 16, 100, 0)


def test_static_offset_sign():
    # a stronger DN pulls the loop to where UP pulses make up for it: fb late, t0 > 0; and the
    # other way round
    p = loop(22 + 2 / 64)
    assert S.frac_spur(p, kinked_curve(p.icp, 1.2 * p.icp), 22, 2)["t0"] > 1e-12
    assert S.frac_spur(p, kinked_curve(1.2 * p.icp, p.icp), 22, 2)["t0"] < -1e-12


def test_more_mismatch_more_spur():
    p = loop(22 + 63 / 64)
    a = S.frac_spur(p, kinked_curve(p.icp, 1.1 * p.icp), 22, 63)["dbc"]
    b = S.frac_spur(p, kinked_curve(p.icp, 1.2 * p.icp), 22, 63)["dbc"]
    assert b == pytest.approx(a + 6.0, abs=1.0)          # twice the bend, 6 dB


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_in_both_orders(order):
    vals = {"a": {"dbc": -52.0}, "b": {"dbc": -47.0}}
    res = {k: vals[k] for k in order}
    assert S.worst(res) == ("b", vals["b"])


def test_refuses_garbled_input():
    p = loop(22.25)
    with pytest.raises(ValueError):
        S.spur_of_sequence(p, linear_curve(p.icp), P4, 22.0)       # loop at another ratio
    with pytest.raises(ValueError):
        S.spur_of_sequence(loop(22.0), {"offset": [0, 1e-10, -1e-10, 2e-10],
                                        "charge": [0, 1e-15, -1e-15, 2e-15]}, P4, 22.0)
    with pytest.raises(ValueError):
        S.spur_of_sequence(loop(22.0), linear_curve(-1e-5), P4, 22.0)   # charge falls
    with pytest.raises(ValueError):
        S.divider_timing(P4, 22.5)                                       # wrong mean ratio
    with pytest.raises(ValueError):
        S.worst({})
