import os
import sys

root = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [root, root + "/pycell4klayout-api/source/python"]

import klayout.db as db


def npn(folder):
    import sg13g2_pycell_lib  # noqa: F401, registers the SG13_dev library

    source, out = db.Layout(), db.Layout()
    out.dbu = source.dbu
    lines = []
    for emitters in range(1, 11):
        made = source.create_cell("npn13G2", "SG13_dev", {"Nx": emitters})
        name = f"npn13g2_nx{emitters}"
        out.create_cell(name).copy_tree(made)
        cell = out.cell(name)

        # terminal boxes in um, as the PCell draws them
        metal1 = sorted((shape.bbox() for shape in cell.shapes(out.layer(8, 0)).each()), key=lambda box: box.center().y)
        metal2 = db.Region(cell.shapes(out.layer(10, 0))).bbox()
        for key, box in (("b", metal1[0]), ("c", metal1[-1]), ("e", metal2)):
            lines.append(f"set npn({emitters},{key}) {{{box.left / 1000:g} {box.bottom / 1000:g} {box.right / 1000:g} {box.top / 1000:g}}}")
    out.write(os.path.join(folder, "npn13g2.gds"))
    with open(os.path.join(folder, "npn13g2.tcl"), "w") as file:
        file.write("\n".join(lines) + "\n")


def extblock(source, target):
    # magic drops EXTBlock from its rppd cells, and without it the resistor is no device
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    marker = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
    poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0))).merged()
    block = db.Region()
    for body in marker.each_merged():
        heads = poly.interacting(db.Region(body))
        box = heads.bbox() + body.bbox()
        block.insert(box.enlarged(200, 180))
    top.shapes(layout.layer(111, 0)).insert(block.merged())
    layout.write(target)


def pins(source):
    # label centres of the top cell in um, one "name x y" line each
    layout = db.Layout()
    layout.read(source)
    for index in layout.layer_indexes():
        for shape in layout.top_cell().shapes(index).each():
            if shape.is_text():
                where = shape.text_trans.disp
                print(f"{shape.text_string} {where.x * layout.dbu:.3f} {where.y * layout.dbu:.3f}")


if __name__ == "__main__":
    if sys.argv[1] == "npn":
        npn(sys.argv[2])
    elif sys.argv[1] == "extblock":
        extblock(sys.argv[2], sys.argv[3])
    elif sys.argv[1] == "pins":
        pins(sys.argv[2])
    else:
        sys.exit(f"unknown step {sys.argv[1]}")
