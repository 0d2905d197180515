# ---------------------------------------------------------------------------
# test_trim.py : tests of the misbal.trim code search
# ---------------------------------------------------------------------------
import math

import pytest

from misbal.trim import TrimError, search


class Plant:
    """Imbalance per code, logging every code asked for."""

    def __init__(self, response):
        self.response = response
        self.calls = []

    def __call__(self, code):
        assert isinstance(code, int) and 0 <= code <= 31, code
        self.calls.append(code)
        return self.response(code)


def linear(balance_code, slope=0.3):
    return Plant(lambda c: slope * (balance_code - c))


def check_calls(plant, result):
    assert len(plant.calls) <= 7
    assert len(set(plant.calls)) == len(plant.calls)
    assert [c for c, _ in result.measured] == plant.calls


def test_linear_plant_balances_at_20():
    plant = linear(20)
    result = search(plant)
    assert result.code == 20
    assert result.imbalance_db == 0.0
    check_calls(plant, result)


def test_linear_plant_between_codes_picks_nearest():
    plant = linear(12.7)
    result = search(plant)
    assert result.code == 13
    check_calls(plant, result)


@pytest.mark.parametrize("target, expected", [(-15.0, 0), (-0.5, 0),
                                              (31.5, 31), (60.0, 31)])
def test_targets_beyond_range_clamp(target, expected):
    plant = linear(target)
    result = search(plant)
    assert result.code == expected
    assert 32 not in plant.calls
    check_calls(plant, result)


def test_non_monotonic_step_near_balance():
    values = {c: 0.25 * (20 - c) for c in range(32)}
    values[19] = -0.1
    plant = Plant(values.__getitem__)
    result = search(plant)
    # The SAR ends on 18, but code 20, measured on the way, balances exactly.
    assert plant.calls == [16, 24, 20, 18, 19, 17]
    assert result.code == 20 and result.imbalance_db == 0.0
    check_calls(plant, result)


def test_response_turning_back_at_the_top():
    # least imbalance at 28, rising again above it, as the gain compresses
    values = {c: 0.06 * (28.2 - c) for c in range(29)}
    values.update({29: 0.03, 30: 0.045, 31: 0.07})
    plant = Plant(values.__getitem__)
    result = search(plant)
    assert plant.calls == [16, 24, 28, 30, 31]
    assert result.code == 28
    assert result.imbalance_db == pytest.approx(0.012)
    check_calls(plant, result)


@pytest.mark.parametrize("at16, at17, best", [(0.05, -0.02, 17), (0.02, -0.05, 16)])
def test_least_of_two_straddling_codes(at16, at17, best):
    values = {c: (1.0 if c < 16 else -1.0) for c in range(32)}
    values.update({16: at16, 17: at17})
    plant = Plant(values.__getitem__)
    result = search(plant)
    assert result.code == best
    assert result.imbalance_db == values[best]
    check_calls(plant, result)


def test_non_monotonic_upper_neighbour_wins():
    values = {c: 0.25 * (20 - c) for c in range(32)}
    values[19] = 0.4            # positive, above code 18
    values[18] = 0.3
    plant = Plant(values.__getitem__)
    result = search(plant)
    assert result.code == 20 and result.imbalance_db == 0.0
    check_calls(plant, result)


def test_non_monotonic_lower_neighbour_wins():
    values = {c: 0.5 * (19.5 - c) for c in range(32)}
    values[18] = 0.1            # +0.25 dB at 19, -0.25 dB at 20
    plant = Plant(values.__getitem__)
    result = search(plant)
    # The SAR ends on 19 and has already measured both neighbours.
    assert plant.calls == [16, 24, 20, 18, 19]
    assert result.code == 18 and result.imbalance_db == 0.1
    check_calls(plant, result)


def test_tie_goes_to_lower_code():
    plant = linear(20.5, slope=0.5)    # +0.25 dB at 20, -0.25 dB at 21
    result = search(plant)
    assert result.code == 20
    check_calls(plant, result)


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_non_finite_measurement_raises(bad):
    plant = Plant(lambda c: bad if c == 24 else 1.0)
    with pytest.raises(TrimError):
        search(plant)
