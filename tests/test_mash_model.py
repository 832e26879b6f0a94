"""Known answers for the bit-exact MASH port (model/mash111.py) and the lock bench's helpers."""
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
from mash111 import W_DEFAULT, mash111  # noqa: E402


def test_mean_ratio_exact_over_whole_periods():
    # 6-bit accumulators: the sequence repeats within 2 x 64^3 cycles at most; over 64 x 128
    # cycles (a multiple of every period it can have at seeds 0) the mean is exact.
    for nfrac in (0, 1, 16, 32, 63):
        p, _ = mash111(22, nfrac, 64 * 128, width=6)
        assert sum(p) * 64 == (22 - 16) * 64 * len(p) + nfrac * len(p)


def test_odd_seed_period_and_mean_at_18_bits():
    # Repeating after 2^19 steps bounds the period to a divisor of 2^19; failing to repeat after
    # 2^18 then leaves exactly 2^19. The first 8 steps are skipped because the carry delays
    # start off the orbit.
    assert W_DEFAULT == 18
    period = 1 << 19
    for nfrac in (1, 2, 16, 63):
        p, sat = mash111(22, nfrac, 8 + 2 * period, seeds=(1, 0, 0))
        assert not any(sat)
        assert p[8:8 + period] == p[8 + period:]
        assert p[8:8 + period // 2] != p[8 + period // 2:8 + period]
        assert sum(p[8:8 + period]) * 64 == (22 - 16) * 64 * period + nfrac * period


def test_even_seed_repeats_early():
    # Seeds 0 leave the 12 low bits at zero, so 18 bits repeat like 6 bits.
    p, _ = mash111(22, 1, 8 + 256, seeds=(0, 0, 0))
    assert p[8:8 + 128] == p[8 + 128:]


def test_swing_and_integer_mode():
    p, sat = mash111(22, 37, 5000)
    y = [v - 6 for v in p]
    assert min(y) >= -3 and max(y) <= 4 and not any(sat)
    p, _ = mash111(22, 37, 100, mode="int")
    assert set(p) == {6}


def test_saturation_flagged_at_the_ends():
    p, sat = mash111(17, 63, 500)          # NINT 17: y = -3 would give P = -2
    assert min(p) >= 1 and any(sat)
    p, sat = mash111(30, 63, 500)          # NINT 30: P = 14 + y exceeds 14
    assert max(p) <= 14 and any(sat)


def test_seeds_change_the_sequence():
    # Small seeds sit in the 12 low bits and take many cycles to reach P, so these are shifted up.
    a, _ = mash111(22, 16, 64)
    b, _ = mash111(22, 16, 64, seeds=(1 << 12, 5 << 12, 9 << 12))
    assert a != b


def test_first_order_known_sequence():
    # x = 16 << 12 = 2^16: the accumulator wraps on every fourth step, so y = 0, 0, 0, 1
    p, sat = mash111(22, 16, 12, "mash1")
    assert p == [6, 6, 6, 7] * 3 and not any(sat)


def test_first_order_period_ignores_the_seed():
    for nfrac, period in ((1, 64), (2, 32), (16, 4), (48, 4), (63, 64)):
        p, _ = mash111(22, nfrac, 3 * period, "mash1", (12345, 0, 0))
        assert p[:period] == p[period:2 * period] == p[2 * period:]
        assert p[:period // 2] != p[period // 2:period]
        assert sum(p[:period]) * 64 == (22 - 16) * 64 * period + nfrac * period


def test_second_order_swing_period_and_mean():
    # odd SEED1: MASH 1-1 repeats every 2^18 steps at 18 bits, y spans -1..+2
    period = 1 << 18
    p, sat = mash111(22, 17, 8 + 2 * period, "mash2", (1, 0, 0))
    y = [v - 6 for v in p]
    assert min(y) == -1 and max(y) == 2 and not any(sat)
    assert p[8:8 + period] == p[8 + period:]
    assert p[8:8 + period // 2] != p[8 + period // 2:8 + period]
    assert sum(p[8:8 + period]) * 64 == (22 - 16) * 64 * period + 17 * period


def test_stages_above_the_order_are_unused():
    base, _ = mash111(22, 21, 3000, "mash2", (7 << 12, 3 << 12, 0))
    assert mash111(22, 21, 3000, "mash2", (7 << 12, 3 << 12, 9 << 12))[0] == base
    base, _ = mash111(22, 21, 3000, "mash1", (7 << 12, 0, 0))
    assert mash111(22, 21, 3000, "mash1", (7 << 12, 5 << 12, 9 << 12))[0] == base
    assert mash111(22, 21, 3000, "mash3", (7 << 12, 3 << 12, 9 << 12))[0] != \
        mash111(22, 21, 3000, "mash3", (7 << 12, 3 << 12, 0))[0]


def test_orders_differ_and_saturate_at_their_own_swing():
    a = mash111(22, 21, 500, "mash1", (1, 0, 0))[0]
    b = mash111(22, 21, 500, "mash2", (1, 0, 0))[0]
    c = mash111(22, 21, 500, "mash3", (1, 0, 0))[0]
    assert a != b and b != c and a != c
    assert not any(mash111(28, 63, 500, "mash2")[1])       # P 12 + 2 = 14: no clamp
    assert any(mash111(29, 53, 500, "mash2")[1])           # P 13 + 2 = 15: clamped
    assert max(mash111(29, 53, 500, "mash2")[0]) == 14


def test_unknown_mode_refused():
    import pytest
    for mode in ("mash4", "MASH2", 2, None):
        with pytest.raises(ValueError):
            mash111(22, 16, 10, mode)
