import sys

import klayout.db as db

METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
CUTS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)]
NETS = ["b1", "c1", "e1", "b2", "c2", "e2", "b3", "c3", "e3"]


def write(path, count, omit=""):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("stacks")
    for index, net in enumerate(NETS):
        x = index * 20.0
        if omit == net:
            continue

        # labelled strap with the full stack below it
        for spec in METALS:
            top.shapes(layout.layer(*spec)).insert(db.DBox(x, 0, x + 10, 10))
        text = db.DText(net, db.DTrans(db.DVector(x + 5, 5)))
        top.shapes(layout.layer(134, 25)).insert(text)
        for level, spec in zip(VIAS, CUTS):
            if omit == f"{net}/{level}":
                continue
            for cut in range(count):
                left = x + 1 + cut * 0.6
                top.shapes(layout.layer(*spec)).insert(db.DBox(left, 4.9, left + 0.2, 5.1))

        # a Via1 on a tail of the same net beyond the strap, which is no part of the stack
        for spec in METALS[:2]:
            top.shapes(layout.layer(*spec)).insert(db.DBox(x + 9, 9, x + 11, 14))
        top.shapes(layout.layer(*CUTS[0])).insert(db.DBox(x + 9.9, 12.9, x + 10.1, 13.1))
    layout.write(path)


if __name__ == "__main__":
    write(sys.argv[1], int(sys.argv[2]), sys.argv[3] if len(sys.argv) > 3 else "")
