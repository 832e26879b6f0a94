"""Known answers for model/measure.py."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import measure as M  # noqa: E402

F0 = 5.5e9


# ---------------------------------------------------------------- period
def square(t, f, duty, t0):
    """0/1 square wave of frequency f, high for duty of the period, first rising edge at t0."""
    ph = ((t - t0) * f) % 1.0
    return np.where(ph < duty, 1.0, 0.0)


def test_period_of_a_sine():
    t = np.arange(0, 20e-9, 1e-12)
    v = 0.35 + 0.35 * np.sin(2 * np.pi * F0 * t)
    e = M.crossings(t, v, 0.35)
    assert M.mean_period(e) == pytest.approx(1 / F0, rel=1e-4)
    assert np.all(np.abs(M.periods(e[1:]) - 1 / F0) < 0.01e-12)


def test_rising_and_falling_edges_are_not_swapped():
    # 30 % duty: rising edges at 100 ps + k T, falling edges 0.3 T later
    f = 1e9
    t = np.arange(0, 10e-9, 0.5e-12)
    v = square(t, f, 0.3, 100e-12)
    r = M.crossings(t, v, 0.5)
    fl = M.crossings(t, v, 0.5, rising=False)
    assert r[0] == pytest.approx(100e-12, abs=1e-12)
    assert fl[0] == pytest.approx(400e-12, abs=1e-12)
    assert M.mean_period(r) == pytest.approx(1e-9, rel=1e-6)


def test_period_catches_a_factor_of_two():
    t = np.arange(0, 20e-9, 1e-12)
    e1 = M.crossings(t, np.sin(2 * np.pi * F0 * t), 0.0)
    e2 = M.crossings(t, np.sin(2 * np.pi * 2 * F0 * t), 0.0)
    assert M.mean_period(e1) / M.mean_period(e2) == pytest.approx(2.0, rel=1e-4)


def test_mean_period_over_a_pattern():
    # edges of a divider alternating 22 and 23 ring periods: mean 22.5 periods
    tr = 1 / F0
    e = np.cumsum([0.0] + [22 * tr if k % 2 else 23 * tr for k in range(40)])
    assert M.mean_period(e) == pytest.approx(22.5 * tr, rel=1e-3)


@pytest.mark.parametrize("bad", [[], [1e-9], [2e-9, 1e-9, 3e-9], [1e-9, float("nan")], ["a", "b"],
                                 [[1e-9, 2e-9]]])
def test_period_refuses_garbled_edges(bad):
    with pytest.raises(ValueError):
        M.mean_period(bad)


def test_crossings_refuse_unequal_records():
    with pytest.raises(ValueError):
        M.crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(ValueError):
        M.crossings([0, 2, 1], [0, 1, 0], 0.5)


# ---------------------------------------------------------------- spurs
FS = 250e6
N_REC = 1 << 14


def phase_record(tones):
    """Phase (rad) sampled at FS: sum of beta sin(2 pi f n / FS + p)."""
    n = np.arange(N_REC)
    return sum(b * np.sin(2 * np.pi * f * n / FS + p) for f, b, p in tones)


def test_phase_spur_known_level():
    # beta = 2e-3 rad: each sideband beta / 2 = 1e-3 of the carrier, -60 dBc
    phi = phase_record([(1.234567e6, 2e-3, 0.3)])
    assert M.phase_spur_dbc(phi, FS, 1.234567e6) == pytest.approx(-60.0, abs=0.05)


def test_phase_spur_catches_a_factor_of_two():
    a = M.phase_spur_dbc(phase_record([(3.1e6, 2e-3, 0.0)]), FS, 3.1e6)
    b = M.phase_spur_dbc(phase_record([(3.1e6, 4e-3, 0.0)]), FS, 3.1e6)
    assert b - a == pytest.approx(6.02, abs=0.05)


def test_voltage_spur_known_level():
    fs = 64e9
    t = np.arange(1 << 15) / fs
    v = 0.35 * np.cos(2 * np.pi * 5.5e9 * t) + 0.35e-3 * np.cos(2 * np.pi * 5.75e9 * t)
    assert M.voltage_spur_dbc(v, fs, 5.5e9, 5.75e9) == pytest.approx(-60.0, abs=0.05)
    # carrier and tone swapped: +60 dB, so the sign of the answer is checked too
    assert M.voltage_spur_dbc(v, fs, 5.75e9, 5.5e9) == pytest.approx(60.0, abs=0.05)


def test_phase_lines_of_one_period():
    m = 256
    n = np.arange(m)
    phi = 2e-3 * np.sin(2 * np.pi * 5 * n / m) + 2e-4 * np.cos(2 * np.pi * 17 * n / m)
    f, d = M.phase_lines_dbc(phi, FS)
    assert f[4] == pytest.approx(5 * FS / m)
    assert d[4] == pytest.approx(-60.0, abs=1e-6)
    assert d[16] == pytest.approx(-80.0, abs=1e-6)


@pytest.mark.parametrize("order", [(-50.0, -40.0), (-40.0, -50.0)])
def test_largest_spur_in_both_orders(order):
    fa, fb = 2.0e6, 7.5e6
    tones = [(fa, 2 * 10 ** (order[0] / 20), 0.0), (fb, 2 * 10 ** (order[1] / 20), 1.0)]
    m = 1000
    n = np.arange(m)
    phi = sum(b * np.sin(2 * np.pi * f * n / FS + p) for f, b, p in tones)
    f, d = M.phase_lines_dbc(phi, FS)
    fw, dw = M.largest_spur_dbc(f, d)
    assert dw == pytest.approx(-40.0, abs=1e-6)
    assert fw == pytest.approx(fb if order[1] > order[0] else fa)


@pytest.mark.parametrize("bad", [dict(x=[], f=1e6), dict(x=[0.0] * 8, f=1e6),
                                 dict(x=[float("nan")] * 4096, f=1e6),
                                 dict(x=[0.0] * 4096, f=200e6)])
def test_spur_refuses_garbled_records(bad):
    with pytest.raises(ValueError):
        M.phase_spur_dbc(bad["x"], FS, bad["f"])


def test_largest_spur_refuses_an_empty_band():
    with pytest.raises(ValueError):
        M.largest_spur_dbc([1e6, 2e6], [-50, -60], f_min=3e6, f_max=4e6)


# ---------------------------------------------------------------- integrated jitter
def test_jitter_of_flat_noise():
    # -100 dBc/Hz over 10 kHz..125 MHz: phase variance 2 x 1e-10 x (125e6 - 1e4) rad^2
    f = np.geomspace(1e3, 1e9, 61)
    rad = math.sqrt(2 * 1e-10 * (125e6 - 1e4))
    assert M.integrated_phase_rad(f, np.full(f.size, -100.0)) == pytest.approx(rad, rel=1e-9)
    assert M.integrated_jitter_ps(f, np.full(f.size, -100.0), 5.5e9) == \
        pytest.approx(rad / (2 * math.pi * 5.5e9) * 1e12, rel=1e-9)
    assert M.integrated_jitter_ps(f, np.full(f.size, -100.0), 5.5e9) == pytest.approx(4.575, abs=2e-3)


def test_jitter_of_a_20db_per_decade_slope():
    # L = -100 dBc/Hz at 1 MHz, falling 20 dB a decade: integral 1e-10 (1e6)^2 (1/f_lo - 1/f_hi)
    f = np.geomspace(1e3, 1e9, 7)                     # sparse: the power-law rule must be exact
    l = -100 - 20 * np.log10(f / 1e6)
    var = 2 * 1e-10 * 1e12 * (1 / 10e3 - 1 / 125e6)
    assert M.integrated_phase_rad(f, l) == pytest.approx(math.sqrt(var), rel=1e-9)


def test_jitter_catches_a_factor_of_two():
    # 3 dB more noise is sqrt(2) more jitter; twice the carrier is half the jitter
    f = np.geomspace(1e3, 1e9, 61)
    a = M.integrated_jitter_ps(f, np.full(f.size, -100.0), 5.5e9)
    assert M.integrated_jitter_ps(f, np.full(f.size, -100.0 + 10 * math.log10(2)), 5.5e9) == \
        pytest.approx(a * math.sqrt(2), rel=1e-9)
    assert M.integrated_jitter_ps(f, np.full(f.size, -100.0), 11e9) == pytest.approx(a / 2, rel=1e-9)


def test_jitter_band_edges_count():
    # noise outside 10 kHz..125 MHz is not counted: a -60 dBc/Hz hump above 125 MHz changes nothing
    f = np.geomspace(1e3, 1e9, 601)
    l = np.where(f > 130e6, -60.0, -100.0)
    ref = np.full(f.size, -100.0)
    assert M.integrated_phase_rad(f, l) == pytest.approx(M.integrated_phase_rad(f, ref), rel=1e-3)


def test_jitter_on_a_grid_ending_a_hair_short_of_the_band():
    # np.logspace's last point is 124999999.99999996: it is the band's edge, not a segment of no
    # width (design review R25: nan before)
    f = np.logspace(4, math.log10(125e6), 50)
    assert f[-1] != 125e6
    assert M.integrated_jitter_ps(f, np.full(f.size, -100.0), 5.5e9) == pytest.approx(4.575, abs=2e-3)
    # the same a hair past either edge
    g = np.r_[10e3 * (1 - 1e-15), f[1:-1], 125e6 * (1 + 1e-15)]
    assert M.integrated_jitter_ps(g, np.full(g.size, -100.0), 5.5e9) == pytest.approx(4.575, abs=2e-3)


def test_jitter_refuses_an_overflowing_record():
    f = np.geomspace(1e3, 1e9, 61)
    with pytest.raises(ValueError):
        M.integrated_phase_rad(f, np.full(f.size, 4000.0))


@pytest.mark.parametrize("f,l", [
    (np.geomspace(20e3, 1e9, 50), np.full(50, -100.0)),            # band not covered at the bottom
    (np.geomspace(1e3, 100e6, 50), np.full(50, -100.0)),           # nor at the top
    (np.geomspace(1e9, 1e3, 50), np.full(50, -100.0)),             # frequencies reversed
    (np.geomspace(1e3, 1e9, 50), np.full(49, -100.0)),             # lengths differ
    (np.geomspace(1e3, 1e9, 50), np.r_[np.full(49, -100.0), np.nan]),
    ([], []),
])
def test_jitter_refuses_garbled_input(f, l):
    with pytest.raises(ValueError):
        M.integrated_jitter_ps(f, l, 5.5e9)
