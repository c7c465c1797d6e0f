#!/usr/bin/env python3
"""trim: production trim at 1.8 V, 1 mA, 27 C, then the check at the corner temperature."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from murlo.figures import require, worst_error_mv  # noqa: E402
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
* The 1 mA sweep comes first: its point at 1.8 V is the trimmed output at the corner
* temperature, which a separate operating point would solve once more from scratch.
option temp={temp}
set first = 1
foreach load 1m 100u 10m
  destroy all
  alter vload dc=$load
  dc vsupply {sweep}
  if $first = 1
    let trimmed_hot = v(vout)[{at_1v8}]
    echo "trimmed_corner_v = $&trimmed_hot"
    set first = 0
  end
  let low = vecmin(v(vout))
  let high = vecmax(v(vout))
  echo "trimmed_low_$load = $&low"
  echo "trimmed_high_$load = $&high"
end

alterparam bit3=1
alterparam bit2=0
alterparam bit1=0
alterparam bit0=0
reset
option temp={temp}
foreach load 100u 1m 10m
  destroy all
  alter vload dc=$load
  dc vsupply {sweep}
  let low = vecmin(v(vout))
  let high = vecmax(v(vout))
  echo "untrimmed_low_$load = $&low"
  echo "untrimmed_high_$load = $&high"
end
.endc
.end
"""

LOADS = ["100u", "1m", "10m"]

# The same three supplies, swept up and then down. Each sweep starts with an operating point
# of its own, and on the extracted core ngspice now and then finds none (Newton, gmin and
# source stepping and its transient fallback all failing) at one of them. A sweep that starts
# at 3.3 V begins from another point of the same circuit.
SWEEPS = [("1.8 3.3 0.75", 0), ("3.3 1.8 -0.75", 2)]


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
            figures, _ = run(netlist + CHECK.format(temp=temp, sweep=sweep, at_1v8=at_1v8, **bits), folder, name)
            break
        except SimulationError as error:
            if attempt == len(SWEEPS) - 1:
                raise
            print(f"trim: {error}; the check runs again with its supply sweeps from 3.3 V down",
                  file=sys.stderr)
    repeat, trimmed_27, trimmed_corner = require(figures, ["repeat_v", "trimmed_27_v", "trimmed_corner_v"])
    if abs(repeat - reading) > 1e-6:
        print(f"trim: the check run reads {repeat:.6f} V where the trim run read {reading:.6f} V, "
              "so they did not see one sample", file=sys.stderr)
        return 1

    trimmed = require(figures, [f"trimmed_{side}_{load}" for side in ("low", "high") for load in LOADS])
    untrimmed = require(figures, [f"untrimmed_{side}_{load}" for side in ("low", "high") for load in LOADS])
    print(f"code = {code}")
    print(f"reading_v = {reading:.6f}")
    print(f"error_mv = {worst_error_mv(trimmed):.3f}")
    print(f"untrimmed_error_mv = {worst_error_mv(untrimmed):.3f}")
    print(f"drift_mv = {(trimmed_corner - trimmed_27) * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
