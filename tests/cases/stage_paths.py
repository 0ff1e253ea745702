import math
import sys

import klayout.db as db

METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal1": (126, 0), "TopMetal2": (134, 0)}
LEVELS = list(METALS)

# cut layer, size and pitch in um
VIAS = {"Via1": ((19, 0), 0.19, 0.6), "Via2": ((29, 0), 0.19, 0.6), "Via3": ((49, 0), 0.19, 0.6),
        "Via4": ((66, 0), 0.19, 0.6), "TopVia1": ((125, 0), 0.42, 1.0), "TopVia2": ((133, 0), 0.9, 1.8)}
CUTS = list(VIAS)
INSET = 0.3


class Writer:
    def __init__(self, omit):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("stages")
        self.omit = set(omit)

    def rect(self, level, x1, y1, x2, y2, cell=None):
        spec = METALS.get(level) or VIAS[level][0]
        (cell or self.top).shapes(self.layout.layer(*spec)).insert(db.DBox(x1, y1, x2, y2))

    def cuts(self, via, x1, y1, x2, y2, net):
        if f"{net}/{via}" in self.omit:
            return
        _, size, pitch = VIAS[via]
        columns = math.floor((x2 - x1 - 2 * INSET - size) / pitch + 1e-9) + 1
        rows = math.floor((y2 - y1 - 2 * INSET - size) / pitch + 1e-9) + 1
        for column in range(columns):
            for row in range(rows):
                left, bottom = x1 + INSET + column * pitch, y1 + INSET + row * pitch
                self.rect(via, left, bottom, left + size, bottom + size)

    def stack(self, net, x, y, size, low, high):
        x1, y1, x2, y2 = x - size / 2, y - size / 2, x + size / 2, y + size / 2
        for level in LEVELS[LEVELS.index(low):LEVELS.index(high) + 1]:
            if f"{net}/{level}" not in self.omit:
                self.rect(level, x1, y1, x2, y2)
        for via in CUTS[LEVELS.index(low):LEVELS.index(high)]:
            self.cuts(via, x1, y1, x2, y2, net)

    def pin(self, net, x, top, width):
        # TopMetal2 strap from the lower edge, labelled near it
        self.rect("TopMetal2", x - width / 2, 0, x + width / 2, top)
        if net not in self.omit:
            self.top.shapes(self.layout.layer(134, 0)).insert(db.DText(net, db.DTrans(db.DVector(x, 1.5))))


def device(writer):
    # the npn13G2 PCell's terminal strips along x: base, emitter pad with two cuts, collector, emitter strip
    cell = writer.layout.create_cell("npn13g2_nx1")
    writer.rect("Metal1", 0, -2.2, 10, -1.96, cell)
    writer.rect("Metal1", 0.2, -1.3, 0.9, 1.3, cell)
    writer.rect("Metal1", 0, 1.9, 10, 2.34, cell)
    writer.rect("Metal2", 0, -1.5, 10, 1.5, cell)
    for y in (-0.6, 0.41):
        writer.rect("Via1", 0.455, y, 0.645, y + 0.19, cell)
    return cell


def write(path, width=0.83, emitter="single", omit=()):
    writer = Writer(omit)
    npn = device(writer)
    for stage in (1, 2, 3):
        x0 = (stage - 1) * 60.0

        # device turned as in the core, its strips running down from y = 30 to 20
        if f"q{stage}" not in writer.omit:
            writer.top.insert(db.DCellInstArray(npn.cell_index(), db.DTrans(db.DTrans.R270, db.DVector(x0 + 20, 30))))

        # base: Metal1 link from its 0.24 um strip to a stack
        writer.rect("Metal1", x0 + 11.5, 24.75, x0 + 18.04, 25.25)
        writer.stack(f"b{stage}", x0 + 10, 25, 3, "Metal1", "TopMetal2")
        writer.pin(f"b{stage}", x0 + 10, 26.5, 3)

        # collector: 2 um Metal1 link from its 0.44 um strip to a stack
        writer.rect("Metal1", x0 + 22.34, 24, x0 + 28.5, 26)
        writer.stack(f"c{stage}", x0 + 30, 25, 3, "Metal1", "TopMetal2")
        writer.pin(f"c{stage}", x0 + 30, 26.5, 3)

        # emitter: Metal2 strap from a 4 um junction below the strip to a stack, the strap repeated
        # on Metal3 for a split path
        writer.rect("Metal2", x0 + 18, 16, x0 + 22, 20)
        writer.rect("Metal2", x0 + 20 - width / 2, 8, x0 + 20 + width / 2, 16)
        if emitter == "split":
            writer.stack(f"e{stage}", x0 + 20, 18, 4, "Metal2", "Metal3")
            writer.rect("Metal3", x0 + 20 - width / 2, 8, x0 + 20 + width / 2, 16)
        writer.stack(f"e{stage}", x0 + 20, 6, 4, "Metal2", "TopMetal2")
        writer.pin(f"e{stage}", x0 + 20, 31, 4)
    writer.layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: stage_paths.py GDS [STRAP_WIDTH [single|split [OMIT,...]]]")
    write(sys.argv[1],
          float(sys.argv[2]) if len(sys.argv) > 2 else 0.83,
          sys.argv[3] if len(sys.argv) > 3 else "single",
          [token for token in sys.argv[4].split(",") if token] if len(sys.argv) > 4 else ())
