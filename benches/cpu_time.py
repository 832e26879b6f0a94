"""CPU time of the last `signoff run`: each bench's wall and CPU time at each corner, and their sums.

    python3 benches/cpu_time.py [signoff/pll.toml] [build/signoff/pll]

Every bench prints its own "cpu time: N s" and "wall time: N s" lines (benches/spicerun.py,
times: CPU of the bench and of every ngspice run it waited for), and signoff keeps each run's output as
spec/BENCH/POINT/command.log under the run's folder. A bench of the configuration with no run
folder, a folder with no log, or a log without both lines is an error (exit 1): the sum would otherwise be
too small. The budget (core-minutes) is the sum of the wall times, as the CI budget states it; with
one bench a core and (but for pump and pfdcp) one ngspice run at a time in each, the wall sum is
close to the CPU sum; a wall sum far above it says the run shared its cores, and one below it says
a bench ran decks side by side. The CPU sum is the one a two-core machine pays. Nothing here judges a figure; the budget
is printed beside the sums.
"""
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUDGET_CORE_MIN = 150
WALL = re.compile(r"^wall time: ([0-9]+(?:\.[0-9]+)?) s\s*$", re.M)
CPU = re.compile(r"^cpu time: ([0-9]+(?:\.[0-9]+)?) s\s*$", re.M)


class Missing(RuntimeError):
    pass


def bench_names(config):
    """Names of the benches of a configuration, in its order."""
    with open(config, "rb") as f:
        return [b["name"] for b in tomllib.load(f).get("bench", [])]


def seconds(log):
    """(wall, cpu): the bench's own times from its log; the last line of each counts if a bench
    printed several."""
    try:
        with open(log, errors="replace") as f:
            text = f.read()
    except OSError as e:
        raise Missing(f"{log}: no log ({e.strerror})") from e
    out = []
    for what, pat in (("wall", WALL), ("cpu", CPU)):
        found = pat.findall(text)
        if not found:
            raise Missing(f"{log}: no '{what} time: N s' line")
        out.append(float(found[-1]))
    return tuple(out)


def collect(config, run_dir):
    """[(bench, point, wall s, cpu s)] for every run folder of every bench; Missing on any gap."""
    rows, gaps = [], []
    for name in bench_names(config):
        folder = os.path.join(run_dir, "spec", name)
        points = sorted(os.listdir(folder)) if os.path.isdir(folder) else []
        if not points:
            gaps.append(f"bench {name}: no run folder under {folder}")
            continue
        for point in points:
            try:
                rows.append((name, point, *seconds(os.path.join(folder, point, "command.log"))))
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
    width = max(len(r[0]) for r in rows)
    print(f"{'bench':<{width}}  {'point':<10} {'wall min':>8} {'cpu min':>8}")
    for bench, point, wall, cpu in rows:
        print(f"{bench:<{width}}  {point:<10} {wall / 60:8.1f} {cpu / 60:8.1f}")
    wall = sum(r[2] for r in rows) / 60
    cpu = sum(r[3] for r in rows) / 60
    verdict = "within" if wall <= BUDGET_CORE_MIN else "over (signoff/pending, cpu-budget)"
    print(f"sum: {wall:.1f} core-minutes of wall time over {len(rows)} runs, {verdict} the budget of "
          f"{BUDGET_CORE_MIN}; CPU {cpu:.1f} core-minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
