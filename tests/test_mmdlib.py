"""The mmd bench's measurements on a divider drawn by hand: known periods, margins and power."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "benches"))
import mmdlib                      # noqa: E402
import spicerun as sr              # noqa: E402

VDD = 0.7
F_CK = 5e9
TCK = 1 / F_CK
DT = 0.5e-12


def square(t, rises, width):
    """0/VDD waveform, high for width after each rise, 1 ps edges."""
    v = np.zeros_like(t)
    for r in rises:
        v += np.clip((t - r) / 1e-12 + 0.5, 0, 1) - np.clip((t - r - width) / 1e-12 + 0.5, 0, 1)
    return VDD * np.clip(v, 0, 1)


def divider(seq, n_periods, first=30, lengths=None, mout_delay=23e-12, idd=-10e-6):
    """Waveforms of a divider that counts 16 + P from the fdiv edge at ring cycle `first`, after
    one start-up period of 16.

    ck rises at (k + 1/2) TCK and falls at k TCK; mout rises mout_delay after a rising ck edge
    and lasts one cycle; the retime samples on ckd falling (ck fall + 16 ps) and fdiv rises 35 ps
    after the ck fall; mo3 rises 7 cycles before each output edge, so the second load comes
    just before the first counted edge; P changes 6 ps after each fdiv edge from the first
    counted one on, as the armed state machine drives it."""
    lengths = lengths or [16 + p for p in seq[:n_periods + 1]]
    cycles = [first - 16, first]
    for n in lengths:
        cycles.append(cycles[-1] + n)
    t = np.arange(0, (cycles[-1] + 2) * TCK, DT)
    ck = VDD * (np.sin(2 * np.pi * F_CK * t) < 0)
    fdiv_rise = [k * TCK + 35e-12 for k in cycles]
    w = {"t": t, "ck": ck,
         "ckd": VDD * (np.sin(2 * np.pi * F_CK * (t - 16e-12)) < 0),
         "fdiv": square(t, fdiv_rise, TCK),
         "mout": square(t, [(k - 0.5) * TCK + mout_delay for k in cycles], TCK),
         "mo3": square(t, [(k - 7) * TCK + 20e-12 for k in cycles], 2 * TCK),
         "idd": np.full_like(t, idd)}
    changes = [0.0] + [x + 6e-12 for x in fdiv_rise[1:]]
    for b in (3, 2, 1, 0):
        bit = np.zeros_like(t)
        for j, x in enumerate(changes[:len(seq)]):
            bit[t >= x] = (seq[j] >> b) & 1
        w[f"p{b}"] = VDD * bit
    return w


def analyse(w, seq, n_periods):
    return mmdlib.analyse({"vdd": VDD}, F_CK, w, n_periods, seq)


SEQ = [0, 15, 3, 9, 12, 1]


def test_counts_margins_and_power():
    r = analyse(divider(SEQ, 4), SEQ, 4)
    assert r["errors"] == 0
    assert r["lengths"] == [16, 31, 19, 25]
    assert r["p_used"] == [0, 15, 3, 9]
    assert r["startup_cycles"] == pytest.approx(30, abs=0.3)
    # sampling 16 ps after the ck fall, mout 23 ps after the ck rise: setup T/2 - 7 ps, hold
    # T/2 + 7 ps (unequal, so a swap of the two shows)
    assert r["setup_ps"] == pytest.approx(93, abs=1)
    assert r["hold_ps"] == pytest.approx(107, abs=1)
    assert r["power_uw"] == pytest.approx(7.0, rel=1e-3)
    assert r["p_delay_ps"][0] == pytest.approx(6, abs=1)


def test_late_mout_moves_setup_and_hold_apart():
    r = analyse(divider(SEQ, 4, mout_delay=43e-12), SEQ, 4)
    assert r["setup_ps"] == pytest.approx(73, abs=1)
    assert r["hold_ps"] == pytest.approx(127, abs=1)


def test_wrong_period_is_counted():
    lengths = [16, 30, 19, 25, 28]       # the P = 15 period one cycle short
    r = analyse(divider(SEQ, 4, lengths=lengths), SEQ, 4)
    assert r["errors"] == 1


def test_stimulus_off_the_sequence_fails():
    w = divider(SEQ, 4)
    with pytest.raises(sr.SimError, match="stimulus"):
        analyse(w, [0, 15, 3, 8, 12, 1], 4)


def test_too_few_edges_fail():
    with pytest.raises(sr.SimError, match="fdiv edges"):
        analyse(divider(SEQ, 2), SEQ, 4)


def test_no_load_fails():
    w = divider(SEQ, 4)
    w["mo3"] = np.zeros_like(w["t"])
    with pytest.raises(sr.SimError, match="loaded fewer than twice"):
        analyse(w, SEQ, 4)
