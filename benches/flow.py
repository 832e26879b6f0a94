"""Bench flow: pll_ctrl through the kit's OpenROAD flow (flow/run.sh), read from the flow's reports.

setup_slack_ns is the worst setup slack at the slow library corner and hold_slack_ns the worst
hold slack at the fast one, both on the routed and extracted block (flow/corner_slack.tcl writes
them in the flow's final report step). drc_violations is detailed route's count after its last
DRC pass. A failed step, a missing report or a line that does not parse ends the bench with no
figure.
"""
import os
import re
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicerun as sr          # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STAGE = os.path.join("asap7", "pll_ctrl", "base")
CORES = 2


class FlowError(RuntimeError):
    pass


def read(path):
    if not os.path.isfile(path):
        raise FlowError(f"missing report {os.path.basename(path)}")
    with open(path, errors="replace") as f:
        return f.read()


def corner_slacks(text):
    """(setup at the slow corner, hold at the fast corner) in ns from 6_corner_slack.rpt."""
    line = re.compile(r"^(slow|fast) (max|min) slack_ps (-?\d+(?:\.\d+)?) endpoint (\S+)$")
    found = {}
    for raw in text.splitlines():
        if not raw.strip():
            continue
        m = line.match(raw.strip())
        if not m:
            raise FlowError(f"unparsed slack line: {raw.strip()[:80]}")
        key = (m.group(1), m.group(2))
        if key in found:
            raise FlowError(f"slack of {key[0]} {key[1]} given twice")
        found[key] = (float(m.group(3)) / 1000.0, m.group(4))
    for key in (("slow", "max"), ("fast", "min")):
        if key not in found:
            raise FlowError(f"no {key[1]} slack at the {key[0]} corner")
    return found[("slow", "max")], found[("fast", "min")]


def route_violations(log_text, drc_text):
    """Detailed route's violation count after its last pass, checked against its DRC report."""
    if "[INFO DRT-0198] Complete detail routing." not in log_text:
        raise FlowError("detailed route did not complete")
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", log_text, re.M)
    if not counts:
        raise FlowError("detailed route log has no violation count")
    count = int(counts[-1])
    listed = len(re.findall(r"^violation type: ", drc_text, re.M))
    if listed != count:
        raise FlowError(f"detailed route counted {count} violations, its report lists {listed}")
    return count


def design_size(log_text):
    """(cells, their area in um^2) from the final report's cell type table, fill and tap cells
    left out, or None."""
    start = log_text.rfind("Cell type report:")
    if start < 0:
        return None
    table = {}
    for line in log_text[start:].splitlines()[1:]:
        m = re.match(r"^  (\S.*?)\s+(\d+)\s+(\d+(?:\.\d+)?)$", line)
        if not m:
            break
        table[m.group(1)] = (int(m.group(2)), float(m.group(3)))
    if "Total" not in table:
        return None
    cells, area = table["Total"]
    for name in ("Fill cell", "Tap cell"):
        cells -= table.get(name, (0, 0.0))[0]
        area -= table.get(name, (0, 0.0))[1]
    return cells, area


def main():
    t0 = time.time()
    work = os.path.join(os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build")), "flow")
    os.makedirs(work, exist_ok=True)
    log = os.path.join(work, "run.log")
    with open(log, "w") as out:
        rc = subprocess.run(["bash", os.path.join(ROOT, "flow", "run.sh"), os.path.join(work, "run")],
                            stdout=out, stderr=subprocess.STDOUT,
                            env=dict(os.environ, NUM_CORES=str(CORES))).returncode
    if rc != 0:
        raise FlowError(f"flow/run.sh exited with {rc} (see {log})")

    base = os.path.join(work, "run")
    reports = os.path.join(base, "reports", STAGE)
    logs = os.path.join(base, "logs", STAGE)
    (setup, setup_end), (hold, hold_end) = corner_slacks(read(os.path.join(reports, "6_corner_slack.rpt")))
    drc = route_violations(read(os.path.join(logs, "5_2_route.log")),
                           read(os.path.join(reports, "5_route_drc.rpt")))
    size = design_size(read(os.path.join(logs, "6_report.log")))

    sr.info(f"setup at the slow corner ends at {setup_end}, hold at the fast corner at {hold_end}")
    if size:
        sr.info("{} cells but fill and taps, {:.1f} um^2".format(*size))
    else:
        sr.info("the final report gives no cell count or area")
    sr.figure("setup_slack_ns", setup, "{:.4f}")
    sr.figure("hold_slack_ns", hold, "{:.4f}")
    sr.figure("drc_violations", drc, "{:d}")
    sr.times(t0)


if __name__ == "__main__":
    try:
        main()
    except FlowError as e:
        print(f"flow bench failed: {e}".replace("=", ":"), file=sys.stderr)
        sys.exit(1)
