import math
import re
import sys
from dataclasses import dataclass, field
from itertools import combinations

SETTINGS = ("lead_width", "lead_space", "coil_space", "core_space")
RECORDS = {
    "coil": ("name", "number", "number", "size"),
    "lead": ("name", "name", "name", "number", "number"),
    "ground": ("name", "name", "size"),
    "port": ("name", "name", "number", "side"),
}
NAME = re.compile(r"[A-Za-z0-9_]+$")
TOPMETAL2 = 134  # gds layer
TOLERANCE = 1e-6


@dataclass
class Coil:
    name: str
    x: float
    y: float
    outer: float

    @property
    def box(self):
        half = self.outer / 2
        return (self.x - half, self.y - half, self.x + half, self.y + half)


@dataclass
class Run:
    start: tuple
    end: tuple
    band: tuple

    @property
    def vertical(self):
        return abs(self.start[0] - self.end[0]) < TOLERANCE


@dataclass
class Route:
    kind: str
    name: str
    pin: str
    net: str
    points: list
    coil: str = None
    tap: float = None
    under: bool = False
    side: str = None
    runs: list = field(default_factory=list)

    @property
    def label(self):
        return f"{self.kind} {self.name}"

    @property
    def parts(self):
        # l1 down from the pin, l2 across, l3 down to the coil (leads) or out to the edge (ports)
        start, corner, turn = self.points[:3]
        parts = [start[1] - corner[1], abs(turn[0] - corner[0])]
        if self.kind == "lead":
            parts.append(turn[1] - self.points[3][1])

            # a lead straight above its terminal is one run, whose partial inductance is not that of two halves
            if parts[1] < TOLERANCE:
                parts = [start[1] - self.points[3][1], 0.0, 0.0]
        return parts


def read_pins(path):
    # TopMetal2 label points of the top cell in um, with the top cell's bounding box as the core outline
    import klayout.db as db

    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    if top is None:
        raise RuntimeError("the layout has no cell")
    found = {}
    for index in layout.layer_indexes():
        if layout.get_info(index).layer != TOPMETAL2:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                where = shape.text_trans.disp
                found.setdefault(shape.text_string, set()).add((round(where.x * layout.dbu, 6), round(where.y * layout.dbu, 6)))
    pins = {name: points.pop() if len(points) == 1 else None for name, points in found.items()}
    box = top.dbbox()
    return pins, (box.left, box.bottom, box.right, box.top)


def gap(first, second):
    across = max(first[0] - second[2], second[0] - first[2], 0.0)
    along = max(first[1] - second[3], second[1] - first[3], 0.0)
    return math.hypot(across, along)


def overlap(first, second):
    across = min(first[2], second[2]) - max(first[0], second[0])
    along = min(first[3], second[3]) - max(first[1], second[1])
    return across * along if across > 0 and along > 0 else 0.0


def runs(points, width):
    # merge collinear steps first, so a lead straight above its terminal is one run
    def upright(start, end):
        return abs(start[0] - end[0]) < TOLERANCE

    lines = []
    for start, end in zip(points, points[1:]):
        if math.dist(start, end) < TOLERANCE:
            continue
        if lines and upright(*lines[-1]) == upright(start, end):
            lines[-1] = (lines[-1][0], end)
        else:
            lines.append((start, end))

    # corners are filled by running each band on by half a width, while the pin and terminal ends stay flush
    half = width / 2
    result = []
    for index, (start, end) in enumerate(lines):
        before = half if index > 0 else 0.0
        after = half if index < len(lines) - 1 else 0.0
        axis = 1 if upright(start, end) else 0
        sign = 1.0 if end[axis] > start[axis] else -1.0
        low = sorted((start[axis] - sign * before, end[axis] + sign * after))
        centre = start[1 - axis]
        if axis == 1:
            band = (centre - half, low[0], centre + half, low[1])
        else:
            band = (low[0], centre - half, low[1], centre + half)
        result.append(Run(start, end, band))
    return result


def crossing(first, second):
    if first.vertical == second.vertical:
        return None
    vertical, horizontal = (first, second) if first.vertical else (second, first)
    upright, flat = vertical.band, horizontal.band
    if (upright[0] > flat[0] + TOLERANCE and upright[2] < flat[2] - TOLERANCE
            and flat[1] > upright[1] + TOLERANCE and flat[3] < upright[3] - TOLERANCE):
        return (vertical.start[0], horizontal.start[1]), overlap(upright, flat)
    return None


def number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def point(where):
    return f"({where[0]:.3f},{where[1]:.3f})"


def lengths(parts):
    return " ".join(f"l{index}={length:.3f}" for index, length in enumerate(parts, 1)) + f" length={sum(parts):.3f}"


class Floorplan:
    def __init__(self, text, pins, core):
        self.pins = pins
        self.core = core
        self.settings = {}
        self.coils = {}
        self.routes = []
        self.errors = []
        self.lines = []
        self.crossings = []
        self.marks = []
        self.read(text)
        self.readable = not self.errors
        if self.readable:
            self.build()
            self.check()

    def fail(self, message, *shapes):
        self.errors.append(message)
        self.marks.extend(shapes)

    def read(self, text):
        names = set()
        records = []
        for line, content in enumerate(text.splitlines(), 1):
            fields = content.split("#", 1)[0].split()
            if not fields:
                continue
            kind = fields[0]

            if kind in SETTINGS:
                value = number(fields[1]) if len(fields) == 2 else None
                if value is None or value <= 0:
                    self.fail(f"line {line}: {kind} needs one positive number")
                elif kind in self.settings:
                    self.fail(f"line {line}: {kind} is set twice")
                else:
                    self.settings[kind] = value
                continue

            if kind not in RECORDS:
                self.fail(f"line {line}: unknown record '{kind}'")
                continue
            under = kind == "lead" and len(fields) == 7 and fields[6] == "under"
            if under:
                fields = fields[:6]
            values = self.fields(line, kind, fields[1:])
            if values is None:
                continue
            if values[0] in names:
                self.fail(f"line {line}: name {values[0]} is used twice")
                continue
            names.add(values[0])
            records.append((line, kind, values, under))
        self.records = records

        for name in SETTINGS:
            if name not in self.settings:
                self.fail(f"setting {name} is missing")

        for line, kind, values, under in records:
            if kind == "coil":
                self.coils[values[0]] = Coil(*values)
        for line, kind, values, under in records:
            if kind == "coil":
                continue
            name, pin = values[0], values[1]
            if pin not in self.pins:
                self.fail(f"line {line}: pin {pin} of {kind} {name} has no TopMetal2 label in the top cell")
            elif self.pins[pin] is None:
                self.fail(f"line {line}: pin {pin} of {kind} {name} is labelled at more than one point")
            if kind == "lead" and values[2] not in self.coils:
                self.fail(f"line {line}: lead {name} ends on coil {values[2]}, which the table does not place")

    def fields(self, line, kind, texts):
        kinds = RECORDS[kind]
        if len(texts) != len(kinds):
            under = ", then under if it is an underpass" if kind == "lead" else ""
            self.fail(f"line {line}: {kind} needs {len(kinds)} fields after its kind{under}")
            return None
        values = []
        for text, expected in zip(texts, kinds):
            if expected == "name":
                value = text if NAME.match(text) else None
            elif expected == "side":
                value = text if text in ("left", "right") else None
            else:
                value = number(text)
                if expected == "size" and value is not None and value <= 0:
                    value = None
            if value is None:
                self.fail(f"line {line}: '{text}' is not a valid {expected} in {kind} {texts[0]}")
                return None
            values.append(value)
        return values

    def build(self):
        width = self.settings["lead_width"]
        for line, kind, values, under in self.records:
            if kind == "lead":
                name, pin, coil, tap, jog = values
                start = self.pins[pin]
                body = self.coils[coil]
                terminal = (body.x + tap, body.y + body.outer / 2)
                points = [start, (start[0], jog), (terminal[0], jog), terminal]
                self.routes.append(Route("lead", name, pin, pin, points, coil=coil, tap=tap, under=under))
            elif kind == "ground":
                name, pin, depth = values
                start = self.pins[pin]
                self.routes.append(Route("ground", name, pin, "gnd", [start, (start[0], -depth)]))
        for route in self.routes:
            route.runs = runs(route.points, width)

        # ports run out to the edge of everything else, so they are laid last
        bands = [self.core] + [coil.box for coil in self.coils.values()]
        bands += [run.band for route in self.routes for run in route.runs]
        self.edge = (min(band[0] for band in bands), min(band[1] for band in bands),
                     max(band[2] for band in bands), max(band[3] for band in bands))
        for line, kind, values, under in self.records:
            if kind == "port":
                name, pin, jog, side = values
                start = self.pins[pin]
                out = self.edge[0] if side == "left" else self.edge[2]
                route = Route("port", name, pin, pin, [start, (start[0], jog), (out, jog)], side=side)
                route.runs = runs(route.points, width)
                self.routes.append(route)

    def check(self):
        width = self.settings["lead_width"]
        lead_space = self.settings["lead_space"]
        coil_space = self.settings["coil_space"]
        core_space = self.settings["core_space"]

        # coils against each other and the core
        for first, second in combinations(self.coils.values(), 2):
            distance = gap(first.box, second.box)
            if overlap(first.box, second.box) > TOLERANCE:
                self.fail(f"coils {first.name} and {second.name} overlap", first.box, second.box)
            elif distance < coil_space - TOLERANCE:
                self.fail(f"coils {first.name} and {second.name} are {distance:.3f} um apart, less than coil_space {coil_space:g}",
                          first.box, second.box)
        for coil in self.coils.values():
            distance = gap(coil.box, self.core)
            if overlap(coil.box, self.core) > TOLERANCE:
                self.fail(f"coil {coil.name} overlaps the core", coil.box)
            elif distance < core_space - TOLERANCE:
                self.fail(f"coil {coil.name} is {distance:.3f} um from the core, less than core_space {core_space:g}", coil.box)

        # jogs and taps
        highest = self.core[1] - lead_space - width / 2
        for route in self.routes:
            if route.kind == "ground":
                continue
            jog = route.points[1][1]
            if jog > highest + TOLERANCE:
                self.fail(f"{route.label}: jog {jog:g} is not below the core's lower edge by lead_space and half a lead width "
                          f"(at most {highest:g})", *(run.band for run in route.runs))
            if route.kind == "lead":
                coil = self.coils[route.coil]
                tap = route.tap
                reach = coil.outer / 2 - width / 2
                if abs(tap) > reach + TOLERANCE:
                    self.fail(f"{route.label}: tap {tap:g} lies off the top side of coil {coil.name} (at most {reach:g} either way)",
                              coil.box)
                if route.points[-1][1] > jog + TOLERANCE:
                    self.fail(f"{route.label}: the terminal of coil {coil.name} lies above its jog {jog:g}", coil.box)
        for coil in self.coils.values():
            leads = [route for route in self.routes if route.coil == coil.name]
            if len(leads) > 2:
                self.fail(f"coil {coil.name} has {len(leads)} leads, more than its two terminals", coil.box)
            elif len(leads) == 2 and leads[0].net == leads[1].net:
                self.fail(f"coil {coil.name} has both terminals on net {leads[0].net}", coil.box)

        # leads, straps and ports of different nets
        for first, second in combinations(self.routes, 2):
            if first.net == second.net:
                continue
            nearest = None
            for one in first.runs:
                for other in second.runs:
                    found = crossing(one, other)
                    if found is None:
                        distance = gap(one.band, other.band)
                        if nearest is None or distance < nearest[0]:
                            nearest = (distance, one.band, other.band)
                        continue
                    where, area = found
                    under = [route for route in (first, second) if route.under]
                    if len(under) == 1:
                        over = second if under[0] is first else first
                        self.crossings.append((under[0], over, where, area))
                    elif under:
                        self.fail(f"{first.label} and {second.label} cross at {point(where)} and both are marked under",
                                  one.band, other.band)
                    else:
                        self.fail(f"{first.label} and {second.label} cross at {point(where)} and neither is marked under",
                                  one.band, other.band)
            if nearest is not None and nearest[0] < lead_space - TOLERANCE:
                self.fail(f"{first.label} and {second.label} are {nearest[0]:.3f} um apart, less than lead_space {lead_space:g}",
                          nearest[1], nearest[2])

        # leads, straps and ports against coils
        for route in self.routes:
            for coil in self.coils.values():
                if route.coil == coil.name:
                    over = [run.band for run in route.runs if overlap(run.band, coil.box) > TOLERANCE]
                    if over:
                        self.fail(f"{route.label} runs over its own coil {coil.name}", *over)
                    continue
                over = [run.band for run in route.runs if overlap(run.band, coil.box) > TOLERANCE]
                distance, band = min((gap(run.band, coil.box), run.band) for run in route.runs)
                if over:
                    self.fail(f"{route.label} runs over coil {coil.name}", *over, coil.box)
                elif distance < coil_space - TOLERANCE:
                    self.fail(f"{route.label} is {distance:.3f} um from coil {coil.name}, less than coil_space {coil_space:g}",
                              band, coil.box)

        self.report()

    def report(self):
        leads = [route for route in self.routes if route.kind == "lead"]
        for route in leads:
            self.lines.append(f"lead {route.name} pin={route.pin} coil={route.coil} from={point(route.points[0])} "
                              f"to={point(route.points[-1])} {lengths(route.parts)}" + (" under" if route.under else ""))
        for under, over, where, area in self.crossings:
            self.lines.append(f"crossing under={under.name} over={over.name} at={point(where)} area={area:.3f}")
        for route in self.routes:
            if route.kind == "ground":
                start, end = route.points
                self.lines.append(f"ground {route.name} pin={route.pin} from={point(start)} to={point(end)} length={start[1] - end[1]:.3f}")
            elif route.kind == "port":
                self.lines.append(f"port {route.name} pin={route.pin} side={route.side} from={point(route.points[0])} "
                                  f"to={point(route.points[-1])} {lengths(route.parts)}")
        self.lines.append(f"leads = {len(leads)}")
        self.lines.append(f"crossings = {len(self.crossings)}")


def draw(plan, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Rectangle

    colours = {"lead": "#1f77b4", "under": "#9467bd", "ground": "#2ca02c", "port": "#ff7f0e"}
    figure, axes = plt.subplots(figsize=(6.5, 5.0), dpi=200)
    figure.patch.set_facecolor("white")

    def box(shape, **style):
        axes.add_patch(Rectangle((shape[0], shape[1]), shape[2] - shape[0], shape[3] - shape[1], **style))

    box(plan.core, facecolor="#eeeeee", edgecolor="black", linewidth=0.8)
    axes.text((plan.core[0] + plan.core[2]) / 2, (plan.core[1] + plan.core[3]) / 2, "dunkar_core",
              ha="center", va="center", fontsize=8, color="#555555")
    for coil in plan.coils.values():
        box(coil.box, facecolor="#fff4d6", edgecolor="#8c6d1f", linewidth=0.8)
        axes.text(coil.x, coil.y, coil.name, ha="center", va="center", fontsize=6)

    for route in plan.routes:
        colour = colours["under" if route.under else route.kind]
        for run in route.runs:
            box(run.band, facecolor=colour, edgecolor="none", alpha=0.85)
    for under, over, where, area in plan.crossings:
        axes.plot(*where, marker="o", markersize=4, markerfacecolor="none", markeredgecolor="black", markeredgewidth=0.6)

    # pins named upwards inside the core, because neighbouring pins are only 8 um apart
    used = sorted({route.pin for route in plan.routes})
    for pin in used:
        x, y = plan.pins[pin]
        axes.plot(x, y, marker=".", color="black", markersize=3)
        axes.text(x, y + 4, pin, rotation=90, ha="center", va="bottom", fontsize=4.5)

    for shape in plan.marks:
        box(shape, facecolor="none", edgecolor="red", linewidth=1.0)

    handles = [Rectangle((0, 0), 1, 1, color=colours[kind]) for kind in colours]
    axes.legend(handles, ["lead", "underpass lead", "ground strap", "port"], fontsize=6, loc="upper right",
                bbox_to_anchor=(1.0, -0.08), ncol=4, frameon=False)
    axes.set_aspect("equal")
    edge = plan.edge
    axes.set_xlim(edge[0] - 10, edge[2] + 10)
    axes.set_ylim(edge[1] - 10, plan.core[3] + 10)
    axes.set_xlabel("x (um)", fontsize=7)
    axes.set_ylabel("y (um)", fontsize=7)
    axes.tick_params(labelsize=6)
    axes.set_title("coil networks below the core" + (", failures in red" if plan.errors else ""), fontsize=8)
    figure.savefig(path, bbox_inches="tight", facecolor="white")
    plt.close(figure)


def main(arguments):
    plot = None
    if "--plot" in arguments:
        index = arguments.index("--plot")
        if index + 1 >= len(arguments):
            sys.exit("usage: floorplan.py TABLE GDS [--plot FILE.png]")
        plot = arguments[index + 1]
        arguments = arguments[:index] + arguments[index + 2:]
    if len(arguments) != 2:
        sys.exit("usage: floorplan.py TABLE GDS [--plot FILE.png]")
    table, gds = arguments

    try:
        with open(table) as file:
            text = file.read()
    except OSError as error:
        sys.exit(f"{table}: {error.strerror}")
    try:
        pins, core = read_pins(gds)
    except (RuntimeError, OSError) as error:
        sys.exit(f"{gds}: the pins can't be read ({error})")

    plan = Floorplan(text, pins, core)
    if plot and plan.readable:
        draw(plan, plot)
    if plan.errors:
        for message in plan.errors:
            print(f"{table}: {message}", file=sys.stderr)
        return 1
    print("\n".join(plan.lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
