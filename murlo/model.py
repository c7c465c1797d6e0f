"""Model of murlo: output error against trim code, offset, and PSRR from the loop's small signals.

Symbols follow the design notes. The loop has four nodes: VOUT, GATE, X (the source of the output
cascode, which Cc drives) and FB. VIN is the only source, of 1 V. The top mirror's ratio is a
parameter, read from the circuit. The production trim's choice of code is in murlo.trim, and the
integration of the output noise in murlo.noise.
"""

import math
from dataclasses import dataclass, fields

import numpy as np

from murlo.figures import FigureError, parse_line
from murlo.trim import TARGET, tap_ratio

VREF = 0.6
KELVIN_27C = 300.15


class ModelError(ValueError):
    pass


# parameters, taken from block simulations at one corner

@dataclass(frozen=True)
class Loop:
    gm1: float            # each device of the input pair, S
    gm_c: float           # output cascode, S
    c_x: float            # cascode source node X, F
    r_up: float           # top mirror's output device, ohm
    r_dn: float           # output cascode looking down, ohm
    x_follow: float       # X over GATE at DC, FB held
    tracking: float       # GATE over VIN with FB held, at DC
    fb_follow: float      # FB over VIN at DC, SENSE held
    c_vin_gate: float     # VIN into GATE above DC: the mirror's gate lags, the cascode bias follows
    c_vin_gate_lagging: float  # more of it, behind a pole
    tau_vin_gate: float   # that pole, s
    gm_mirror: float      # diode of the top mirror, S
    c_mirror: float       # mirror gate node, F
    mirror_ratio: float   # top mirror's current gain at DC
    cc: float             # direct part of Cc, VOUT to X, F
    cc_slow: float        # part of Cc behind Rz, F
    r_z: float            # Rz, X to Cc_slow, ohm
    c_gate: float         # GATE's own capacitance besides the pass, F
    pass_gm: float
    pass_gds: float
    pass_cgs: float       # GATE to VIN, gate-bulk included
    pass_cgd: float       # GATE to VOUT
    pass_cdb: float       # VOUT to VIN
    beta: float           # FB over VOUT at DC
    r_string: float       # divider, SENSE to VSS, ohm
    c_ff: float           # C_FF, SENSE to FB
    c_fb: float           # FB to ground: pair gate and tree
    c_fb_vin: float       # FB to VIN: the tree's gates sit at VIN
    c_out: float          # VOUT to ground besides the load
    sink_cd: float        # sink's rate capacitor, VOUT to its diode
    sink_gd: float        # sink's rate diode, S
    c_load: float = 0.0


def read_parameters(path, c_load=0.0):
    """Loop parameters from `name = value` lines; every field but c_load must be there once."""
    try:
        text = open(path).read()
    except OSError as error:
        raise ModelError(f"parameter file: {error}") from None
    names = {field.name for field in fields(Loop)} - {"c_load"}
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        try:
            parameter = parse_line(line)
        except FigureError as error:
            raise ModelError(f"{path}:{number}: {error}") from None
        if parameter is None:
            raise ModelError(f"{path}:{number}: not a `name = value` line: {line.strip()}")
        name, value = parameter
        if name not in names:
            raise ModelError(f"{path}:{number}: unknown parameter {name}")
        if name in values:
            raise ModelError(f"{path}:{number}: {name} given twice")
        values[name] = value
    missing = sorted(names - set(values))
    if missing:
        raise ModelError(f"{path}: missing " + ", ".join(missing))
    return Loop(c_load=c_load, **values)


# divider

def string_conductances(loop):
    """Conductances from FB to SENSE and from FB to VSS."""
    return 1 / (loop.r_string * (1 - loop.beta)), 1 / (loop.r_string * loop.beta)


# small-signal loop

def feedthrough(loop):
    """Current into GATE for 1 V of VIN besides R_up: the mirror-side cascode less the tail.

    Chosen so that GATE follows VIN by the measured tracking with FB held.
    """
    r_out = 1 / (1 / loop.r_up + 1 / loop.r_dn)
    return loop.tracking / r_out - 1 / loop.r_up


def fb_follow_current(loop):
    """Current into FB for 1 V of VIN at DC, chosen so that FB follows VIN by fb_follow with SENSE held."""
    g_top, g_bottom = string_conductances(loop)
    return loop.fb_follow * (g_top + g_bottom)


def lagging_capacitance(low, high):
    """A capacitance and a further one behind a pole, C + C_lag/(1 + s tau), from two admittances.

    low and high are (frequency, admittance) pairs. The imaginary parts give the capacitance at
    each frequency, and the real part at the low one the lag. With x = omega_low tau and k the
    frequency ratio, (C(low) - C(high))/(Re Y(low)/omega_low) = (k^2 - 1) x/(1 + k^2 x^2), a
    quadratic in x. Of its two roots, the one that gives the real part at the high frequency
    more closely is taken.
    """
    (f_low, y_low), (f_high, y_high) = low, high
    omega_low, omega_high = 2 * math.pi * f_low, 2 * math.pi * f_high
    c_low, c_high, q_low = y_low.imag / omega_low, y_high.imag / omega_high, y_low.real / omega_low
    k = omega_high / omega_low
    ratio = (c_low - c_high) / q_low if q_low > 0 else 0.0
    discriminant = (k * k - 1) ** 2 - 4 * (ratio * k) ** 2
    if ratio <= 0 or discriminant < 0:
        raise ModelError(f"admittances {y_low:.4g} and {y_high:.4g} fit no capacitance behind a pole")
    fits = []
    for root in (1, -1):
        x = ((k * k - 1) + root * math.sqrt(discriminant)) / (2 * ratio * k * k)
        lagging = q_low * (1 + x * x) / x
        tau = x / omega_low
        steady = c_low - lagging / (1 + x * x)
        predicted = 1j * omega_high * (steady + lagging / (1 + 1j * omega_high * tau))
        fits.append((abs(predicted.real - y_high.real), steady, lagging, tau))
    _, steady, lagging, tau = min(fits)
    return steady, lagging, tau


def compensation(loop, s):
    """Admittance of Cc from VOUT to X.

    Y_cc = s Cc + s Cc_slow/(1 + s Rz Cc_slow), so Cc + Cc_slow well below 1/(2 pi Rz Cc_slow)
    and Cc beside 1/Rz well above it. Rz's own capacitance to VSS is taken into c_x.
    """
    return s * loop.cc + s * loop.cc_slow / (1 + s * loop.r_z * loop.cc_slow)


def cascode_conductances(loop):
    """The output cascode's gds and the rest of X's conductance, from R_dn and how X follows GATE.

    X follows GATE by g_ds/(gm_c + g_ds + g_x), and R_dn is (gm_c + g_ds + g_x)/(g_ds g_x).
    """
    g_x = 1 / (loop.r_dn * loop.x_follow)
    g_ds = loop.x_follow * (loop.gm_c + g_x) / (1 - loop.x_follow)
    return g_ds, g_x


def node_matrix(loop, s, pair=None):
    """Admittance matrices over (VOUT, GATE, X, FB), one a frequency, and the currents that VIN injects.

    The pair turns FB into gm1/2 at X and k(s) gm1/2 at GATE, with the mirror's gain
    k(s) = k/(1 + s C_mirror/gm_mirror). At DC and through an ideal cascode GATE so sees
    (k + 1)/2 gm1. pair, when given, stands in for FB at the pair's gate, to open the outer loop.
    """
    s = np.atleast_1d(s)
    gm_p = loop.pass_gm
    g_ds, g_x = cascode_conductances(loop)
    g_top, g_bottom = string_conductances(loop)
    y_cc = compensation(loop, s)
    mirror = loop.mirror_ratio / (1 + s * loop.c_mirror / loop.gm_mirror)
    sink = s * loop.sink_cd * loop.sink_gd / (loop.sink_gd + s * loop.sink_cd)
    feed = g_top + s * loop.c_ff

    # FB drives gm1/2 into X, and gm1/2 through the mirror, times its ratio, into GATE
    pair_x = loop.gm1 / 2 * np.ones_like(s)
    pair_gate = mirror * loop.gm1 / 2

    # rows: currents out of VOUT, GATE, X, FB
    matrix = np.zeros(s.shape + (4, 4), dtype=complex)
    matrix[:, 0, 0] = (loop.pass_gds + feed + sink + y_cc
                       + s * (loop.pass_cdb + loop.pass_cgd + loop.c_out + loop.c_load))
    matrix[:, 0, 1] = gm_p - s * loop.pass_cgd
    matrix[:, 0, 2] = -y_cc
    matrix[:, 0, 3] = -feed
    matrix[:, 1, 0] = -s * loop.pass_cgd
    matrix[:, 1, 1] = 1 / loop.r_up + g_ds + s * (loop.pass_cgs + loop.pass_cgd + loop.c_gate)
    matrix[:, 1, 2] = -(loop.gm_c + g_ds)
    matrix[:, 2, 0] = -y_cc
    matrix[:, 2, 1] = -g_ds
    matrix[:, 2, 2] = loop.gm_c + g_ds + g_x + y_cc + s * loop.c_x
    matrix[:, 3, 0] = -feed
    matrix[:, 3, 3] = feed + g_bottom + s * (loop.c_fb + loop.c_fb_vin)
    if pair is None:
        matrix[:, 1, 3] = -pair_gate
        matrix[:, 2, 3] = -pair_x

    injected = np.zeros(s.shape + (4,), dtype=complex)
    if pair is None:
        injected[:, 0] = gm_p + loop.pass_gds + s * loop.pass_cdb
        injected[:, 1] = (1 / loop.r_up + feedthrough(loop) + s * (loop.pass_cgs + loop.c_vin_gate)
                          + s * loop.c_vin_gate_lagging / (1 + s * loop.tau_vin_gate))
        injected[:, 3] = fb_follow_current(loop) + s * loop.c_fb_vin
    else:
        injected[:, 1] = pair_gate * pair
        injected[:, 2] = pair_x * pair
    return matrix, injected


def vout_per_vin(loop, freq):
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    matrix, injected = node_matrix(loop, s)
    return np.linalg.solve(matrix, injected[..., None])[:, 0, 0]


def psrr_db(loop, freq):
    """Rejection from VIN to VOUT, positive in dB."""
    return -20 * np.log10(np.abs(vout_per_vin(loop, freq)))


def loop_gain(loop, freq):
    """Outer loop gain: a unit signal at the pair's FB input returns at FB, VIN at rest."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    matrix, injected = node_matrix(loop, s, pair=1.0)
    returned = np.linalg.solve(matrix, injected[..., None])[:, 3, 0]
    return -returned


def crossover_hz(loop, low=1e3, high=1e9, points=2000):
    """First frequency where the outer loop gain falls through 1."""
    freq = np.logspace(math.log10(low), math.log10(high), points)
    magnitude = np.abs(loop_gain(loop, freq))
    if magnitude[0] <= 1:
        raise ModelError(f"loop gain is {magnitude[0]:.3g} at {low:g} Hz, below 1")
    below = np.nonzero(magnitude < 1)[0]
    if not len(below):
        raise ModelError(f"loop gain stays above 1 up to {high:g} Hz")
    k = below[0]
    f1, f2 = freq[k - 1], freq[k]
    m1, m2 = math.log(magnitude[k - 1]), math.log(magnitude[k])
    return f1 * (f2 / f1) ** (m1 / (m1 - m2))


def agreement_db(model_db, transistor_db):
    """Distance between the model and the transistors, whichever lies higher."""
    return abs(float(model_db) - float(transistor_db))


# offset

@dataclass(frozen=True)
class Matching:
    gm1: float
    pair_sigma_vt: float          # each pair device, V
    sink_m_current: float         # A
    sink_m_gm: float
    sink_m_sigma_vt: float
    sink_o_current: float
    sink_o_gm: float
    sink_o_sigma_vt: float
    mirror_current: float         # output side of the top mirror
    mirror_gm_per_amp: float      # gm/I of the mirror's devices
    mirror_sigma_vt: float        # the pair of mirror devices together
    mirror_ratio: float           # current gain, output over input


def pelgrom_sigma(a_vt, width, length):
    """Threshold sigma of one device, a_vt in V um, sizes in um."""
    return a_vt / math.sqrt(width * length)


def offset_parts(matching):
    """Input-referred offset sigmas at FB, V: the pair, the fold sinks and the top mirror.

    A current error at GATE is cancelled by the pair through G = (k + 1)/2 gm1, with k the mirror
    ratio (gm1 at 1:1). The mirror-side sink's error gm sigma_vt reaches GATE k times over, the
    output-side sink's once, and the mirror's own error is I_out (gm/I) sigma_vt.
    """
    ratio = matching.mirror_ratio
    transconductance = (ratio + 1) / 2 * matching.gm1
    return {
        "pair": math.sqrt(2) * matching.pair_sigma_vt,
        "sink_m": ratio * matching.sink_m_gm * matching.sink_m_sigma_vt / transconductance,
        "sink_o": matching.sink_o_gm * matching.sink_o_sigma_vt / transconductance,
        "mirror": matching.mirror_current * matching.mirror_gm_per_amp * matching.mirror_sigma_vt
        / transconductance,
    }


def offset_sigma(matching):
    return math.sqrt(sum(part ** 2 for part in offset_parts(matching).values()))


def offset_drift(matching, temp_c):
    """Change of the offset sigma from 27 C to temp_c.

    The pair runs in weak inversion, so a current error refers to its input as n kT/q times the
    relative error, in proportion to absolute temperature. The pair's own threshold mismatch
    does not scale.
    """
    parts = offset_parts(matching)
    current_parts = math.sqrt(parts["sink_m"] ** 2 + parts["sink_o"] ** 2 + parts["mirror"] ** 2)
    return current_parts * ((temp_c + 273.15) / KELVIN_27C - 1)


# output error against trim code

def output(code, offset=0.0, vref=VREF):
    """VOUT at a code: FB settles at VREF plus the amplifier's offset."""
    return (vref + offset) / tap_ratio(code)


def output_error(code, offset=0.0, vref=VREF):
    return output(code, offset, vref) - TARGET
