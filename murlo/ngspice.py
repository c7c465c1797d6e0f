"""Runs an ngspice deck for the command benches and returns its printed figures."""

import os
import re
import subprocess
import tomllib
from pathlib import Path

from murlo.figures import parse_figures

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


class SimulationError(RuntimeError):
    pass


def kit_init():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError("PDK_ROOT is not set")
    folder = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "optran 1 1 1 100n 60u 0"]
    for name in OSDI:
        if not (folder / name).is_file():
            raise SimulationError(f"missing {folder / name}")
        lines.append(f"osdi {folder / name}")
    return "\n".join(lines) + "\n"


def run(deck, folder, name, timeout=1800):
    """Writes deck as NAME.sp in folder, runs it, and returns its figures and log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit_init())
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                            text=True, timeout=timeout)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}, see {folder / name}.log")
    errors = [line for line in log.splitlines() if line.lstrip().lower().startswith("error")]
    if errors:
        raise SimulationError(f"{name}: {errors[0].strip()}")
    return parse_figures(log), log


def leaf_includes(root, netlist, config="signoff/murlo.toml"):
    """Include lines for the leaf cells that signoff's netlist of one cell leaves out.

    A command bench gets the netlist of its own cell only. The other listed
    cells are taken from their schematic files.
    """
    root = Path(root)
    with open(root / config, "rb") as handle:
        library = tomllib.load(handle)["library"]
    given = set(re.findall(r"^\s*\.subckt\s+(\S+)", Path(netlist).read_text(), flags=re.M | re.I))
    lines = [f".include {netlist}"]
    for cell in library["cells"]:
        if cell.lower() in {name.lower() for name in given}:
            continue
        path = root / library["schematic"].format(cell=cell)
        if not path.is_file():
            raise SimulationError(f"no schematic for {cell} at {path}")
        lines.append(f".include {path}")
    return "\n".join(lines)


def regulator_deck(title, root, netlist, supply, load):
    """The top level with the benches' pins and load, for the command benches' decks."""
    return f"""* {title}
.include {os.environ["SIGNOFF_HEADER"]}
{leaf_includes(root, netlist)}
.include {root}/benches/pins.sp
.include {root}/benches/load.sp
.include {root}/circuits/murlo.sp
.param bit3=1 bit2=0 bit1=0 bit0=0

vsupply supply 0 {supply}
rsupply supply vin 1
xdut vin 0 vout vref trim3 trim2 trim1 trim0 murlo
xload vout load_set load
vload load_set 0 {load}
"""
