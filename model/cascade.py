import functools
import operator
from dataclasses import dataclass

import numpy as np

from trim import procedure

from .sections import Z0, ModelError, same_grid

BAND_HZ = (26.5e9, 40e9)
TABLE_FREQUENCIES_HZ = (26.5e9, 33e9, 40e9)
GAIN_FREQUENCY_HZ = 34e9
GRID_TOLERANCE_HZ = 1e3
STAGES = 3
CODES = 8
NOMINAL = (3, 3, 3)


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
    rule_codes: tuple

    @property
    def code(self):
        return code_name(self.codes)


def search(model, floor=procedure.FLOOR_DB, target=procedure.TARGET_DB, window=procedure.WINDOW_DB):
    """The best of all 512 codes and the procedure's rule, on the model's gains at every point of the band.

    The best code is the flattest code that meets the floor, with no other restriction, so the
    regret shows what the procedure's own restrictions cost. rule_codes is the code that the rule
    takes from these gains, with its stage-1 threshold read from the model's code 333 at the
    verify frequencies, as the procedure reads its prediction. When no code meets the floor, both
    are the code with the highest minimum, flagged, as in the procedure.
    """
    band = model.gain_db[..., band_mask(model.frequency)]
    # the rule's stage-1 threshold reads code 333 at the verify frequencies, as the procedure does
    verify = [grid_index(model.frequency, f * 1e9) for f in procedure.VERIFY_FREQUENCIES_GHZ]
    nominal = model.gain_db[(procedure.NOMINAL_CODE,) * len(procedure.STAGES)][verify]
    try:
        best = procedure.select(band, floor, target, window, lowest_stage1=0)
        rule = procedure.select(band, floor, target, window, procedure.stage1_lowest(float(nominal.min())))
    except procedure.TrimError as error:
        raise ModelError(f"search: {error}") from None
    codes = best.flattest_codes
    return Best(codes, float(model.flatness_db[codes]), float(band[codes].min()), best.below_floor,
                rule.stage_codes)


def regret(model, codes, best):
    """Band flatness of the given code less that of the search's best."""
    return float(model.flatness_db[tuple(codes)] - best.flatness_db)
