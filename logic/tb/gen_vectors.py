#!/usr/bin/env python3
"""Expected P/sat vectors for tb_mash111.sv, made at bench time from model/mash111.py.

Usage: gen_vectors.py OUTDIR W   writes OUTDIR/vec_w<W>.txt (nothing is committed).

File format, numbers separated by blanks:
    <number of cases>
    then for each case: nint nfrac mode seed1 seed2 seed3 n restart
    followed by n lines "p sat" (the model's P and flag after fdiv edge 1..n).
restart > 0: after that many edges the bench starts again (same seeds) and compares the whole
n-edge sequence once more from edge 1.
"""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "model"))
from mash111 import mash111  # noqa: E402

N = 4000  # edges a case: > 31 periods of any 6-bit sequence (<= 128 cycles)


def cases(w):
    """Settings compared cycle by cycle: in-range, saturating, integer, odd and wide seeds."""
    hi = w - 6                       # 6-bit-style seeds sit in the top bits as NFRAC does
    top = (1 << w) - 1
    return [
        # nint nfrac mode seeds restart
        (22, 16, 1, (0, 0, 0), 0),                       # 5.5625 GHz, the lock point
        (22, 16, 1, (1, 0, 0), 0),                       # the same, odd first seed
        (22, 1, 1, (1, 0, 0), 0),
        (22, 63, 1, (17 << hi, 33 << hi, 5 << hi), 0),
        (20, 37, 1, (3, 0, 0), 0),
        (26, 0, 1, (9 << hi, 2 << hi, 7 << hi), 0),
        (23, 21, 1, (top, top, top), 1000),              # all-ones seeds, restart mid-run
        (27, 53, 1, (0, 0, 0), 0),                       # y = +4 saturates at P = 14
        (17, 3, 1, (0, 0, 0), 0),                        # y = -3 saturates at P = 1
        (22, 5, 0, (1, 2, 3), 0),                        # integer mode
    ]


def main():
    out, w = sys.argv[1], int(sys.argv[2])
    cs = cases(w)
    lines = [str(len(cs))]
    for nint, nfrac, mode, seeds, restart in cs:
        ps, sat = mash111(nint, nfrac, N, "mash3" if mode else "int", seeds, w)
        lines.append(f"{nint} {nfrac} {mode} {seeds[0]} {seeds[1]} {seeds[2]} {N} {restart}")
        lines += [f"{p} {int(s)}" for p, s in zip(ps, sat)]
    with open(os.path.join(out, f"vec_w{w}.txt"), "w") as f:
        f.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
