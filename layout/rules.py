"""Our own check of LU.b and the wide-metal spacing rules of SG13G2 on a GDS."""
import argparse
import math
import sys
from collections import namedtuple

import klayout.db as db

# GDS layers, from the kit's sg13g2.lyp
LAYERS = {"Activ": (1, 0), "Cont": (6, 0), "nSD.block": (7, 21), "Metal1": (8, 0), "Metal2": (10, 0),
          "pSD": (14, 0), "IND": (27, 0), "Metal3": (30, 0), "NWell": (31, 0), "PWell.block": (46, 21),
          "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}
REQUIRED = {"Activ", "NWell", "pSD", "Metal1", "Metal2"}

# LU.b
LU_B_LIMIT = 20.0
CIRCLE_POINTS = 512   # inscribed, so a distance reads at most 5 nm high at 260 um

# Wide-metal spacing as the kit's main_rules.md states it (M1.e/f, Mn.e/f, TM2.bR): "min. space of
# lines if at least one line is wider than W and the parallel run is more than L". We read W as the
# width of the wide line alone, its neighbour may be narrow, and L as the overlap of the facing edges
# along the part that is wider than W; a pair under both .e and .f is held to the larger space.
Tier = namedtuple("Tier", "rule width run space")
Group = namedtuple("Group", "figure title layers tiers")
GROUPS = [
    Group("metal1", "Metal1", ["Metal1"], [Tier(".e", 0.3, 1.0, 0.22), Tier(".f", 10.0, 10.0, 0.6)]),
    Group("metal2_5", "Metal2 to Metal5", ["Metal2", "Metal3", "Metal4", "Metal5"],
          [Tier(".e", 0.39, 1.0, 0.24), Tier(".f", 10.0, 10.0, 0.6)]),
    Group("topmetal2", "TopMetal2", ["TopMetal2"], [Tier(".bR", 5.0, 50.0, 5.0)]),
]
RULE_PREFIX = {"Metal1": "M1", "Metal2": "M2", "Metal3": "M3", "Metal4": "M4", "Metal5": "M5", "TopMetal2": "TM2"}
SEARCH = 5.0          # um beyond the required space, where a margin is still measured

Finding = namedtuple("Finding", "lines violated")


class RuleError(Exception):
    pass


# input

def load(path, cell_name=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from None
    if cell_name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path} has {len(tops)} top cells, name one with --cell")
        return layout, tops[0]
    cell = layout.cell(cell_name)
    if cell is None:
        raise RuleError(f"no cell {cell_name} in {path}")
    return layout, cell


def check_ports(layout, cell, netlist):
    """The netlist's subcircuit of this cell, and each of its ports labelled in the cell's top level."""
    try:
        text = open(netlist).read()
    except OSError as error:
        raise RuleError(f"cannot read {netlist}: {error}") from None
    ports = None
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell.name:
            ports = words[2:]
            break
    if ports is None:
        raise RuleError(f"{netlist} holds no subcircuit {cell.name}")
    labels = set()
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            labels.add(shape.text.string)
    missing = [port for port in ports if port not in labels]
    if missing:
        raise RuleError(f"ports of {netlist} without a label in {cell.name}: " + " ".join(missing))
    print(f"{len(ports)} ports of {cell.name} in the netlist, each labelled in the layout")


def read_layers(layout, cell):
    """Merged region per layer; an optional layer missing from the file is empty."""
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            if name in REQUIRED:
                raise RuleError(f"layer {name} ({layer}/{datatype}) is not in the file")
            regions[name] = db.Region()
        else:
            regions[name] = db.Region(cell.begin_shapes_rec(index)).merged()
    return regions


def um(value, dbu):
    return f"{value * dbu:.3f}"


def at(point, dbu):
    return f"({point.x * dbu:.3f}, {point.y * dbu:.3f}) um"


# LU.b

def circle(radius):
    step = 2 * math.pi / CIRCLE_POINTS
    return db.Polygon([db.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
                       for k in range(CIRCLE_POINTS)])


def beyond(nplus, ties, radius):
    """N+ area farther than radius from every tie."""
    return nplus - ties.minkowski_sum(circle(radius))


def farthest(nplus, ties, start):
    """Largest distance from N+ to its nearest tie, to 1 dbu, and the N+ left just short of it."""
    low, high, left = 0, start, nplus
    while not (rest := beyond(nplus, ties, high)).is_empty():
        low, high, left = high, 2 * high, rest

    while high - low > 1:
        middle = (low + high) // 2
        rest = beyond(nplus, ties, middle)
        if rest.is_empty():
            high = middle
        else:
            low, left = middle, rest
    return high, next(left.each()).bbox().center()


def lu_b(layers, dbu):
    # the kit's PWell: outside NWell and PWell:block
    not_pwell = layers["NWell"] + layers["PWell.block"]
    nplus = layers["Activ"] - layers["pSD"] - layers["nSD.block"] - not_pwell
    # The kit's own deck takes any pSD Activ in PWell as a tie; we also ask for a contact in it.
    ties = ((layers["Activ"] & layers["pSD"]) - not_pwell).interacting(layers["Cont"])

    if nplus.is_empty():
        return Finding(["LU.b: no N+ area outside an n-well, nothing to judge"], False)
    if ties.is_empty():
        return Finding(["LU.b: N+ area outside an n-well but no substrate tie with a contact"], True)

    worst, point = farthest(nplus, ties, round(LU_B_LIMIT / dbu))
    return Finding([f"lu_b_worst_um = {um(worst, dbu)}",
                    f"LU.b worst at {at(point, dbu)}, {LU_B_LIMIT:g} um allowed"], worst > round(LU_B_LIMIT / dbu))


# wide-metal spacing

def wide_part(region, width, dbu):
    """Parts of the region wider than width."""
    half = round(width / 2 / dbu)
    return region.sized(-half).sized(half)


def wide_pairs(metal, wide, tier, dbu):
    """Edge pairs from a wide part to any metal within the search, over a run above the tier's."""
    window = round((tier.space + SEARCH) / dbu)
    run = round(tier.run / dbu) + 1
    # Shielding stays off: with it, a wide line's copy in the metal hides it from the other wide
    # line, so two wide lines never meet (the kit's deck misses them so). Without it a pair also
    # counts across a shape between the two, as the rule's wording reads.
    return metal.separation_check(wide, window, metrics=db.Region.Projection, min_projection=run, shielded=False)


def wide_space(layers, group, dbu):
    places, wide_drawn = [], False
    for name in group.layers:
        metal = layers[name]
        # the kit does not judge TopMetal2 inside IND
        source = metal - layers["IND"] if name == "TopMetal2" else metal
        for tier in group.tiers:
            wide = wide_part(source, tier.width, dbu)
            if wide.is_empty():
                continue
            wide_drawn = True
            required = round(tier.space / dbu)
            rule = RULE_PREFIX[name] + tier.rule
            for pair in wide_pairs(metal, wide, tier, dbu).each():
                places.append((pair.distance() - required, pair, rule, tier.space))

    first = group.tiers[0]
    if not wide_drawn:
        return Finding([f"{group.title}: no line wider than {first.width:g} um drawn, nothing to judge"], False)
    if not places:
        return Finding([f"{group.title}: no neighbour beside a wide line over a run above {first.run:g} um "
                        f"within {SEARCH:g} um of its required space, margin above {SEARCH:g} um"], False)

    margin, pair, rule, space = min(places, key=lambda place: place[0])
    return Finding([f"{group.figure}_wide_space_margin_um = {um(margin, dbu)}",
                    f"{group.title} wide space worst at {at(pair.bbox().center(), dbu)}: "
                    f"{um(pair.distance(), dbu)} um apart, {space:g} um required ({rule})"], margin < 0)


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing of an SG13G2 GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check, default the single top cell")
    parser.add_argument("--netlist", help="extracted netlist whose ports must be labelled in the cell")
    args = parser.parse_args(argv)

    try:
        layout, cell = load(args.gds, args.cell)
        layers = read_layers(layout, cell)
        if args.netlist:
            check_ports(layout, cell, args.netlist)
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    findings = [lu_b(layers, layout.dbu)] + [wide_space(layers, group, layout.dbu) for group in GROUPS]
    for finding in findings:
        print("\n".join(finding.lines))
    return 1 if any(finding.violated for finding in findings) else 0


if __name__ == "__main__":
    sys.exit(main())
