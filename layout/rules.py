"""LU.b and wide-metal spacing measured on a GDS: python3 layout/rules.py FILE.gds [TOP] [--netlist FILE]"""
import argparse
import os
import re
import sys

import klayout.db as db

LAYER_MAP = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
TIE_REACH = 20.0

# (layers, wider than, parallel run above, space), all in um
WIDE_RULES = [
    (["Metal1"], 0.3, 1.0, 0.22),
    (["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    (["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),
    (["TopMetal2"], 5.0, 50.0, 5.0),
]


class RuleError(Exception):
    pass


def layer_numbers(path=None):
    """Drawing layers by name, from the kit's KLayout layer properties."""
    path = path or os.path.join(os.environ.get("PDK_ROOT", ""), LAYER_MAP)
    try:
        text = open(path).read()
    except OSError as error:
        raise RuleError(f"no layer map: {error}")
    numbers = {}
    for name, layer, datatype in re.findall(r"<name>(\w+)\.drawing</name>\s*<source>(\d+)/(\d+)</source>", text):
        numbers[name] = (int(layer), int(datatype))
    needed = {"Activ", "pSD", "NWell", "Cont", "TopMetal2"} | {f"Metal{i}" for i in range(1, 6)}
    if needed - set(numbers):
        raise RuleError(f"the layer map lacks {', '.join(sorted(needed - set(numbers)))}")
    return numbers


def read(path, top=None):
    if not os.path.isfile(path):
        raise RuleError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"unreadable GDS {path}: {error}")
    cells = [cell for cell in layout.top_cells() if top is None or cell.name == top]
    if len(cells) != 1:
        raise RuleError(f"{path} has {len(cells)} top cells named {top or 'anything'}")
    return layout, cells[0]


def region(layout, cell, numbers, name):
    index = layout.find_layer(*numbers[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def disc(radius, dbu, sides=64):
    """A polygon inside a circle of the radius, so sizing with it never reaches too far."""
    import math
    r = radius / dbu
    points = [db.Point(int(r * math.cos(2 * math.pi * i / sides)), int(r * math.sin(2 * math.pi * i / sides)))
              for i in range(sides)]
    return db.Polygon(points)


def latchup(layout, cell, numbers):
    """N+ active outside the n-well that no substrate tie reaches within TIE_REACH."""
    activ, psd, nwell = (region(layout, cell, numbers, name) for name in ("Activ", "pSD", "NWell"))
    contact = region(layout, cell, numbers, "Cont")
    n_plus = activ - psd - nwell
    ties = ((activ & psd) - nwell).interacting(contact)
    reach = ties.minkowski_sum(disc(TIE_REACH, layout.dbu)).merged()
    return (n_plus - reach).merged()


def wide_spacing(layout, cell, numbers):
    """Places where a wide line has a neighbour too close over a long enough parallel run."""
    found = []
    for names, width, run, space in WIDE_RULES:
        for name in names:
            metal = region(layout, cell, numbers, name)
            half = int(round(width / 2 / layout.dbu))
            wide = metal.sized(-half).sized(half) & metal
            if wide.is_empty():
                continue
            # Unshielded, because the wide part lies on its own line in metal and would hide every pair.
            pairs = wide.separation_check(metal, int(round(space / layout.dbu)), False, db.Metrics.Projection,
                                          None, int(round(run / layout.dbu)) + 1, None, False)
            found += [(name, width, space, pair) for pair in pairs.each()]
    return found


def ports_of(netlist, top):
    """The ports of the subcircuit top in a SPICE netlist."""
    try:
        text = open(netlist).read()
    except OSError as error:
        raise RuleError(f"no netlist: {error}")
    text = re.sub(r"\n\+", " ", text)
    found = re.search(rf"(?im)^\.subckt\s+{re.escape(top)}\s+([^\n]*)$", text)
    if not found:
        raise RuleError(f"{netlist} has no subcircuit {top}")
    return [word for word in found[1].split() if "=" not in word]


def check_labels(layout, cell, ports):
    """The GDS must be the netlist's circuit: every port is a label in the top cell."""
    labels = {shape.text_string.upper() for index in layout.layer_indexes()
              for shape in cell.shapes(index).each() if shape.is_text()}
    missing = [port for port in ports if port.upper() not in labels]
    if missing:
        raise RuleError(f"the GDS has no label for the ports {', '.join(missing)}")


def main(argv):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on a GDS")
    parser.add_argument("gds")
    parser.add_argument("top", nargs="?")
    parser.add_argument("--netlist", help="a netlist whose subcircuit of the top cell's name the GDS must match")
    args = parser.parse_args(argv[1:])
    try:
        numbers = layer_numbers()
        layout, cell = read(args.gds, args.top)
        if args.netlist is not None:
            check_labels(layout, cell, ports_of(args.netlist, cell.name))
        stranded = latchup(layout, cell, numbers)
        close = wide_spacing(layout, cell, numbers)
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for polygon in stranded.each():
        box = polygon.bbox().to_dtype(layout.dbu)
        print(f"LU.b: N+ active beyond {TIE_REACH:g} um of a substrate tie at ({box.left:.2f}, {box.bottom:.2f})")
    for name, width, space, pair in close:
        box = pair.bbox().to_dtype(layout.dbu)
        print(f"{name}: under {space:g} um beside a line wider than {width:g} um at ({box.left:.2f}, {box.bottom:.2f})")
    print(f"lu_b_violations = {stranded.count()}")
    print(f"wide_space_violations = {len(close)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
