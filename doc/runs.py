import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import rf  # noqa: E402

CONFIGURATION = "dunkar"
LIMITS = ROOT / "signoff" / "dunkar.limits.toml"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
SPAN = (1e9, 100e9)

HEADER = re.compile(r"^\* run at (\w+), (\S+) V, (\S+) C(.*)$")
CODE = re.compile(r"^\.param code1=([0-7]) code2=([0-7]) code3=([0-7])\s*$", re.MULTILINE)
PORT = re.compile(r"^v\w+\s.*\bportnum\s+(\d+)\s+z0\s+(\S+)\s*$", re.MULTILINE | re.IGNORECASE)
NETLISTS = {
    "* dunkar_core, extracted by Magic": "extracted core",
    "* dunkar_core": "schematic core",
}


class SheetError(Exception):
    pass


@dataclass(frozen=True)
class Run:
    folder: Path
    bench: str
    corner: str
    vdd: str
    temp: str
    conditions: str
    code: str
    netlist: str
    z0: float

    def file(self, name):
        return self.folder / name

    def sparams(self):
        """S-parameters of the run, which must span 1 to 100 GHz."""
        path = self.file("sparam.txt")
        freq, s = rf.read_sparams(path)
        try:
            rf.band_mask(freq, *SPAN)
        except rf.RFError as error:
            raise SheetError(f"{path}: {error}") from None
        return freq, s

    def noise(self):
        """Input-referred noise of the run, which must cover the band and hold 34 GHz."""
        path = self.file("noise.txt")
        freq, inoise = rf.read_noise(path)
        try:
            rf.band_mask(freq, *rf.BAND)
            rf.grid_index(freq, rf.NOISE_FREQUENCY)
        except rf.RFError as error:
            raise SheetError(f"{path}: {error}") from None
        return freq, inoise


def folder(root, bench, corner):
    """Run folder that `signoff sim CONFIG BENCH --corner CORNER` leaves under build/signoff."""
    return Path(root) / f"{CONFIGURATION}.sim.{bench}" / "spec" / bench / corner


def _read(path):
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise SheetError(f"{path}: {error.strerror}") from None


def netlist_of(run_folder):
    """Whether the run's cells hold the extracted or the schematic core."""
    cells_path = Path(run_folder) / "cells.spice"
    lines = {line.strip() for line in _read(cells_path).splitlines()}
    found = [label for marker, label in NETLISTS.items() if marker in lines]
    if len(found) != 1:
        raise SheetError(f"{cells_path}: no single dunkar_core netlist")
    return found[0]


def read(run_folder):
    run_folder = Path(run_folder)
    deck_path = run_folder / "run.sp"
    deck = _read(deck_path)

    # conditions from the title line that signoff writes
    title = deck.splitlines()[0] if deck else ""
    match = HEADER.match(title)
    if not match:
        raise SheetError(f"{deck_path}: no '* run at' title line")
    process, vdd, temp, passives = match.groups()
    try:
        float(vdd), float(temp)
    except ValueError:
        raise SheetError(f"{deck_path}: unreadable supply or temperature in {title!r}") from None
    conditions = f"{process}, {vdd} V, {temp} C{passives}"

    codes = CODE.findall(deck)
    if len(codes) != 1:
        raise SheetError(f"{deck_path}: {len(codes)} trim code lines, expected one")

    ports = dict(PORT.findall(deck))
    if sorted(ports) != ["1", "2"]:
        raise SheetError(f"{deck_path}: ports {sorted(ports)}, expected 1 and 2")
    try:
        impedances = {float(value) for value in ports.values()}
    except ValueError:
        raise SheetError(f"{deck_path}: unreadable port impedance") from None
    if len(impedances) != 1:
        raise SheetError(f"{deck_path}: the two ports have different impedances")

    return Run(run_folder, run_folder.parent.name, run_folder.name, vdd, temp, conditions,
               "".join(codes[0]), netlist_of(run_folder), impedances.pop())


def read_corners(root, bench, corners):
    runs = [read(folder(root, bench, corner)) for corner in corners]
    for field in ("code", "netlist"):
        values = {getattr(run, field) for run in runs}
        if len(values) != 1:
            raise SheetError(f"bench {bench}: the corners differ in {field} ({', '.join(sorted(values))})")
    return runs


def label(runs):
    first = runs[0]
    code = f", code {first.code}" if hasattr(first, "code") else ""
    return f"bench {first.bench}{code}, {first.netlist}"


def limit(row, bound):
    """Bound ("min" or "max") of a row of the specification's limits."""
    try:
        with open(LIMITS, "rb") as handle:
            rows = tomllib.load(handle).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SheetError(f"{LIMITS}: {error}") from None
    values = [entry[bound] for entry in rows if entry.get("name") == row and bound in entry]
    if len(values) != 1:
        raise SheetError(f"{LIMITS}: no single row {row} with a {bound}")
    return float(values[0])


COMMAND_HEADER = re.compile(r"^\* (\w+)")
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


@dataclass(frozen=True)
class CommandRun:
    folder: Path
    bench: str
    corner: str
    vdd: str
    temp: str
    netlist: str
    figures: dict

    def file(self, name):
        path = self.folder / name
        if not path.is_file():
            raise SheetError(f"{path}: no such file")
        return path


def read_command(run_folder):
    """A run of a command bench: its corner from header.spice and its printed figures."""
    run_folder = Path(run_folder)
    header_path = run_folder / "header.spice"
    header = _read(header_path)
    match = COMMAND_HEADER.match(header)
    temp = re.search(r"(?m)^\.temp (\S+)$", header)
    vdd = re.search(r"(?m)^\.param vdd=(\S+)$", header)
    if not (match and temp and vdd):
        raise SheetError(f"{header_path}: no corner, .temp or vdd line")

    figures = {}
    for name, value in FIGURE.findall(_read(run_folder / "command.log")):
        try:
            figures[name] = float(value)
        except ValueError:
            raise SheetError(f"{run_folder / 'command.log'}: {name} = {value} is not a number") from None
    if not figures:
        raise SheetError(f"{run_folder / 'command.log'}: no figures")

    return CommandRun(run_folder, run_folder.parent.name, run_folder.name, vdd.group(1), temp.group(1),
                      netlist_of(run_folder), figures)


def read_command_corners(root, bench, corners):
    return [read_command(folder(root, bench, corner)) for corner in corners]
