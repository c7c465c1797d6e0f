"""Figures printed by ngspice decks as `name = value` lines."""

import math
import re

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class FigureError(ValueError):
    pass


def parse_line(line):
    """(name, value) of a `name = value` line, or None for any other line."""
    match = LINE.match(line)
    if not match:
        return None
    name, word = match.groups()
    try:
        value = float(word)
    except ValueError:
        raise FigureError(f"{name}: '{word}' is not a number") from None
    if not math.isfinite(value):
        raise FigureError(f"{name}: {word} is not finite")
    return name, value


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        figure = parse_line(line)
        if figure:
            figures[figure[0]] = figure[1]
    return figures


def require(figures, names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise FigureError("missing figures: " + ", ".join(missing))
    return [figures[name] for name in names]


def worst_error_mv(volts, target=1.2):
    """Largest distance from target over a grid of outputs, in mV."""
    values = [float(v) for v in volts]
    if not values:
        raise FigureError("no outputs to judge")
    if not all(math.isfinite(v) for v in values):
        raise FigureError("an output is not finite")
    return max(abs(v - target) for v in values) * 1e3
