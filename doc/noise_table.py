"""Prints the output noise by device group from a noise run's summary and its core netlist."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from murlo.noise import (FOLD_AND_MIRROR, NoiseError, device_power, read_netlist,  # noqa: E402
                         read_summary, role_devices)

CORE = "xdut.xloops.xcore"

# groups by gate net and channel nets of the flat core, as murlo.noise finds the fold roles
GROUPS = [
    ("fold sink, mirror side (xsink_m)", {"xsink_m": FOLD_AND_MIRROR["xsink_m"]}),
    ("fold sink, output side (xsink_o)", {"xsink_o": FOLD_AND_MIRROR["xsink_o"]}),
    ("top mirror, diode (xtop_m)", {"xtop_m": FOLD_AND_MIRROR["xtop_m"]}),
    ("top mirror, output (xtop_o)", {"xtop_o": FOLD_AND_MIRROR["xtop_o"]}),
    ("input pair (xm1, xm2)", {"xm1": ("fb", ("xamp_tail", "xamp_fold_m")),
                               "xm2": ("vref", ("xamp_tail", "xamp_fold_o"))}),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("summary", help="summary.txt of a noise run")
    parser.add_argument("netlist", help="the core's netlist of that run")
    args = parser.parse_args()
    try:
        total, sources = read_summary(args.summary)
        leaves = read_netlist(args.netlist, "murlo_core")
        rows, counted = [], set()
        for name, roles in GROUPS:
            paths = [f"{CORE}.{path}" for found in role_devices(leaves, roles).values() for path in found]
            power = sum(device_power(sources, path) for path in paths)
            flicker = sum(value for key, value in sources.items()
                          if key.endswith("_flicker") and any(key.partition(".")[2].startswith(path.lower() + ".")
                                                                for path in paths))
            counted.update(paths)
            rows.append((name, power, flicker))
    except (OSError, NoiseError) as error:
        sys.exit(f"noise_table: {error}")
    rest = total ** 2 - sum(power for _, power, _ in rows)
    print("| Devices | Output noise, uVrms | Share | Of it flicker |")
    print("|---|---|---|---|")
    for name, power, flicker in rows:
        print(f"| {name} | {power ** 0.5 * 1e6:.1f} | {100 * power / total ** 2:.1f}% | {100 * flicker / power:.0f}% |")
    print(f"| the rest | {max(rest, 0) ** 0.5 * 1e6:.1f} | {100 * rest / total ** 2:.1f}% | |")
    print(f"| total | {total * 1e6:.1f} | | |")


if __name__ == "__main__":
    main()
