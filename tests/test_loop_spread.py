"""The loop bench's figures over the nominal pump and the mismatch seeds of largest and smallest UP
(benches/loopbench.py loop_figures, part spread of benches/blocklib.py)."""
import math
import os
import re
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import loopbench  # noqa: E402
import loopmodel as L  # noqa: E402

KVCO = 3.0e9
R1, C1, C2 = 4e3, 45e-12, 1.41e-12


def blocks(ratios):
    """Block measurements whose nominal loop sits exactly on the trim's target at every N, and a
    spread part with the given {seed: UP ratio}."""
    lock = {}
    for n in loopbench.NS:
        icp = 2 * math.pi * n * L.FC / (R1 * KVCO)
        lock[n] = {"band": 10, "f_lo": 5e9, "f_mid": 5.5e9, "f_hi": 6e9, "vlock": 0.325,
                   "count_lo": 1500, "count_hi": 1800, "kvco": KVCO, "code": 8,
                   "i_up": icp, "i_dn": icp}
    seeds = sorted(ratios, key=ratios.get, reverse=True)
    spread = {"seeds": (seeds[0], seeds[-1]),
              "ratio": {s: {n: ratios[s] for n in loopbench.NS} for s in ratios}}
    return {"lock": lock, "filter": {"r1": R1, "c1": C1, "c2": C2}, "pfd": {"delay": 50e-12},
            "spread": spread}


def figures(capsys, m):
    loopbench.loop_figures({"name": "tt"}, m)
    out = capsys.readouterr().out
    return {k: float(v) for k, v in re.findall(r"^(\w+) = ([-+0-9.eE]+)$", out, re.M)}


def test_gain_error_covers_the_seeds(capsys):
    f = figures(capsys, blocks({1001: 1.2, 1002: 0.9}))
    assert f["gain_err_max_pct"] == pytest.approx(20.0, abs=1e-6)
    f = figures(capsys, blocks({1001: 1.05, 1002: 0.85}))
    assert f["gain_err_max_pct"] == pytest.approx(15.0, abs=1e-6)


def test_bandwidth_and_peaking_follow_the_extreme_seeds(capsys):
    nominal = figures(capsys, {k: v for k, v in blocks({1: 1.0, 2: 1.0}).items() if k != "spread"})
    wide = figures(capsys, blocks({1001: 1.3, 1002: 0.7}))
    assert wide["bw_max_mhz"] > nominal["bw_max_mhz"] * 1.1
    assert wide["bw_min_mhz"] < nominal["bw_min_mhz"] * 0.9
    assert wide["peaking_db"] > nominal["peaking_db"]
    # the forced-gain figures stay on the nominal pump
    assert wide["bw_min_g08_mhz"] == pytest.approx(nominal["bw_min_g08_mhz"])


def test_seed_order_does_not_matter(capsys):
    a = blocks({1001: 1.1, 1002: 0.8})
    b = blocks({1001: 1.1, 1002: 0.8})
    b["spread"]["seeds"] = tuple(reversed(b["spread"]["seeds"]))
    assert figures(capsys, a) == figures(capsys, b)


def test_a_missing_ratio_fails(capsys):
    m = blocks({1001: 1.1, 1002: 0.9})
    del m["spread"]["ratio"][1002][22.0]
    with pytest.raises(KeyError):
        loopbench.loop_figures({"name": "tt"}, m)
