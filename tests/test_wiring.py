import math

import pytest

from mudflat_pa.wiring import tapped_inductance


def test_single_tap_is_the_whole_wire():
    assert tapped_inductance(0.0, [10.0]) == pytest.approx(5.0)
    assert tapped_inductance(3.0, [-7.0]) == pytest.approx(5.0)


def test_centre_feed_splits_the_current():
    # two arms of 10 um, each carrying half the current
    assert tapped_inductance(0.0, [-10.0, 10.0]) == pytest.approx(2.5)


def test_unequal_arms_in_both_orders():
    forward = tapped_inductance(0.0, [-4.0, 12.0, 6.0])
    backward = tapped_inductance(0.0, [6.0, 12.0, -4.0])
    # 4 um at 1/3, 6 um at 2/3 and 6 um more at 1/3
    expected = 0.5 * (4 / 9 + 6 * 4 / 9 + 6 / 9)
    assert forward == pytest.approx(expected)
    assert backward == pytest.approx(expected)
    assert tapped_inductance(0.0, [4.0, -12.0, -6.0]) == pytest.approx(expected)


def test_even_taps_from_one_end_approach_a_third():
    length, count = 80.0, 400
    taps = [length * (index + 0.5) / count for index in range(count)]
    assert tapped_inductance(0.0, taps) == pytest.approx(0.5 * length / 3, rel=0.01)
    centred = [tap - length / 2 for tap in taps]
    assert tapped_inductance(0.0, centred) == pytest.approx(0.5 * length / 12, rel=0.01)


def test_tap_at_the_feed_carries_no_wire():
    assert tapped_inductance(5.0, [5.0, 15.0]) == pytest.approx(0.5 * 10 * 0.25)


@pytest.mark.parametrize("taps", [[], [math.nan], ["ten"]])
def test_garbled_geometry_fails(taps):
    with pytest.raises(ValueError):
        tapped_inductance(0.0, taps)


def test_bad_unit_inductance_fails():
    with pytest.raises(ValueError):
        tapped_inductance(0.0, [1.0], ph_per_um=0.0)
