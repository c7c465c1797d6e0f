"""Layout of murlo_core (bias, error amplifier, trimmed divider) from the SG13_dev PCells."""
import os
import shutil
import sys
import tempfile
from collections import namedtuple

KLAYOUT_TECH = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
sys.path[:0] = [KLAYOUT_TECH + "/python", KLAYOUT_TECH + "/python/pycell4klayout-api/source/python"]
import klayout.db as db  # noqa: E402

# The kit's PCell library writes each preprocessed module to one fixed name in the temp
# folder and deletes it after import, so two drawings at once (the fault copies) race and
# one exits. Each drawing imports it from a temp folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="murlo_pcells_")
try:
    import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev
finally:
    shutil.rmtree(tempfile.tempdir)
    tempfile.tempdir = None

GDS = "build/gds/murlo_core.gds"
PNG = "doc/murlo_core.png"

# unit counts and sizes (um)
PAIR_FINGERS = 60            # each side of the input pair
PAIR_FINGER_W = 10.0
PAIR_L = 0.5
PAIR_ROWS = 2
PB_UNIT = (8.0, 2.0)         # PMOS unit of the PB mirror
NB_UNIT = (2.0, 2.0)         # NMOS unit of the NB mirror
TAIL_UNITS = 3
TOP_FINGER = (12.25, 6.0)    # top mirror, four fingers a side
TOP_PATTERN = "ommoommo"     # o for xtop_o, m for xtop_m
SINK_FINGER = (13.5, 16.0)   # fold sinks, four fingers a side
SINK_PATTERN = "omommomo"    # o for xsink_o, m for xsink_m
SINK_REFERENCE = (4.0, 16.0)
BIAS_MIRROR_UNITS = 4        # xm2 against the one unit of xm1
WEAK_UNIT = (0.5, 50.0)      # one of the start-up's weak pull-up PMOS
WEAK_UNITS = 4
CASCODE_FINGER_W = 10.0
CASCODE_FINGERS = 15         # each of xcas_m and xcas_o
DIVIDER_UNITS = 216
DIVIDER_TAP_TOP = 116        # units below the tap of code 0000
TRIM_BITS = 4
DIVIDER_UNIT_W = 3.0
DIVIDER_UNIT_L = 4.0
DIVIDER_ROWS = 9             # odd, so that the taps in the middle stay inside one row
BIAS_RESISTOR_W = 0.5
BIAS_RESISTOR_L = 142.0
BIAS_RESISTOR_SEGMENTS = 5   # odd, so that its ends sit at the bottom and the top

# capacitors, side, top plate, bottom plate, from the bottom of each column
INNER_CAPACITORS = [         # beside the spine, so that FB and fold_o stay short
    (32.0, "FB", "SENSE"),
    (35.0, "fold_o", "CC"),
    (35.0, "cc_slow", "CC"),
]
OUTER_CAPACITORS = [         # their plates cross under the inner column on Metal4
    (10.0, "su", "VSS"),
    (26.0, "ncas", "VSS"),
    (32.0, "NB", "VSS"),
    (32.0, "PB", "VIN"),
]
ZERO_RESISTOR = (0.5, 29.0, "fold_o", "cc_slow")   # xrz, w, l, bottom end, top end

# pitches and clearances (um)
RAIL_W = 2.0                 # VIN, VSS and tail rails
ACTIV_Y = RAIL_W + 1.4       # active area above the rail
DEVICE_GAP = 1.2             # active area to the next device
TRACK_PITCH = 0.6
WIRE = 0.3
DIVIDER_PITCH = max(DIVIDER_UNIT_W + 1.4, 2.4)   # 2.4 um fits one tree switch per tap
DIVIDER_ROW_PITCH = DIVIDER_UNIT_L + 1.6
CAPACITOR_GAP = 1.5
SPINE_GAP = 0.4
STACK_PITCH = 2.0            # devices stacked in one column

# spines of vertical Metal3 trunks, from left to right; VSS sits between GATE and FB
LEFT_SPINE = ["VIN", "PB", "NB", "nfold", "su", "dead", "pcas", "bias_ncas", "bias_n2", "ncas", "mirror", "GATE", "VSS",
              "SENSE", "FB", "fold_o", "fold_m", "tail"]
RIGHT_SPINE = ["nr"] + [f"{name}{bit}" for bit in reversed(range(TRIM_BITS)) for name in ("n", "u", "tb", "t")]
WIDE = {"VIN", "VSS"}
RIGHT_PORTS = {"TRIM3", "TRIM2", "TRIM1", "TRIM0", "VREF", "NB", "GATE"}

LAYERS = {"GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
          "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
          "Metal2.label": (10, 25)}

layout = db.Layout()
layout.dbu = 0.001
core = layout.create_cell("murlo_core")
variants = {}
trunk_joins = {net: [] for net in LEFT_SPINE + RIGHT_SPINE}   # y of each wire that meets a trunk


# drawing primitives

def snap(value):
    """To the 5 nm drawing grid."""
    return round(value / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    x1, y1, x2, y2 = snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))
    core.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))


def horizontal(layer, x1, x2, y, width=WIRE):
    box(layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vertical(layer, x, y1, y2, width=WIRE):
    box(layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


def place(pcell, params, x, y, mirror=False):
    """One PCell variant at (x, y); mirror flips it about its x axis."""
    key = (pcell, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(pcell, "SG13_dev", params)
    trans = db.DTrans(db.DTrans.M0 if mirror else db.DTrans.R0, db.DVector(snap(x), snap(y)))
    core.insert(db.DCellInstArray(variants[key].cell_index(), trans))


def via(bottom, top, x, y, columns=1, rows=1, pads=()):
    """Via stack; pads lists the layers that get a pad of minimum area, where no wire passes."""
    place("via_stack", {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows}, x, y)
    for layer in pads:
        box(layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


# MOS devices

# x fixes a device's left edge; y > 0 moves its active area y away from the rail, into the column of the device before
Mos = namedtuple("Mos", "kind w l fingers drain gate source x y", defaults=(None, 0.0))


def unit(kind, size, drain, gate, source, fingers=1):
    return Mos(kind, size[0], size[1], fingers, drain, gate, source)


def activ_width(device):
    return device.fingers * (device.l + 0.38) + 0.3


def strip_x(device, index):
    """Centre of source/drain strip index, from the device's left edge."""
    return 0.15 + index * (device.l + 0.38)


def finger_x(device, index):
    return 0.34 + index * (device.l + 0.38)


def mos_pins(device, x):
    """(net, x, height above the active area's bottom) of gate, source and drain."""
    if device.fingers == 1:
        source_y = drain_y = device.w / 2
    else:
        source_y, drain_y = device.w / 4, 3 * device.w / 4
    return [(device.gate, x - 0.45, -0.4), (device.source, x + strip_x(device, 0), source_y),
            (device.drain, x + strip_x(device, 1), drain_y)]


def draw_mos(device, x, level):
    """Device with its active area's bottom at level(0); level maps heights to y."""
    params = {"w": f"{device.w * device.fingers:g}u", "l": f"{device.l:g}u", "ng": str(device.fingers)}
    place("pmosHV" if device.kind == "p" else "nmosHV", params, x, level(0), mirror=level(1) < level(0))

    # gate bar and contact
    box("GatPoly", x - 0.6, level(-0.62), x + finger_x(device, device.fingers - 1) + device.l, level(-0.18))
    box("Cont", x - 0.53, level(-0.48), x - 0.37, level(-0.32))
    gate, source, drain = mos_pins(device, x)
    via("Metal1", "Metal3", gate[1], level(gate[2]), pads=("Metal1", "Metal2"))

    # source and drain straps
    if device.fingers == 1:
        for _, pin_x, height in (source, drain):
            via("Metal1", "Metal3", pin_x, level(height), pads=("Metal2",))
        return
    for first, (_, pin_x, height) in enumerate((source, drain)):
        for index in range(first, device.fingers + 1, 2):
            via("Metal1", "Metal2", x + strip_x(device, index), level(height))
        horizontal("Metal2", x + strip_x(device, 0), x + strip_x(device, device.fingers), level(height))
        via("Metal2", "Metal3", pin_x, level(height))


# channels of horizontal Metal2 tracks

def spine_x(net):
    return spine_positions[net]


def pack(spans):
    """Spans (net, x1, x2) into tracks, first fit from the left; returns net -> track index."""
    ends, tracks = [], {}
    for net, x1, x2 in sorted(spans, key=lambda span: span[1]):
        index = next((i for i, end in enumerate(ends) if x1 > end + TRACK_PITCH), len(ends))
        if index == len(ends):
            ends.append(x2)
        ends[index] = x2
        tracks[net] = index
    return tracks


def channel_spans(pins):
    """Each net's span over its pins, stretched to its trunk or to the right edge for a port."""
    spans = {}
    for net, x, _ in pins:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    for net, (low, high) in spans.items():
        if net in LEFT_SPINE:
            low = spine_x(net)
        if net in RIGHT_SPINE:
            high = spine_x(net)
        if net in RIGHT_PORTS:
            high = right_edge
        spans[net] = (low, high)
    return [(net, low, high) for net, (low, high) in spans.items()]


def draw_channel(pins, tracks, level):
    """Tracks at level(i * TRACK_PITCH) and a Metal3 stub up from each pin."""
    for net, low, high in channel_spans(pins):
        y = level(tracks[net] * TRACK_PITCH)
        horizontal("Metal2", low, high, y)
        for trunk in (LEFT_SPINE, RIGHT_SPINE):
            if net in trunk:
                via("Metal2", "Metal3", spine_x(net), y)
                trunk_joins[net].append(y)
        if net in RIGHT_PORTS:
            label(net, right_edge - 0.2, y)
    for net, x, y in pins:
        y_track = level(tracks[net] * TRACK_PITCH)
        vertical("Metal3", x, y, y_track)
        via("Metal2", "Metal3", x, y_track)


def label(net, x, y):
    core.shapes(layout.layer(*LAYERS["Metal2.label"])).insert(db.DText(net, x, y))


# rows of devices over a rail

def row_positions(devices, x):
    positions = []
    for device in devices:
        if device.y:
            x = positions[-1]
        elif device.x is not None:
            x = device.x
        positions.append(x)
        x += activ_width(device) + DEVICE_GAP
    return positions


def rail(net, x1, x2, y, tap):
    """Metal2 rail of RAIL_W centred at y over a substrate or well tie strip from x1 to x2."""
    length = round(x2 - x1)
    place(tap, {"w": f"{length}u", "l": "1u"}, x1, y - 0.5)
    count = max(2, length // 4)
    for index in range(count):
        via("Metal1", "Metal2", x1 + 0.5 + index * (length - 1) / (count - 1), y)
    horizontal("Metal2", x1, x2, y, RAIL_W)
    horizontal("Metal2", spine_x(net) if net in LEFT_SPINE else x1, x1, y, RAIL_W)
    if net in LEFT_SPINE:
        via("Metal2", "Metal3", spine_x(net), y, columns=3 if net in WIDE else 1, rows=3)
        trunk_joins[net].append(y)


def draw_row(devices, y, rail_net, flip=False, drops=None):
    """Devices over a rail, and the channel of their other nets above (below, flipped); returns the top.

    drops maps nets that run straight down to a point under the row (the divider's taps) to its y.
    """
    drops = drops or {}
    positions = row_positions(devices, x_devices)
    tallest = max(device.y + device.w for device in devices)
    pins = [(net, pin_x, ACTIV_Y + device.y + height) for device, x in zip(devices, positions)
            for net, pin_x, height in mos_pins(device, x)]

    # a net whose pins all sit in one column of stacked devices is joined there
    columns = {}
    for net, pin_x, height in pins:
        columns.setdefault(net, []).append((pin_x, height))
    local = {net: spots[0][1] for net, spots in columns.items()
             if len(spots) > 1 and len({pin_x for pin_x, _ in spots}) == 1 and net not in LEFT_SPINE + RIGHT_SPINE}
    channel = [pin for pin in pins if pin[0] != rail_net and pin[0] not in drops and pin[0] not in local]
    tracks = pack(channel_spans(channel))
    channel_y = ACTIV_Y + tallest + 1.2
    row_height = channel_y + len(set(tracks.values())) * TRACK_PITCH + 0.8
    origin, sign = (y + row_height, -1) if flip else (y, 1)

    def level(height):
        return origin + sign * height

    x1, x2 = positions[0] - 1.2, positions[-1] + activ_width(devices[-1]) + 1.0
    rail(rail_net, x1, x2, level(RAIL_W / 2), "ntap1" if devices[0].kind == "p" else "ptap1")
    if rail_net in WIDE:
        horizontal("Metal2", x2, right_edge, level(RAIL_W / 2), RAIL_W)
        label(rail_net, right_edge - 0.2, level(RAIL_W / 2))
    box("ThickGateOx", x1, level(ACTIV_Y - 1.0), x2, level(ACTIV_Y + tallest + 0.8))
    if devices[0].kind == "p":
        box("NWell", x1 - 0.8, level(-0.2), x2 + 0.8, level(ACTIV_Y + tallest + 1.0))
    for device, x in zip(devices, positions):
        draw_mos(device, x, lambda height: level(ACTIV_Y + device.y + height))

    for net, x, height in pins:
        if net == rail_net:
            vertical("Metal3", x, level(height), level(RAIL_W / 2))
            via("Metal2", "Metal3", x, level(RAIL_W / 2))
        elif net in drops:
            vertical("Metal3", x, level(height), drops[net])
        elif net in local:
            vertical("Metal3", x, level(height), level(local[net]))
    draw_channel([(net, x, level(height)) for net, x, height in channel], tracks,
                 lambda height: level(channel_y + height))
    return y + row_height


# input pair, two rows in their own well

def pair_pattern(row):
    """A or B for each two-finger unit of a row: ABBA over BAAB."""
    units = PAIR_FINGERS // PAIR_ROWS
    pattern = ["ABBA"[index % 4] for index in range(units)]
    return pattern if row % 2 == 0 else ["B" if side == "A" else "A" for side in pattern]


def draw_pair_row(x, origin, sign, row):
    """One row of the pair with a dummy finger at each end; gate bars and the channel face the other row."""
    pattern = pair_pattern(row)
    fingers = 2 * len(pattern) + 2
    device = Mos("p", PAIR_FINGER_W, PAIR_L, fingers, "", "", "tail")

    def level(height):
        return origin + sign * height

    top = ACTIV_Y + PAIR_FINGER_W
    place("pmosHV", {"w": f"{PAIR_FINGER_W * fingers:g}u", "l": f"{PAIR_L:g}u", "ng": str(fingers)},
          x, level(ACTIV_Y), mirror=sign < 0)
    rail("tail", x - 0.6, x + activ_width(device) + 0.6, level(RAIL_W / 2), "ntap1")

    # straps: tail on the sources, fold_m on the drains of A, fold_o on those of B
    straps = {"tail": ACTIV_Y + 2.0, "fold_m": ACTIV_Y + 5.0, "fold_o": ACTIV_Y + 8.0}
    for index in range(fingers + 1):
        if index in (0, fingers) or index % 2:
            net = "tail"
        else:
            net = "fold_m" if pattern[index // 2 - 1] == "A" else "fold_o"
        via("Metal1", "Metal2", x + strip_x(device, index), level(straps[net]))
    for net, height in straps.items():
        horizontal("Metal2", spine_x(net), x + strip_x(device, fingers), level(height), 0.6)
        via("Metal2", "Metal3", spine_x(net), level(height), rows=2)
        trunk_joins[net].append(level(height))

    # gate bars: one a unit, one a dummy finger
    near, far = level(top + 1.4), level(top + 2.0)
    tracks = {"A": near, "B": far} if row % 2 == 0 else {"A": far, "B": near}
    for index, side in enumerate(pattern):
        first = 2 * index + 1
        box("GatPoly", x + finger_x(device, first), level(top + 0.18), x + finger_x(device, first + 1) + PAIR_L,
            level(top + 0.62))
        contact_x = x + finger_x(device, first + row % 2) + PAIR_L / 2
        box("Cont", contact_x - 0.08, level(top + 0.32), contact_x + 0.08, level(top + 0.48))
        box("Metal1", contact_x - 0.15, level(top + 0.25), contact_x + 0.15, level(top + 0.55))
        vertical("Metal1", contact_x, level(top + 0.4), tracks[side], 0.2)
        via("Metal1", "Metal2", contact_x, tracks[side])
    for finger, strip in ((0, 0), (fingers - 1, fingers)):
        finger_left = x + finger_x(device, finger)
        box("GatPoly", finger_left, level(top + 0.18), finger_left + PAIR_L, level(top + 0.62))
        box("Cont", finger_left + PAIR_L / 2 - 0.08, level(top + 0.32), finger_left + PAIR_L / 2 + 0.08,
            level(top + 0.48))
        strip_centre, contact_x = x + strip_x(device, strip), finger_left + PAIR_L / 2
        box("Metal1", strip_centre - 0.08, level(top - 0.2), strip_centre + 0.08, level(top + 0.55))
        box("Metal1", strip_centre, level(top + 0.25), contact_x, level(top + 0.55))
        box("Metal1", contact_x - 0.15, level(top + 0.25), contact_x + 0.15, level(top + 0.55))
    return x + activ_width(device)


def draw_pair(y):
    """Both rows, FB and VREF between them; returns the top."""
    middle = ACTIV_Y + PAIR_FINGER_W + 1.7
    height = 2 * middle
    x = x_devices
    right = draw_pair_row(x, y, 1, 0)
    draw_pair_row(x, y + height, -1, 1)
    box("ThickGateOx", x - 1.0, y + ACTIV_Y - 1.0, right + 1.0, y + height - ACTIV_Y + 1.0)
    box("NWell", x - 1.4, y - 0.2, right + 1.4, y + height + 0.2)
    feedback_y, reference_y = y + middle - 0.3, y + middle + 0.3
    horizontal("Metal2", spine_x("FB"), right_edge, feedback_y)    # out beside VREF to the sink
    via("Metal2", "Metal3", spine_x("FB"), feedback_y)
    trunk_joins["FB"].append(feedback_y)
    label("FB", right_edge - 0.2, feedback_y)
    horizontal("Metal2", x, right_edge, reference_y)
    label("VREF", right_edge - 0.2, reference_y)
    return y + height


# divider, 216 units in a serpentine with a dummy at each row end

def unit_x(row, index):
    """Left edge of unit index of a row; slots 0 and the last hold the dummies, odd rows run right to left."""
    per_row = DIVIDER_UNITS // DIVIDER_ROWS
    slot = index + 1 if row % 2 == 0 else per_row - index
    return x_devices + slot * DIVIDER_PITCH


def divider_node(node):
    """(x, y) of node, the joint with node units below it; inside a row, the middle of its jumper."""
    per_row = DIVIDER_UNITS // DIVIDER_ROWS
    row, index = divmod(node, per_row)
    at_top = node % 2 == 1
    if node == DIVIDER_UNITS:
        row, index = row - 1, per_row
    left = unit_x(row, min(index, per_row - 1))
    if 0 < index < per_row:
        left = (left + unit_x(row, index - 1)) / 2
    bottom = divider_y + row * DIVIDER_ROW_PITCH
    return left + DIVIDER_UNIT_W / 2, bottom + DIVIDER_UNIT_L + 0.28 if at_top else bottom - 0.28


def draw_divider():
    """Units, jumpers, turnarounds, dummies, the ends and a via up at each tap."""
    per_row = DIVIDER_UNITS // DIVIDER_ROWS
    params = {"w": f"{DIVIDER_UNIT_W:g}u", "l": f"{DIVIDER_UNIT_L:g}u"}
    head = 0.15
    for row in range(DIVIDER_ROWS):
        bottom = divider_y + row * DIVIDER_ROW_PITCH
        for index in range(-1, per_row + 1):
            x = unit_x(row, index)
            place("rppd", params, x, bottom)
            if index in (-1, per_row):
                for y in (bottom - 0.28, bottom + DIVIDER_UNIT_L + 0.28):
                    via("Metal1", "Metal2", x + DIVIDER_UNIT_W / 2, y)
    top_head = divider_y + (DIVIDER_ROWS - 1) * DIVIDER_ROW_PITCH + DIVIDER_UNIT_L + 0.28
    for index in (-1, per_row):
        vertical("Metal2", unit_x(0, index) + DIVIDER_UNIT_W / 2, RAIL_W / 2, top_head)

    # jumpers inside the rows, turnarounds between them on Metal2
    for node in range(1, DIVIDER_UNITS):
        x, y = divider_node(node)
        row, index = divmod(node, per_row)
        if index:
            horizontal("Metal1", unit_x(row, index - 1) + DIVIDER_UNIT_W / 2, unit_x(row, index) + DIVIDER_UNIT_W / 2,
                  y, 2 * head)
            continue
        below = divider_y + (row - 1) * DIVIDER_ROW_PITCH
        lower_y = below + DIVIDER_UNIT_L + 0.28 if node % 2 else below - 0.28
        for head_y in (lower_y, y):
            via("Metal1", "Metal2", x, head_y)
        vertical("Metal2", x, lower_y, y)

    # ends: VSS to the rail, SENSE up to its line
    x, y = divider_node(0)
    via("Metal1", "Metal2", x, y)
    vertical("Metal2", x, RAIL_W / 2, y)
    x, y = divider_node(DIVIDER_UNITS)
    via("Metal1", "Metal2", x, y)
    vertical("Metal2", x, y, sense_y)
    horizontal("Metal2", spine_x("SENSE"), right_edge, sense_y)
    via("Metal2", "Metal3", spine_x("SENSE"), sense_y)
    trunk_joins["SENSE"].append(sense_y)
    label("SENSE", right_edge - 0.2, sense_y)

    for code in range(2 ** TRIM_BITS):
        node = DIVIDER_TAP_TOP - code
        assert node % per_row, "a tap on a turnaround"
        via("Metal1", "Metal3", *divider_node(node), pads=("Metal2",))


def draw_bias_resistor(x):
    """xr1 in series segments from VSS at the bottom left to nr at the top right."""
    length = BIAS_RESISTOR_L / BIAS_RESISTOR_SEGMENTS
    bottom = divider_y

    def centre(segment):
        return x + segment * (BIAS_RESISTOR_W + 1.0) + BIAS_RESISTOR_W / 2

    for segment in range(BIAS_RESISTOR_SEGMENTS):
        place("rppd", {"w": f"{BIAS_RESISTOR_W:g}u", "l": f"{length:g}u"}, centre(segment) - BIAS_RESISTOR_W / 2,
              bottom)
    for segment in range(BIAS_RESISTOR_SEGMENTS - 1):
        y = bottom + length + 0.28 if segment % 2 == 0 else bottom - 0.28
        horizontal("Metal1", centre(segment), centre(segment + 1), y)
    via("Metal1", "Metal2", centre(0), bottom - 0.28)
    vertical("Metal2", centre(0), RAIL_W / 2, bottom - 0.28)
    nr_y = bottom + length + 0.28
    horizontal("Metal1", spine_x("nr"), centre(BIAS_RESISTOR_SEGMENTS - 1), nr_y)
    via("Metal1", "Metal3", spine_x("nr"), nr_y, pads=("Metal2",))
    trunk_joins["nr"].append(nr_y)


# capacitors in two columns, plates to the left spine on Metal4

def free_y(low, high, preferred, width, lines):
    """The y nearest preferred in low..high where a Metal4 line of width clears lines, (y, width) each."""
    steps = range(round((high - low) / 0.1) + 1)
    for y in sorted((low + step * 0.1 for step in steps), key=lambda y: abs(y - preferred)):
        if all(abs(y - other) >= (max(width, 1.2) + max(other_width, 1.2)) / 2 + 0.6 for other, other_width in lines):
            return y
    raise ValueError(f"no room for a plate line between {low:.1f} and {high:.1f}")


def draw_column(x, capacitors, lines, plates):
    """Capacitors stacked from the bottom at x; lines collects each Metal4 line, plates the ends of local ones.

    A plate line that would cross an earlier column's line is moved along its plate edge.
    """
    y, crossing = 0.0, list(lines)
    cc_tabs = []
    for side, top_net, bottom_net in capacitors:
        place("cmim", {"w": f"{side:g}u", "l": f"{side:g}u"}, x, y + 0.6)
        right = x + side
        low, high = y + 1.6, y + side - 0.4
        top_y = free_y(low, high, y + 0.6 + 0.75 * side, RAIL_W if top_net in WIDE else 0.6, crossing)
        box("TopMetal1", right - 1.0, top_y - 0.9, right + 4.2, top_y + 0.9)
        via("Metal4", "TopMetal1", right + 3.3, top_y, columns=2, rows=2)
        tabs = [(top_net, right + 3.3, top_y)]
        if bottom_net in LEFT_SPINE:
            width = RAIL_W if bottom_net in WIDE else 0.6
            bottom_y = free_y(low, high, y + 0.6 + 0.25 * side, width, crossing + [(top_y, 0.6)])
            box("Metal5", right, bottom_y - 0.6, right + 2.6, bottom_y + 0.6)
            via("Metal4", "Metal5", right + 2.0, bottom_y, columns=2, rows=2)
            tabs.append((bottom_net, right + 2.0, bottom_y))
        elif bottom_net == "CC":
            bottom_y = y + 0.6 + 0.25 * side
            box("Metal5", x - 0.6, bottom_y - 0.6, x - 2.6, bottom_y + 0.6)
            via("Metal2", "Metal5", x - 2.0, bottom_y, columns=2, rows=2)
            lines.append((bottom_y, 1.2))
            cc_tabs.append(bottom_y)
        for net, tab_x, tab_y in tabs:
            if net not in LEFT_SPINE:
                plates[net] = (tab_x, tab_y)
                lines.append((tab_y, 0.6))
                continue
            width = RAIL_W if net in WIDE else 0.6
            horizontal("Metal4", tab_x, spine_x(net), tab_y, width)
            cuts = 3 if net in WIDE else 1
            via("Metal3", "Metal4", spine_x(net), tab_y, columns=cuts, rows=cuts)
            trunk_joins[net].append(tab_y)
            lines.append((tab_y, width))
        y += side + 1.2 + CAPACITOR_GAP

    # both Cc bottom plates on one CC line out to the left edge
    if cc_tabs:
        vertical("Metal2", x - 2.0, min(cc_tabs), max(cc_tabs), 0.6)
        horizontal("Metal2", 0.0, x - 2.0, min(cc_tabs), 0.6)
        label("CC", 0.2, min(cc_tabs))
    return y


def draw_zero_resistor(x, plates, lines):
    """xrz standing beside the inner column, its top end level with the cc_slow plate."""
    width, length, bottom_net, top_net = ZERO_RESISTOR
    plate_x, top_y = plates[top_net]
    bottom = top_y - 0.28 - length
    place("rppd", {"w": f"{width:g}u", "l": f"{length:g}u"}, x, bottom)
    centre, bottom_y = x + width / 2, bottom - 0.28
    via("Metal1", "Metal4", centre, top_y, pads=("Metal2", "Metal3"))
    horizontal("Metal4", plate_x, centre, top_y, 0.6)
    via("Metal1", "Metal4", centre, bottom_y, pads=("Metal2", "Metal3"))
    horizontal("Metal4", centre, spine_x(bottom_net), bottom_y, 0.6)
    via("Metal3", "Metal4", spine_x(bottom_net), bottom_y)
    trunk_joins[bottom_net].append(bottom_y)
    lines.append((bottom_y, 0.6))


def draw_capacitors():
    """Inner column and xrz first, so that the outer column's plate lines can pass between theirs."""
    lines, plates = [], {}
    inner_top = draw_column(inner_x, INNER_CAPACITORS, lines, plates)
    draw_zero_resistor(resistor_x, plates, lines)
    outer_top = draw_column(outer_x, OUTER_CAPACITORS, lines, plates)
    return max(inner_top, outer_top)


# rows of the core

def sink_row():
    """Fold sinks interleaved between dummies, their reference diode, the NB 1:4 pair, the detector.

    Wide single fingers, because ngspice's operating point did not converge with 47 fingers of
    1 um in parallel on the fold nodes of the extracted core.
    """
    sides = {"o": "fold_o", "m": "fold_m"}
    dummy = unit("n", SINK_FINGER, "VSS", "VSS", "VSS")
    row = [dummy] + [unit("n", SINK_FINGER, sides[side], "nfold", "VSS") for side in SINK_PATTERN] + [dummy]
    row.append(unit("n", SINK_REFERENCE, "nfold", "nfold", "VSS"))
    half = unit("n", NB_UNIT, "bias_n2", "NB", "nr", fingers=BIAS_MIRROR_UNITS // 2)
    return row + [half, unit("n", NB_UNIT, "NB", "NB", "VSS"), half, unit("n", NB_UNIT, "dead", "NB", "VSS")]


def cascode_row():
    """Bias cascodes and start-up pull-down, the fold cascodes and their gate bias."""
    return [
        Mos("n", 2.0, 2.0, 4, "PB", "bias_ncas", "bias_n2"),
        Mos("n", 1.0, 16.0, 1, "bias_ncas", "bias_ncas", "VSS"),
        Mos("n", 1.0, 2.0, 1, "pcas", "NB", "VSS"),
        Mos("n", 1.0, 2.0, 1, "su", "dead", "VSS"),
        Mos("n", CASCODE_FINGER_W, 0.5, CASCODE_FINGERS, "mirror", "ncas", "fold_m"),
        Mos("n", CASCODE_FINGER_W, 0.5, CASCODE_FINGERS, "GATE", "ncas", "fold_o"),
        Mos("n", 7.5, 0.5, 2, "ncas", "ncas", "nstack"),
        Mos("n", 2.0, 12.0, 1, "nstack", "ncas", "VSS"),
    ]


def divider_nmos(taps):
    """Tree switches, the first level over its taps, then the trim buffers' NMOS."""
    switch = (2.0, 0.45)
    level_1 = [unit("n", switch, f"m1_{code >> 1}", "t0" if code % 2 else "tb0", f"s{DIVIDER_TAP_TOP - code}")
               for code in range(2 ** TRIM_BITS)]
    level_1 = [device._replace(x=taps[device.source][0] - 0.15) for device in level_1]
    upper = []
    for stage in range(1, TRIM_BITS):
        for index in range(2 ** (TRIM_BITS - stage)):
            drain = "FB" if stage == TRIM_BITS - 1 else f"m{stage + 1}_{index >> 1}"
            gate = f"t{stage}" if index % 2 else f"tb{stage}"
            upper.append(unit("n", switch, drain, gate, f"m{stage}_{index}"))
    upper[0] = upper[0]._replace(x=max(device.x for device in level_1) + DIVIDER_PITCH)
    buffers = []
    for bit in reversed(range(TRIM_BITS)):
        buffers += [
            unit("n", (2.0, 1.0), f"n{bit}", f"TRIM{bit}", "VSS"),
            unit("n", (1.0, 0.45), f"u{bit}", f"n{bit}", "VSS"),
            unit("n", (1.0, 0.45), f"tb{bit}", f"u{bit}", "VSS"),
            unit("n", (1.0, 0.45), f"t{bit}", f"tb{bit}", "VSS"),
        ]
    return sorted(level_1, key=lambda device: device.x) + upper + buffers


def pmos_row():
    """Top mirror interleaved between dummies, PB mirror, cascode bias, start-up, buffers.

    The weak pull-up is one column of long devices in series, its chain turning at alternate ends.
    """
    sides = {"o": "GATE", "m": "mirror"}
    top_dummy = unit("p", TOP_FINGER, "VIN", "VIN", "VIN")
    row = [top_dummy] + [unit("p", TOP_FINGER, sides[side], "mirror", "VIN") for side in TOP_PATTERN] + [top_dummy]

    # PB mirror, the tail units around the diode
    dummy = unit("p", PB_UNIT, "VIN", "VIN", "VIN")
    tail = unit("p", PB_UNIT, "tail", "PB", "VIN")
    row += [dummy, unit("p", PB_UNIT, "bias_n3", "PB", "VIN"), unit("p", PB_UNIT, "su", "PB", "VIN")]
    half = TAIL_UNITS // 2
    row += [tail] * (TAIL_UNITS - half) + [unit("p", PB_UNIT, "PB", "PB", "VIN")] + [tail] * half
    row += [unit("p", PB_UNIT, "nfold", "PB", "VIN"), unit("p", PB_UNIT, "ncas", "PB", "VIN"),
            Mos("p", 4.0, 2.0, 1, "bias_ncas", "PB", "VIN")]
    row += [unit("p", PB_UNIT, f"n{bit}", "PB", "VIN") for bit in reversed(range(TRIM_BITS))] + [dummy]
    row += [
        Mos("p", 8.0, 2.0, 2, "NB", "pcas", "bias_n3"),
        Mos("p", 1.0, 4.0, 1, "pcas", "pcas", "VIN"),
        Mos("p", 0.5, 2.0, 1, "NB", "su", "VIN"),
        Mos("p", 0.5, 2.0, 1, "bias_ncas", "su", "VIN"),
    ]
    chain = ["VIN"] + [f"weak{index}" for index in range(1, WEAK_UNITS)] + ["dead"]
    for index in range(WEAK_UNITS):
        near, far = chain[index], chain[index + 1]
        left, right = (near, far) if index % 2 == 0 else (far, near)
        row.append(unit("p", WEAK_UNIT, right, "VSS", left)._replace(y=index * STACK_PITCH))
    for bit in reversed(range(TRIM_BITS)):
        row += [
            Mos("p", 0.5, 2.0, 1, f"u{bit}", f"n{bit}", "VIN"),
            Mos("p", 2.0, 0.45, 1, f"tb{bit}", f"u{bit}", "VIN"),
            Mos("p", 2.0, 0.45, 1, f"t{bit}", f"tb{bit}", "VIN"),
        ]
    return row


# floor plan: capacitors and xrz, left spine, devices with the bias resistor right of the divider, right spine

def spine_positions_from(x, nets):
    positions = {}
    for net in nets:
        width = RAIL_W if net in WIDE else WIRE
        positions[net] = x + width / 2
        x += width + SPINE_GAP
    return positions, x


outer_x = 3.0
inner_x = outer_x + max(side for side, _, _ in OUTER_CAPACITORS) + 8.0
resistor_x = inner_x + max(side for side, _, _ in INNER_CAPACITORS) + 5.0
spine_positions, spine_end = spine_positions_from(resistor_x + ZERO_RESISTOR[0] + 2.0, LEFT_SPINE)
x_devices = spine_end + 1.0
divider_y = RAIL_W + 1.5
sense_y = divider_y + (DIVIDER_ROWS - 1) * DIVIDER_ROW_PITCH + DIVIDER_UNIT_L + 1.4
bias_resistor_x = unit_x(0, DIVIDER_UNITS // DIVIDER_ROWS) + DIVIDER_UNIT_W + 3.0

# the taps fix the first tree level, so the divider is placed before the rows are measured
taps = {f"s{DIVIDER_TAP_TOP - code}": divider_node(DIVIDER_TAP_TOP - code) for code in range(2 ** TRIM_BITS)}
rows = [divider_nmos(taps), sink_row(), cascode_row(), pmos_row()]
widest = max(x + activ_width(device) for devices in rows
             for device, x in zip(devices, row_positions(devices, x_devices)))
widest = max(widest, bias_resistor_x + BIAS_RESISTOR_SEGMENTS * (BIAS_RESISTOR_W + 1.0))
right_positions, right_edge = spine_positions_from(widest + 2.0, RIGHT_SPINE)
spine_positions.update(right_positions)
right_edge += 1.0


def main():
    horizontal("Metal2", spine_x("VSS"), right_edge, RAIL_W / 2, RAIL_W)
    via("Metal2", "Metal3", spine_x("VSS"), RAIL_W / 2, columns=3, rows=3)
    trunk_joins["VSS"].append(RAIL_W / 2)
    label("VSS", right_edge - 0.2, RAIL_W / 2)
    draw_divider()
    draw_bias_resistor(bias_resistor_x)
    drops = {net: y for net, (_, y) in taps.items()}
    y = draw_row(rows[0], sense_y + 1.2, "VSS", drops=drops)
    y = draw_row(rows[1], y, "VSS")
    y = draw_row(rows[2], y, "VSS")
    y = draw_pair(y + 0.6)
    y = draw_row(rows[3], y + 1.2, "VIN", flip=True)
    capacitors_top = draw_capacitors()

    # trunks
    for net, ys in trunk_joins.items():
        assert len(ys) > 1, f"trunk {net} joins nothing"
        vertical("Metal3", spine_x(net), min(ys), max(ys), RAIL_W if net in WIDE else WIRE)

    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    layout.write(GDS)
    print(f"wrote {GDS}: {right_edge:.1f} by {max(y, capacitors_top):.1f} um")
    if "--png" in sys.argv:
        import klayout.lay as lay
        view = lay.LayoutView()
        view.load_layout(GDS, True)
        view.load_layer_props(KLAYOUT_TECH + "/tech/sg13g2.lyp")
        view.max_hier()
        view.zoom_fit()
        view.save_image(PNG, 1200, int(1200 * max(y, capacitors_top) / right_edge))


main()
