import math
import os
import re
import sys

import klayout.db as db
import numpy as np
from scipy import ndimage, sparse
from scipy.sparse import csgraph, linalg

# SG13G2 Process Specification Rev. 1.2, section 2.15 Maximum Current Densities (11 years at 105 C) and
# section 2.13 typical resistances. Vias: rating in mA and resistance in ohm for each cut.
VIAS = [
    ("Via1", (19, 0), 0.4, 9.0),
    ("Via2", (29, 0), 0.4, 9.0),
    ("Via3", (49, 0), 0.4, 9.0),
    ("Via4", (66, 0), 0.4, 9.0),
    ("TopVia1", (125, 0), 1.4, 2.2),
    ("TopVia2", (133, 0), 10.0, 1.1),
]

# metals: rating in mA for each um of width and sheet resistance in ohm. The wide-line rating is used
# for narrow lines too, which lies below the specification's narrow-line figures.
METALS = [
    ("Metal1", (8, 0), 1.0, 0.110),
    ("Metal2", (10, 0), 2.0, 0.088),
    ("Metal3", (30, 0), 2.0, 0.088),
    ("Metal4", (50, 0), 2.0, 0.088),
    ("Metal5", (67, 0), 2.0, 0.088),
    ("TopMetal1", (126, 0), 15.0, 0.018),
    ("TopMetal2", (134, 0), 16.0, 0.011),
]

# the specification gives no temperature rule, so a rating is derated by Black's law for the same lifetime,
# J(T) = J(105 C) * exp(Ea / (n k) * (1/T - 1/T105)) with Ea = 0.9 eV and n = 2, and never raised above
# its 105 C value.
RATED_C = 105.0
ACTIVATION_EV = 0.9
EXPONENT = 2.0
BOLTZMANN_EV = 8.617e-5

# collector currents in mA at code 777 and ff_cold, where they are highest, when no run gives its own
COLLECTOR = {1: 4.7, 2: 5.7, 3: 8.4}

# base current at the minimum current gain of the process spec (section 3.1, NPN13G2_BETA)
BETA_MIN = 300.0

# cell pitch, crop margin around the device strip and pin, averaging window and pin pad half size, in um
STEP = 0.05
MARGIN = 8.0
WINDOW = 1.0
PAD = 1.0

STRIPS = {"b": "base", "c": "collector", "e": "emitter"}


class CheckError(Exception):
    pass


def currents(collectors=None):
    table = {}
    for stage, collector in (collectors or COLLECTOR).items():
        base = collector / BETA_MIN
        table[f"b{stage}"] = base
        table[f"c{stage}"] = collector
        table[f"e{stage}"] = collector + base
    return table


def derating(celsius):
    exponent = ACTIVATION_EV / (EXPONENT * BOLTZMANN_EV) * (1 / (celsius + 273.15) - 1 / (RATED_C + 273.15))
    return min(1.0, math.exp(exponent))


def run_lengths(fill, structure):
    # a run's length is its filled area over its fullest cell, so part-covered edge cells count in part
    labels, count = ndimage.label(fill > 0, structure)
    area = np.bincount(labels.ravel(), fill.ravel(), count + 1)
    fullest = np.zeros(count + 1)
    np.maximum.at(fullest, labels.ravel(), fill.ravel())
    return (area / np.maximum(fullest, 1e-12))[labels] * STEP


def widths(fill):
    across = run_lengths(fill, [[0, 0, 0], [1, 1, 1], [0, 0, 0]])
    along = run_lengths(fill, [[0, 1, 0], [0, 1, 0], [0, 1, 0]])
    return np.minimum(across, along)


class Grid:
    def __init__(self, box, dbu):
        self.step = round(STEP / dbu)
        left = box.left // self.step * self.step
        bottom = box.bottom // self.step * self.step
        self.origin = db.Point(left, bottom)
        self.columns = -(-(box.right - left) // self.step)
        self.rows = -(-(box.top - bottom) // self.step)
        self.box = db.Box(left, bottom, left + self.columns * self.step, bottom + self.rows * self.step)

    def fill(self, region):
        # only the cells under the region's own extent are rasterized
        fill = np.zeros((self.rows, self.columns))
        region = region.merged() & db.Region(self.box)
        if region.is_empty():
            return fill
        box = region.bbox()
        first = (box.left - self.origin.x) // self.step, (box.bottom - self.origin.y) // self.step
        last = -(-(box.right - self.origin.x) // self.step), -(-(box.top - self.origin.y) // self.step)
        corner = self.origin + db.Vector(first[0] * self.step, first[1] * self.step)
        pixel = db.Vector(self.step, self.step)
        areas = region.rasterize(corner, pixel, pixel, last[0] - first[0], last[1] - first[1])
        fill[first[1]:last[1], first[0]:last[0]] = np.clip(np.array(areas) / self.step ** 2, 0.0, 1.0)
        return fill


class Layout:
    def __init__(self, path):
        if not os.path.isfile(path):
            raise CheckError("no such layout file")
        self.layout = db.Layout()
        self.layout.read(path)
        self.dbu = self.layout.dbu
        top = self.layout.top_cell()
        self.devices = self.find_devices(top)

        # labels of the top cell alone, read before subcell labels of the same names join it
        self.labels = {}
        for index in self.layout.layer_indexes():
            for shape in top.shapes(index).each():
                if shape.is_text():
                    self.labels.setdefault(shape.text_string, db.Point(shape.text_trans.disp))
        top.flatten(True)

        # nets through the metals and vias alone
        self.netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, top, []))
        self.metals = [self.netlist.make_layer(self.layout.layer(*spec), name) for name, spec, _, _ in METALS]
        self.vias = [self.netlist.make_layer(self.layout.layer(*spec), name) for name, spec, _, _ in VIAS]
        for level, via in enumerate(self.vias):
            self.netlist.connect(self.metals[level])
            self.netlist.connect(via)
            self.netlist.connect(self.metals[level], via)
            self.netlist.connect(via, self.metals[level + 1])
        self.netlist.connect(self.metals[-1])
        self.netlist.extract_netlist()

    def find_devices(self, top):
        # terminal strips of each npn13G2 in the PCell's own coordinates: the lowest Metal1 shape is the
        # base, the highest the collector, and the Metal2 extent the emitter
        metal1 = self.layout.layer(*METALS[0][1])
        metal2 = self.layout.layer(*METALS[1][1])
        devices = []
        iterator = top.begin_instances_rec()
        while not iterator.at_end():
            cell = iterator.inst_cell()
            if re.fullmatch(r"npn13g2_nx\d+", cell.name, re.IGNORECASE):
                trans = iterator.trans() * iterator.inst_trans()
                strips = sorted((shape.bbox() for shape in cell.shapes(metal1).each()), key=lambda box: box.center().y)
                emitter = db.Region(cell.shapes(metal2)).bbox()
                if len(strips) < 2 or emitter.empty():
                    raise CheckError(f"device cell {cell.name} has no base, collector or emitter strip")
                devices.append({"b": strips[0].transformed(trans), "c": strips[-1].transformed(trans),
                                "e": emitter.transformed(trans)})
            iterator.next()
        return devices

    def net(self, name):
        if name not in self.labels:
            raise CheckError(f"net {name} has no label in the top cell")
        net = self.netlist.probe_net(self.metals[-1], self.labels[name])
        if net is None:
            raise CheckError(f"the label of net {name} is not on TopMetal2")
        return net

    def stack(self, name):
        # a stack is the cuts of the net under the TopMetal2 strap that holds its label,
        # so an emitter's Via1 level is the npn13G2's own
        net = self.net(name)
        point = self.labels[name]
        strap = self.netlist.shapes_of_net(net, self.metals[-1], True).merged()
        strap = strap.interacting(db.Region(db.Box(point, point).enlarged(1)))
        return {via_name: self.netlist.shapes_of_net(net, via, True).merged().inside(strap).count()
                for (via_name, _, _, _), via in zip(VIAS, self.vias)}

    def holds(self, name, device):
        if name not in self.labels:
            return False
        level = 1 if name[0] == "e" else 0
        metal = self.netlist.shapes_of_net(self.net(name), self.metals[level], True)
        return (db.Region(device[name[0]]) - metal).is_empty()

    def terminal(self, name):
        """The nets to rasterize, the device strip and its metal level for one labelled net."""
        key, stage = name[0], name[1:]
        level = 1 if key == "e" else 0
        net = self.net(name)
        devices = [device for device in self.devices if self.holds(name, device)]
        if len(devices) > 1:
            raise CheckError(f"net {name} holds the {STRIPS[key]} strips of {len(devices)} npn13G2 devices")
        if devices:
            return [net], devices[0][key], level

        # the stage's device, found through its other terminals, shows where this net is broken
        for device in self.devices:
            if any(self.holds(other + stage, device) for other in STRIPS if other != key):
                strip = device[key]
                own = self.netlist.probe_net(self.metals[level], strip.center())
                return [net] + ([own] if own is not None else []), strip, level
        raise CheckError(f"net {name} has no npn13G2 {STRIPS[key]} strip")


class Network:
    """One net's metal near its device strip and pin, as a resistor grid of cells of each level."""

    def __init__(self, layout, name):
        nets, strip, source_level = layout.terminal(name)
        point = layout.labels[name]
        pad = db.Box(point, point).enlarged(round(PAD / layout.dbu))
        grid = Grid((strip + pad).enlarged(round(MARGIN / layout.dbu)), layout.dbu)

        def shapes(layer):
            region = db.Region()
            for net in nets:
                region += layout.netlist.shapes_of_net(net, layer, True)
            return region

        # one node for each cell of metal
        self.fill = np.array([grid.fill(shapes(metal)) for metal in layout.metals])
        present = self.fill > 0
        self.index = np.full(self.fill.shape, -1)
        self.index[present] = np.arange(present.sum())
        self.nodes = int(present.sum())
        node_level = np.nonzero(present)[0]

        # sheet conductance between neighbours on each axis, cut conductance between levels
        self.plane = []
        for level, (_, _, _, sheet) in enumerate(METALS):
            for axis, (first, second) in enumerate(((np.s_[:, :-1], np.s_[:, 1:]), (np.s_[:-1, :], np.s_[1:, :]))):
                near, far = self.fill[level][first], self.fill[level][second]
                both = (near > 0) & (far > 0)
                conductance = 2 * near[both] * far[both] / (near[both] + far[both]) / sheet
                self.plane.append((axis, self.index[level][first][both], self.index[level][second][both], conductance))
        edges = [edge[1:] for edge in self.plane]
        for level, ((_, _, _, resistance), via) in enumerate(zip(VIAS, layout.vias)):
            cuts = shapes(via).merged()
            if not cuts.is_empty():
                count = grid.fill(cuts) * grid.step ** 2 / (cuts.area() / cuts.count())
                both = (count > 0) & present[level] & present[level + 1]
                edges.append((self.index[level][both], self.index[level + 1][both], count[both] / resistance))
        first, second, conductance = (np.concatenate(part) for part in zip(*edges))
        self.adjacency = sparse.coo_matrix((conductance, (first, second)), shape=(self.nodes, self.nodes)).tocsr()

        # stage current in over the strip, out at the pin pad
        self.sink = self.index[-1][(grid.fill(db.Region(pad) & shapes(layout.metals[-1])) > 0) & present[-1]]
        source = grid.fill(db.Region(strip) & shapes(layout.metals[source_level]))
        self.source = self.index[source_level][source > 0]
        self.weights = source[source > 0] / source.sum()
        if self.sink.size == 0 or self.source.size == 0:
            raise CheckError(f"net {name} has no metal at its pin or on its device strip")

        # the path is what the pin pad reaches
        _, component = csgraph.connected_components(self.adjacency, directed=False)
        self.kept = np.isin(component, component[self.sink])
        if not self.kept[self.source].all():
            strip_side = np.isin(component, component[self.source[~self.kept[self.source]]])
            raise CheckError(broken(name, node_level[strip_side].max(), node_level[self.kept].min()))
        self.levels = sorted(set(node_level[self.kept]))

    def path(self, level):
        return np.where((self.index[level] >= 0) & self.kept[self.index[level]], self.fill[level], 0.0)

    def narrowest(self, current):
        # a base net carries tens of uA, so it is judged against its narrowest width without a solve
        levels = {}
        for level in self.levels:
            path = self.path(level)
            full = path > 0.99
            width = widths(path)[full if full.any() else path > 0].min()
            levels[METALS[level][0]] = (current / width, width)
        return levels

    def flow(self, current):
        symmetric = self.adjacency + self.adjacency.T
        laplacian = sparse.diags(np.asarray(symmetric.sum(axis=1)).ravel()) - symmetric
        injection = np.zeros(self.nodes)
        injection[self.source] = current * self.weights
        free = self.kept.copy()
        free[self.sink] = False
        voltage = np.zeros(self.nodes)
        voltage[free] = linalg.spsolve(laplacian[free][:, free].tocsc(), injection[free], permc_spec="MMD_AT_PLUS_A")

        # current per width in each cell from the mean of its two faces on each axis
        flow = np.zeros((2, self.nodes))
        for axis, near, far, conductance in self.plane:
            branch = conductance * (voltage[near] - voltage[far]) / 2
            np.add.at(flow[axis], near, branch)
            np.add.at(flow[axis], far, branch)
        density = np.zeros(self.fill.shape)
        present = self.index >= 0
        density[present] = np.hypot(*flow) / (STEP * self.fill[present])

        # averaged over the metal within a window, so the grid's corner singularities do not set the peak
        size = int(round(WINDOW / STEP)) | 1
        levels = {}
        for level in self.levels:
            path = self.path(level)
            total = ndimage.uniform_filter(density[level] * path, size, mode="constant")
            area = ndimage.uniform_filter(path, size, mode="constant")
            average = np.where(path > 0, total / np.maximum(area, 1e-12), 0.0)
            peak = np.unravel_index(np.argmax(average), average.shape)
            levels[METALS[level][0]] = (average[peak], widths(path)[peak])
        return levels


def broken(name, low, high):
    """The error for a net whose strip side ends at level low and whose pin side starts at level high."""
    message = f"net {name}: its device strip and its pin are not joined through metal and vias"
    if high == low + 1:
        return message + f" (no {VIAS[low][0]} cut joins {METALS[low][0]} to {METALS[high][0]})"
    if high > low + 1:
        missing = " or ".join(METALS[level][0] for level in range(low + 1, high))
        return message + f" (nothing on {missing} joins {METALS[low][0]} to {METALS[high][0]})"
    return message


def main(path, collectors=None, temperatures=None):
    collectors = collectors or COLLECTOR
    temperatures = temperatures or {stage: RATED_C for stage in collectors}
    table = currents(collectors)
    if not all(math.isfinite(value) for value in [*collectors.values(), *temperatures.values()]):
        sys.exit(f"{path}: a stage current or temperature is not a finite number")
    try:
        layout = Layout(path)
    except CheckError as error:
        sys.exit(f"{path}: {error}")

    errors, stacks, networks = [], {}, {}
    for name in table:
        try:
            stacks[name] = layout.stack(name)
            errors += [f"net {name} has no {level} cut" for level, cuts in stacks[name].items() if cuts == 0]
            networks[name] = Network(layout, name)
        except CheckError as error:
            errors.append(str(error))
    if errors:
        sys.exit(f"{path}: " + "; ".join(dict.fromkeys(errors)))

    # peak current per width in mA/um and the drawn width in um at the peak, for each level
    metals = {}
    for name, current in table.items():
        network = networks[name]
        metals[name] = network.narrowest(current) if name[0] == "b" else network.flow(current)

    factors = {stage: derating(temperatures[stage]) for stage in collectors}
    print(f"{'stage':5} {'metal_C':>8} {'factor':>7}")
    for stage, factor in factors.items():
        print(f"{stage:<5} {temperatures[stage]:8.1f} {factor:7.3f}")

    via_worst = 0.0
    print(f"{'net':5} {'level':8} {'mA':>7} {'cuts':>5} {'mA/cut':>7} {'ratio':>6}")
    for name, current in table.items():
        factor = factors[int(name[1:])]
        for level, _, rating, _ in VIAS:
            cuts = stacks[name][level]
            ratio = current / (cuts * rating * factor)
            via_worst = max(via_worst, ratio)
            print(f"{name:5} {level:8} {current:7.3f} {cuts:5d} {rating * factor:7.3f} {ratio:6.3f}")
    print(f"via_current_ratio_max = {via_worst:.3f}")

    metal_worst = 0.0
    ratings = {level: rating for level, _, rating, _ in METALS}
    print(f"{'net':5} {'level':9} {'mA':>7} {'mA/um':>7} {'rating':>7} {'width':>6} {'ratio':>6}")
    for name, current in table.items():
        factor = factors[int(name[1:])]
        for level, (density, width) in metals[name].items():
            rating = ratings[level] * factor
            ratio = density / rating
            metal_worst = max(metal_worst, ratio)
            print(f"{name:5} {level:9} {current:7.3f} {density:7.3f} {rating:7.3f} {width:6.2f} {ratio:6.3f}")
    print(f"metal_current_ratio_max = {metal_worst:.3f}")
    print(f"current_ratio_max = {max(via_worst, metal_worst):.3f}")


def parse_stages(text, what, low, high):
    try:
        values = [float(field) for field in text.split(",")]
    except ValueError:
        sys.exit(f"{what} '{text}' are not three numbers")
    if len(values) != 3 or not all(low < value < high for value in values):
        sys.exit(f"{what} '{text}' are not three values between {low:g} and {high:g}")
    return dict(zip((1, 2, 3), values))


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3, 4):
        sys.exit("usage: via_current.py GDS [IC1,IC2,IC3 in mA [T1,T2,T3 metal temperatures in C]]")
    main(sys.argv[1],
         parse_stages(sys.argv[2], "collector currents in mA", 0, 100) if len(sys.argv) > 2 else None,
         parse_stages(sys.argv[3], "metal temperatures in C", -60, 200) if len(sys.argv) > 3 else None)
