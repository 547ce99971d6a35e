#!/usr/bin/env python3
# Layout rule margins
import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

LAYER_FILE = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# LU.b: farthest reach from N+ to a substrate tie, um
TIE_REACH_UM = 20.0

# Space beside a wide line: (rule, width above, run above, space), all in um
WIDE_LINE_RULES = {
    "Metal1": [("M1.e", 0.3, 1.0, 0.22), ("M1.f", 10.0, 10.0, 0.6)],
    "Metal2": [("M2.e", 0.39, 1.0, 0.24), ("M2.f", 10.0, 10.0, 0.6)],
    "Metal3": [("M3.e", 0.39, 1.0, 0.24), ("M3.f", 10.0, 10.0, 0.6)],
    "Metal4": [("M4.e", 0.39, 1.0, 0.24), ("M4.f", 10.0, 10.0, 0.6)],
    "Metal5": [("M5.e", 0.39, 1.0, 0.24), ("M5.f", 10.0, 10.0, 0.6)],
    "TopMetal2": [("TM2.bR", 5.0, 50.0, 5.0)],
}

# A neighbour farther than this many times the rule is not reported
SEARCH_FACTOR = 10

# Points on the circle that grows the ties; drawn inside the true circle,
# so the distance found is never below the real one (at most 0.01% above)
CIRCLE_POINTS = 256

GDS_HEADER = b"\x00\x06\x00\x02"


class MarginError(Exception):
    pass


def note(text):
    print(text, file=sys.stderr, flush=True)


def kit_layers(pdk_root=None):
    """Map 'Name.purpose' to (layer, datatype) from the kit's layer properties."""
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise MarginError("PDK_ROOT is not set, so the kit's layer table can't be found")
    path = os.path.join(root, LAYER_FILE)
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise MarginError(f"can't read the kit's layer table {path}: {error}")
    layers = {}
    for entry in tree.getroot().iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if not name or not source or "/" not in source:
            continue
        layer, datatype = source.split("@")[0].split("/")
        layers[name.strip()] = (int(layer), int(datatype))
    return layers


def drawing(layers, name):
    key = f"{name}.drawing"
    if key not in layers:
        raise MarginError(f"the kit's layer table has no {key}")
    return layers[key]


def read_layout(path, top_name=None):
    if not os.path.isfile(path):
        raise MarginError(f"{path}: no such file")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise MarginError(f"{path}: not a GDS file (no stream header)")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise MarginError(f"{path}: unreadable GDS: {error}")

    if top_name:
        cell = layout.cell(top_name)
        if cell is None:
            raise MarginError(f"{path}: no cell named {top_name}")
        return layout, cell
    tops = list(layout.top_cells())
    if not tops:
        raise MarginError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise MarginError(f"{path}: several top cells ({names}), name one with --top")
    return layout, tops[0]


def flat_region(layout, cell, layer_datatype):
    index = layout.find_layer(*layer_datatype)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def circle(radius):
    points = [
        db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                 round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)
    ]
    return db.Polygon(points)


def farthest_from(targets, ties, resolution):
    """Largest distance from any point of targets to the nearest tie, in dbu."""
    span = targets.bbox() + ties.bbox()
    low = 0
    high = int(math.hypot(span.width(), span.height())) + 1
    while high - low > resolution:
        middle = (low + high) // 2
        grown = ties.minkowski_sum(circle(middle)) if middle > 0 else ties
        if (targets - grown).is_empty():
            high = middle
        else:
            low = middle
    return high


def latchup_margin(layout, cell, layers):
    activ = flat_region(layout, cell, drawing(layers, "Activ"))
    psd = flat_region(layout, cell, drawing(layers, "pSD"))
    nwell = flat_region(layout, cell, drawing(layers, "NWell"))
    cont = flat_region(layout, cell, drawing(layers, "Cont"))
    metal1 = flat_region(layout, cell, drawing(layers, "Metal1"))

    # Split active outside the wells into N+ and contacted p+ ties
    nplus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).interacting(cont & metal1)
    note(f"LU.b: {nplus.count()} N+ areas, {ties.count()} substrate ties")
    if nplus.is_empty():
        note("LU.b: no N+ area outside the wells, nothing to measure")
        return []
    if ties.is_empty():
        raise MarginError("N+ areas but no substrate tie (p+ active outside NWell under Cont and Metal1)")

    distance = farthest_from(nplus, ties, 1) * layout.dbu
    return [("lu_b_distance_um", distance), ("lu_b_margin_um", TIE_REACH_UM - distance)]


def wide_line_margin(layout, cell, layers, name):
    dbu = layout.dbu
    metal = flat_region(layout, cell, drawing(layers, name))
    if metal.is_empty():
        note(f"{name}: no shapes")
        return []

    worst = None
    for rule, width, run, space in WIDE_LINE_RULES[name]:
        # Parts of the metal wider than the rule's width
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        wide_edges = wide.edges()
        run_dbu = round(run / dbu)

        # Facing edges over more than the run, one of them along a wide part
        reach = round(SEARCH_FACTOR * space / dbu)
        pairs = metal.space_check(reach, False, db.Metrics.Euclidian, None, run_dbu + 1, None)
        for pair in pairs.each():
            along = [(db.Edges([edge]) & wide_edges).length() for edge in (pair.first, pair.second)]
            if max(along) <= run_dbu:
                continue
            found = pair.distance() * dbu
            margin = found - space
            if worst is None or margin < worst[0] - 1e-9:
                worst = (margin, found, space, rule, pair.bbox().center())
    if worst is None:
        note(f"{name}: no wide line with a neighbour within {SEARCH_FACTOR} times its rule")
        return []

    margin, found, space, rule, where = worst
    note(f"{name}: worst against {rule} at ({where.x * dbu:.3f}, {where.y * dbu:.3f})")
    key = name.lower()
    return [(f"{key}_space_um", found), (f"{key}_rule_um", space), (f"{key}_margin_um", margin)]


def measure(path, top_name=None, pdk_root=None):
    layers = kit_layers(pdk_root)
    layout, cell = read_layout(path, top_name)
    note(f"{path}: top cell {cell.name}, {layout.dbu * 1000:g} nm grid")
    figures = latchup_margin(layout, cell, layers)
    wide = []
    for name in WIDE_LINE_RULES:
        found = wide_line_margin(layout, cell, layers, name)
        figures += found
        wide += [value for key, value in found if key.endswith("_margin_um")]
    if wide:
        figures.append(("wide_line_margin_um", min(wide)))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Measure the LU.b tie reach and the spaces beside wide lines of a GDS cell "
                    "as margins. The kit's DRC deck judges the rules themselves.")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("--top", help="top cell, if the file holds more than one")
    args = parser.parse_args(argv)
    try:
        figures = measure(args.gds, args.top)
    except MarginError as error:
        print(f"margins: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
