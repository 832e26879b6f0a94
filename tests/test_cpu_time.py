"""The CPU-time report reads every bench's own wall- and CPU-time lines and fails on any gap."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import cpu_time  # noqa: E402

CONFIG = """
[[bench]]
name = "vco"
command = "python3 benches/vco.py"

[[bench]]
name = "logic"
command = "bash benches/logic.sh"
"""


def make_run(tmp_path, logs):
    config = tmp_path / "pll.toml"
    config.write_text(CONFIG)
    for (bench, point), text in logs.items():
        folder = tmp_path / "run" / "spec" / bench / point
        folder.mkdir(parents=True)
        if text is not None:
            (folder / "command.log").write_text(text)
    return str(config), str(tmp_path / "run")


def test_sum_of_all_runs(tmp_path, capsys):
    config, run = make_run(tmp_path, {("vco", "tt"): "f_low_ghz = 3.3\ncpu time: 100 s\nwall time: 120 s\n",
                                      ("vco", "ss_cold"): "cpu time: 180 s\nwall time: 200.5 s\n",
                                      ("logic", "none"): "failures = 0\ncpu time: 50 s\nwall time: 60 s\n"})
    rows = cpu_time.collect(config, run)
    assert sorted(rows) == [("logic", "none", 60.0, 50.0), ("vco", "ss_cold", 200.5, 180.0),
                            ("vco", "tt", 120.0, 100.0)]
    assert cpu_time.main(["cpu_time", config, run]) == 0
    out = capsys.readouterr().out
    assert "sum: 6.3 core-minutes of wall time over 3 runs" in out
    assert "CPU 5.5 core-minutes" in out


def test_last_line_counts(tmp_path):
    config, run = make_run(tmp_path, {("vco", "tt"): "cpu time: 4 s\nwall time: 5 s\ncpu time: 250 s\nwall time: 300 s\n",
                                      ("logic", "none"): "cpu time: 1 s\nwall time: 1 s\n"})
    assert ("vco", "tt", 300.0, 250.0) in cpu_time.collect(config, run)


@pytest.mark.parametrize("logs", [
    {("vco", "tt"): "cpu time: 9 s\nwall time: 10 s\n"},                      # a bench never ran
    {("vco", "tt"): "cpu time: 9 s\nwall time: 10 s\n", ("logic", "none"): None},  # no log
    {("vco", "tt"): "f_low_ghz = 3.3\n", ("logic", "none"): "cpu time: 1 s\nwall time: 1 s\n"},  # no line
    {("vco", "tt"): "wall time: 10 s\n", ("logic", "none"): "cpu time: 1 s\nwall time: 1 s\n"},  # no cpu line
    {("vco", "tt"): "cpu time: 9 s\nwall time: ten s\n", ("logic", "none"): "cpu time: 1 s\nwall time: 1 s\n"},  # garbled
])
def test_gaps_fail(tmp_path, logs):
    config, run = make_run(tmp_path, logs)
    with pytest.raises(cpu_time.Missing):
        cpu_time.collect(config, run)
    assert cpu_time.main(["cpu_time", config, run]) == 1
