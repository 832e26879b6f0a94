"""pumplib's step grids, its retry ladder and stop words, and pfdcp's zero crossing."""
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


STOP_LOG = """Note: Starting dynamic gmin stepping
doAnalyses: TRAN:  Timestep too small; time = 6.3235e-09, timestep = 6.25e-24: trouble with node "xb.sb"
tran simulation(s) aborted
"""
OP_LOG = """Warning: source stepping failed
Error: Transient op failed, timestep too small
doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "xb.vbn"
"""


def test_stop_point_words(tmp_path):
    log = tmp_path / "a.log"
    log.write_text(STOP_LOG)
    assert pl.stop_point(str(log)) == "stopped at 6.324 ns at node xb.sb"
    log.write_text(OP_LOG)
    assert pl.stop_point(str(log)) == "found no operating point at node xb.vbn"
    log.write_text("Error: measure  qnet  integ(TRIG) : out of interval\n")
    assert pl.stop_point(str(log)) is None
    assert pl.stop_point(str(tmp_path / "missing.log")) is None


def test_step_points_shift():
    plain = pl.step_points([(1e-9, 1.05e-9)])
    moved = pl.step_points([(1e-9, 1.05e-9)], shift=0.3)
    assert "1.000000e-09" in plain and "1.003000e-09" in moved and "1.000000e-09" not in moved
    assert plain.count(" ") == moved.count(" ")


def ladder_case(tmp_path, monkeypatch, stops):
    """run_ladder against a stand-in for sr.run that stops on the rungs in `stops`."""
    seen = []

    def fake_run(c, name, body, control):
        seen.append((body, control))
        log = tmp_path / (name + ".log")
        if len(seen) - 1 in stops:
            log.write_text(STOP_LOG)
            raise sr.SimError("ngspice text that must not reach the bench's output")
        log.write_text("ok\n")
        return {"x": 1.0}, "ok"

    monkeypatch.setattr(sr, "run", fake_run)
    c = {"dir": str(tmp_path)}
    deck = lambda tmax, shift: (f"* tmax {tmax:.3g} shift {shift}\n", "tran")
    return seen, lambda: pl.run_ladder(c, "deck", deck, (50e-12, 20e-12, 5e-12))


def test_ladder_rungs(tmp_path, monkeypatch):
    seen, go = ladder_case(tmp_path, monkeypatch, {0, 1})
    vals, _, k = go()
    assert k == 2 and vals == {"x": 1.0}
    assert "method" not in seen[0][0]
    assert ".options method=gear noopiter" in seen[1][0] and "shift 0.0" in seen[1][0]
    assert ".options method=trap noopiter" in seen[2][0] and "shift 0.3" in seen[2][0]
    assert (tmp_path / "deck_rung1.log").exists() and (tmp_path / "deck_rung2.log").exists()


def test_ladder_stops_everywhere_in_own_words(tmp_path, monkeypatch):
    seen, go = ladder_case(tmp_path, monkeypatch, set(range(len(pl.LADDER))))
    with pytest.raises(pl.Stopped) as e:
        go()
    assert len(seen) == len(pl.LADDER)
    assert "stopped at 6.324 ns at node xb.sb" in str(e.value)
    assert "ngspice" not in str(e.value) and "too small" not in str(e.value).lower()
    assert "5e-12" in seen[-1][0] and "shift 0.8" in seen[-1][0]


def test_ladder_other_failure_raises_at_once(tmp_path, monkeypatch):
    def fake_run(c, name, body, control):
        log = tmp_path / (name + ".log")
        log.write_text("Error: measure  qnet  integ(TRIG) : out of interval\n")
        raise sr.SimError("measure text")

    monkeypatch.setattr(sr, "run", fake_run)
    with pytest.raises(sr.SimError) as e:
        pl.run_ladder({"dir": str(tmp_path)}, "deck", lambda tm, sh: ("", "tran"), (1e-12,))
    assert not isinstance(e.value, pl.Stopped)
    assert "failed on rung 1" in str(e.value) and "measure" not in str(e.value)
