"""Known answers for model/phasewalk.py: the phase's walk from edge times, and its prediction."""
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import noise  # noqa: E402
import phasewalk as P  # noqa: E402

T = 181.8e-12
PH = np.arange(64) / 64


def edges(n, per_cycle, jitter=0.0, seed=3, period=T):
    """Edges of a random walk with the variance per_cycle (s^2) a cycle, plus a white edge
    jitter that does not accumulate (s rms)."""
    rng = np.random.default_rng(seed)
    walk = np.cumsum(rng.standard_normal(n) * math.sqrt(per_cycle))
    return 1e-9 + period * np.arange(n) + walk + rng.standard_normal(n) * jitter


# ---------------------------------------------------------------- the walk
def test_walk_of_a_known_diffusion():
    # (1 ps)^2 a cycle under 0.7 ps of edge jitter: the jitter goes to the offset (2 x 0.49)
    w = P.walk(edges(4000, 1e-24, jitter=0.7e-12))
    assert w["per_cycle"] == pytest.approx(1e-24, rel=0.15)
    assert w["offset"] == pytest.approx(2 * 0.49e-24, abs=0.6e-24)
    assert w["stderr"] < 0.15e-24
    assert w["period"] == pytest.approx(T, rel=1e-4)
    assert w["cycles"] == 3999


def test_walk_catches_a_factor_of_two():
    a = P.walk(edges(4000, 1e-24))["per_cycle"]
    b = P.walk(edges(4000, 2e-24))["per_cycle"]      # same seed: the same path, scaled
    assert b / a == pytest.approx(2.0, rel=1e-6)
    c = P.walk(edges(4000, 1e-24, period=2 * T))["per_cycle"]
    assert c / a == pytest.approx(1.0, rel=1e-3)     # the period is not the walk


def test_walk_does_not_see_white_jitter_as_a_walk():
    w = P.walk(edges(4000, 1e-30, jitter=1e-12))
    assert abs(w["per_cycle"]) < 0.02e-24
    assert w["offset"] == pytest.approx(2e-24, rel=0.1)


@pytest.mark.parametrize("bad", [
    "short", "nan", "falling", "missed", "doubled", "text", "2d"])
def test_walk_refuses_garbled_or_short_records(bad):
    e = edges(2000, 1e-24)
    if bad == "short":
        e = e[:P.MIN_CYCLES]
    elif bad == "nan":
        e[100] = np.nan
    elif bad == "falling":
        e = e[::-1]
    elif bad == "missed":
        e = np.delete(e, 500)
    elif bad == "doubled":
        e = np.sort(np.r_[e, e[500] + T / 2])
    elif bad == "text":
        e = ["a"] * 2000
    else:
        e = np.vstack([e, e])
    with pytest.raises(ValueError):
        P.walk(e)


# ---------------------------------------------------------------- prediction and comparison
def test_predicted_walk_closed_form():
    # dphi/dt of density W: var(phi) grows by W T / 2 a cycle, i.e. W T^3 / (8 pi^2) in time
    w_tot = 3e5
    assert P.predicted_walk(w_tot, T) == pytest.approx(w_tot * T / 2 * (T / (2 * math.pi)) ** 2)
    with pytest.raises(ValueError):
        P.predicted_walk(float("nan"), T)
    with pytest.raises(ValueError):
        P.predicted_walk(-1.0, T)


def test_a_factor_of_two_in_density_or_isf_fails_the_comparison():
    # a walk made to the prediction of an ISF and a density passes; the same walk against twice
    # the density, or twice the ISF, does not
    isf = {"n1": (PH, 1e14 * (0.5 + np.sin(2 * np.pi * PH))), "vring": (PH, np.zeros(64))}
    density = 4e-22

    def predicted(isf, density):
        w, _, _ = noise.ring_terms(isf, PH, {"m": {"n1": np.full(64, math.sqrt(density))}}, {},
                                   1.0)
        return P.predicted_walk(w, T)

    want = predicted(isf, density)
    got = P.walk(edges(4000, want, jitter=0.5e-12))["per_cycle"]
    assert P.compare(got, want)[1]
    assert not P.compare(got, predicted(isf, 2 * density))[1]
    isf2 = {"n1": (PH, 2 * isf["n1"][1]), "vring": isf["vring"]}
    assert not P.compare(got, predicted(isf2, density))[1]
    assert not P.compare(2 * got, want)[1]


def test_compare_refuses_what_it_cannot_compare():
    for m, p in ((float("nan"), 1.0), (1.0, 0.0), (-1.0, 1.0), (1.0, float("inf"))):
        with pytest.raises(ValueError):
            P.compare(m, p)


def test_white_records_have_the_stated_density():
    # the sum of a record over blocks of k samples, times the step, is the charge of the block:
    # its variance is S k step / 2 for a one-sided density S
    s, step, k = 5e-22, 2e-12, 50
    w = P.white_records(3, 200000, step, s, seed=9)
    q = w.reshape(3, -1, k).sum(axis=2) * step
    assert np.var(q) == pytest.approx(s * k * step / 2, rel=0.03)
    assert abs(np.corrcoef(w[0], w[1])[0, 1]) < 0.01          # the channels are independent
    assert np.array_equal(w, P.white_records(3, 200000, step, s, seed=9))
    with pytest.raises(ValueError):
        P.white_records(1, 10, step, -1.0, seed=1)


# ---------------------------------------------------------------- a recorded run
def _recorded(path):
    head = {}
    with open(path) as f:
        for line in f:
            if line.startswith("#") and "=" in line:
                key, value = line[1:].split("=", 1)
                head[key.strip()] = value.strip()
    x = np.loadtxt(path, comments="#") * 1e-15
    return head, float(head["period_s"]) * np.arange(x.size) + x


def test_recorded_white_run_walks_as_predicted():
    # the first 2000 edges of make noise-check's white run at tt (the file's header names it):
    # the measurement reproduces its recorded walk, within 20 % of the ISF's prediction
    head, e = _recorded(os.path.join(ROOT, "tests", "cases", "noise_check_white_tt.txt"))
    w = P.walk(e)
    assert w["per_cycle"] == pytest.approx(float(head["walk_s2"]), rel=1e-6)
    ratio, ok = P.compare(w["per_cycle"], float(head["predicted_s2"]))
    assert ok
    assert not P.compare(w["per_cycle"], 2 * float(head["predicted_s2"]))[1]
