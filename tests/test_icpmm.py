"""icpmm's measurements: worst error against nominal, steps, monotonicity and the extreme seeds."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import icpmm  # noqa: E402

GEOMETRIC = [20e-6 * 1.14 ** k for k in range(16)]


def test_worst_error_known_answer():
    nominal = {(0, 0.2): 20e-6, (8, 0.2): 55e-6}
    currents = {1001: {(0, 0.2): 20.4e-6, (8, 0.2): 55e-6},      # +2 %
                1002: {(0, 0.2): 20e-6, (8, 0.2): 52.8e-6}}      # -4 %
    e, seed, point = icpmm.worst_error(currents, nominal, list(nominal))
    assert e == pytest.approx(0.04, rel=1e-9)
    assert (seed, point) == (1002, (8, 0.2))


def test_worst_error_either_order_and_sign():
    nominal = {(0, 0.325): 10.0}
    low_first = {1: {(0, 0.325): 9.5}, 2: {(0, 0.325): 10.3}}
    high_first = {2: {(0, 0.325): 10.3}, 1: {(0, 0.325): 9.5}}
    for table in (low_first, high_first):
        e, seed, _ = icpmm.worst_error(table, nominal, [(0, 0.325)])
        assert seed == 1 and e == pytest.approx(0.05)
    # a current twice the nominal reads 100 %, half of it 50 %
    e, _, _ = icpmm.worst_error({1: {(0, 0.325): 20.0}}, nominal, [(0, 0.325)])
    assert e == pytest.approx(1.0)
    e, _, _ = icpmm.worst_error({1: {(0, 0.325): 5.0}}, nominal, [(0, 0.325)])
    assert e == pytest.approx(0.5)


@pytest.mark.parametrize("bad", [None, 0.0, -1e-6, float("nan")])
def test_worst_error_refuses_a_missing_or_garbled_current(bad):
    nominal = {(0, 0.2): 20e-6, (8, 0.2): 55e-6}
    row = {(0, 0.2): 20e-6}
    if bad is not None:
        row[(8, 0.2)] = bad
    with pytest.raises(ValueError):
        icpmm.worst_error({1001: row}, nominal, list(nominal))
    with pytest.raises(ValueError):
        icpmm.worst_error({1001: {(0, 0.2): 20e-6, (8, 0.2): 55e-6}},
                          {(0, 0.2): 20e-6, (8, 0.2): bad}, list(nominal))


def test_steps_known_answer():
    s = icpmm.steps(GEOMETRIC)
    assert len(s) == 15
    assert all(x == pytest.approx(0.14) for x in s)


def test_worst_step_finds_the_seed_and_code_in_either_order():
    wide = list(GEOMETRIC)
    wide[6] *= 1.06                 # code 5 to 6: +20.8 %, code 6 to 7: +7.5 %
    tables = {1001: GEOMETRIC, 1002: wide}
    x, seed, code = icpmm.worst_step(tables)
    assert (seed, code) == (1002, 5)
    assert x == pytest.approx(1.14 * 1.06 - 1)
    x2, seed2, code2 = icpmm.worst_step({1002: wide, 1001: GEOMETRIC})
    assert (x2, seed2, code2) == (x, seed, code)


def test_nonmonotonic_counts_seeds_not_codes():
    dip = list(GEOMETRIC)
    dip[9] = dip[7] * 0.99          # code 9 below code 8 (and below 7)
    twice = list(GEOMETRIC)
    twice[3], twice[12] = twice[2] * 0.9, twice[11] * 0.95
    assert icpmm.nonmonotonic({1001: GEOMETRIC, 1002: dip, 1003: twice}) == [1002, 1003]
    assert icpmm.nonmonotonic({1001: GEOMETRIC}) == []


@pytest.mark.parametrize("row", [GEOMETRIC[:15], GEOMETRIC[:7] + [0.0] + GEOMETRIC[8:],
                                 GEOMETRIC[:3] + ["x"] + GEOMETRIC[4:]])
def test_a_short_or_garbled_table_fails(row):
    with pytest.raises(ValueError):
        icpmm.worst_step({1001: row})
    with pytest.raises(ValueError):
        icpmm.nonmonotonic({1001: row})


def test_extremes_either_order():
    values = {1001: 55e-6, 1002: 53e-6, 1003: 57e-6}
    assert icpmm.extremes(values) == (1003, 1002)
    assert icpmm.extremes(dict(reversed(list(values.items())))) == (1003, 1002)
    with pytest.raises(ValueError):
        icpmm.extremes({})
    with pytest.raises(ValueError):
        icpmm.extremes({1001: 55e-6, 1002: float("nan")})
