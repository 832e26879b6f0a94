#!/usr/bin/env python3
"""Expected P/sat vectors for tb_mash111.sv, made at bench time from model/mash111.py.

Usage: gen_vectors.py OUTDIR W   writes OUTDIR/vec_w<W>.txt (nothing is committed).

File format, numbers separated by blanks:
    <number of cases>
    then for each case: nint nfrac setting seed1 seed2 seed3 n restart
    (setting: 0 integer, 1 first order, 2 MASH 1-1, 3 MASH 1-1-1)
    followed by n lines "p sat" (the model's P and flag after fdiv edge 1..n).
restart > 0: after that many edges the bench starts again (same seeds) and compares the whole
n-edge sequence once more from edge 1.
"""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "model"))
from mash111 import ORDERS, mash111  # noqa: E402

N = 4000  # edges a case: > 31 periods of any 6-bit sequence (<= 128 cycles)


def cases(w):
    """Settings compared cycle by cycle in every order: in-range, saturating, integer, odd and
    wide seeds."""
    hi = w - 6                       # 6-bit-style seeds sit in the top bits as NFRAC does
    top = (1 << w) - 1
    return [
        # nint nfrac mode seeds restart
        (22, 16, "mash3", (0, 0, 0), 0),                 # 5.5625 GHz, the lock point
        (22, 16, "mash3", (1, 0, 0), 0),                 # the same, odd first seed
        (22, 1, "mash3", (1, 0, 0), 0),
        (22, 63, "mash3", (17 << hi, 33 << hi, 5 << hi), 0),
        (20, 37, "mash3", (3, 0, 0), 0),
        (26, 0, "mash3", (9 << hi, 2 << hi, 7 << hi), 0),
        (23, 21, "mash3", (top, top, top), 1000),        # all-ones seeds, restart mid-run
        (27, 53, "mash3", (0, 0, 0), 0),                 # y = +4 saturates at P = 14
        (17, 3, "mash3", (0, 0, 0), 0),                  # y = -3 saturates at P = 1
        (22, 5, "int", (1, 2, 3), 0),                    # integer mode
        (22, 16, "mash2", (1, 0, 0), 0),                 # MASH 1-1 at the lock point
        (22, 1, "mash2", (1, 0, 0), 0),
        (20, 37, "mash2", (17 << hi, 33 << hi, 5 << hi), 0),
        (23, 21, "mash2", (top, top, top), 1000),
        (29, 53, "mash2", (0, 0, 0), 0),                 # y = +2 saturates at P = 14
        (17, 1, "mash2", (0, 0, 0), 0),                  # y = -1 saturates at P = 1
        (22, 16, "mash1", (1, 0, 0), 0),                 # first order at the lock point
        (22, 63, "mash1", (17 << hi, 33 << hi, 5 << hi), 0),
        (25, 37, "mash1", (top, top, top), 1000),
        (30, 63, "mash1", (0, 0, 0), 0),                 # y = +1 saturates at P = 14
    ]


def main():
    out, w = sys.argv[1], int(sys.argv[2])
    cs = cases(w)
    lines = [str(len(cs))]
    for nint, nfrac, mode, seeds, restart in cs:
        ps, sat = mash111(nint, nfrac, N, mode, seeds, w)
        lines.append(f"{nint} {nfrac} {ORDERS[mode]} {seeds[0]} {seeds[1]} {seeds[2]} {N} {restart}")
        lines += [f"{p} {int(s)}" for p, s in zip(ps, sat)]
    with open(os.path.join(out, f"vec_w{w}.txt"), "w") as f:
        f.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
