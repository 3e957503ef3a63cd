#!/usr/bin/env python3
"""Tie reach and wide-line spacing."""
import argparse
import math
import os
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

import klayout.db as kdb

KIT = "ihp-sg13g2"
LAYER_PROPERTIES = Path("libs.tech") / "klayout" / "tech" / "sg13g2.lyp"
SHOWN = 5  # locations printed per rule

# Layers, by their names in the kit's layer properties
LAYERS = {
    "Activ": "Activ.drawing",
    "pSD": "pSD.drawing",
    "nSD.block": "nSD.block",
    "NWell": "NWell.drawing",
    "PWell.block": "PWell.block",
    "DigiSub": "DigiSub.drawing",
    "Metal1": "Metal1.drawing",
    "Metal2": "Metal2.drawing",
    "Metal3": "Metal3.drawing",
    "Metal4": "Metal4.drawing",
    "Metal5": "Metal5.drawing",
    "TopMetal2": "TopMetal2.drawing",
}
FRONT = ("Activ",)
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2")

# Latch-up: every part of N+ outside a well within this of a substrate tie (um)
TIE_REACH = 20.0
CIRCLE_POINTS = 128

# Wide-line spacing: rule, layer, width above, run above, least space (um)
WIDE_RULES = [
    ("M1.e", "Metal1", 0.30, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.60),
] + [
    (f"M{n}.{r}", f"Metal{n}", w, run, s)
    for n in (2, 3, 4, 5)
    for r, w, run, s in (("e", 0.39, 1.0, 0.24), ("f", 10.0, 10.0, 0.60))
] + [
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

# How this reading differs from the kit's deck:
# - LU.b: the deck flags an N+ shape only when no part of it touches the ties grown by 20 um
#   (not_interacting), so a long strip with one end near a tie passes there; here every part
#   must lie within 20 um (N+ minus the ties' reach must be empty). The deck grows the ties in
#   0.5 um octagon steps; here the reach is a 128-gon with its corners on the 20 um circle
#   (exact along the axes, at most 6 nm short between corners).
# - LU.b inputs follow the deck: N+ is Activ without pSD or nSD.block, a tie is Activ with pSD,
#   and both count only in the deck's PWell (the layout less NWell, less PWell.block, less a 1 nm
#   line along the DigiSub edge). N+ over PWell.block is not checked there nor here; it is
#   counted in the progress lines.
# - TM2.bR is a recommended rule in the deck (its no-recommended switch leaves it out) and leaves
#   inductor (IND) areas out of the wide line; here it always runs and IND is not left out.
# - The deck's messages print half the width limit ("wider than 0.15"); the limits it applies
#   are the full widths used here.
# - Wide-line spacing: the deck measures all metal against its wide parts with a shielded
#   separation check, in which the wide line's own copy on the metal layer shields it; so a pair
#   of lines that are both wide is never flagged (two 0.5 um Metal1 lines at 0.21 um, two
#   0.4 um Metal2 lines at 0.23 um, two 6 um TopMetal2 lines at 4.9 um all pass there), only a
#   wide line beside a narrow one is. Here the whole layer is space-checked with shielding and a
#   pair counts where it runs beside a wide part, so both cases are flagged. Notches inside one
#   shape count as spaces, as in the deck's M1.b.
# - Wide lines are found as in the deck (shrink by half the width, grow back), so a line of
#   exactly the limit width is not wide; a run counts from 1 dbu above the limit, as the
#   deck's 0.001 um.


class CannotRun(Exception):
    pass


def kit_layers():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CannotRun("PDK_ROOT is not set: the layer numbers come from the kit")
    path = Path(root) / KIT / LAYER_PROPERTIES
    if not path.is_file():
        raise CannotRun(f"no layer properties of {KIT} under $PDK_ROOT ({path.name} missing)")
    try:
        tree = ET.parse(path)
    except ET.ParseError as error:
        raise CannotRun(f"kit layer properties unreadable: {error}") from error
    sources = {}
    for node in tree.iter("properties"):
        name, source = node.findtext("name"), node.findtext("source")
        if name and source:
            layer, _, datatype = source.split("@")[0].partition("/")
            if layer.strip().isdigit() and datatype.strip().isdigit():
                sources[name.strip()] = (int(layer), int(datatype))
    missing = [kit for kit in LAYERS.values() if kit not in sources]
    if missing:
        raise CannotRun("kit layer properties lack " + ", ".join(missing))
    return {short: sources[kit] for short, kit in LAYERS.items()}


def read_layout(path):
    if not path.is_file():
        raise CannotRun(f"no such file: {path}")
    with open(path, "rb") as stream:
        head = stream.read(4)
    # A GDS stream opens with a HEADER record: length 6, type 0, data type 2.
    if head != b"\x00\x06\x00\x02":
        raise CannotRun(f"not a GDS file: {path}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CannotRun(f"cannot read {path}: {error}") from error
    return layout


def pick_cell(layout, name):
    tops = [cell.name for cell in layout.top_cells()]
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise CannotRun(f"no cell {name} (top cells: {', '.join(tops) or 'none'})")
        return cell
    if not tops:
        raise CannotRun("the file has no cell")
    if len(tops) > 1:
        raise CannotRun(f"{len(tops)} top cells ({', '.join(tops)}): name one with --cell")
    return layout.cell(tops[0])


def flat_regions(layout, cell, numbers):
    regions = {}
    for short, (layer, datatype) in numbers.items():
        index = layout.find_layer(layer, datatype)
        region = kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index))
        region.merged_semantics = True
        regions[short] = region
        source = f"{layer}/{datatype}"
        print(f"  {short:<12} {source:<6} {region.count():>7} shapes")
    return regions


def um(value, dbu):
    return int(round(value / dbu))


def locations(markers, dbu):
    shown = []
    for polygon in list(markers.each())[:SHOWN]:
        centre = polygon.bbox().center()
        shown.append(f"({centre.x * dbu:.3f}, {centre.y * dbu:.3f})")
    return " ".join(shown)


def report(rule, markers, dbu, note=""):
    count = markers.count()
    word = "violation" if count == 1 else "violations"
    where = f" at {locations(markers, dbu)}" if count else ""
    print(f"{rule:<7} {count} {word}{where}{note}")
    return count


def tie_reach(regions, dbu):
    print(f"rule LU.b: every part of N+ outside a well within {TIE_REACH} um of a substrate tie")
    digisub = regions["DigiSub"]
    digisub_edge = digisub - digisub.sized(-max(1, um(0.001, dbu)))
    pwell_out = regions["NWell"] + regions["PWell.block"] + digisub_edge
    activ = regions["Activ"]
    nplus = activ - (regions["pSD"] + regions["nSD.block"])
    pplus = activ & regions["pSD"]
    checked = nplus - pwell_out
    ties = pplus - pwell_out
    blocked = (nplus - regions["NWell"]) & regions["PWell.block"]
    print(f"  N+ outside NWell: {checked.count()} shapes; substrate ties: {ties.count()} shapes")
    if not blocked.is_empty():
        print(f"  N+ over PWell.block, not checked: {blocked.count()} shapes")
    if checked.is_empty():
        print("LU.b    nothing to check (no N+ outside a well)")
        return 0
    if ties.is_empty():
        print("  no substrate tie at all: all N+ outside a well is out of reach")
    radius = TIE_REACH / dbu
    circle = kdb.Polygon([
        kdb.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                  round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)
    ])
    reach = ties + ties.minkowski_sum(circle) if not ties.is_empty() else kdb.Region()
    far = (checked - reach).merged()
    return report("LU.b", far, dbu)


def wide_spacing(regions, dbu, rule, layer, width, run, space):
    metal = regions[layer]
    print(f"rule {rule}: {layer} wider than {width} um, run above {run} um: space at least "
          f"{space} um")
    if metal.is_empty():
        print(f"{rule:<7} nothing to check (no {layer})")
        return 0
    half = um(width, dbu) // 2
    wide = metal.sized(-half).sized(half)
    print(f"  {layer}: {metal.count()} shapes, {wide.count()} wide parts")
    if wide.is_empty():
        print(f"{rule:<7} nothing to check (no {layer} wider than {width} um)")
        return 0
    # A space check on the whole layer, shielded, then only the pairs that run beside a wide part
    pairs = metal.space_check(um(space, dbu), whole_edges=False, metrics=kdb.Metrics.Euclidian,
                              min_projection=um(run, dbu) + 1)
    outline = wide.edges() & metal.edges()
    markers = kdb.Region()
    for pair in pairs.each():
        beside = max((kdb.Edges([edge]) & outline).length() for edge in (pair.first, pair.second))
        if beside > um(run, dbu):
            markers.insert(pair.polygon(0))
    print(f"  spaces below {space} um over a run above {run} um: {pairs.count()}, "
          f"beside a wide part: {markers.count()}")
    return report(rule, markers.merged(), dbu)


def main():
    parser = argparse.ArgumentParser(
        description="Check LU.b (every part) and the wide-line spacing rules of SG13G2 on a GDS.")
    parser.add_argument("gds", type=Path, help="layout to check")
    parser.add_argument("--cell", help="cell to check (default: the single top cell)")
    args = parser.parse_args()
    try:
        print(f"rules: file {args.gds}")
        numbers = kit_layers()
        layout = read_layout(args.gds)
        cell = pick_cell(layout, args.cell)
        dbu = layout.dbu
        print(f"rules: cell {cell.name}, dbu {dbu} um, flattened")
        regions = flat_regions(layout, cell, numbers)
        if all(regions[name].is_empty() for name in FRONT + METALS):
            raise CannotRun(f"cell {cell.name} has no shapes on "
                            + ", ".join(LAYERS[name] for name in FRONT + METALS))
        total = tie_reach(regions, dbu)
        for rule in WIDE_RULES:
            total += wide_spacing(regions, dbu, *rule)
    except (CannotRun, RuntimeError) as error:
        print(f"rules: cannot run: {error}")
        return 2
    if total:
        print(f"rules: FAIL ({total} violation{'s' if total != 1 else ''})")
        return 1
    print("rules: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
