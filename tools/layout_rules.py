"""Latch-up and wide-metal spacing checks"""

import argparse
import gzip
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

KIT_LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
GDS_HEADER = b"\x00\x06\x00\x02"
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2")
KIT_LAYERS = ("Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing") + \
    tuple(f"{metal}.drawing" for metal in METALS)

TIE_REACH_UM = 20.0

# Wide-line spacing rules: metal, rule, line wider than, run above, space (um).
# The kit's deck runs the TopMetal2 rule only as a recommended rule and skips inductors.
WIDE_RULES = [("Metal1", "wide_space", 0.30, 1.0, 0.22)] + \
    [(metal, "wide_space", 0.39, 1.0, 0.24) for metal in METALS[1:5]] + \
    [(metal, "very_wide_space", 10.0, 10.0, 0.60) for metal in METALS[:5]] + \
    [("TopMetal2", "wide_space", 5.0, 50.0, 5.0)]


class CheckError(Exception):
    pass


def kit_layers(pdk_root):
    path = Path(pdk_root) / KIT_LAYER_PROPERTIES
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise CheckError(f"cannot read the kit's layer properties {path}: {error}") from error

    # Collect name to layer/datatype pairs
    sources = {}
    for entry in tree.iter("properties"):
        name = (entry.findtext("name") or "").strip()
        match = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", (entry.findtext("source") or "").strip())
        if name and match:
            sources[name] = (int(match.group(1)), int(match.group(2)))

    missing = [name for name in KIT_LAYERS if name not in sources]
    if missing:
        raise CheckError(f"{path} gives no GDS layer for {', '.join(missing)}")
    return {name: sources[name] for name in KIT_LAYERS}


def read_layout(path):
    try:
        with open(path, "rb") as stream:
            head = stream.read(4)
        if head[:2] == b"\x1f\x8b":
            with gzip.open(path, "rb") as stream:
                head = stream.read(4)
    except (OSError, EOFError) as error:
        raise CheckError(f"cannot read {path}: {error}") from error
    if head != GDS_HEADER:
        raise CheckError(f"{path} is not a GDS file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}") from error
    return layout


def pick_cell(layout, name):
    if name:
        cell = layout.cell(name)
        if cell is None:
            raise CheckError(f"the layout has no cell {name}")
        return cell
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"the layout has {len(tops)} top cells, name one with --cell")
    return tops[0]


def flat_region(layout, cell, source):
    index = layout.find_layer(*source)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def disc(radius):
    # Put the vertices on the circle, so the polygon never reaches past the radius.
    # The kit's deck grows the ties as an octagon, which reaches up to 8 % farther.
    steps = 64
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * step / steps)),
                                round(radius * math.sin(2 * math.pi * step / steps)))
                       for step in range(steps)])


def latchup_markers(regions, dbu):
    # Derive N+ active and substrate ties outside NWell
    activ, psd = regions["Activ.drawing"], regions["pSD.drawing"]
    nwell = regions["NWell.drawing"]
    nplus = activ - psd - regions["nSD.block"] - nwell
    ties = (activ & psd) - nwell
    print(f"layout_rules: {nplus.count()} N+ areas and {ties.count()} substrate ties outside NWell",
          file=sys.stderr)

    # Flag every part of N+ farther than 20 um from a tie.
    # The kit's deck flags only N+ areas that do not touch its sized ties at all, and it
    # excludes PWell:block from the p-well. Both are left out here to follow the rule text.
    reach = ties.minkowski_sum(disc(round(TIE_REACH_UM / dbu)))
    return (nplus - reach).merged()


def wide_space_markers(metal, width, run, space):
    # Open by half the width, so lines of exactly the limit width shrink to nothing
    half = width // 2
    wide = metal.sized(-half).sized(half)

    # Measure with shielding off, because the wide lines are also in the metal layer and
    # would otherwise hide their own neighbours. The kit's deck keeps shielding on and so
    # misses two wide lines side by side and notches. Without shielding, a line seen past a
    # nearer one can be flagged, which the minimum width and space allow only on Metal1
    # for the 0.6 um rule (0.52 um past a line).
    pairs = wide.separation_check(metal, space, False, db.Metrics.Projection, None,
                                  run + 1, None, False)
    return pairs.polygons().merged()


def place(box, dbu):
    area = box.to_dtype(dbu)
    return f"({area.left:.3f}, {area.bottom:.3f}) to ({area.right:.3f}, {area.top:.3f}) um"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-line spacing rules")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    args = parser.parse_args(argv)

    try:
        layers = kit_layers(os.environ.get("PDK_ROOT", "/opt/pdk"))
        layout = read_layout(args.gds)
        cell = pick_cell(layout, args.cell)
        dbu = layout.dbu
        print(f"layout_rules: checking cell {cell.name} of {args.gds}", file=sys.stderr)
        regions = {name: flat_region(layout, cell, source) for name, source in layers.items()}

        # Measure every rule before printing any count
        results = [("lu_b", latchup_markers(regions, dbu))]
        for metal, rule, width, run, space in WIDE_RULES:
            print(f"layout_rules: {metal} {rule} {space} um", file=sys.stderr)
            markers = wide_space_markers(regions[f"{metal}.drawing"], round(width / dbu),
                                         round(run / dbu), round(space / dbu))
            results.append((f"{rule}_{metal.lower()}", markers))
    except (CheckError, RuntimeError) as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2

    # Report places and counts
    total = 0
    for name, markers in results:
        for marker in markers.each():
            print(f"{name} violation at {place(marker.bbox(), dbu)}")
        print(f"layout_rules.{name}_violations = {markers.count()}")
        total += markers.count()
    print(f"layout_rules.violations = {total}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
