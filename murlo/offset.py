"""Spread of the untrimmed output over mismatch samples, against the trim range.

Reads the values.csv that `signoff sim` writes and, for each corner, gives the mean and
sigma of the production trim's reading and how many sigmas lie between the mean and the
nearer end of the range that the trim can correct (murlo.trim.reading_window).
"""

import csv
import math
import sys
from dataclasses import dataclass

from murlo.trim import TARGET, reading_window

ROW = "untrimmed_reading"
MARGIN_SIGMAS = 4.5


class OffsetError(ValueError):
    pass


@dataclass(frozen=True)
class Spread:
    corner: str
    samples: int
    mean_mv: float
    sigma_mv: float
    lowest_mv: float
    highest_mv: float
    outside: int          # samples the trim cannot reach
    margin_sigmas: float  # mean to the nearer end of the range, in sigmas


def read_values(path, row=ROW):
    """Values of row, in mV from 1.2 V, by corner; 'where' reads 'CORNER [SETTINGS] sample N'."""
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise OffsetError(f"values: {error}") from None
    by_corner = {}
    with handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise OffsetError(f"{path}: no row, where and value columns")
        for number, line in enumerate(reader, 2):
            if line["row"] != row:
                continue
            # CORNER, the row's settings such as temp=27, then 'sample N'
            words = (line["where"] or "").split()
            if len(words) < 3 or words[-2] != "sample" or "=" in words[0]:
                raise OffsetError(f"{path}:{number}: '{line['where']}' names no corner and sample")
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise OffsetError(f"{path}:{number}: '{line['value']}' is not a number") from None
            if not math.isfinite(value):
                raise OffsetError(f"{path}:{number}: {value} is not finite")
            by_corner.setdefault(words[0], []).append(value)
    if not by_corner:
        raise OffsetError(f"{path}: no values of {row}")
    return by_corner


def spread(corner, values_mv, window=None):
    """Mean, sigma, extremes and the margin to the trim range of one corner's samples."""
    if len(values_mv) < 2:
        raise OffsetError(f"{corner}: {len(values_mv)} sample, a sigma needs two")
    low, high = window or reading_window()
    low_mv, high_mv = (low - TARGET) * 1e3, (high - TARGET) * 1e3
    count = len(values_mv)
    mean = sum(values_mv) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values_mv) / (count - 1))
    outside = sum(1 for value in values_mv if not low_mv <= value <= high_mv)
    nearer = min(high_mv - mean, mean - low_mv)
    margin = nearer / sigma if sigma > 0 else math.inf
    return Spread(corner, count, mean, sigma, min(values_mv), max(values_mv), outside, margin)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2 or not argv[1].isdigit():
        print("usage: python3 -m murlo.offset VALUES_CSV SAMPLES", file=sys.stderr)
        return 2
    try:
        values = read_values(argv[0])
        short = {corner: len(items) for corner, items in values.items() if len(items) != int(argv[1])}
        if short:
            raise OffsetError("samples with a value: " + ", ".join(f"{c} {n}" for c, n in sorted(short.items()))
                              + f", not {argv[1]}")
        spreads = [spread(corner, items) for corner, items in sorted(values.items())]
    except OffsetError as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    low, high = reading_window()
    print(f"trim range: readings {low:.4f} to {high:.4f} V at code 1000")
    print("| Corner | Samples | Mean, mV | Sigma, mV | Lowest, mV | Highest, mV | Outside | Margin, sigmas |")
    print("|---|---|---|---|---|---|---|---|")
    for item in spreads:
        print(f"| {item.corner} | {item.samples} | {item.mean_mv:.2f} | {item.sigma_mv:.2f} | {item.lowest_mv:.2f} "
              f"| {item.highest_mv:.2f} | {item.outside} | {item.margin_sigmas:.1f} |")
    failed = [item.corner for item in spreads if item.outside or item.margin_sigmas < MARGIN_SIGMAS]
    if failed:
        print(f"offset: outside the range or under {MARGIN_SIGMAS} sigmas at " + ", ".join(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
