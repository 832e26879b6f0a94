"""Known answers for the phase-domain loop model and the pump trim rule (model/loopmodel.py)."""
import dataclasses
import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import loopmodel as L  # noqa: E402

N_TT = 22
KVCO_TT = 1.5e9
R1_ARCH, C1_ARCH, C2_ARCH = 12e3, 15e-12, 0.47e-12


def arch_loop(**kw):
    """The architecture's tt loop: Icp R Kvco = 2 pi N fc at fc = 7 MHz, R1 12 k, C1 15 p, C2 0.47 p
    (zero at fc/7.9, pole at 4.2 fc), N = 22, Kvco 1.5 GHz/V."""
    icp = 2 * math.pi * N_TT * L.FC / (R1_ARCH * KVCO_TT)
    return L.Loop(icp=icp, kvco=KVCO_TT, n=N_TT, r1=R1_ARCH, c1=C1_ARCH, c2=C2_ARCH, **kw)


def fc_cubic(p):
    """Unity gain from |G|^2 = 1 as a cubic in x = w^2 (no root finding on G):
    tp^2 x^3 + x^2 - A^2 tz^2 x - A^2 = 0,  A = Icp Kvco / (N (C1 + C2))."""
    ct = p.c1 + p.c2
    tz, tp = p.r1 * p.c1, p.r1 * p.c1 * p.c2 / ct
    a = p.gain * p.icp * p.kvco / (p.n * ct)
    r = np.roots([tp ** 2, 1.0, -(a * tz) ** 2, -a ** 2])
    x = [z.real for z in r if abs(z.imag) < 1e-9 * abs(z) and z.real > 0]
    assert len(x) == 1
    return math.sqrt(x[0]) / (2 * math.pi)


# ---------------------------------------------------------------- the architecture's tt loop
def test_arch_unity_gain_is_the_cubic_root():
    # The rule Icp R Kvco = 2 pi N fc is the asymptote |Z| -> R C1/(C1+C2); the pole and C2 make
    # |Z(fc)| = 0.950 R, so the unity gain lands at 6.67 MHz, 0.953 of the 7.0 MHz of the rule.
    p = arch_loop()
    fc = L.unity_gain(p)
    assert fc == pytest.approx(fc_cubic(p), rel=1e-6)
    assert fc == pytest.approx(6.673e6, rel=2e-3)
    assert abs(L.open_loop(p, fc)) == pytest.approx(1.0, abs=1e-9)


def test_fc_7mhz_when_gain_set_by_the_filter_magnitude():
    # Icp R Kvco = 2 pi N fc R / |Z(j 2 pi fc)|: the model's unity gain is 7.0 MHz within 1 %.
    p0 = arch_loop()
    zr = abs(L.filter_z(p0, L.FC)) / R1_ARCH
    p = L.with_gain(p0, 1 / zr)
    assert zr == pytest.approx(0.950, abs=1e-3)
    assert L.unity_gain(p) == pytest.approx(7.0e6, rel=0.01)


def test_arch_phase_margin_closed_form():
    p = arch_loop()
    fc = L.unity_gain(p)
    w = 2 * math.pi * fc
    tz = p.r1 * p.c1
    tp = tz * p.c2 / (p.c1 + p.c2)
    pm = math.degrees(math.atan(w * tz) - math.atan(w * tp) - w * p.t_ref / 2)
    assert L.phase_margin(p) == pytest.approx(pm, abs=1e-3)
    assert 59.0 <= L.phase_margin(p) <= 65.0          # 64.7 deg


def test_arch_bandwidth_and_peaking():
    p = arch_loop()
    assert L.bandwidth_3db(p) == pytest.approx(1.5 * L.FC, rel=0.05)   # 10.7 MHz
    assert 0.0 < L.peaking_db(p) < 1.5                                # 0.92 dB
    assert abs(L.closed_loop(p, 1.0)) == pytest.approx(N_TT, rel=1e-6)  # type 2: H(0) = N


def test_delay_costs_5_degrees_at_7mhz():
    p0 = arch_loop()
    k = 1 / (abs(L.filter_z(p0, L.FC)) / R1_ARCH)       # fc exactly 7 MHz
    pd = L.with_gain(p0, k)
    pn = L.with_gain(arch_loop(delay=False), k)
    cost = L.phase_margin(pn) - L.phase_margin(pd)
    assert cost == pytest.approx(360 * L.FC * L.T_REF / 2, abs=0.01)  # 5.04 deg
    assert 4.5 < cost < 5.5
    assert L.unity_gain(pd) == pytest.approx(L.unity_gain(pn), rel=1e-9)   # the delay moves no |G|


# ---------------------------------------------------------------- the textbook second-order loop
@pytest.mark.parametrize("r1", [3e3, 12e3, 30e3])
def test_second_order_closed_forms(r1):
    # C2 = 0, no delay: H/N = (2 z wn s + wn^2) / (s^2 + 2 z wn s + wn^2),
    # wn^2 = Icp Kvco / (N C1), zeta = R1 C1 wn / 2.
    icp, kv, n, c1 = 50e-6, 1.5e9, 22, 15e-12
    p = L.Loop(icp=icp, kvco=kv, n=n, r1=r1, c1=c1, c2=0.0, delay=False)
    wn = math.sqrt(icp * kv / (n * c1))
    z = r1 * c1 * wn / 2
    b = 1 + 2 * z * z
    w3 = wn * math.sqrt(b + math.sqrt(b * b + 1))
    wc = wn * math.sqrt(2 * z * z + math.sqrt(4 * z ** 4 + 1))
    u = (-1 + math.sqrt(1 + 8 * z * z)) / (4 * z * z)      # |H| peaks at w^2 = u wn^2
    peak = math.sqrt((1 + 4 * z * z * u) / ((1 - u) ** 2 + 4 * z * z * u))
    assert L.bandwidth_3db(p) == pytest.approx(w3 / (2 * math.pi), rel=1e-6)
    assert L.unity_gain(p) == pytest.approx(wc / (2 * math.pi), rel=1e-6)
    assert L.phase_margin(p) == pytest.approx(math.degrees(math.atan(2 * z * wc / wn)), abs=1e-3)
    assert L.peaking_db(p) == pytest.approx(20 * math.log10(peak), abs=1e-4)


def test_no_peaking_reported_as_zero():
    # a loop with |H| / N <= 1 everywhere is impossible for type 2 with a zero, so check the floor
    # on a nearly-first-order case instead: huge zeta, peaking tends to 0 from above
    p = L.Loop(icp=50e-6, kvco=1.5e9, n=22, r1=1e6, c1=15e-12, c2=0.0, delay=False)
    assert 0.0 <= L.peaking_db(p) < 1e-3


# ---------------------------------------------------------------- pump trim
def test_trim_thresholds_equal_the_log_nearest_rule():
    assert all(a > b for a, b in zip(L.X_TRIM, L.X_TRIM[1:]))
    for n in range(L.N_MIN, L.N_MAX + 1):
        for dn in range(20, 400):
            kv = L.kvco_counted(1000, 1000 + dn)
            assert L.trim_code(1000, 1000 + dn, n) == L.trim_code_direct(kv, n), (n, dn)


KVCO_TRIM = 4.0e9      # fine range a share of f: Kvco/N ~180 MHz/V at N = 22, tt


def test_trim_design_example():
    # Kvco 4.0 GHz/V over the tt presets and 0.3 us: 275 cycles; N = 22 with R1 4 kOhm needs
    # 60.5 uA: code 9, mid-range.
    dn = round(KVCO_TRIM * (L.V_HI - L.V_LO) * L.T_KVCO)
    assert dn == 275
    code = L.trim_code(0, dn, N_TT)
    need = 2 * math.pi * N_TT * L.FC / (L.R1_NOM * KVCO_TRIM)
    assert code == 9 and need == pytest.approx(60.5e-6, rel=0.01)
    assert code == L.trim_code_direct(KVCO_TRIM, N_TT)


def test_trim_holds_over_vdd_and_r():
    # Presets are ratios of vdd and the pump is V/R: the counts grow as vdd/0.7 (Kvco is also
    # V/R-like, ~1/rfac); the trimmed code's real Icp R1 Kvco is then the same as at tt.
    for vdd, rfac in ((0.665, 1.2), (0.735, 0.8), (0.7, 1.0)):
        kv_real = KVCO_TRIM / rfac
        dn = kv_real * (L.V_HI - L.V_LO) * (vdd / 0.7) * L.T_KVCO
        code = L.trim_code(0, round(dn), N_TT)
        icp_real = L.ICP_NOM[code] * (vdd / 0.7) / rfac
        g = icp_real * L.R1_NOM * rfac * kv_real / (2 * math.pi * N_TT * L.FC)
        assert 0.9 < g < 1.1, (vdd, rfac, code, g)


# ---------------------------------------------------------------- the loop from block measurements
def blocks(n=22.0):
    return {"filter": {"r1": 6e3, "c1": 30e-12, "c2": 0.94e-12},
            "pfd": {"delay": 20e-12, "overlap": 31e-12, "reset": 34e-12},
            "lock": {n: {"i_up": 50e-6, "i_dn": 54e-6, "kvco": 3.0e9, "code": 8}}}


def test_measured_loop_takes_every_parameter_from_the_blocks():
    p = L.measured_loop(blocks(), 22)
    assert p.icp == pytest.approx(52e-6, rel=1e-12)
    assert (p.kvco, p.n, p.r1, p.c1, p.c2, p.t_pfd) == (3.0e9, 22.0, 6e3, 30e-12, 0.94e-12, 20e-12)


@pytest.mark.parametrize("part", ["filter", "pfd", "lock"])
def test_measured_loop_refuses_a_missing_part(part):
    m = blocks()
    del m[part]
    with pytest.raises(ValueError):
        L.measured_loop(m, 22)
    with pytest.raises(ValueError):
        L.measured_loop(blocks(), 23)


def test_pfd_delay_costs_phase():
    # 100 ps more delay at the unity gain costs 360 fc 100 ps degrees, |G| unchanged
    p = arch_loop()
    q = arch_loop(t_pfd=100e-12)
    fc = L.unity_gain(p)
    assert L.unity_gain(q) == pytest.approx(fc, rel=1e-9)
    assert L.phase_margin(p) - L.phase_margin(q) == pytest.approx(360 * fc * 100e-12, abs=1e-3)


def test_gain_error_sign():
    # a pump 10 % over the trim's target is +10 %, one 10 % under is -10 %
    p = arch_loop()
    assert L.gain_error(p) == pytest.approx(0.0, abs=1e-12)
    assert L.gain_error(dataclasses.replace(p, icp=1.1 * p.icp)) == pytest.approx(0.1)
    assert L.gain_error(dataclasses.replace(p, icp=0.9 * p.icp)) == pytest.approx(-0.1)


# ---------------------------------------------------------------- band search (benches/blocklib.py)
def _blocklib():
    sys.path.insert(0, os.path.join(HERE, "..", "benches"))
    import blocklib
    return blocklib


def _band_table(b):
    return 3.6e9 + 1.4e8 * b - 1.5e6 * b ** 2          # concave, as the DAC's f(I)


@pytest.mark.parametrize("band", [2, 6, 10, 15, 20, 27])
def test_first_guess_finds_the_band_of_a_concave_table(band):
    bl = _blocklib()
    coarse = np.array([0.0, 16.0, 31.0])
    g, fg = bl._first_guess(coarse, _band_table(coarse), _band_table(band) + 1e6)
    assert g == band
    assert fg == pytest.approx(_band_table(band), rel=1e-9)


def test_first_guess_beats_a_straight_line_between_coarse_points():
    bl = _blocklib()
    coarse = np.array([0.0, 16.0, 31.0])
    target = _band_table(8)
    line = int(round(float(np.interp(target, _band_table(coarse), coarse))))
    assert line != 8
    assert bl._first_guess(coarse, _band_table(coarse), target)[0] == 8


def test_points_go_a_vctrl_level_at_a_time_and_snake_over_bands():
    bl = _blocklib()
    pts = [(12, 0.44), (6, 0.21), (12, 0.21), (6, 0.32), (9, 0.32), (6, 0.44)]
    order = bl._order(pts)
    assert order == [(6, 0.21), (12, 0.21), (9, 0.32), (6, 0.32), (6, 0.44), (12, 0.44)]
    assert bl._order(list(reversed(pts))) == order


def test_a_vctrl_step_waits_longer_than_a_band_step():
    bl = _blocklib()
    assert bl._settle(None, (6, 0.32)) == bl.SETTLE_LONG
    assert bl._settle((6, 0.44), (12, 0.44)) == bl.SETTLE
    assert bl._settle((12, 0.21), (6, 0.21)) == bl.SETTLE
    assert bl._settle((12, 0.21), (12, 0.32)) == bl.SETTLE_LONG
    assert bl._settle((12, 0.32), (12, 0.21)) == bl.SETTLE_LONG
    assert bl.SETTLE_LONG > bl.SETTLE
