#!/usr/bin/env python3
"""Compares the calibrations in a tb_pll_ctrl log with model/calib.py.

    check_calib.py LOG TABLE_DIR

For every calibration attempt the log shows (COUNT, BANDPICK and TRIMPICK lines) two checks are
made. The decisions replayed by calib.py from the counts the logic measured must equal the
logic's band, pump code and pass or fail. And the logic's result must be one that calib.py
reaches from the same ring table (core_<corner>.txt in TABLE_DIR) over every counter phase: a
window's count is floor(f W T_ref) or one more, so a decision within one count of a tie can go
either way. Such a case is named in an info line. Prints one line per miss and, last, "calib_done attempts <n> failures <m>".
"""
import os
import sys
from collections import defaultdict

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "model"))
import calib  # noqa: E402

MIN_ATTEMPTS = 20          # the testbench runs at least this many calibrations
BAND, TRIM = 1, 2


def table(folder, corner, cache={}):
    if corner not in cache:
        with open(os.path.join(folder, f"core_{corner}.txt")) as f:
            vdd = float(f.readline().split()[0])
            f.readline()
            freqs = defaultdict(list)
            for line in f:
                b, v, fr = line.split()
                freqs[int(b)].append((float(v), float(fr)))
        cache[corner] = calib.RingTable(vdd, dict(freqs))
    return cache[corner]


def main(log, folder):
    counts = defaultdict(list)
    picks, trims = {}, {}
    with open(log) as f:
        for line in f:
            w = line.split()
            if not w:
                continue
            if w[0] == "COUNT" and len(w) == 5:
                counts[int(w[1])].append((int(w[2]), int(w[3]), int(w[4])))
            elif w[0] == "BANDPICK" and len(w) == 9:
                picks[int(w[1])] = (w[2], *map(int, w[3:]))
            elif w[0] == "TRIMPICK" and len(w) == 4:
                trims[int(w[1])] = (int(w[2]), int(w[3]))
    failures = 0

    def miss(text):
        nonlocal failures
        failures += 1
        print("FAIL calib: " + text)

    for attempt, (corner, nint, nfrac, mode, scale, band, ok) in sorted(picks.items()):
        mode = "mash3" if mode else "int"
        r64 = calib.ratio64(nint, nfrac, mode)
        what = f"attempt {attempt} {corner} {nint}+{nfrac}/64 {mode} scale {scale / 1000}"
        windows = [(b, n) for state, b, n in counts[attempt] if state == BAND]
        kvco = [n for state, _, n in counts[attempt] if state == TRIM]

        # decisions from the logic's own counts
        order = iter(windows)

        def logged(b):
            got = next(order, None)
            if got is None or got[0] != b:
                raise LookupError(f"window at band {b} where the logic counted {got}")
            return got[1]
        try:
            rband, rok, _ = calib.band_search(logged, r64)
            if (rband, rok) != (band, bool(ok)):
                miss(f"{what}: logic band {band} ok {ok}, replay band {rband} ok {int(rok)}")
        except LookupError as e:
            miss(f"{what}: {e}")
        if ok and attempt in trims:
            code, tok = trims[attempt]
            rcode = calib.trim_code(*kvco, r64) if len(kvco) == 2 else "no counts"
            if rcode != (code if tok else None):
                miss(f"{what}: logic code {code} ok {tok}, replay {rcode} from counts {kvco}")

        # prediction from the table, over every counter phase
        tok = trims.get(attempt, (None, 0))[1]
        got = (band, trims[attempt][0] if ok and tok else None, bool(ok and tok))
        reach = calib.outcomes(table(folder, corner), nint, nfrac, mode, scale / 1000)
        nominal = calib.calibrate(table(folder, corner), nint, nfrac, mode, scale=scale / 1000)
        if got not in reach:
            miss(f"{what}: logic band {got[0]} code {got[1]} ok {int(got[2])}, calib.py reaches "
                 f"{sorted(reach, key=str)}")
        elif (nominal["band"], nominal["code"]) != got[:2]:
            print(f"calib: {what}: logic band {got[0]} code {got[1]}, calib.py at mid phase "
                  f"{nominal['band']} {nominal['code']} (one count from a tie)")
    if len(picks) < MIN_ATTEMPTS:
        miss(f"{len(picks)} calibrations in the log, at least {MIN_ATTEMPTS} expected")
    print(f"calib_done attempts {len(picks)} failures {failures}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
