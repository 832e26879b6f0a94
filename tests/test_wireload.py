"""The wire-load report's margins and moves, and its gaps."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import wireload  # noqa: E402

CONFIG = """
[[corner]]
name = "tt"
[[corner]]
name = "ss_hot"

[[spec]]
name = "range_high"
figure = "vco.f_high_ghz"
min = 6.5
unit = "GHz"

[[spec]]
name = "pfd_overlap"
figure = "pump.pfd_overlap_ps"
max = 45
unit = "ps"

[[spec]]
name = "logic_failures"
figure = "logic.failures"
max = 0
corners = ["tt"]
"""


def write_log(run, bench, point, text):
    folder = os.path.join(run, "spec", bench, point)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "command.log"), "w") as f:
        f.write(text)


def make(tmp_path, drop=None):
    config = tmp_path / "pll.toml"
    config.write_text(CONFIG)
    one, two = str(tmp_path / "one"), str(tmp_path / "two")
    for c, hi1, hi2, ov1, ov2 in (("tt", 7.5, 7.3, 28, 33), ("ss_hot", 7.0, 6.9, 36, 44)):
        write_log(one, "vco", c, f"f_high_ghz = {hi1}\n")
        write_log(one, "pump", c, f"pfd_overlap_ps = {ov1}\n")
        if drop != ("vco", c):
            write_log(two, "vco", f"{c}_cwire_3e-16", f"f_high_ghz = {hi2}\n")
        write_log(two, "pump", f"{c}_cwire_3e-16", f"pfd_overlap_ps = {ov2}\n")
    write_log(one, "logic", "tt", "failures = 0\n")
    return str(config), one, two


def test_margins_moves_and_worst(tmp_path):
    config, one, two = make(tmp_path)
    lines, gaps = wireload.table(config, one, two)
    text = "\n".join(lines)
    assert gaps == []
    # min row: margin 1.0 -> 0.8 GHz, -20 %; max row: 17 -> 12 ps, -29.41 %
    assert "| range_high | >= 6.5 GHz | tt | 7.5 | 7.3 | 1 | 0.8 | -20 |" in text
    assert "| pfd_overlap | <= 45 ps | tt | 28 | 33 | 17 | 12 | -29.41 |" in text
    # worst corner is the least margin at 2x, in either order of the corners
    assert "| range_high | ss_hot | 0.5 | 0.4 | -20 |" in text
    assert "| pfd_overlap | ss_hot | 9 | 1 | -88.89 |" in text
    assert "logic_failures (logic)" in text


def test_missing_figure_fails(tmp_path):
    config, one, two = make(tmp_path, drop=("vco", "ss_hot"))
    lines, gaps = wireload.table(config, one, two)
    assert gaps == ["range_high at ss_hot"]
    out = str(tmp_path / "wire.md")
    assert wireload.main(["wireload", one, two, out, config]) == 1
    assert os.path.exists(out)


def test_text_around_the_table_is_kept(tmp_path):
    config, one, two = make(tmp_path)
    out = tmp_path / "wire.md"
    out.write_text(f"# Wire loads\n\nintro\n\n{wireload.BEGIN}\nold\n{wireload.END}\n\nclosing\n")
    assert wireload.main(["wireload", one, two, str(out), config]) == 0
    text = out.read_text()
    assert text.startswith("# Wire loads\n\nintro\n\n")
    assert text.rstrip().endswith("closing")
    assert "old" not in text
