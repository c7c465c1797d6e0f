#!/usr/bin/env python3
"""model: the model's PSRR from block parameters against the regulator's transistors."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from murlo.figures import require  # noqa: E402
from murlo.model import (Matching, ModelError, agreement_db, crossover_hz, lagging_capacitance,  # noqa: E402
                         offset_drift, offset_sigma, pelgrom_sigma, psrr_db, read_parameters)
from murlo.ngspice import leaf_includes, run  # noqa: E402

# amplifier and pass at the load current, FB held for AC by a DC servo
AMPLIFIER = """* model parameters: amplifier with the pass
.include {header}
.include {root}/circuits/murlo_bias.sp
.include {root}/circuits/murlo_amp.sp
.include {root}/circuits/murlo_pass.sp

vin vin 0 dc {{vdd}} ac 0
vref vref 0 0.6
xbias vin 0 nb pb murlo_bias

xamp vin 0 vref fb gate vout pb murlo_amp
xpass vin gate vout murlo_pass
iload vout 0 {{iload}}
rtop vout mid 200k
rbottom mid 0 200k

lservo mid fb 1e12
cservo fb fbac 1
vfbac fbac 0 dc 0 ac 0
iprobe 0 gate dc 0 ac 0

.control
set num_threads=1
op
let vout_v = v(vout)
let gate_v = v(gate)
let gm1 = @n.xamp.xm1.nsg13_hv_pmos[gm]
let gm_c = @n.xamp.xcas_o.nsg13_hv_nmos[gm] + @n.xamp.xcas_o.nsg13_hv_nmos[gmb]
let r_up = 1 / @n.xamp.xtop_o.nsg13_hv_pmos[gds]
let gm_mirror = @n.xamp.xtop_m.nsg13_hv_pmos[gm]
let mirror_ratio = @n.xamp.xtop_o.nsg13_hv_pmos[gm] / gm_mirror
let c_mirror = @n.xamp.xtop_m.nsg13_hv_pmos[cgg] + @n.xamp.xtop_o.nsg13_hv_pmos[cgg] + @n.xamp.xcas_m.nsg13_hv_nmos[cdd]
let c_x = @n.xamp.xcas_o.nsg13_hv_nmos[css] + @n.xamp.xm2.nsg13_hv_pmos[cdd] + @n.xamp.xsink_o.nsg13_hv_nmos[cdd]
let cc = @c.xamp.xcc.c1[capacitance]
let cc_slow = @c.xamp.xcc_slow.c1[capacitance]
let x_v = v(xamp.fold_o)
echo "vout_v = $&vout_v"
echo "gate_v = $&gate_v"
echo "x_v = $&x_v"
echo "gm1 = $&gm1"
echo "r_up = $&r_up"
echo "gm_mirror = $&gm_mirror"
echo "c_mirror = $&c_mirror"
echo "mirror_ratio = $&mirror_ratio"
echo "cc = $&cc"
echo "cc_slow = $&cc_slow"
echo "c_x = $&c_x"
echo "gm_c = $&gm_c"
let sink_m_gm = @n.xamp.xsink_m.nsg13_hv_nmos[gm]
let sink_m_id = @n.xamp.xsink_m.nsg13_hv_nmos[ids]
let sink_o_gm = @n.xamp.xsink_o.nsg13_hv_nmos[gm]
let sink_o_id = @n.xamp.xsink_o.nsg13_hv_nmos[ids]
let mirror_gm = @n.xamp.xtop_o.nsg13_hv_pmos[gm]
let mirror_id = @n.xamp.xtop_o.nsg13_hv_pmos[ids]
echo "sink_m_gm = $&sink_m_gm"
echo "sink_m_id = $&sink_m_id"
echo "sink_o_gm = $&sink_o_gm"
echo "sink_o_id = $&sink_o_id"
echo "mirror_gm = $&mirror_gm"
echo "mirror_id = $&mirror_id"

* X over GATE, GATE driven by a 1 A probe
alter iprobe acmag=1
ac lin 1 1m 1m
let x_follow = real(v(xamp.fold_o) / v(gate))
echo "x_follow = $&x_follow"
.endc
.end
"""

INJECTION_FREQUENCY = 1e5
FB_FREQUENCY = 1e6

# pass, sink and divider alone, at the amplifier deck's voltages
PARTS = """* model parameters: pass, sink and divider
.include {header}
.include {root}/circuits/murlo_bias.sp
.include {root}/circuits/murlo_pass.sp
.include {root}/circuits/murlo_sink.sp
.include {root}/circuits/murlo_divider.sp

* pass
vpass_in pass_in 0 dc {{vdd}} ac 0
vpass_gate pass_gate 0 dc {gate_v} ac 0
vpass_out pass_out 0 dc {vout_v} ac 0
xpass pass_in pass_gate pass_out murlo_pass

* sink at rest, FB at VREF
vsink_in sink_in 0 dc {{vdd}}
vsink_out sink_out 0 dc {vout_v}
vsink_reference sink_reference 0 dc 0.6
xbias sink_in 0 nb pb_sink murlo_bias
xsink sink_in 0 sink_out sink_reference sink_reference nb murlo_sink

* divider at code 1000
vdivider_in divider_in 0 dc {{vdd}} ac 0
vsense sense 0 dc {vout_v} ac 0
xbias_divider divider_in 0 nb_divider pb murlo_bias
vtrim3 trim3 0 {{vlogic}}
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
xdivider divider_in 0 sense fb trim3 trim2 trim1 trim0 nb_divider pb murlo_divider

.control
set num_threads=1
op
let beta = v(fb) / v(sense)
let r_string = v(sense) / abs(i(vsense))
let c_ff = @c.xdivider.xcff.c1[capacitance]
let sink_cd = @c.xsink.xrate_capacitor.c1[capacitance]
let sink_gd = @n.xsink.xrate_diode.nsg13_hv_nmos[gm] + @n.xsink.xrate_diode.nsg13_hv_nmos[gds]
let c_sink = @n.xsink.xmsink.nsg13_hv_nmos[cdd]
let pass_current = abs(i(vpass_out))
echo "beta = $&beta"
echo "r_string = $&r_string"
echo "c_ff = $&c_ff"
echo "sink_cd = $&sink_cd"
echo "sink_gd = $&sink_gd"
echo "c_sink_drain = $&c_sink"
echo "pass_current = $&pass_current"

{admittance_runs}.endc
.end
"""

# Rz as drawn in the amplifier, both ends at X's voltage
# It runs alone, because a copy of it in the parts deck cost the sink's bias its operating point
# at slow_cold_bcs.
RZ = """* model parameters: Rz
.include {header}

vrz_x rz_x 0 dc {x_v} ac 0
vrz_slow rz_slow 0 dc {x_v} ac 0
xrz rz_x rz_slow 0 {rz}

.control
set num_threads=1
op

* Rz driven from X, then its capacitance to VSS with both ends driven
alter vrz_x acmag=1
ac lin 1 1meg 1meg
let r_z = 1 / real(i(vrz_slow))
echo "r_z = $&r_z"
alter vrz_slow acmag=1
ac lin 1 1meg 1meg
let c_z = -imag(i(vrz_x) + i(vrz_slow)) / (2 * pi * 1e6)
echo "c_z = $&c_z"
.endc
.end
"""

ADMITTANCE_RUN = """ac lin 1 {frequency} {frequency}
let out_re = real(i(vpass_out))
let out_im = imag(i(vpass_out))
let gate_im = imag(i(vpass_gate))
echo "y_{drive}_{frequency}_out_re = $&out_re"
echo "y_{drive}_{frequency}_out_im = $&out_im"
echo "y_{drive}_{frequency}_gate_im = $&gate_im"
"""


def admittance_runs():
    """The pass's GATE, then its VOUT, driven at a low and a high frequency."""
    lines = []
    for drive in ("gate", "out"):
        lines.append(f"alter vpass_{drive} acmag=1")
        lines += [ADMITTANCE_RUN.format(drive=drive, frequency=frequency) for frequency in ("1k", "1meg")]
        lines.append(f"alter vpass_{drive} acmag=0")
    return "\n".join(lines) + "\n"


# the top level with the benches' pins and load, on the row's netlist
TOP = """.include {header}
{includes}
.include {root}/benches/pins.sp
.include {root}/benches/load.sp
.include {root}/circuits/murlo.sp
.param bit3=1 bit2=0 bit1=0 bit0=0
"""

# the regulator on the row's netlist, SENSE held for AC by a DC servo from VOUT
# The extracted core has each finger as a device of its own, and rshunt puts its resistance on
# each device's internal gate node. At 1e10 ohm the pair's 60 fingers drew about 4 nA from FB
# through the tree, so FB followed VIN at DC; the sign-off now takes 1e12 (design notes, The
# shunt on the psrr and model benches). The core's wiring adds to GATE's and FB's capacitances,
# so those are taken here too.
CORE = """* model parameters: the regulator with SENSE held
""" + TOP + """
vin vin 0 dc {{vdd}} ac 0
xdut vin 0 vout vref trim3 trim2 trim1 trim0 gate gate sense murlo_loops
xload vout load_set load
vload load_set 0 {{iload}}
lservo vout sense 1e12
cservo sense sense_ac 1
vsense_ac sense_ac 0 dc 0 ac 0
iprobe 0 gate dc 0 ac 0

* AC holds on GATE and VOUT, open until the admittance runs
rhold_gate gate hold_gate 1e15
vhold_gate hold_gate hold_gate_cap dc 0 ac 0
chold_gate hold_gate_cap 0 1
rhold_out vout hold_out 1e15
chold_out hold_out 0 1

.control
set num_threads=1
op
let vout_v = v(vout)
echo "core_vout_v = $&vout_v"
{runs}.endc
.end
"""

def core_run(name, source, frequency, probe, probe_name):
    """One AC point with one source on: the probe, FB and SENSE, each as its real and imaginary part."""
    lines = [f"alter {source} acmag=1", f"ac lin 1 {frequency} {frequency}"]
    for label, signal in ((probe_name, probe), ("fb", "v(xdut.fb)"), ("sense", "v(sense)")):
        for part in ("real", "imag"):
            lines.append(f"let value = {part}({signal})")
            lines.append(f'echo "{name}_{label}_{part[:2]} = $&value"')
    lines.append(f"alter {source} acmag=0")
    return "\n".join(lines) + "\n"


# at 1 mHz, GATE's voltage read
DC_DRIVES = (("dc_vin", "vin"), ("dc_sense", "vsense_ac"), ("dc_probe", "iprobe"))
# GATE and VOUT held, the current into GATE's hold read
HELD_DRIVES = (("gate_gate", "vhold_gate", INJECTION_FREQUENCY), ("gate_vin", "vin", INJECTION_FREQUENCY),
               ("gate_sense", "vsense_ac", INJECTION_FREQUENCY), ("fb_vin", "vin", FB_FREQUENCY),
               ("fb_sense", "vsense_ac", FB_FREQUENCY))


def core_runs():
    """At 1 mHz VIN, SENSE and a 1 A probe into GATE, then with GATE and VOUT held."""
    runs = [core_run(name, source, "1m", "v(gate)", "gate") for name, source in DC_DRIVES]
    runs.append("alter rhold_gate = 1m\nalter rhold_out = 1m\n")
    runs += [core_run(name, source, frequency, "i(vhold_gate)", "current")
             for name, source, frequency in HELD_DRIVES]
    return "".join(runs)


def core_names():
    names = [f"{name}_{probe}_{part}" for name, _ in DC_DRIVES for probe in ("gate", "fb", "sense")
             for part in ("re", "im")]
    names += [f"{name}_{probe}_{part}" for name, _, _ in HELD_DRIVES for probe in ("current", "fb", "sense")
              for part in ("re", "im")]
    return ["core_vout_v"] + names


def core_parameters(figures, pass_cgs, pass_cgd, c_ff, g_top):
    """The loop parameters that the core's wiring and netlist bear on.

    The servo holds SENSE through 160 ohm at 1 mHz against the string's 80 kohm, so SENSE's
    share is taken out of each drive. FB follows VIN, and the pair turns that into current at
    GATE, which the model adds from its own FB. So the pair's share is taken out of GATE's
    admittances, and out of GATE over VIN for the tracking with FB held.
    """
    def value(name):
        return complex(figures[f"{name}_re"], figures[f"{name}_im"])

    def less_sense(name, probe, sense):
        share = value(f"{sense}_{probe}") / value(f"{sense}_sense")
        return value(f"{name}_{probe}") - share * value(f"{name}_sense")

    def less_pair(name, sense):
        pair = value(f"{sense}_current") / value(f"{sense}_fb")
        return value(f"{name}_current") - pair * less_sense(name, "fb", sense)

    # DC: GATE and FB per VIN with SENSE held, GATE per FB, and GATE's output resistance
    gate_vin = less_sense("dc_vin", "gate", "dc_sense").real
    fb_follow = less_sense("dc_vin", "fb", "dc_sense").real
    gate_per_fb = (value("dc_sense_gate") / value("dc_sense_fb")).real
    tracking = gate_vin - gate_per_fb * fb_follow
    r_out = less_sense("dc_probe", "gate", "dc_sense").real

    # GATE's own capacitance, and VIN's current into GATE besides the pass and the DC feedthrough
    omega = 2 * math.pi * INJECTION_FREQUENCY
    c_gate = -less_pair("gate_gate", "gate_sense").imag / omega - pass_cgs - pass_cgd

    def vin_into_gate(name, sense, frequency):
        return frequency, less_pair(name, sense) - tracking / r_out - 2j * math.pi * frequency * pass_cgs

    low = vin_into_gate("gate_vin", "gate_sense", INJECTION_FREQUENCY)
    try:
        c_vin_gate, c_vin_gate_lagging, tau_vin_gate = lagging_capacitance(
            low, vin_into_gate("fb_vin", "fb_sense", FB_FREQUENCY))
    except ModelError as error:
        # Cc on the wrong side, for one, leaves no lag to fit, and the loop rows should judge that
        print(f"model: {error}, taken as a plain capacitance at 100 kHz", file=sys.stderr)
        c_vin_gate, c_vin_gate_lagging, tau_vin_gate = low[1].imag / omega, 0.0, 0.0

    # FB: the admittance that SENSE drives through g_top and C_FF, and VIN's share of it
    # This lumps the tree's resistance at FB, as the model does.
    omega = 2 * math.pi * FB_FREQUENCY
    admittance = (g_top + 1j * omega * c_ff) / (value("fb_sense_fb") / value("fb_sense_sense"))
    c_fb_vin = (admittance * less_sense("fb_vin", "fb", "fb_sense")).imag / omega
    return {
        "tracking": tracking,
        "fb_follow": fb_follow,
        "r_out": r_out,
        "c_gate": c_gate,
        "c_vin_gate": c_vin_gate,
        "c_vin_gate_lagging": c_vin_gate_lagging,
        "tau_vin_gate": tau_vin_gate,
        "c_fb_vin": c_fb_vin,
        "c_fb": admittance.imag / omega - c_ff - c_fb_vin,
    }


# the regulator on its transistors: PSRR, then Tian's outer loop gain at SENSE
REGULATOR = """* model check: the regulator's transistors
""" + TOP + """
vsupply supply 0 dc {{vdd}} ac 0
rsupply supply vin 1
xdut vin 0 vout vref trim3 trim2 trim1 trim0 gate gate sense murlo_loops
xload vout load_set load
vload load_set 0 {{iload}}
cload vout 0 {cload}
vprobe sense vout dc 0 ac 0
iprobe 0 sense dc 0 ac 0

.control
set num_threads=1
op
let vout_op = v(vout)
echo "vout_v = $&vout_op"

alter vsupply acmag=1
ac dec 20 10 10meg
let vin_ac = v(vin)
let rejection = -db(v(vout) / vin_ac)
wrdata psrr.txt rejection
alter vsupply acmag=0

alter vprobe acmag=1
ac dec 20 1k 100meg
set voltage_plot = $curplot
let tv = -v(vout) / v(sense)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 1k 100meg
let returned = -i(vprobe)
let ti = -returned / (returned + 1)
let tv_run = {{$voltage_plot}}.tv
let ratio = (tv_run * ti - 1) / (tv_run + ti + 2)
wrdata loop_gain.txt mag(ratio)
.endc
.end
"""

WIRES = re.compile(r"^\s*(cwire_\w+)\s+(\S+)\s+(\S+)\s+(\S+)", re.M | re.I)
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def wire_loads():
    """The top level's estimated wire capacitances, by the net they load."""
    loads = {}
    for _, net, _, value in WIRES.findall((ROOT / "circuits" / "murlo.sp").read_text()):
        loads[net.upper()] = loads.get(net.upper(), 0.0) + parse_value(value)
    if "VOUT" not in loads:
        raise SystemExit("model: no wire load on VOUT in circuits/murlo.sp")
    return loads


def parse_value(word):
    if word[-1].lower() in UNITS:
        return float(word[:-1]) * UNITS[word[-1].lower()]
    return float(word)


def pass_admittances(figures):
    """gm, gds, Cgs, Cgd and Cdb of the pass from its admittances."""
    high = 2 * math.pi * 1e6
    cgd = figures["y_gate_1meg_out_im"] / high
    return {
        "pass_gm": -figures["y_gate_1k_out_re"],
        "pass_gds": -figures["y_out_1k_out_re"],
        "pass_cgd": cgd,
        "pass_cgs": -figures["y_gate_1meg_gate_im"] / high - cgd,
        "pass_cdb": -figures["y_out_1meg_out_im"] / high - cgd,
    }


DEVICE = re.compile(r"^(x\w+)\s.*?\bw=(\S+)\s+l=(\S+)", re.M)
RZ_LINE = re.compile(r"^xrz(?:\s+\S+){3}\s+(.+?)\s*$", re.M)
MISMATCH = re.compile(r"^\.param\s+sg13g2_hv_(nmos|pmos)_delvto_mm\s*=\s*(\S+)", re.M)


def amplifier_rz():
    """Rz's model and sizes from the amplifier's netlist, for a copy of it."""
    found = RZ_LINE.findall((ROOT / "circuits" / "murlo_amp.sp").read_text())
    if len(found) != 1:
        raise SystemExit("model: no single xrz in circuits/murlo_amp.sp")
    return found[0]


def matching(values):
    """Offset inputs: the kit's threshold mismatch, the amplifier's sizes and operating point."""
    library = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_mismatch.lib"
    a_vt = {kind: float(value) * 1e6 for kind, value in MISMATCH.findall(library.read_text())}
    sizes = {name: (parse_value(w) * 1e6, parse_value(l) * 1e6)
             for name, w, l in DEVICE.findall((ROOT / "circuits" / "murlo_amp.sp").read_text())}
    for kind in ("nmos", "pmos"):
        if kind not in a_vt:
            raise SystemExit(f"model: no {kind} threshold mismatch in {library}")
    for name in ("xm1", "xsink_m", "xsink_o", "xtop_m", "xtop_o"):
        if name not in sizes:
            raise SystemExit(f"model: no {name} in circuits/murlo_amp.sp")
    return Matching(
        gm1=values["gm1"],
        pair_sigma_vt=pelgrom_sigma(a_vt["pmos"] * 1e-6, *sizes["xm1"]),
        sink_m_current=values["sink_m_id"],
        sink_m_gm=values["sink_m_gm"],
        sink_m_sigma_vt=pelgrom_sigma(a_vt["nmos"] * 1e-6, *sizes["xsink_m"]),
        sink_o_current=values["sink_o_id"],
        sink_o_gm=values["sink_o_gm"],
        sink_o_sigma_vt=pelgrom_sigma(a_vt["nmos"] * 1e-6, *sizes["xsink_o"]),
        mirror_current=values["mirror_id"],
        mirror_gm_per_amp=values["mirror_gm"] / values["mirror_id"],
        mirror_sigma_vt=math.hypot(pelgrom_sigma(a_vt["pmos"] * 1e-6, *sizes["xtop_m"]),
                                   pelgrom_sigma(a_vt["pmos"] * 1e-6, *sizes["xtop_o"])),
        mirror_ratio=values["mirror_ratio"],
    )


def read_curve(path):
    table = np.loadtxt(path)
    if table.ndim != 2 or table.shape[1] < 2 or len(table) < 10:
        raise SystemExit(f"model: {path} holds no curve")
    return table[:, 0], table[:, 1]


def at_frequency(freq, values, target):
    return float(np.interp(math.log10(target), np.log10(freq), values))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    c_load = parse_value(os.environ.get("SIGNOFF_CLOAD", "0"))

    # blocks
    amplifier, _ = run(AMPLIFIER.format(header=header, root=ROOT), folder, "amplifier")
    names = ["vout_v", "gate_v", "x_v", "gm1", "r_up", "gm_mirror", "c_mirror", "mirror_ratio", "cc", "cc_slow",
             "c_x", "x_follow", "gm_c", "sink_m_gm", "sink_m_id", "sink_o_gm", "sink_o_id", "mirror_gm", "mirror_id"]
    values = dict(zip(names, require(amplifier, names)))
    if abs(values["vout_v"] - 1.2) > 0.072:
        print(f"model: the amplifier block holds VOUT at {values['vout_v']:.3f} V, it is not regulating",
              file=sys.stderr)
        return 1
    parts, _ = run(PARTS.format(header=header, root=ROOT, gate_v=values["gate_v"], vout_v=values["vout_v"],
                                admittance_runs=admittance_runs()), folder, "parts")
    part_names = ["beta", "r_string", "c_ff", "sink_cd", "sink_gd", "c_sink_drain", "pass_current"]
    part_names += [f"y_{drive}_{frequency}_{item}" for drive in ("gate", "out") for frequency in ("1k", "1meg")
                   for item in ("out_re", "out_im", "gate_im")]
    parts = dict(zip(part_names, require(parts, part_names)))

    load = parse_value(os.environ["SIGNOFF_ILOAD"])
    if abs(parts["pass_current"] - load) > 0.05 * load + 20e-6:
        print(f"model: the pass carries {parts['pass_current'] * 1e3:.3f} mA at the amplifier's voltages, "
              f"not the load's {load * 1e3:.3f} mA", file=sys.stderr)
        return 1
    admittances = pass_admittances(parts)
    resistor, _ = run(RZ.format(header=header, x_v=values["x_v"], rz=amplifier_rz()), folder, "rz")
    r_z, c_z = require(resistor, ["r_z", "c_z"])
    if not (r_z > 0 and c_z >= 0):
        print(f"model: Rz reads {r_z:.4g} ohm and {c_z:.4g} F, not a resistor", file=sys.stderr)
        return 1
    g_top = 1 / (parts["r_string"] * (1 - parts["beta"]))

    # the core on the row's netlist
    includes = leaf_includes(ROOT, os.environ["SIGNOFF_NETLIST"])
    core, _ = run(CORE.format(header=header, includes=includes, root=ROOT, runs=core_runs()), folder, "core")
    core = dict(zip(core_names(), require(core, core_names())))
    if abs(core["core_vout_v"] - 1.2) > 0.072:
        print(f"model: the regulator holds VOUT at {core['core_vout_v']:.3f} V with SENSE on its servo, "
              "it is not regulating", file=sys.stderr)
        return 1
    held = core_parameters(core, admittances["pass_cgs"], admittances["pass_cgd"], parts["c_ff"], g_top)
    r_dn = 1 / (1 / held["r_out"] - 1 / values["r_up"])
    parameters = {
        "gm1": values["gm1"],
        "gm_c": values["gm_c"],
        "c_x": values["c_x"] + c_z,
        "r_up": values["r_up"],
        "r_dn": r_dn,
        "x_follow": values["x_follow"],
        "tracking": held["tracking"],
        "fb_follow": held["fb_follow"],
        "c_vin_gate": held["c_vin_gate"],
        "c_vin_gate_lagging": held["c_vin_gate_lagging"],
        "tau_vin_gate": held["tau_vin_gate"],
        "gm_mirror": values["gm_mirror"],
        "c_mirror": values["c_mirror"],
        "mirror_ratio": values["mirror_ratio"],
        "cc": values["cc"],
        "cc_slow": values["cc_slow"],
        "r_z": r_z,
        "c_gate": held["c_gate"],
        "pass_gm": admittances["pass_gm"],
        "pass_gds": admittances["pass_gds"],
        "pass_cgs": admittances["pass_cgs"],
        "pass_cgd": admittances["pass_cgd"],
        "pass_cdb": admittances["pass_cdb"],
        "beta": parts["beta"],
        "r_string": parts["r_string"],
        "c_ff": parts["c_ff"],
        "c_fb": held["c_fb"],
        "c_fb_vin": held["c_fb_vin"],
        "c_out": wire_loads()["VOUT"] + parts["c_sink_drain"],
        "sink_cd": parts["sink_cd"],
        "sink_gd": parts["sink_gd"],
    }
    path = folder / "parameters.txt"
    path.write_text("".join(f"{name} = {value:.6g}\n" for name, value in parameters.items()))
    loop = read_parameters(path, c_load=c_load)

    # transistors
    regulator, _ = run(REGULATOR.format(header=header, includes=includes, root=ROOT, cload=c_load),
                       folder, "regulator")
    (vout,) = require(regulator, ["vout_v"])
    if abs(vout - 1.2) > 0.072:
        print(f"model: VOUT is {vout:.3f} V, the regulator is not regulating", file=sys.stderr)
        return 1
    freq, measured = read_curve(folder / "psrr.txt")
    loop_freq, loop_magnitude = read_curve(folder / "loop_gain.txt")
    below = np.nonzero(loop_magnitude < 1)[0]
    if not len(below) or below[0] == 0:
        print("model: the transistors' loop gain at SENSE has no crossover", file=sys.stderr)
        return 1
    k = below[0]
    crossing = math.exp(np.interp(0.0, [math.log(loop_magnitude[k]), math.log(loop_magnitude[k - 1])],
                                  [math.log(loop_freq[k]), math.log(loop_freq[k - 1])]))

    # model
    modelled = psrr_db(loop, freq)
    np.savetxt(folder / "psrr_model.txt", np.column_stack([freq, modelled]), fmt="%.6g",
               header="frequency_hz model_psrr_db")
    for label, target in (("1k", 1e3), ("100k", 1e5), ("1m", 1e6)):
        print(f"psrr_{label}_db = {at_frequency(freq, measured, target):.3f}")
        print(f"psrr_{label}_model_db = {at_frequency(freq, modelled, target):.3f}")
    predicted = crossover_hz(loop)
    print(f"crossover_mhz = {crossing / 1e6:.4f}")
    print(f"crossover_model_mhz = {predicted / 1e6:.4f}")
    print(f"crossover_error_pct = {abs(predicted - crossing) / crossing * 100:.2f}")
    offsets = matching(values)
    print(f"offset_vout_sigma_mv = {offset_sigma(offsets) / loop.beta * 1e3:.3f}")
    print(f"offset_drift_cold_mv = {offset_drift(offsets, -40.0) / loop.beta * 1e3:.3f}")
    for label, target in (("1k", 1e3), ("100k", 1e5)):
        error = agreement_db(at_frequency(freq, modelled, target), at_frequency(freq, measured, target))
        print(f"psrr_{label}_error_db = {error:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
