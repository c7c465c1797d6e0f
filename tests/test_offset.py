import math
from pathlib import Path

import pytest

from murlo.offset import OffsetError, main, read_values, spread
from murlo.trim import reading_window

CASES = Path(__file__).parent / "cases"
WINDOW = (1.2 - 0.080, 1.2 + 0.090)


def test_values_by_corner_leave_other_rows_out():
    values = read_values(CASES / "offset_values.csv")
    assert values == {"tt": [2.0, -2.0, 4.0, 0.0], "slow_cold": [100.0, -10.0]}


def test_spread_of_known_samples():
    # mean 1, deviations 1, -3, 3, -1: sample variance 20/3
    item = spread("tt", [2.0, -2.0, 4.0, 0.0], WINDOW)
    assert item.mean_mv == pytest.approx(1.0)
    assert item.sigma_mv == pytest.approx(math.sqrt(20 / 3))
    assert (item.lowest_mv, item.highest_mv, item.outside) == (-2.0, 4.0, 0)
    # the low end, 81 mV from the mean, is the nearer
    assert item.margin_sigmas == pytest.approx(81 / math.sqrt(20 / 3))


@pytest.mark.parametrize("values", [[100.0, -10.0], [-10.0, 100.0]])
def test_sample_past_the_range_counts_in_either_order(values):
    item = spread("slow_cold", values, WINDOW)
    assert item.outside == 1
    assert item.margin_sigmas == pytest.approx((90 - 45) / math.sqrt(2 * 55 ** 2))


def test_nearer_end_is_the_high_one_for_a_high_mean():
    item = spread("fast_hot", [60.0, 70.0], WINDOW)
    assert item.margin_sigmas == pytest.approx((90 - 65) / math.sqrt(50))


def test_default_window_is_the_trims():
    low, high = reading_window()
    item = spread("tt", [0.0, 2.0])
    assert item.margin_sigmas == pytest.approx(((1.2 - low) * 1e3 + 1.0) / math.sqrt(2))
    assert high > 1.2 > low


def test_one_sample_has_no_sigma():
    with pytest.raises(OffsetError):
        spread("tt", [1.0], WINDOW)


def test_garbled_value_fails():
    with pytest.raises(OffsetError):
        read_values(CASES / "offset_garbled.csv")


def test_missing_file_fails():
    with pytest.raises(OffsetError):
        read_values(CASES / "no_such_values.csv")


def test_file_without_the_row_fails():
    with pytest.raises(OffsetError):
        read_values(CASES / "offset_values.csv", row="no_such_row")


def test_main_fails_on_a_sample_out_of_range(capsys):
    assert main([str(CASES / "offset_values_two.csv"), "2"]) == 1
    assert "slow_cold" in capsys.readouterr().err


def test_main_fails_on_a_missing_sample(capsys):
    # tt holds four samples and slow_cold two, so neither count passes for both
    assert main([str(CASES / "offset_values.csv"), "4"]) == 1
    assert "slow_cold 2" in capsys.readouterr().err


def test_main_passes_samples_inside_the_range(capsys):
    assert main([str(CASES / "offset_values_inside.csv"), "2"]) == 0
    assert "| tt | 2 |" in capsys.readouterr().out


def test_where_without_a_corner_fails():
    with pytest.raises(OffsetError):
        read_values(CASES / "offset_no_corner.csv")
