#!/usr/bin/env python3
"""Writes core_<corner>.txt for tb_pll_ctrl's core model from tests/cases/ring_<corner>.csv.

    core_tables.py OUTDIR CORNER...

Each file holds vdd and the presets vlo, vmid, vhi, the pump current of each code (ICP_NOM of
model/loopmodel.py) and the 160 table points as "band vctrl f".
"""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "model"))
import calib  # noqa: E402
import loopmodel as lm  # noqa: E402


def write(out, corner, path=None):
    path = path or os.path.join(ROOT, "tests", "cases", f"ring_{corner}.csv")
    table = calib.RingTable.read(path)
    lines = [" ".join(f"{table.preset(n) if n else table.vdd:.6g}" for n in ("", "vlo", "vmid", "vhi"))]
    lines.append(" ".join(f"{i:.6e}" for i in lm.ICP_NOM))
    for b in range(32):
        if len(table.freqs[b]) != 5:
            raise ValueError(f"{path}: band {b} needs 5 points")
        lines += [f"{b} {v:.6g} {f:.9e}" for v, f in table.freqs[b]]
    with open(os.path.join(out, f"core_{corner}.txt"), "w") as f:
        f.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    for c in sys.argv[2:]:
        write(sys.argv[1], c)
