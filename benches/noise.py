#!/usr/bin/env python3
"""noise: output noise from .noise, integrated from 10 Hz to 100 kHz, and the fold and mirror share."""

import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from murlo.figures import require  # noqa: E402
from murlo.ngspice import regulator_deck, run  # noqa: E402
from murlo.noise import NoiseError, integrated_rms, read_spectrum, share_pct  # noqa: E402

BOLTZMANN = 1.380649e-23
CORE = "xdut.xloops.xcore"

# A lone rppd must show its thermal noise before the regulator's figure is trusted.
RESISTOR = """* noise check of rppd
.include {header}
vsource in 0 dc 0 ac 1
rsource in 0 1k
ibias 0 out dc 1u
xresistor out 0 0 rppd w=0.5u l=20u
.control
set num_threads=1
op
let resistance = v(out) / 1u
echo "resistance_ohm = $&resistance"
noise v(out) vsource lin 1 1k 1k
setplot noise1
let density = onoise_spectrum
echo "density_v = $&density"
.endc
.end
"""

REGULATOR_RUN = """.control
set num_threads=1
op
let vout = v(vout)
echo "vout_v = $&vout"
noise v(vout) vsupply dec 20 1 1meg
setplot noise1
wrdata spectrum.txt onoise_spectrum

* per-device noise over the band, each source in V rms
* This second analysis writes noise3 and noise4.
noise v(vout) vsupply dec 10 10 100k 1
setplot noise4
print all > summary.txt
.endc
.end
"""


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    figures, _ = run(RESISTOR.format(header=os.environ["SIGNOFF_HEADER"]), folder, "resistor")
    resistance, density = require(figures, ["resistance_ohm", "density_v"])
    expected = math.sqrt(4 * BOLTZMANN * kelvin * resistance)
    if not 0.9 < density / expected < 1.1:
        print(f"noise: rppd of {resistance:.0f} ohm shows {density:.3g} V/rtHz, "
              f"thermal noise is {expected:.3g}", file=sys.stderr)
        return 1

    netlist = os.environ["SIGNOFF_NETLIST"]
    deck = regulator_deck("output noise", ROOT, netlist, supply="dc {vdd} ac 1", load="{iload}")
    figures, _ = run(deck + REGULATOR_RUN, folder, "regulator")
    (vout,) = require(figures, ["vout_v"])
    if abs(vout - 1.2) > 0.072:
        print(f"noise: VOUT is {vout:.3f} V, the regulator is not regulating", file=sys.stderr)
        return 1
    try:
        freq, density = read_spectrum(folder / "spectrum.txt")
        rms = integrated_rms(freq, density)
        share = share_pct(folder / "summary.txt", netlist, "murlo_core", CORE)
    except (OSError, NoiseError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print(f"vout_uvrms = {rms * 1e6:.3f}")
    print(f"density_10k_nv = {float(density[abs(freq - 1e4).argmin()]) * 1e9:.2f}")
    print(f"fold_share_pct = {share:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
