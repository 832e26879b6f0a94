"""Known answers for the preset wait check of the logic bench (logic/tb/check_wait.py)."""
import math
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "logic", "tb"))
import check_wait as W  # noqa: E402

HEAD = ["# preset_settle_ns: signoff sim signoff/pll.toml pump --corner C on nocommit, test",
        "corner,preset_settle_ns"]


def log(*cycles):
    return [f"PRESETWAIT {i} 0 {c}\n" for i, c in enumerate(cycles)]


def test_five_time_constants_of_the_slowest_corner():
    # 629.7 ns to 1 %: tau 136.7 ns, five of them 683.7 ns, so 170 cycles fail and 171 pass
    settle = HEAD + ["tt,365.2", "ss_cold,629.7", "ff_hot,319.1"]
    assert W.needed_ns(W.read_settle(settle)) == ("ss_cold", pytest.approx(5 * 629.7 / math.log(100)))
    n, misses, _ = W.check(log(171, 200), settle)
    assert n == 2 and misses == []
    n, misses, _ = W.check(log(171, 170), settle)
    assert len(misses) == 1 and "ss_cold" in misses[0]
    # the 100-cycle wait against the 4 kOhm ladder's 629.7 ns
    assert W.check(log(101, 101), settle)[1]


def test_slowest_corner_in_either_order():
    a = W.needed_ns(W.read_settle(HEAD + ["tt,200", "ff_hot,300"]))
    b = W.needed_ns(W.read_settle(HEAD + ["ff_hot,300", "tt,200"]))
    assert a == b == ("ff_hot", pytest.approx(5 * 300 / math.log(100)))


def test_the_committed_figures_pass_the_rtl_wait():
    with open(os.path.join(HERE, "cases", "preset_settle.csv")) as f:
        settle = W.read_settle(f.readlines())
    assert set(settle) == set(W.CORNERS)
    corner, need = W.needed_ns(settle)
    assert corner == "ss_cold" and need < 101 * 4.0


@pytest.mark.parametrize("lines", [
    ["corner,preset_settle_ns", "tt,100"],                       # no line naming the run
    HEAD[:1] + ["tt,100"],                                       # no column line
    HEAD + ["tt,abc"],
    HEAD + ["tt,-5"],
    HEAD + ["tt,nan"],
    HEAD + ["nokit,100"],
    HEAD + ["tt,100", "tt,120"],
    HEAD,
])
def test_garbled_settling_file_fails(lines):
    with pytest.raises(ValueError):
        W.read_settle(lines)


def test_missing_or_garbled_log_fails(tmp_path, capsys):
    settle = HEAD + ["tt,100"]
    assert W.check([], settle)[1]                                # no wait in the log
    assert W.check(log(300), settle)[1]                          # a single wait is too few
    with pytest.raises(ValueError):
        W.check(["PRESETWAIT 1 0\n"] + log(300, 300), settle)
    W.main(str(tmp_path / "none.log"), str(tmp_path / "none.csv"))
    out = capsys.readouterr().out
    assert out.strip().endswith("wait_done waits 0 failures 1")
