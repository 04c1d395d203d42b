import tomllib
from pathlib import Path

import pytest

from rebcon import trim
from rebcon.deck import check_code

CASES = Path(__file__).parent / "cases"


def table_measure(values):
    return lambda code: values[code]


@pytest.mark.parametrize("target, expected", [(30.0, 12), (25.0, 14)])
def test_search_picks_the_code_nearest_the_target(target, expected):
    values = [60 - 2.5 * code for code in range(16)]  # 30 at code 12, 25 at code 14
    result = trim.search(table_measure(values), target)
    assert result.code == expected
    assert result.rin_ohm == pytest.approx(target)


@pytest.mark.parametrize("values, expected", [
    # code 9 reads 32.0 and code 10 reads 29.1: the lower one is nearer
    ([50 - 2.0 * code - (0.9 if code >= 10 else 0) for code in range(16)], 10),
    # code 9 reads 30.9 and code 10 reads 30.0 exactly: still above, so the search goes on
    ([50 - 2.0 * code + (0.9 if code >= 10 else 0) for code in range(16)], 10),
    # code 9 reads 30.6 and code 10 reads 27.6: the upper one is nearer
    ([48.6 - 2.0 * code - (1.0 if code >= 10 else 0) for code in range(16)], 9),
])
def test_search_nearer_neighbour_in_both_orders(values, expected):
    assert trim.search(table_measure(values), 30.0).code == expected


def test_search_starts_at_the_mid_code_and_stays_short():
    order = []
    values = [45 - 1.8 * code for code in range(16)]

    def measure(code):
        order.append(code)
        return values[code]

    trim.search(measure)
    assert order[0] == 8
    assert len(order) <= 5


def test_search_ends_of_the_range():
    assert trim.search(table_measure([20.0 - code for code in range(16)])).code == 0
    assert trim.search(table_measure([80.0 - code for code in range(16)])).code == 15


def test_reading_resolution_gives_half_an_ohm():
    assert trim.reading(0.2000249) == pytest.approx(0.2)
    assert trim.reading(0.2000251) == pytest.approx(0.20005)
    voltages = {50e-6: 0.2 + 30.2 * 50e-6, -50e-6: 0.2 - 30.2 * 50e-6}
    value = trim.chord(lambda code, current: voltages[current], 0)
    assert value == pytest.approx(30.0) or value == pytest.approx(30.5)


def test_chord_sign_follows_current_into_in():
    voltages = {50e-6: 0.2015, -50e-6: 0.1985}
    assert trim.chord(lambda code, current: voltages[current], 0) == pytest.approx(30.0)
    assert trim.chord(lambda code, current: voltages[current], 0,
                      currents=(-50e-6, 50e-6)) == pytest.approx(30.0)


def test_symmetric_chord_picks_the_right_code_on_a_bent_curve():
    case = tomllib.loads((CASES / "r2_nonlinear_iv.toml").read_text())

    def voltage(code, current):
        r0 = case["r0_code0_ohm"] - case["step_ohm"] * code
        return 0.2 + r0 * current + case["curvature_ohm_per_a"] * current ** 2

    target = case["target_ohm"]
    symmetric = trim.search(lambda code: trim.chord(voltage, code), target)
    old = trim.search(lambda code: trim.chord(voltage, code, currents=case["old_chord_currents_a"]), target)
    assert symmetric.code == case["right_code"]
    assert old.code == case["old_chord_code"]


@pytest.mark.parametrize("code", [-1, 16, 7.5, True, "8"])
def test_code_outside_range_is_refused(code):
    with pytest.raises(ValueError):
        check_code(code)
