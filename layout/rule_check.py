"""Our own measure of the kit's LU.b and wide-line spacing rules: rule_check.py GDS CELL [NETLIST]"""
import math
import sys

import klayout.db as db

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
CONT = (6, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
IND = (27, 0)

LU_B_UM = 20.0

# layer, (width above, parallel run above, space) as in the kit's rules M1.e/f, Mn.e/f and TM2.bR
WIDE_RULES = [
    ("Metal1", (8, 0), [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)]),
    ("Metal2", (10, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ("Metal3", (30, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ("Metal4", (50, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ("Metal5", (67, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ("TopMetal2", (134, 0), [(5.0, 50.0, 5.0)]),
]


def load(path, name):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise SystemExit("rule_check: cannot read %s: %s" % (path, error))
    if not layout.has_cell(name):
        raise SystemExit("rule_check: no cell %s in %s" % (name, path))
    return layout, layout.cell(name)


def region(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def lu_b(layout, cell):
    """N+ areas outside any well with some part farther than 20 um from a contacted pSD tie."""
    grid = layout.dbu
    activ = region(layout, cell, ACTIV)
    pwell = db.Region(cell.bbox()) - region(layout, cell, NWELL) - region(layout, cell, PWELL_BLOCK)
    nplus = ((activ - region(layout, cell, PSD) - region(layout, cell, NSD_BLOCK)) & pwell).merged()
    ties = ((activ & region(layout, cell, PSD)) & pwell).interacting(region(layout, cell, CONT))

    # A 64-gon inside the 20 um circle keeps the reach on the safe side of the true distance.
    radius = LU_B_UM / grid
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / 64)), round(radius * math.sin(2 * math.pi * k / 64)))
              for k in range(64)]
    disk = db.Polygon(points)
    reach = db.Region()
    for tie in ties.each():
        reach.insert(tie.minkowski_sum(disk, False))
    far = nplus - reach.merged()
    return nplus.interacting(far).count()


def wide_spacing(layout, cell):
    grid = layout.dbu
    found = 0
    for name, pair, rules in WIDE_RULES:
        metal = region(layout, cell, pair)
        for width, run, space in rules:
            wide = metal - region(layout, cell, IND) if name == "TopMetal2" else metal
            half = round(width / 2 / grid)
            wide = wide.sized(-half).sized(half)
            # Unshielded, because each wide edge lies on an edge of the metal itself, and that copy
            # would shield every pair; the kit's own M1.e and Mn.e find nothing for this reason.
            pairs = metal.separation_check(wide, round(space / grid), False, db.Metrics.Euclidian, None,
                                           round(run / grid) + 1, None, False)
            if pairs.count():
                print("%s: %d places closer than %g um beside a line wider than %g um over a run above %g um"
                      % (name, pairs.count(), space, width, run))
            found += pairs.count()
    return found


def ports_unlabelled(layout, cell, netlist):
    """Ports of the cell's .subckt in an extracted netlist that have no label in the GDS."""
    try:
        with open(netlist) as handle:
            text = handle.read().replace("\n+", " ")
    except OSError as error:
        raise SystemExit("rule_check: cannot read %s: %s" % (netlist, error))
    heads = [line.split()[2:] for line in text.splitlines()
             if line.lower().startswith(".subckt") and line.split()[1] == cell.name]
    if not heads:
        raise SystemExit("rule_check: no subcircuit %s in %s" % (cell.name, netlist))
    labels = set()
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                labels.add(shape.text_string)
    return [port for port in heads[0] if "=" not in port and port not in labels]


def main(argv):
    if len(argv) not in (3, 4):
        raise SystemExit("usage: rule_check.py GDS CELL [NETLIST]")
    layout, cell = load(argv[1], argv[2])
    if len(argv) == 4:
        missing = ports_unlabelled(layout, cell, argv[3])
        if missing:
            raise SystemExit("rule_check: %s is not the layout of %s: no label for %s"
                             % (argv[1], argv[3], " ".join(missing)))
    print("lu_b_violations = %d" % lu_b(layout, cell))
    print("wide_spacing_violations = %d" % wide_spacing(layout, cell))


if __name__ == "__main__":
    main(sys.argv)
