"""pumplib.step_limit's time steps in a bare deck, and pfdcp's zero crossing of the net charge."""
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import pfdcp  # noqa: E402
import pumplib as pl  # noqa: E402
import spicerun as sr  # noqa: E402

WINDOWS = [(1e-9, 1.2e-9), (3e-9, 3.15e-9), (3.1e-9, 3.3e-9), (5e-9, 5.2e-9, 10e-12)]


def steps_of(tmp_path, windows, step):
    deck = tmp_path / "steps.sp"
    out = tmp_path / "steps.dat"
    deck.write_text("* step_limit alone\n" + pl.step_limit(windows, step) +
                    ".options method=gear\n.control\ntran 5p 7n 0 200p\n"
                    f"wrdata {out} v(step1f)\n.endc\n.end\n")
    p = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    assert p.returncode == 0 and out.exists(), p.stdout + p.stderr
    return np.loadtxt(out)[:, 0]


def test_step_inside_and_between_windows(tmp_path):
    t = steps_of(tmp_path, WINDOWS, 5e-12)
    dt = np.diff(t)
    mid = t[:-1]

    def median_step(a, b):
        m = (mid > a + 30e-12) & (mid < b - 30e-12)
        assert m.sum() > 5
        return float(np.median(dt[m]))

    # a little under the asked step inside (4.3 ps for 5 ps), longer where a window asks 10 ps
    short = median_step(1e-9, 1.2e-9)
    assert 3e-12 < short < 5.5e-12
    assert 3e-12 < median_step(3e-9, 3.3e-9) < 5.5e-12
    assert median_step(5e-9, 5.2e-9) > 1.25 * short
    # long steps where no window is
    quiet = (mid > 1.6e-9) & (mid < 2.6e-9)
    assert np.median(dt[quiet]) > 50e-12


def test_overlapping_windows_merge(tmp_path):
    # two overlapping windows give one phase term, not two added rates
    lines = pl.step_limit([(1e-9, 1.2e-9), (1.1e-9, 1.3e-9)], 5e-12)
    assert lines.count("uramp(time-1.000000e-09)") == 2
    assert "1.100000e-09" not in lines


def test_zero_offset_known_crossing():
    # UP slope 60 uA, DN slope 40 uA; crossing at -5 ps (DN side) and at +8 ps (UP side)
    offsets = pfdcp.OFFSETS
    for x0, s_dn, s_up in ((-5e-12, 40e-6, 60e-6), (8e-12, 40e-6, 60e-6)):
        q0 = -x0 * (s_dn if x0 < 0 else s_up)
        q = (q0 - 20e-12 * s_dn, q0, q0 + 20e-12 * s_up)
        assert pfdcp.zero_offset(q, offsets) == pytest.approx(x0, abs=1e-15)
    # each side's own slope: the other one would put these at -7.5 and +12 ps
    q = (0.2e-15 - 20e-12 * 40e-6, 0.2e-15, 0.2e-15 + 20e-12 * 60e-6)
    assert pfdcp.zero_offset(q, offsets) == pytest.approx(-5e-12, abs=1e-15)


def test_zero_offset_falling_charge_fails():
    with pytest.raises(sr.SimError):
        pfdcp.zero_offset((1e-15, 0.5e-15, 0.2e-15), pfdcp.OFFSETS)
