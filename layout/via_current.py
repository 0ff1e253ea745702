import sys

import klayout.db as db

# SG13G2 Process Specification Rev. 1.2, section 2.15 Maximum Current Densities (JMAXVIA1 to JMAXTVIA2),
# in mA for each cut. They hold for 11 years at 105 C, so they are used unchanged at 85 C.
VIAS = [
    ("Via1", (19, 0), 0.4),
    ("Via2", (29, 0), 0.4),
    ("Via3", (49, 0), 0.4),
    ("Via4", (66, 0), 0.4),
    ("TopVia1", (125, 0), 1.4),
    ("TopVia2", (133, 0), 10.0),
]
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)]

# collector currents in mA at code 777 and ff_cold, where they are highest, when no run gives its own
COLLECTOR = {1: 4.7, 2: 5.7, 3: 8.4}

# base current at the minimum current gain of the process spec (section 3.1, NPN13G2_BETA)
BETA_MIN = 300.0


def currents(collectors=None):
    table = {}
    for stage, collector in (collectors or COLLECTOR).items():
        base = collector / BETA_MIN
        table[f"b{stage}"] = base
        table[f"c{stage}"] = collector
        table[f"e{stage}"] = collector + base
    return table


class Layout:
    def __init__(self, path):
        self.layout = db.Layout()
        self.layout.read(path)
        top = self.layout.top_cell()

        # nets through the metals and vias alone
        self.netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, top, []))
        self.metals = [self.netlist.make_layer(self.layout.layer(*spec), f"metal{level}")
                       for level, spec in enumerate(METALS, 1)]
        self.vias = [self.netlist.make_layer(self.layout.layer(*spec), name) for name, spec, _ in VIAS]
        for level, via in enumerate(self.vias):
            self.netlist.connect(self.metals[level])
            self.netlist.connect(via)
            self.netlist.connect(self.metals[level], via)
            self.netlist.connect(via, self.metals[level + 1])
        self.netlist.connect(self.metals[-1])
        self.netlist.extract_netlist()

        self.labels = {}
        for index in self.layout.layer_indexes():
            for shape in top.shapes(index).each():
                if shape.is_text():
                    self.labels.setdefault(shape.text_string, shape.text_trans.disp)

    def stack(self, name):
        # a stack is the cuts of the net under the TopMetal2 strap that holds its label,
        # so an emitter's Via1 level is the npn13G2's own
        if name not in self.labels:
            return f"net {name} has no label in the top cell"
        point = self.labels[name]
        net = self.netlist.probe_net(self.metals[-1], point)
        if net is None:
            return f"the label of net {name} is not on TopMetal2"
        strap = self.netlist.shapes_of_net(net, self.metals[-1], True).merged()
        strap = strap.interacting(db.Region(db.Box(point, point).enlarged(1)))
        return {via_name: self.netlist.shapes_of_net(net, via, True).merged().inside(strap).count()
                for (via_name, _, _), via in zip(VIAS, self.vias)}


def main(path, collectors=None):
    layout = Layout(path)
    stacks = {name: layout.stack(name) for name in currents(collectors)}
    errors = [stack for stack in stacks.values() if isinstance(stack, str)]
    for name, stack in stacks.items():
        if not isinstance(stack, str):
            errors += [f"net {name} has no {level} cut" for level, cuts in stack.items() if cuts == 0]
    if errors:
        sys.exit(f"{path}: " + "; ".join(errors))

    worst = 0.0
    print(f"{'net':5} {'level':8} {'mA':>7} {'cuts':>5} {'mA/cut':>7} {'ratio':>6}")
    for name, current in currents(collectors).items():
        for level, _, rating in VIAS:
            cuts = stacks[name][level]
            ratio = current / (cuts * rating)
            worst = max(worst, ratio)
            print(f"{name:5} {level:8} {current:7.3f} {cuts:5d} {rating:7.1f} {ratio:6.3f}")
    print(f"via_current_ratio_max = {worst:.3f}")


def parse_collectors(text):
    try:
        values = [float(field) for field in text.split(",")]
    except ValueError:
        sys.exit(f"collector currents '{text}' are not three numbers in mA")
    if len(values) != 3 or not all(0 < value < 100 for value in values):
        sys.exit(f"collector currents '{text}' are not three positive currents in mA")
    return dict(zip((1, 2, 3), values))


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: via_current.py GDS [IC1,IC2,IC3 in mA]")
    main(sys.argv[1], parse_collectors(sys.argv[2]) if len(sys.argv) == 3 else None)
