"""Space beside wide metal lines in a drawn block, as the kit's layout rules state it.

SG13G2's layout rules (sections 5.16, 5.17 and 5.25) ask for more space beside a wide line
over a long parallel run than the plain minimum. The kit's KLayout deck, which the sign-off's
drc check runs, measures that space as a separation between each metal and its own wide part;
with KLayout 0.30.8 here that reports nothing where both lines are wide, so two wide bars
0.22 um apart on Metal3 pass it. This script measures the rule directly: every pair of
facing edges closer than the space over a projection longer than the run, where at least
one of the two edges lies on a part of the line wider than the width.

    python3 layout/wide_space.py build/layout/balun.gds [more.gds ...]

prints one line a marker and exits 1 when there is any, or when a file can't be read.
"""

import sys

import klayout.db as db

# (rule, GDS layers, space, width, run), in um, from the layout rules named above
RULES = [
    ("M1.e", [(8, 0)], 0.22, 0.30, 1.0),
    ("M1.f", [(8, 0)], 0.60, 10.0, 10.0),
    ("Mn.e", [(10, 0), (30, 0), (50, 0), (67, 0)], 0.24, 0.39, 1.0),
    ("Mn.f", [(10, 0), (30, 0), (50, 0), (67, 0)], 0.60, 10.0, 10.0),
    ("TM2.bR", [(134, 0)], 5.0, 5.0, 50.0),
]
LAYER_NAMES = {(8, 0): "Metal1", (10, 0): "Metal2", (30, 0): "Metal3", (50, 0): "Metal4",
               (67, 0): "Metal5", (134, 0): "TopMetal2"}


def markers(path):
    """Every place in the GDS at PATH that breaks a rule of RULES, as
    (rule, layer name, x, y, space) in um, x and y at the marker's centre."""
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as err:
        raise ValueError(f"{path}: not a readable layout ({err})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells, one expected")
    top = tops[0]
    if top.bbox().empty():
        raise ValueError(f"{path}: the top cell is empty")
    dbu = layout.dbu
    found = []
    for rule, layers, space, width, run in RULES:
        for layer in layers:
            index = layout.find_layer(*layer)
            if index is None:
                continue
            metal = db.Region(top.begin_shapes_rec(index)).merged()
            half = round(width / 2 / dbu)
            wide = metal.sized(-half).sized(half)
            if wide.is_empty():
                continue
            pairs = metal.space_check(round(space / dbu), False, db.Metrics.Projection,
                                      None, round(run / dbu) + 1, None)
            for pair in pairs.each():
                near = db.Region(pair.first.bbox().enlarged(1, 1))
                near += db.Region(pair.second.bbox().enlarged(1, 1))
                if (near & wide).is_empty():
                    continue
                centre = pair.bbox().center()
                found.append((rule, LAYER_NAMES[layer], centre.x * dbu, centre.y * dbu,
                              pair.distance() * dbu))
    return found


def main(paths):
    if not paths:
        print("usage: wide_space.py GDS [GDS ...]", file=sys.stderr)
        return 2
    status = 0
    for path in paths:
        try:
            found = markers(path)
        except (OSError, ValueError) as err:
            print(f"wide_space: {err}", file=sys.stderr)
            status = 1
            continue
        for rule, layer, x, y, distance in found:
            print(f"{path}: {rule} on {layer} at ({x:.3f}, {y:.3f}): {distance:.3f} um")
        print(f"{path}: {len(found)} wide-line space marker(s)")
        if found:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
