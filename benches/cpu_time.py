"""CPU time of the last `signoff run`: each bench's wall time at each corner, and their sum.

    python3 benches/cpu_time.py [signoff/pll.toml] [build/signoff/pll]

Every bench prints its own "wall time: N s" line, and signoff keeps each run's output as
spec/BENCH/POINT/command.log under the run's folder. A bench of the configuration with no run
folder, a folder with no log, or a log with no wall-time line is an error (exit 1): the sum would
otherwise be too small. Nothing here judges a figure; the budget is printed beside the sum.
"""
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUDGET_CORE_MIN = 220
WALL = re.compile(r"^wall time: ([0-9]+(?:\.[0-9]+)?) s\s*$", re.M)


class Missing(RuntimeError):
    pass


def bench_names(config):
    """Names of the benches of a configuration, in its order."""
    with open(config, "rb") as f:
        return [b["name"] for b in tomllib.load(f).get("bench", [])]


def wall_seconds(log):
    """The bench's own wall time from its log; the last line counts if a bench printed several."""
    try:
        with open(log, errors="replace") as f:
            text = f.read()
    except OSError as e:
        raise Missing(f"{log}: no log ({e.strerror})") from e
    found = WALL.findall(text)
    if not found:
        raise Missing(f"{log}: no 'wall time: N s' line")
    return float(found[-1])


def collect(config, run_dir):
    """[(bench, point, seconds)] for every run folder of every bench; Missing on any gap."""
    rows, gaps = [], []
    for name in bench_names(config):
        folder = os.path.join(run_dir, "spec", name)
        points = sorted(os.listdir(folder)) if os.path.isdir(folder) else []
        if not points:
            gaps.append(f"bench {name}: no run folder under {folder}")
            continue
        for point in points:
            try:
                rows.append((name, point, wall_seconds(os.path.join(folder, point, "command.log"))))
            except Missing as e:
                gaps.append(str(e))
    if gaps:
        raise Missing("; ".join(gaps))
    return rows


def main(argv):
    config = argv[1] if len(argv) > 1 else os.path.join(ROOT, "signoff", "pll.toml")
    run_dir = argv[2] if len(argv) > 2 else os.path.join(ROOT, "build", "signoff", "pll")
    try:
        rows = collect(config, run_dir)
    except (Missing, OSError, tomllib.TOMLDecodeError) as e:
        print(f"cpu time: {e}", file=sys.stderr)
        return 1
    width = max(len(b) for b, _, _ in rows)
    print(f"{'bench':<{width}}  {'point':<10} {'minutes':>8}")
    for bench, point, sec in rows:
        print(f"{bench:<{width}}  {point:<10} {sec / 60:8.1f}")
    total = sum(s for _, _, s in rows) / 60
    print(f"sum: {total:.1f} core-minutes over {len(rows)} runs (budget {BUDGET_CORE_MIN})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
