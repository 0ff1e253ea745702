import sys

import klayout.db as db

# Metal2 to Metal5 and the wide-line spacing rules of the SG13G2 Layout Rules, section 5.17 (Metal(n)):
# name, width a line must exceed, parallel run it must exceed, least space beside it (um)
METALS = {"Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0)}
RULES = (("Mn.e", 0.39, 1.0, 0.24), ("Mn.f", 10.0, 10.0, 0.6))


def hits(region, dbu, width, run, space):
    """Places where a part of region wider than width runs beside other metal of region, or beside
    itself across a notch, for more than run at less than space."""
    region = region.merged()
    half = int(round(width / 2 / dbu))
    wide_edges = region.sized(-half).sized(half).edges()
    pairs = region.space_check(int(round(space / dbu)), False, db.Metrics.Projection, None,
                               int(round(run / dbu)) + 1, None)
    found = []
    for pair in pairs.each():
        # the pair counts when one of its edges lies on the wide part's outline for more than the run
        if any((db.Edges([edge]) & wide_edges).length() > run / dbu for edge in (pair.first, pair.second)):
            centre = pair.bbox().center()
            found.append((centre.x * dbu, centre.y * dbu, pair.distance() * dbu))
    return found


class LayoutError(Exception):
    pass


def check(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(str(error)) from None
    if len(layout.top_cells()) != 1:
        raise LayoutError(f"{path}: expected one top cell")
    top = layout.top_cell()
    found = []
    for metal, (number, datatype) in METALS.items():
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        for rule, width, run, space in RULES:
            for x, y, distance in hits(region, layout.dbu, width, run, space):
                found.append(f"{metal} {rule} at ({x:.3f}, {y:.3f}): {distance:.3f} um, under {space} um")
    return found


def main(argv):
    # exit 0 with no error, 1 with errors, 2 when the layout can't be read
    if len(argv) != 1:
        print("usage: wide_spacing.py GDS", file=sys.stderr)
        return 2
    try:
        found = check(argv[0])
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for line in found:
        print(line)
    print(f"wide_spacing_errors = {len(found)}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
