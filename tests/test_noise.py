"""Known answers for model/noise.py and the ISF reading in benches/noiselib.py."""
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import loopmodel as L  # noqa: E402
import mash111 as M  # noqa: E402
import noise  # noqa: E402
import noiselib  # noqa: E402
import spicerun as sr  # noqa: E402

F0 = 5.5e9
LOOP = L.Loop(icp=54e-6, kvco=3.1e9, n=22, r1=6e3, c1=30e-12, c2=0.94e-12)


# ---------------------------------------------------------------- integration
def test_white_floor_integrates_to_closed_form():
    # -120 dBc/Hz flat at 5.5 GHz over 10 kHz..125 MHz: sqrt(2e-12 x 124.99 MHz) / (2 pi f0)
    f = noise.grid(101)
    s_t = np.full_like(f, 2e-12 / (2 * math.pi * F0) ** 2)
    assert noise.jitter(f, s_t) == pytest.approx(4.5753e-13, rel=1e-3)


def test_one_over_f2_integrates_to_closed_form():
    a = 1e-30
    f = noise.grid(301)
    got = noise.jitter(f, a / f ** 2)
    assert got == pytest.approx(math.sqrt(a * (1 / 10e3 - 1 / 125e6)), rel=1e-3)


def test_jitter_refuses_a_spectrum_short_of_the_band():
    f = np.geomspace(1e5, 125e6, 50)
    with pytest.raises(ValueError):
        noise.jitter(f, np.ones_like(f))
    f = noise.grid(50)
    s = np.ones_like(f)
    s[3] = np.nan
    with pytest.raises(ValueError):
        noise.jitter(f, s)


def test_time_to_l_round_trip():
    s_t = 2e-12 / (2 * math.pi * F0) ** 2
    assert noise.time_to_l(s_t, F0) == pytest.approx(-120.0, abs=1e-9)


# ---------------------------------------------------------------- ring, Hajimiri's sums
PH = np.arange(64) / 64
STATES = PH


def _isf(h0=1e14, c0=0.2):
    return {"n1": (PH, h0 * (c0 + np.sin(2 * np.pi * PH))), "vring": (PH, np.zeros(64))}


def test_ring_white_term_is_mean_square_isf():
    a = 3e-12
    w, k, _ = noise.ring_terms(_isf(), STATES, {"m": {"n1": np.full(64, a)}},
                               {"m": {"n1": np.zeros(64)}}, 1e6)
    assert w == pytest.approx(1e28 * (0.04 + 0.5) * a ** 2, rel=2e-3)
    assert k == 0


def test_ring_isf_factor_of_two_is_caught():
    a = 3e-12
    args = ({"m": {"n1": np.full(64, a)}}, {"m": {"n1": np.full(64, 1e-11)}}, 1e6)
    w1, k1, _ = noise.ring_terms(_isf(), STATES, *args)
    w2, k2, _ = noise.ring_terms(_isf(h0=2e14), STATES, *args)
    assert w2 / w1 == pytest.approx(4.0, rel=1e-6)
    assert k2 / k1 == pytest.approx(4.0, rel=1e-6)


def test_ring_flicker_term_is_dc_isf_squared():
    af = 1e-11
    w, k, _ = noise.ring_terms(_isf(), STATES, {"m": {"n1": np.zeros(64)}},
                               {"m": {"n1": np.full(64, af)}}, 1e6)
    assert k == pytest.approx((1e14 * 0.2 * af) ** 2 * 1e6, rel=1e-3)
    assert noise.flicker_corner(1.0, k) == pytest.approx(k)


def test_device_between_equal_nodes_cancels_and_sign_matters():
    # a current from n1 into vring, both of equal sensitivity, moves no edge; a swapped sign
    # (the sum in place of the difference) would give four times the single-node term
    isf = {"n1": (PH, 1e14 * np.sin(2 * np.pi * PH)), "vring": (PH, 1e14 * np.sin(2 * np.pi * PH))}
    a = {"m": {"n1": np.full(64, 3e-12), "vring": np.full(64, 3e-12)}}
    w, k, _ = noise.ring_terms(isf, STATES, a, {}, 1e6)
    assert w == pytest.approx(0.0, abs=1e-12)
    isf["vring"] = (PH, -isf["vring"][1])
    w, _, _ = noise.ring_terms(isf, STATES, a, {}, 1e6)
    assert w == pytest.approx(4 * 1e28 * 0.5 * 9e-24, rel=2e-3)


def test_ring_terms_refuse_wrong_inputs():
    with pytest.raises(ValueError):
        noise.ring_terms(_isf(), STATES, {"m": {"n1": np.ones(10)}}, {}, 1e6)
    with pytest.raises(KeyError):
        noise.ring_terms(_isf(), STATES, {"m": {"n2": np.ones(64)}}, {}, 1e6)
    with pytest.raises(ValueError):
        noise.ring_terms(_isf(), STATES[:3], {"m": {"n1": np.ones(3)}}, {}, 1e6)


def test_periodic_interp_wraps():
    assert noise.periodic_interp(0.99, [0.0, 0.5], [1.0, 3.0]) == pytest.approx(1.04)
    assert noise.periodic_interp(1.25, [0.0, 0.5], [1.0, 3.0]) == pytest.approx(2.0)


def test_fom_of_the_review_figures():
    # design review R22: -82 dBc/Hz at 1 MHz from 5.5 GHz on 150 uA at 0.36 V is -169.5 dBc/Hz
    assert noise.fom(-82.0, 5.5e9, 1e6, 150e-6 * 0.36) == pytest.approx(-169.48, abs=0.01)
    # ten times the power at the same L is 10 dB worse; twice the carrier at the same L 6 dB better
    assert noise.fom(-82.0, 5.5e9, 1e6, 1.5e-3 * 0.36) == pytest.approx(-159.48, abs=0.01)
    assert noise.fom(-82.0, 11e9, 1e6, 150e-6 * 0.36) == pytest.approx(-175.50, abs=0.01)
    with pytest.raises(ValueError):
        noise.fom(-82.0, 5.5e9, 1e6, 0.0)


def test_thermal_limit_of_a_ring():
    assert noise.fom_limit(25) == pytest.approx(-165.20, abs=0.01)
    assert noise.fom_limit(125) - noise.fom_limit(-40) == pytest.approx(
        10 * math.log10(398.15 / 233.15), abs=1e-9)


def test_isf_dc_part_and_its_pull():
    # a sine about 0.2: mean 0.2 however the phases are spread; 1 uA on 0.1 rad/fC pulls 15.9 MHz
    ph = np.sort(np.random.default_rng(2).uniform(0, 1, 40))
    dense = np.arange(400) / 400
    assert noise.isf_mean(dense, 0.2 + np.sin(2 * np.pi * dense)) == pytest.approx(0.2, abs=1e-4)
    assert noise.isf_mean(ph, np.full(40, 0.2)) == pytest.approx(0.2)
    assert noise.frequency_pull(1e14, 1e-6) == pytest.approx(1e8 / (2 * math.pi))
    assert noise.frequency_pull(1e14, -1e-6) == pytest.approx(-1e8 / (2 * math.pi))


def _check_src(h0=1e14):
    states = [{n: 0.3 * (1 + math.cos(2 * math.pi * (x - lag))) / 2
               for n, lag in (("n1", 0.0), ("n2", 1 / 3), ("n3", 2 / 3))} for x in PH]
    for st in states:
        st["vring"] = 0.3
    isf = {"node": {"phase": PH, "h": h0 * np.sin(2 * np.pi * PH)},
           "supply": {"phase": PH, "h": np.full(64, 0.5 * h0)}}
    pil = {"phases": PH, "states": states, "period": 180e-12,
           "lags": {"n1": 0.0, "n2": 1 / 3, "n3": 2 / 3}}
    return {"isf": isf, "pilot": pil}


def test_check_prediction_white_is_mean_square_isf():
    src = _check_src()
    got = noiselib.check_prediction(src, noiselib.check_sources("white", 0.3), 1e-21)
    want = 3 * 0.5e28 * 1e-21 * 180e-12 ** 3 / (8 * math.pi ** 2)
    assert got == pytest.approx(want, rel=1e-3)
    # twice the density is twice the walk, twice the ISF four times
    assert noiselib.check_prediction(src, noiselib.check_sources("white", 0.3), 2e-21) == \
        pytest.approx(2 * want, rel=1e-9)
    assert noiselib.check_prediction(_check_src(2e14), noiselib.check_sources("white", 0.3),
                                     1e-21) == pytest.approx(4 * want, rel=1e-9)


def test_check_sources_weigh_the_pmos_like_ones_against_vring():
    # with vring's h equal to the nodes' everywhere, a source from vring into a node moves nothing
    src = _check_src()
    src["isf"]["supply"] = {"phase": PH, "h": np.zeros(64)}
    cyclo = noiselib.check_sources("cyclo", 0.3)
    pmos = [so for so in cyclo if so["from"] == "vring"]
    nmos = [so for so in cyclo if so["from"] == "0"]
    assert len(pmos) == len(nmos) == 3
    a = noiselib.check_prediction(src, pmos, 1e-21)
    assert a > 0
    flat = _check_src()
    flat["isf"]["node"]["h"] = np.full(64, 1e14)
    flat["isf"]["supply"]["h"] = np.full(64, 1e14)
    with pytest.raises(ValueError):                     # no walk to compare with
        noiselib.check_prediction(flat, pmos, 1e-21)
    assert noiselib.check_prediction(flat, nmos, 1e-21) > 0
    with pytest.raises(ValueError):
        noiselib.check_sources("pink", 0.3)


# ---------------------------------------------------------------- ISF from ck edges
def _edges(period, n, kicks, shift):
    t = 1e-9 + period * np.arange(n) + 0.02e-12 * (np.arange(n) / n) ** 2 * n
    for tk, d in zip(kicks, shift):
        t[t > tk + 3e-12] += d
    return t


def test_edge_shifts_recover_size_sign_and_phase():
    per = 180e-12
    kicks = [1e-9 + (20 + 5 * k + 0.25 + 0.125 * k) * per for k in range(6)]
    want = [-0.5e-12, 0.3e-12, -0.1e-12, 0.2e-12, -0.4e-12, 0.05e-12]
    e = _edges(per, 80, kicks, want)
    got, ph, res = noiselib.edge_shifts(e, [k - 1.5e-12 for k in kicks], 1)
    assert got == pytest.approx(want, abs=2e-15)
    # phases are read against the edges as they are, moved by the earlier kicks (<= 0.5 ps)
    assert ph == pytest.approx([(0.25 + 0.125 * k) % 1 for k in range(6)], abs=4e-3)
    assert res < 1e-15


def test_edge_shifts_refuse_kicks_at_the_run_edge():
    e = 1e-9 + 180e-12 * np.arange(20)
    with pytest.raises(sr.SimError):
        noiselib.edge_shifts(e, [1.05e-9], 2)


# ---------------------------------------------------------------- loop transfers
def test_transfers_low_and_high():
    assert noise.input_shaping(LOOP, 1e3) == pytest.approx(1.0, rel=1e-3)
    assert noise.vco_shaping(LOOP, 1e3) < 1e-4
    assert noise.vco_shaping(LOOP, 120e6) == pytest.approx(1.0, rel=0.05)


def test_r1_noise_above_the_pole_falls_as_c2():
    # well above the pole, vctrl sees R1's noise through R1 against C2: 4kTR1 / (w R1 C2)^2
    f = 2e9
    kt4r = 4 * noise.K_BOLTZMANN * 298.15 * LOOP.r1
    want = kt4r / (2 * math.pi * f * LOOP.r1 * LOOP.c2) ** 2
    assert noise.r1_at_vctrl(LOOP, 25, f) == pytest.approx(want, rel=0.02)


def test_pump_duty_must_be_a_fraction():
    with pytest.raises(ValueError):
        noise.pump_to_time(LOOP, 1e-22, 0.0, 54e-6, 1e6)
    with pytest.raises(ValueError):
        noise.pump_to_time(LOOP, 1e-22, 1.2, 54e-6, 1e6)


def test_pump_in_band_is_duty_times_current_noise():
    s_i, d = 1e-22, 0.01
    got = noise.pump_to_time(LOOP, s_i, d, 54e-6, 1e3)
    assert got == pytest.approx(d * s_i * (4e-9 / 54e-6) ** 2, rel=1e-3)


def test_edge_jitter_known_answer():
    v = noise.kt_over_c(25, 2e-15)
    assert v == pytest.approx(math.sqrt(2 * 1.380649e-23 * 298.15 / 2e-15))
    assert noise.edge_jitter(v, 0.5 / 10e-12, 4) == pytest.approx(2 * v * 10e-12 / 0.5)


# ---------------------------------------------------------------- MASH
def test_mash_pattern_matches_the_analytic_ntf():
    p, _ = M.mash111(22, 16, 1 << 17, "mash3", (1, 0, 0), 18)
    tau = noise.mash_time_error(p, 22, 16, 22.25 * 250e6)
    f, s = noise.sequence_psd(tau, nperseg=1 << 12)
    band = (f > 20e6) & (f < 120e6)
    ratio = s[band] / noise.mash_psd_analytic(f[band], 22.25 * 250e6)
    assert float(np.mean(ratio)) == pytest.approx(1.0, abs=0.1)


def test_mash_time_error_known_sequence():
    # N = 22 + 1/2 toggling 22, 23: the edges sit -T/4, +T/4 about the ideal ones
    p = [6, 7] * 8
    tau = noise.mash_time_error(p, 22, 32, 1.0)
    assert np.allclose(tau, [-0.25, 0.25] * 8)


def test_line_powers_of_a_tone_and_its_rms():
    # A sin(2 pi k n / M): one line at k f_ref / M holding A^2 / 2; the record's mean is removed
    m, k, a = 4096, 64, 3e-12
    n = np.arange(m)
    f, pw = noise.line_powers(a * np.sin(2 * np.pi * k * n / m) + 1e-9)
    assert f[k - 1] == pytest.approx(k * 250e6 / m)
    assert pw[k - 1] == pytest.approx(a ** 2 / 2, rel=1e-9)
    assert np.sum(pw) == pytest.approx(a ** 2 / 2, rel=1e-9)
    assert noise.line_jitter(f, pw, np.ones_like(f)) == pytest.approx(a / math.sqrt(2), rel=1e-9)


def test_line_powers_nyquist_line_counted_once():
    # +1, -1 alternating: all its power (1) sits at f_ref / 2
    f, pw = noise.line_powers(np.tile([1.0, -1.0], 8))
    assert f[-1] == pytest.approx(125e6)
    assert np.sum(pw) == pytest.approx(1.0)


def test_line_jitter_keeps_only_the_band_and_weights():
    f = np.array([5e3, 1e6, 50e6, 200e6])
    pw = np.array([4.0, 1.0, 1.0, 9.0])
    assert noise.line_jitter(f, pw, np.array([1.0, 1.0, 4.0, 1.0])) == pytest.approx(math.sqrt(5.0))
    with pytest.raises(ValueError):
        noise.line_jitter(f[:3], pw, pw)
    with pytest.raises(ValueError):
        noise.line_jitter(np.array([1e3, 200e6]), np.ones(2), np.ones(2))


def test_line_method_agrees_with_welch_on_mash3():
    # a whole 2^19 period summed line by line against the Welch PSD of 2^18 steps, both through
    # a 1 MHz first-order shaping: within 3 %
    import spurs
    p = spurs.sequence(22, 16)
    tau = noise.mash_time_error(p, 22, 16, 22.25 * 250e6)
    f, pw = noise.line_powers(tau)
    lines = noise.line_jitter(f, pw, 1 / (1 + (f / 1e6) ** 2))
    fm, sm = noise.sequence_psd(tau[:1 << 18])
    g = noise.grid()
    welch = noise.jitter(g, np.interp(g, fm, sm) / (1 + (g / 1e6) ** 2))
    assert lines == pytest.approx(welch, rel=0.03)


def test_line_powers_refuse_garbage():
    with pytest.raises(ValueError):
        noise.line_powers([1.0, 2.0])
    with pytest.raises(ValueError):
        noise.line_powers([1.0, np.nan, 2.0, 3.0])


def test_fold_linear_curve_changes_nothing():
    rng = np.random.default_rng(1)
    tau = rng.uniform(-200e-12, 200e-12, 4096)
    tau -= tau.mean()
    off = np.linspace(-400e-12, 400e-12, 9)
    eff, t0, k = noise.fold(tau, off, 54e-6 * off)
    assert k == pytest.approx(54e-6, rel=1e-9)
    assert t0 == pytest.approx(0.0, abs=1e-15)
    assert np.allclose(eff, tau, atol=1e-16)


def test_fold_mismatch_moves_the_operating_point():
    # UP 20 % stronger than DN: the loop settles where the mean charge is zero, left of zero
    tau = np.tile([-100e-12, 100e-12], 64)
    off = np.linspace(-400e-12, 400e-12, 81)
    q = np.where(off > 0, 1.2, 1.0) * off
    eff, t0, _ = noise.fold(tau, off, q)
    assert t0 == pytest.approx(-100e-12 * 0.2 / 2.2, rel=2e-3)
    assert t0 < 0


def test_fold_refuses_a_bad_curve():
    tau = np.zeros(16)
    with pytest.raises(ValueError):
        noise.fold(tau, [0, 1, 2, 3, 4], [0, 1, 1, 2, 3])
    with pytest.raises(ValueError):
        noise.fold(tau, [0, 2, 1, 3, 4], [0, 1, 2, 3, 4])
    with pytest.raises(ValueError):
        noise.fold(np.array([-1.0, 1.0]), [-0.5, -0.2, 0.0, 0.2, 0.5], [-1, -0.2, 0, 0.2, 1])


def test_sequence_psd_refuses_a_short_sequence():
    with pytest.raises(ValueError):
        noise.sequence_psd(np.zeros(100))


# ---------------------------------------------------------------- inputs of the bench
def test_raw_reader_refuses_garbage(tmp_path):
    p = tmp_path / "x.raw"
    p.write_text("Title: x\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\tfrequency\tf\n")
    with pytest.raises(sr.SimError):
        noiselib.read_raw(str(p))
    with pytest.raises(sr.SimError):
        noiselib.read_raw(str(tmp_path / "missing.raw"))


def test_raw_reader_sums_repeated_names(tmp_path):
    p = tmp_path / "y.raw"
    p.write_text("Title: x\nDate: d\nPlotname: p\nFlags: real\nNo. Variables: 3\n"
                 "No. Points: 1\nVariables:\n\t0\tfrequency\tfrequency grid=3\n"
                 "\t1\tonoise_a_id\tvoltage\n\t2\tonoise_a_id\tvoltage\nValues:\n"
                 " 0\t1.000000000000000e+06\n\t3.000000000000000e-12\n\t4.000000000000000e-12\n")
    v = noiselib.read_raw(str(p))
    assert v["onoise_a_id"][0] == pytest.approx(5e-12)


def test_jitter_needs_both_lock_points():
    blocks = {"lock": {22.0: {}}, "filter": {}}
    with pytest.raises(sr.SimError):
        noiselib._loop(blocks, 22.25)


def test_instance_wires_by_port_name_and_refuses_unknown_ports(tmp_path):
    net = tmp_path / "cells.sp"
    net.write_text(".subckt bias vdd vss en ibp ibn iref\n.ends bias\n"
                   ".subckt cp vdd vss up vctrl\n.ends cp\n"
                   ".subckt vtoi vdd vss vctrl iref vring\n"
                   "Npd iref iref vdd vdd pmos_slvt nfin=576 l=168n\n.ends vtoi\n")
    c = {"netlist": str(net)}
    assert noiselib.instance(c, "cp", "xcp", {"vdd": "a", "vss": "0", "up": "u", "vctrl": "v"}) \
        == "xcp a 0 u v cp"
    lines = noiselib.bias_lines(c)
    assert lines[0] == "xb vdd 0 vdd ibp ibn iref bias"
    assert lines[1] == "Nird iref iref vdd vdd pmos_slvt nfin=576 l=168n"
    with pytest.raises(sr.SimError):
        noiselib.instance(c, "cp", "xcp", {"vdd": "a", "vss": "0", "up": "u"})
    with pytest.raises(sr.SimError):
        noiselib.ports(c, "ring")


def test_jitter_refuses_blocks_without_a_part():
    with pytest.raises(sr.SimError, match="gain_curve"):
        noiselib.jitter({}, {"filter": {}, "pfd": {}, "lock": {}})
