#!/usr/bin/env python3
"""trim: production trim at 1.8 V, 1 mA, 27 C, then the check at the corner temperature."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from murlo.figures import FigureError, require, worst_error_mv  # noqa: E402
from murlo.ngspice import SimulationError, regulator_deck, run  # noqa: E402
from murlo.trim import code_bits, pick_code  # noqa: E402

READING = """
.control
set num_threads=1
option temp=27
op
let reading = v(vout)
echo "reading_v = $&reading"
.endc
.end
"""

# alterparam and reset keep the sample but restore the deck's temperature,
# so the temperature is set again after every reset.
CHECK = """
.control
set num_threads=1
option temp=27
op
let repeat = v(vout)
echo "repeat_v = $&repeat"

alterparam bit3={b3}
alterparam bit2={b2}
alterparam bit1={b1}
alterparam bit0={b0}
reset
option temp=27
op
let trimmed_27 = v(vout)
echo "trimmed_27_v = $&trimmed_27"

option temp={temp}
destroy all
dc vload {loads} vsupply {sweep}
{trimmed}
alterparam bit3=1
alterparam bit2=0
alterparam bit1=0
alterparam bit0=0
reset
option temp={temp}
destroy all
dc vload {loads} vsupply {sweep}
{untrimmed}.endc
.end
"""

# One sweep of the load inside the supply: only its first point is solved from scratch, the
# rest from their neighbours, where a sweep for each load would start three times over. Its
# steps of 0.9 mA pass through 0.1, 1 and 10 mA, the loads that are judged.
LOAD_SWEEP = "100u 10m 900u"
LOAD_POINTS = 12
LOADS = {"100u": 0, "1m": 1, "10m": 11}
SUPPLIES = 3

# The same three supplies, swept up and, where that fails, down. A sweep solves its first point
# from scratch, and on the extracted core ngspice now and then finds no operating point there
# (Newton, gmin and source stepping and its transient fallback all failing). A sweep that
# starts at 3.3 V begins from another point of the same circuit.
SWEEPS = [("1.8 3.3 0.75", 0), ("3.3 1.8 -0.75", 2)]


def picks(state):
    """Echo lines for the judged points of a sweep, named STATE_LOAD_SUPPLYINDEX, with the load and
    supply that each point was solved at and the sweep's length, so that a short sweep shows."""
    lines = ["let points = length(v(vout))", f'echo "{state}_points = $&points"']
    for load, column in LOADS.items():
        for supply in range(SUPPLIES):
            index = column + LOAD_POINTS * supply
            for name, signal in (("", "vout"), ("_load", "load_set"), ("_supply", "supply")):
                lines.append(f"let point = v({signal})[{index}]")
                lines.append(f'echo "{state}_{load}_{supply}{name} = $&point"')
    return "\n".join(lines) + "\n"


def check_grid(figures, state, sweep):
    """Raise if a sweep's judged points do not lie at the loads and supplies they are named for."""
    start, _, step = (float(word) for word in sweep.split())
    (points,) = require(figures, [f"{state}_points"])
    if points != LOAD_POINTS * SUPPLIES:
        raise FigureError(f"{state}: the sweep holds {points:g} points, not {LOAD_POINTS * SUPPLIES}")
    for load, column in LOADS.items():
        for supply in range(SUPPLIES):
            name = f"{state}_{load}_{supply}"
            at_load, at_supply = require(figures, [f"{name}_load", f"{name}_supply"])
            if abs(at_load - parse_load(load)) > 1e-9 or abs(at_supply - (start + step * supply)) > 1e-6:
                raise FigureError(f"{name} was solved at {at_load * 1e3:g} mA and {at_supply:g} V")


def parse_load(word):
    return float(word[:-1]) * {"u": 1e-6, "m": 1e-3}[word[-1]]


def corner_pick(at_1v8):
    """The trimmed output at 1.8 V and 1 mA, at the corner temperature."""
    return (f"let trimmed_hot = v(vout)[{LOADS['1m'] + LOAD_POINTS * at_1v8}]\n"
            'echo "trimmed_corner_v = $&trimmed_hot"\n')


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    # Both decks hold exactly this netlist, so one seed gives one mismatch sample.
    netlist = regulator_deck("trim", ROOT, os.environ["SIGNOFF_NETLIST"], supply="1.8", load="1m")

    figures, _ = run(netlist + READING, folder, "reading")
    (reading,) = require(figures, ["reading_v"])
    code = pick_code(reading)

    bits = dict(zip(["b3", "b2", "b1", "b0"], code_bits(code)))
    for attempt, (sweep, at_1v8) in enumerate(SWEEPS):
        name = "check" if attempt == 0 else "check_down"
        try:
            deck = CHECK.format(temp=temp, sweep=sweep, loads=LOAD_SWEEP,
                                trimmed=corner_pick(at_1v8) + picks("trimmed"), untrimmed=picks("untrimmed"), **bits)
            figures, _ = run(netlist + deck, folder, name)
            break
        except SimulationError as error:
            if attempt == len(SWEEPS) - 1:
                raise
            print(f"trim: {error}; the check runs again with its supply sweeps from 3.3 V down",
                  file=sys.stderr)
    for state in ("trimmed", "untrimmed"):
        check_grid(figures, state, sweep)
    repeat, trimmed_27, trimmed_corner = require(figures, ["repeat_v", "trimmed_27_v", "trimmed_corner_v"])
    if abs(repeat - reading) > 1e-6:
        print(f"trim: the check run reads {repeat:.6f} V where the trim run read {reading:.6f} V, "
              "so they did not see one sample", file=sys.stderr)
        return 1

    trimmed = require(figures, [f"trimmed_{load}_{supply}" for load in LOADS for supply in range(SUPPLIES)])
    untrimmed = require(figures, [f"untrimmed_{load}_{supply}" for load in LOADS for supply in range(SUPPLIES)])
    print(f"code = {code}")
    print(f"reading_v = {reading:.6f}")
    print(f"error_mv = {worst_error_mv(trimmed):.3f}")
    print(f"untrimmed_error_mv = {worst_error_mv(untrimmed):.3f}")
    print(f"drift_mv = {(trimmed_corner - trimmed_27) * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
