"""Known answers for the measurements of benches/vwin.py."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import spicerun as sr  # noqa: E402
import vwin as W  # noqa: E402

VDD = 0.7


def bisect(true, edge, centre, span=W.SPAN, bits=W.BITS):
    """The probes and decisions of the bench's search on an ideal comparator at `true`."""
    lb, ub, p = centre - span, centre + span, centre
    probes, asserted = [], []
    for _ in range(bits):
        a = (p > true) if edge == "hi" else (p < true)
        probes.append(p)
        asserted.append(int(a))
        over = a if edge == "hi" else not a
        if over:
            ub = p
        else:
            lb = p
        p = 0.5 * (lb + ub)
    return probes, asserted


# ---------------------------------------------------------------- threshold from a search
@pytest.mark.parametrize("edge,centre,true", [("lo", 0.2, 0.2034), ("lo", 0.2, 0.1911),
                                               ("hi", 0.45, 0.4432), ("hi", 0.45, 0.4587)])
def test_threshold_of_an_ideal_comparator(edge, centre, true):
    probes, asserted = bisect(true, edge, centre)
    got = W.threshold(probes, asserted, edge)
    # eight decisions over +-48 mV leave a bracket of 0.375 mV
    assert abs(got - true) <= 0.5 * 2 * W.SPAN / 2 ** W.BITS + 1e-9


def test_threshold_reads_the_edges_the_right_way_round():
    # a comparator that asserts hi below its threshold is not a window comparator's hi edge
    probes, asserted = bisect(0.2034, "lo", 0.2)
    with pytest.raises(sr.SimError):
        W.threshold(probes, asserted, "hi")


def test_threshold_from_a_few_unordered_probes():
    assert W.threshold([0.46, 0.44, 0.45], [1, 0, 1], "hi") == pytest.approx(0.445)
    assert W.threshold([0.19, 0.21, 0.20], [1, 0, 1], "lo") == pytest.approx(0.205)


def test_threshold_beyond_the_probes_fails():
    with pytest.raises(sr.SimError):
        W.threshold([0.45, 0.426, 0.414], [0, 0, 0], "hi")


@pytest.mark.parametrize("probes,asserted,edge", [
    ([0.45, 0.44], [1], "hi"),                    # a decision missing
    ([], [], "hi"),
    ([0.45, 0.44], [1, None], "hi"),              # not a logic level
    ([0.45, float("nan")], [1, 0], "hi"),
    ([0.44, 0.45, 0.46], [1, 0, 1], "hi"),        # not monotonic
    ([0.20, 0.21], [1, 0], "mid"),                # no such edge
])
def test_threshold_of_garbled_input_fails(probes, asserted, edge):
    with pytest.raises(sr.SimError):
        W.threshold(probes, asserted, edge)


# ---------------------------------------------------------------- worst over seeds
def test_worst_offset_in_both_orders():
    targets = {"lo": 0.2, "hi": 0.45}
    a = {1001: {"lo": 0.203, "hi": 0.451}, 1002: {"lo": 0.199, "hi": 0.4415}}
    b = {1002: {"hi": 0.4415, "lo": 0.199}, 1001: {"hi": 0.451, "lo": 0.203}}
    for th in (a, b):
        off, seed, edge = W.worst_offset(th, targets)
        assert off == pytest.approx(0.0085)
        assert (seed, edge) == (1002, "hi")


def test_worst_offset_counts_either_sign():
    targets = {"lo": 0.2, "hi": 0.45}
    off, seed, edge = W.worst_offset({7: {"lo": 0.194, "hi": 0.452}}, targets)
    assert (off, seed, edge) == (pytest.approx(0.006), 7, "lo")
    off, seed, edge = W.worst_offset({7: {"lo": 0.201, "hi": 0.457}}, targets)
    assert (off, seed, edge) == (pytest.approx(0.007), 7, "hi")


@pytest.mark.parametrize("th", [{}, {1: {"lo": float("nan")}}])
def test_worst_offset_of_garbled_input_fails(th):
    with pytest.raises(sr.SimError):
        W.worst_offset(th, {"lo": 0.2, "hi": 0.45})


# ---------------------------------------------------------------- decision errors
def test_error_levels_and_their_answers():
    assert W.level("lo", +1, 0.2) == pytest.approx(0.19)
    assert W.level("lo", -1, 0.2) == pytest.approx(0.21)
    assert W.level("hi", +1, 0.45) == pytest.approx(0.46)
    assert W.level("hi", -1, 0.45) == pytest.approx(0.44)
    assert W.expected("lo", +1) == (0, 1)
    assert W.expected("hi", +1) == (1, 0)
    assert W.expected("hi", -1) == W.expected("lo", -1) == (0, 0)
    # inside, then outside: the outside level follows a decision of the other kind
    assert W.checks("lo") == [("lo", -1), ("lo", +1)]
    assert W.checks("hi") == [("hi", -1), ("hi", +1)]


def test_error_count():
    good = [((0, 0), (0.001, 0.0)), ((0, 1), (0.0, 0.699)), ((1, 0), (0.7, 0.0))]
    assert W.count_errors(good, VDD) == 0
    bad = [((0, 0), (0.7, 0.0)),          # hi asserted inside the window
           ((0, 1), (0.0, 0.35)),         # lo between the levels
           ((1, 0), (0.0, 0.7))]          # both wrong
    assert W.count_errors(bad, VDD) == 4


@pytest.mark.parametrize("readings", [[], [((0, 0), (0.0,))], [((0, 0), (float("nan"), 0.0))]])
def test_error_count_of_garbled_input_fails(readings):
    with pytest.raises(sr.SimError):
        W.count_errors(readings, VDD)


# ---------------------------------------------------------------- ripple at the reference
def test_fundamental_of_a_known_ripple():
    rng = np.random.default_rng(3)
    t = np.sort(rng.uniform(0, 16e-9, 4000))
    t[0], t[-1] = 0.0, 16e-9
    f0 = 250e6
    v = 0.325 + 2e-3 * t / 16e-9 + 120e-6 * np.sin(2 * np.pi * f0 * t + 0.4) \
        + 50e-6 * np.sin(2 * np.pi * 2 * f0 * t)
    assert W.fundamental(t, v, f0) == pytest.approx(120e-6, rel=0.02)


def test_fundamental_of_a_square_ripple():
    # a step of q/C at each sampling edge and back at the next reset: (4/pi) x half the step
    t = np.linspace(0, 16e-9, 16001)
    v = np.where((t % 4e-9) < 2e-9, 0.0, 100e-6)
    assert W.fundamental(t, v, 250e6) == pytest.approx(4 / np.pi * 50e-6, rel=0.01)


@pytest.mark.parametrize("t,v", [(np.linspace(0, 2e-9, 100), np.zeros(100)),
                                 (np.linspace(0, 8e-9, 100), np.full(100, np.nan)),
                                 (np.linspace(0, 8e-9, 100), np.zeros(99))])
def test_fundamental_of_garbled_input_fails(t, v):
    with pytest.raises(sr.SimError):
        W.fundamental(t, v, 250e6)


# ---------------------------------------------------------------- logic levels
def test_bit():
    assert W.bit(0.69, VDD) == 1
    assert W.bit(0.01, VDD) == 0
    assert W.bit(0.35, VDD) is None
    with pytest.raises(sr.SimError):
        W.bit(float("nan"), VDD)
