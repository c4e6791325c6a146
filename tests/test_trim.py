import math

import pytest

from watnel import trim

# a monotonic table: 240 Hz at code 0, rising by 3.1% of nominal per code
TABLE = {code: 240.0 * (1 + 0.031 * code / 0.61) for code in range(32)}


def counted(table):
    calls = []

    def rate_at(code):
        calls.append(code)
        return table[code]

    return rate_at, calls


def test_target_inside_the_range():
    rate_at, calls = counted(TABLE)
    code, rates = trim.search(rate_at, target=375.0)
    nearest = min(TABLE, key=lambda c: abs(TABLE[c] - 375.0))
    print(f"code {code} after {len(calls)} simulations")
    assert code == nearest
    assert len(calls) == len(set(calls)) <= 6
    assert code - 1 in rates and code in rates or code in rates and code + 1 in rates


def test_both_neighbours_are_simulated():
    for target in (300.0, 375.0, 401.0, 450.0):
        code, rates = trim.search(counted(TABLE)[0], target=target)
        lower = max(c for c in TABLE if TABLE[c] < target)
        assert lower in rates and lower + 1 in rates, target


@pytest.mark.parametrize("target, expected", [(TABLE[0], 0), (TABLE[31], 31)])
def test_ends_of_the_code_range(target, expected):
    assert trim.search(counted(TABLE)[0], target=target)[0] == expected


@pytest.mark.parametrize("target, expected", [(100.0, 0), (2000.0, 31)])
def test_target_beyond_the_range(target, expected):
    assert trim.search(counted(TABLE)[0], target=target)[0] == expected


def test_nearer_code_below():
    table = {code: 300.0 + 10.0 * code for code in range(32)}
    # 382 Hz lies between code 8 (380) and code 9 (390), nearer 8
    assert trim.search(counted(table)[0], target=382.0)[0] == 8


def test_nearer_code_above():
    table = {code: 300.0 + 10.0 * code for code in range(32)}
    # 388 Hz lies between code 8 (380) and code 9 (390), nearer 9
    assert trim.search(counted(table)[0], target=388.0)[0] == 9


def test_exact_tie_keeps_the_lower_code():
    table = {code: 300.0 + 10.0 * code for code in range(32)}
    assert trim.search(counted(table)[0], target=385.0)[0] == 8


def test_function_table():
    code, _ = trim.search(lambda code: 200.0 * 1.03 ** code, target=375.0)
    assert code == round(math.log(375.0 / 200.0) / math.log(1.03))


@pytest.mark.parametrize("bad", [0.0, math.nan, math.inf, -5.0])
def test_failed_measurement_raises(bad):
    table = dict(TABLE)
    table[16] = bad
    with pytest.raises(trim.TrimError):
        trim.search(counted(table)[0], target=375.0)


def test_measurement_exception_propagates():
    def rate_at(code):
        raise RuntimeError("simulation failed")

    with pytest.raises(RuntimeError):
        trim.search(rate_at)


def test_dead_channel_at_low_codes_raises():
    table = {code: (0.0 if code < 10 else TABLE[code]) for code in range(32)}
    with pytest.raises(trim.TrimError):
        trim.search(counted(table)[0], target=300.0)


def test_falling_rates_raise():
    table = {code: 600.0 - 10.0 * code for code in range(32)}
    with pytest.raises(trim.TrimError):
        trim.search(counted(table)[0], target=375.0)


def test_simulation_count_is_bounded():
    with pytest.raises(trim.TrimError):
        trim.search(counted(TABLE)[0], target=375.0, max_runs=3)
