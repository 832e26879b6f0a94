"""The crossings report: a figure per row and combination, misses and gaps."""
import os

from test_wireload import CONFIG, write_log
import crossings  # noqa: E402  (benches/ is on the path through test_wireload)


def test_met_missed_and_gap(tmp_path):
    config = tmp_path / "pll.toml"
    config.write_text(CONFIG)
    cross = tmp_path / "cross"
    write_log(str(cross / "ss_cold-vdd-0.735"), "pump", "ss_cold_vdd_0.735", "pfd_overlap_ps = 30\n")
    write_log(str(cross / "ss_hot-vdd-0.735"), "pump", "ss_hot_vdd_0.735", "pfd_overlap_ps = 47\n")
    os.makedirs(cross / "ff_hot-vdd-0.665" / "spec" / "pump")
    runs, lines, gaps, missed = crossings.table(str(config), str(cross))
    assert runs == ["ff_hot-vdd-0.665", "ss_cold-vdd-0.735", "ss_hot-vdd-0.735"]
    assert "| pfd_overlap | <= 45 ps | no figure | 30 | 47 (missed) |" in lines
    assert not any("range_high" in ln for ln in lines)      # no vco run: not a row here
    assert gaps == ["pfd_overlap at ff_hot-vdd-0.665"]
    assert missed == ["pfd_overlap at ss_hot-vdd-0.735 (47)"]
    assert crossings.main(["crossings", str(cross), str(tmp_path / "x.md"), str(config)]) == 1
