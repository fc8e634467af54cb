#!/usr/bin/env python3
"""Latch-up tie distance (LU.b) and wide-metal spacing on IHP SG13G2 layouts."""

import argparse
import json
import os
import re
import sys
from pathlib import Path

import klayout.db as db

KIT = "ihp-sg13g2"
DECK = Path("libs.tech/klayout/tech/drc/rule_decks")

LAYER_NAMES = {
    "activ": "activ_drw",
    "psd": "psd_drw",
    "nsd_block": "nsd_block",
    "nwell": "nwell_drw",
    "pwell_block": "pwell_block",
    "cont": "cont_drw",
    "Metal1": "metal1_drw",
    "Metal2": "metal2_drw",
    "Metal3": "metal3_drw",
    "Metal4": "metal4_drw",
    "Metal5": "metal5_drw",
    "TopMetal2": "topmetal2_drw",
}

# rule name, metal, table keys for spacing, width and run
SPACING_RULES = [
    ("M1.e", "Metal1", "M1_e"),
    ("M1.f", "Metal1", "M1_f"),
    *[(f"M{n}.{s}", f"Metal{n}", f"Mn_{s}") for n in range(2, 6) for s in ("e", "f")],
    ("TM2.bR", "TopMetal2", "TM2_bR"),
]

CIRCLE_POINTS = 512


class RuleError(Exception):
    pass


def kit_folder():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    folder = root / KIT / DECK
    if not folder.is_dir():
        raise RuleError(f"kit rule decks not found in {folder} (set PDK_ROOT)")
    return folder


def read_kit_file(path):
    try:
        return path.read_text()
    except OSError as error:
        raise RuleError(f"cannot read the kit's {path}: {error.strerror}")


def read_layers(folder):
    text = read_kit_file(folder / "layers_def.drc")
    found = {name: (int(layer), int(datatype)) for name, layer, datatype
             in re.findall(r"^(\w+)\s*=\s*get_polygons\((\d+),\s*(\d+)\)", text, re.M)}
    layers = {}
    for key, name in LAYER_NAMES.items():
        if name not in found:
            raise RuleError(f"layer {name} missing from {folder / 'layers_def.drc'}")
        layers[key] = found[name]
    return layers


def read_values(folder):
    path = folder / "sg13g2_tech_default.json"
    try:
        table = json.loads(read_kit_file(path))["drc_rules"]
    except (ValueError, KeyError):
        raise RuleError(f"no rule table in the kit's {path}")
    needed = ["LU_b"] + [f"{key}{suffix}" for _, _, key in SPACING_RULES
                         for suffix in ("", "_w", "_cr")]
    missing = [key for key in needed if key not in table]
    if missing:
        raise RuleError(f"rule values missing from the kit's table: {', '.join(missing)}")
    return {key: float(table[key]) for key in needed}


def load(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise RuleError(f"{path}: cannot read the layout ({str(error).splitlines()[0]})")
    tops = list(layout.top_cells())
    if not tops:
        raise RuleError(f"{path}: the layout has no cell")
    return layout, tops


def region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def tie_reach(ties, distance):
    reach = db.Region()
    circle = db.Polygon.ellipse(db.Box(-distance, -distance, distance, distance), CIRCLE_POINTS)
    for polygon in ties.each():
        reach += db.Region(polygon).minkowski_sum(circle)
    return reach.merged()


def check_latchup(layout, cell, layers, values, report):
    dbu = layout.dbu
    shapes = {key: region(layout, cell, layers[key])
              for key in ("activ", "psd", "nsd_block", "nwell", "pwell_block", "cont")}
    chip = db.Region(cell.bbox())
    pwell = chip - shapes["nwell"] - shapes["pwell_block"]
    nplus = (shapes["activ"] - shapes["psd"] - shapes["nsd_block"]) & pwell
    ties = ((shapes["activ"] & shapes["psd"]) & pwell).interacting(shapes["cont"])

    limit = values["LU_b"]
    uncovered = nplus - tie_reach(ties, round(limit / dbu))
    for polygon in uncovered.each():
        box = polygon.bbox()
        report("LU.b", f"N+ area at ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to "
                       f"({box.right * dbu:.3f}, {box.top * dbu:.3f}) um is more than "
                       f"{limit:g} um from a substrate tie")


def check_spacing(layout, cell, layers, values, report):
    dbu = layout.dbu
    for rule, metal, key in SPACING_RULES:
        shapes = region(layout, cell, layers[metal])
        if shapes.is_empty():
            continue
        space, width, run = values[key], values[f"{key}_w"], values[f"{key}_cr"]

        # An opening by half the width keeps the parts strictly wider than the width.
        half = round(width / dbu) // 2
        wide = shapes.sized(-half).sized(half)
        if wide.is_empty():
            continue
        pairs = shapes.separation_check(wide, round(space / dbu),
                                        min_projection=round(run / dbu) + 1)
        for pair in pairs.each():
            centre = pair.bbox().center()
            report(rule, f"{metal} space {pair.distance() * dbu:.3f} um < {space:g} um beside a "
                         f"line wider than {width:g} um over a run above {run:g} um, at "
                         f"({centre.x * dbu:.3f}, {centre.y * dbu:.3f})")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", nargs="+", help="layouts to check")
    args = parser.parse_args(argv)

    counts = {"LU.b": 0, **{rule: 0 for rule, _, _ in SPACING_RULES}}
    try:
        folder = kit_folder()
        layers = read_layers(folder)
        values = read_values(folder)
        for path in args.gds:
            layout, tops = load(path)
            for cell in tops:
                def report(rule, message):
                    counts[rule] += 1
                    print(f"{path}:{cell.name}: {rule}: {message}")
                check_latchup(layout, cell, layers, values, report)
                check_spacing(layout, cell, layers, values, report)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    for rule, count in counts.items():
        print(f"{rule}: {count} violations")
    total = sum(counts.values())
    print(f"{total} violations in {len(args.gds)} layouts")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
