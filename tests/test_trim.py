import importlib.util
import math
from pathlib import Path

import pytest

from murlo.figures import FigureError

from murlo.trim import TrimError, code_bits, pick_code, predicted_vout, reading_window, tap_ratio


def test_tap_table_ends():
    assert tap_ratio(8) == pytest.approx(0.5)
    assert tap_ratio(0) == pytest.approx(116 / 216)
    assert tap_ratio(15) == pytest.approx(101 / 216)


def test_higher_code_raises_output():
    outputs = [predicted_vout(1.2, code) for code in range(16)]
    assert all(b > a for a, b in zip(outputs, outputs[1:]))
    assert outputs[0] == pytest.approx(1.2 * 108 / 116)
    assert outputs[15] == pytest.approx(1.2 * 108 / 101)


def test_nominal_reading_keeps_mid_code():
    assert pick_code(1.2) == 8


@pytest.mark.parametrize("units, code", [(110, 6), (104, 12), (116, 0), (101, 15), (109, 7)])
def test_reading_picks_known_code(units, code):
    # a part whose output at code 1000 is 1.2 * units / 108 needs the tap with units below it
    reading = 1.2 * units / 108
    assert pick_code(reading) == code
    assert predicted_vout(reading, code) == pytest.approx(1.2)


def test_mid_range_reading_between_codes():
    # 60% of the way from code 8's ideal reading toward code 7's
    assert pick_code(1.2 * 108.6 / 108) == 7
    assert pick_code(1.2 * 107.4 / 108) == 9


def test_rounds_to_nearest_step():
    # a third of a step above code 6's ideal reading still picks 6, two thirds picks 5
    assert pick_code(1.2 * 110.33 / 108) == 6
    assert pick_code(1.2 * 110.67 / 108) == 5


def test_just_inside_the_ends():
    assert pick_code(1.2 * 116.4 / 108) == 0
    assert pick_code(1.2 * 100.6 / 108) == 15


@pytest.mark.parametrize("reading", [1.2 * 118 / 108, 1.2 * 99 / 108, 1.2 * 116.6 / 108, 1.2 * 100.4 / 108])
def test_beyond_range_fails(reading):
    with pytest.raises(TrimError):
        pick_code(reading)


@pytest.mark.parametrize("reading", [None, "abc", math.nan, math.inf, 0.0, 3.3])
def test_garbled_reading_fails(reading):
    with pytest.raises(TrimError):
        pick_code(reading)


def test_code_bits_msb_first():
    assert code_bits(8) == [1, 0, 0, 0]
    assert code_bits(1) == [0, 0, 0, 1]
    with pytest.raises(TrimError):
        code_bits(16)


def trim_bench():
    spec = importlib.util.spec_from_file_location("trim_bench", Path(__file__).parent.parent / "benches" / "trim.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def grid(bench, sweep, points=None):
    """Figures of a sweep whose judged points lie where they are named for."""
    start, _, step = (float(word) for word in sweep.split())
    figures = {"trimmed_points": points or bench.LOAD_POINTS * bench.SUPPLIES}
    for load in bench.LOADS:
        for supply in range(bench.SUPPLIES):
            figures[f"trimmed_{load}_{supply}_load"] = bench.parse_load(load)
            figures[f"trimmed_{load}_{supply}_supply"] = start + step * supply
    return figures


@pytest.mark.parametrize("sweep", ["1.8 3.3 0.75", "3.3 1.8 -0.75"])
def test_grid_as_named_passes(sweep):
    bench = trim_bench()
    bench.check_grid(grid(bench, sweep), "trimmed", sweep)


def test_short_sweep_fails():
    bench = trim_bench()
    with pytest.raises(FigureError, match="holds 33 points"):
        bench.check_grid(grid(bench, "1.8 3.3 0.75", points=33), "trimmed", "1.8 3.3 0.75")


def test_point_at_another_load_fails():
    bench = trim_bench()
    figures = grid(bench, "1.8 3.3 0.75")
    figures["trimmed_10m_1_load"] = 9.1e-3
    with pytest.raises(FigureError, match="trimmed_10m_1 was solved at 9.1 mA"):
        bench.check_grid(figures, "trimmed", "1.8 3.3 0.75")


def test_down_sweep_read_as_up_fails():
    bench = trim_bench()
    with pytest.raises(FigureError, match="trimmed_100u_0"):
        bench.check_grid(grid(bench, "3.3 1.8 -0.75"), "trimmed", "1.8 3.3 0.75")


def test_reading_window_ends_by_hand():
    # code 1111 lifts a reading by 108/101, code 0000 lowers it by 108/116, half a step past each
    high_factor = 108 / 101 + (108 / 101 - 108 / 102) / 2
    low_factor = 108 / 116 - (108 / 115 - 108 / 116) / 2
    low, high = reading_window()
    assert low == pytest.approx(1.2 / high_factor)
    assert high == pytest.approx(1.2 / low_factor)


@pytest.mark.parametrize("inside", [True, False])
def test_reading_window_agrees_with_pick_code(inside):
    low, high = reading_window()
    step = -1e-6 if inside else 1e-6
    for reading in (low - step, high + step):
        if inside:
            pick_code(reading)
        else:
            with pytest.raises(TrimError):
                pick_code(reading)
