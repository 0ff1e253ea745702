import functools
import operator
from dataclasses import dataclass

import numpy as np

from .sections import Z0, ModelError, same_grid

BAND_HZ = (26.5e9, 40e9)
TABLE_FREQUENCIES_HZ = (26.5e9, 33e9, 40e9)
GAIN_FREQUENCY_HZ = 34e9
GRID_TOLERANCE_HZ = 1e3
STAGES = 3
CODES = 8
NOMINAL = (3, 3, 3)

# float noise allowance on the floor comparison, as in the procedure
SLACK_DB = 1e-9


def db(value):
    return 20 * np.log10(np.maximum(np.abs(value), 1e-12))


def cascade(sections):
    """Exact small-signal cascade, port 2 of each section into port 1 of the next."""
    return functools.reduce(operator.pow, sections)


# with ABCD matrices the chain is the product, and between equal reference impedances
# S21 = 2 / (A + B/Z0 + C Z0 + D)
def s21_of_abcd(abcd, z0=Z0):
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    return 2 / (a + b / z0 + c * z0 + d)


def grid_index(frequency, at):
    index = int(np.argmin(np.abs(frequency - at)))
    if abs(frequency[index] - at) > GRID_TOLERANCE_HZ:
        raise ModelError(f"{at / 1e9:g} GHz is not on the sections' frequency grid")
    return index


def band_mask(frequency, band=BAND_HZ):
    if frequency[0] > band[0] + GRID_TOLERANCE_HZ or frequency[-1] < band[1] - GRID_TOLERANCE_HZ:
        raise ModelError(f"the sections' grid {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz "
                         f"does not cover {band[0] / 1e9:g} to {band[1] / 1e9:g} GHz")
    return (frequency >= band[0] - GRID_TOLERANCE_HZ) & (frequency <= band[1] + GRID_TOLERANCE_HZ)


def code_name(codes):
    return "".join(str(int(code)) for code in codes)


class CodeModel:
    """Gain of all 512 codes from the eight two-ports of each of the three sections.

    sections[stage][code] is the section of that stage at that stage code.
    """

    def __init__(self, sections):
        if len(sections) != STAGES or any(len(stage) != CODES for stage in sections):
            raise ModelError(f"the model needs {CODES} codes of each of {STAGES} sections")
        self.sections = sections
        self.frequency = same_grid([network for stage in sections for network in stage])
        abcd = [np.stack([network.a for network in stage]) for stage in sections]
        chain = np.einsum("afij,bfjk,cfkl->abcfil", *abcd)
        # indexed [code1, code2, code3, frequency]
        self.gain_db = db(s21_of_abcd(chain))
        if not np.all(np.isfinite(self.gain_db)):
            raise ModelError("the cascade has a non-finite gain")
        self.flatness_db = np.ptp(self.gain_db[..., band_mask(self.frequency)], axis=-1)
        table = [grid_index(self.frequency, f) for f in TABLE_FREQUENCIES_HZ]
        self.table_db = self.gain_db[..., table]

    def network(self, codes):
        return cascade([self.sections[stage][code] for stage, code in enumerate(codes)])

    def gain_at(self, codes, at=GAIN_FREQUENCY_HZ):
        return float(self.gain_db[tuple(codes)][grid_index(self.frequency, at)])


@dataclass(frozen=True)
class Best:
    codes: tuple
    flatness_db: float
    minimum_db: float
    below_floor: bool

    @property
    def code(self):
        return code_name(self.codes)


def search(model, floor):
    """The flattest of all 512 codes whose gains at the three table frequencies meet the floor.

    The floor is applied where the procedure applies it, at the table frequencies. When no
    code meets it, the code with the highest minimum there is returned and flagged, as the
    procedure does.
    """
    minimum = model.table_db.min(axis=-1)
    feasible = minimum >= floor - SLACK_DB
    if feasible.any():
        index = np.unravel_index(np.argmin(np.where(feasible, model.flatness_db, np.inf)), feasible.shape)
    else:
        index = np.unravel_index(np.argmax(minimum), minimum.shape)
    codes = tuple(int(code) for code in index)
    return Best(codes, float(model.flatness_db[index]), float(minimum[index]), not feasible.any())


def regret(model, codes, best):
    """Band flatness of the given code less that of the search's best."""
    return float(model.flatness_db[tuple(codes)] - best.flatness_db)
