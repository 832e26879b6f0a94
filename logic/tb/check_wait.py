"""Checks the pump trim's wait after each preset against the preset's settling.

    check_wait.py LOG SETTLE_CSV

LOG is a tb_pll_ctrl log, whose PRESETWAIT lines give the reference cycles from each preset
change to the Kvco window after it. SETTLE_CSV is tests/cases/preset_settle.csv, the pump bench's
preset_settle_ns (the slowest of the trim's preset steps to 1 % of its size) by corner. The
shortest wait must cover five time constants of the slowest corner, tau = preset_settle_ns /
ln 100. Prints one line per miss and,
last, "wait_done waits <n> failures <m>".
"""
import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "model"))
import calib  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
TAUS = 5
MIN_WAITS = 2


def read_settle(lines):
    """{corner: preset_settle_ns} from the file's lines. The first line names the run that made
    the figures, the second is the column line. Raises ValueError on anything else."""
    lines = [ln.strip() for ln in lines if ln.strip()]
    if len(lines) < 3 or not lines[0].startswith("#") or "signoff sim" not in lines[0]:
        raise ValueError("first line does not name the run that made the figures")
    if lines[1] != "corner,preset_settle_ns":
        raise ValueError("column line missing")
    out = {}
    for ln in lines[2:]:
        parts = ln.split(",")
        if len(parts) != 2 or parts[0] not in CORNERS or parts[0] in out:
            raise ValueError(f"line {ln!r}: not a corner of its own and one figure")
        x = float(parts[1])
        if not math.isfinite(x) or x <= 0:
            raise ValueError(f"line {ln!r}: settling time must be a positive number")
        out[parts[0]] = x
    return out


def needed_ns(settle):
    """(slowest corner, five time constants there in ns)."""
    corner = max(settle, key=lambda c: (settle[c], c))
    return corner, TAUS * settle[corner] / math.log(100)


def waits(lines):
    """The PRESETWAIT cycles of a log."""
    out = []
    for ln in lines:
        w = ln.split()
        if w and w[0] == "PRESETWAIT":
            if len(w) != 4:
                raise ValueError(f"garbled line {ln.strip()!r}")
            out.append(int(w[3]))
    return out


def check(log_lines, settle_lines):
    """(number of waits, list of misses, info line)."""
    settle = read_settle(settle_lines)
    got = waits(log_lines)
    if len(got) < MIN_WAITS:
        return len(got), [f"{len(got)} preset waits in the log, at least {MIN_WAITS} expected"], ""
    corner, need = needed_ns(settle)
    shortest = min(got) * calib.T_REF * 1e9
    info = (f"wait: shortest preset wait {min(got)} cycles ({shortest:.0f} ns), five time "
            f"constants at {corner} {need:.1f} ns (preset_settle_ns {settle[corner]:g})")
    misses = [] if shortest >= need else [f"preset wait {shortest:.0f} ns is shorter than five "
                                          f"time constants at {corner} ({need:.1f} ns)"]
    return len(got), misses, info


def main(log, settle):
    try:
        with open(log) as f:
            log_lines = f.readlines()
        with open(settle) as f:
            settle_lines = f.readlines()
        n, misses, info = check(log_lines, settle_lines)
    except (OSError, ValueError) as e:
        n, misses, info = 0, [f"cannot check the preset wait: {e}"], ""
    if info:
        print(info)
    for m in misses:
        print("FAIL " + m)
    print(f"wait_done waits {n} failures {len(misses)}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
