"""The band search of benches/blocklib.py on ring tables in place of the ring decks."""
import csv
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import blocklib  # noqa: E402
import loopmodel as L  # noqa: E402
import spicerun as sr  # noqa: E402

PRESETS = {"vlo": 0.2096, "vmid": 0.3244, "vhi": 0.4391}
NS = [float(n) for n in range(20, 27)] + [22.25, 22 + 1 / 64, 22 + 2 / 64, 22 + 63 / 64]


def table(corner):
    rows = {}
    with open(os.path.join(HERE, "cases", f"ring_{corner}.csv")) as f:
        for r in csv.reader(f):
            if r and r[0][0].isdigit():
                rows.setdefault(int(r[0]), []).append((float(r[1]), float(r[2])))
    return {b: np.polyfit(*zip(*sorted(p)), 2) for b, p in rows.items()}


class FakeRing:
    """ring_freqs from a table, with every deck's points kept; `step` moves one band by df."""

    def __init__(self, corner, scale=1.0, step=(None, 0.0)):
        self.fits, self.scale, self.step, self.decks = table(corner), scale, step, []

    def f(self, b, v):
        return self.scale * float(np.polyval(self.fits[b], v)) + (self.step[1] if b == self.step[0]
                                                                  else 0.0)

    def __call__(self, c, points, low, f_cap, name, loads=False):
        self.decks.append((name, list(points)))
        return {(b, v): self.f(b, v) for b, v in points}


# A band moved by a quarter of a step fools an estimate from the bands beside it: a search that
# took the neighbour's f from its neighbours picked the wrong band in these three.
@pytest.mark.parametrize("corner, scale, step", [
    ("tt", 1.0, (None, 0.0)), ("ss_cold", 1.0, (None, 0.0)), ("ff_hot", 1.0, (None, 0.0)),
    ("tt", 0.93, (None, 0.0)), ("tt", 1.07, (None, 0.0)),
    ("tt", 1.0, (16, 25e6)), ("tt", 1.0, (17, 25e6)), ("tt", 1.0, (21, -25e6))])
def test_the_pick_is_the_nearest_band_at_vmid(monkeypatch, corner, scale, step):
    ring = FakeRing(corner, scale, step)
    monkeypatch.setattr(blocklib, "ring_freqs", ring)
    monkeypatch.setattr(blocklib, "ring_twins", lambda c, p, low, name: 1.0)
    out, bands, load = blocklib.lock_points({"name": corner}, NS, PRESETS)
    vmid = PRESETS["vmid"]
    every = {b: ring.f(b, vmid) for b in range(32)}
    for n in NS:
        target = n * L.F_REF
        best = min(every, key=lambda b: abs(every[b] - target))
        assert out[n]["band"] == best, n
        assert out[n]["f_mid"] == pytest.approx(every[best])
    assert load["ratio"] == pytest.approx(1.0)
    assert set(bands) <= set(every)


def test_a_table_out_of_order_fails(monkeypatch):
    ring = FakeRing("tt")
    ring.fits[16], ring.fits[0] = ring.fits[0], ring.fits[16]
    monkeypatch.setattr(blocklib, "ring_freqs", ring)
    monkeypatch.setattr(blocklib, "ring_twins", lambda c, p, low, name: 1.0)
    with pytest.raises(sr.SimError):
        blocklib.lock_points({"name": "tt"}, NS, PRESETS)
