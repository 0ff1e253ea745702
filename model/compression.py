import math
from dataclasses import dataclass

import numpy as np
import skrf
from scipy.optimize import brentq

from .sections import Z0, ModelError

SMALL_SIGNAL_LEVELS = 2
MINIMUM_LEVELS = 3
COMPRESSION_DB = 1.0
ITERATIONS = 100
CONVERGED = 1e-10
SEARCH_START_DBM = -60.0
SEARCH_STEP_DB = 0.25


def dbm(watts):
    return 10 * math.log10(watts) + 30


def watts(level_dbm):
    return 10 ** ((level_dbm - 30) / 10)


@dataclass(frozen=True)
class AmAm:
    """Compression of one section: the ratio of its large-signal to small-signal |S21|
    against the power delivered into its input, at one frequency."""

    delivered_w: np.ndarray
    ratio: np.ndarray
    name: str = "section"

    @classmethod
    def from_levels(cls, input_w, output_w, delivered_per_input, name="section"):
        """From stepped-power levels of a fixture with linear source and load.

        input_w is the drive read as power and output_w the output read as power, each up to
        a constant factor of the fixture's impedances, which cancels in the ratio: the square
        root of the gain over its small-signal value (the mean of the lowest levels). The
        power delivered into the section is input_w times delivered_per_input, from the
        fixture's small-signal impedances.
        """
        input_w = np.asarray(input_w, dtype=float)
        output_w = np.asarray(output_w, dtype=float)
        if input_w.shape != output_w.shape or input_w.ndim != 1:
            raise ModelError(f"{name}: input and output levels differ in number")
        if len(input_w) < MINIMUM_LEVELS:
            raise ModelError(f"{name}: {len(input_w)} levels, at least {MINIMUM_LEVELS} needed")
        if not (np.all(np.isfinite(input_w)) and np.all(np.isfinite(output_w))):
            raise ModelError(f"{name}: non-finite level")
        if np.any(input_w <= 0) or np.any(output_w <= 0):
            raise ModelError(f"{name}: a level is not positive")
        if np.any(np.diff(input_w) <= 0):
            raise ModelError(f"{name}: input power does not rise from level to level")
        if not (math.isfinite(delivered_per_input) and delivered_per_input > 0):
            raise ModelError(f"{name}: delivered power per input watt of {delivered_per_input:g} is not a positive number")
        gain = output_w / input_w
        ratio = np.sqrt(gain / np.mean(gain[:SMALL_SIGNAL_LEVELS]))
        return cls(input_w * delivered_per_input, ratio, name)

    @property
    def top_w(self):
        return float(self.delivered_w[-1])

    def at(self, delivered_w):
        """Linear in power between levels, so a third-order compression is exact, and small
        signal from zero to the lowest level."""
        if delivered_w > self.top_w * (1 + 1e-12):
            raise ModelError(f"{self.name} is driven at {dbm(delivered_w):.2f} dBm, above its highest "
                             f"level of {dbm(self.top_w):.2f} dBm delivered")
        points = np.concatenate(([0.0], self.delivered_w))
        ratios = np.concatenate(([1.0], self.ratio))
        return float(np.interp(delivered_w, points, ratios))


def abcd(s):
    return skrf.network.s2a(np.asarray(s, dtype=complex).reshape(1, 2, 2), Z0)[0]


def chain_abcd(s_parameters):
    result = np.eye(2, dtype=complex)
    for s in s_parameters:
        result = result @ abcd(s)
    return result


def input_impedance(s_parameters, load=Z0):
    """Impedance into the first of the cascaded sections with the last loaded by load."""
    (a, b), (c, d) = chain_abcd(s_parameters)
    return (a * load + b) / (c * load + d)


def output_impedance(s_parameters, source=Z0):
    """Impedance back into the last of the cascaded sections, the first driven from source."""
    (a, b), (c, d) = chain_abcd(s_parameters)
    return (d * source + b) / (c * source + a)


def delivered_fraction(source, load):
    """Share of a source's available power that a load takes: 4 Rs Rl / |Zs + Zl|^2."""
    return 4 * source.real * load.real / abs(source + load) ** 2


# waves from the 50 ohm load back to the 50 ohm source: [V, I] into each section is its ABCD
# matrix, with S21 scaled by the section's ratio, times [V, I] into the next
def powers(s_parameters, ratios, available_w):
    """(power delivered into each section, transducer gain) of the chain at one available power."""
    vector = np.array([1.0, 1.0 / Z0], dtype=complex)
    into = []
    for s, ratio in reversed(list(zip(s_parameters, ratios))):
        scaled = np.array(s, dtype=complex).reshape(2, 2)
        scaled[1, 0] *= ratio
        vector = abcd(scaled) @ vector
        into.append(vector)
    into.reverse()
    voltage, current = into[0]
    scale = available_w / (abs(voltage + Z0 * current) ** 2 / (8 * Z0))
    delivered = [scale * 0.5 * float(np.real(v * np.conj(i))) for v, i in into]
    gain = (0.5 / Z0) * scale / available_w
    return delivered, gain


class Chain:
    """Sections cascaded at one frequency, each with its S-parameters and its AM-AM curve.

    Compression scales each section's S21 and leaves its reflections and S12, so the
    small-signal cascade stays exact and only the gains follow the drive.
    """

    def __init__(self, s_parameters, curves):
        if len(s_parameters) != len(curves) or not curves:
            raise ModelError("each section needs its S-parameters and its compression curve")
        self.s = [np.array(s, dtype=complex).reshape(2, 2) for s in s_parameters]
        for s, curve in zip(self.s, curves):
            if not np.all(np.isfinite(s)):
                raise ModelError(f"{curve.name}: non-finite S-parameters")
        self.curves = curves
        self.small_signal_db = 10 * math.log10(self._powers(np.ones(len(curves)), 1.0)[1])

    def _powers(self, ratios, available_w):
        return powers(self.s, ratios, available_w)

    def state(self, available_w):
        """(transducer gain, delivered power into each section, ratios) at one available power."""
        ratios = np.ones(len(self.curves))
        for _ in range(ITERATIONS):
            delivered, gain = self._powers(ratios, available_w)
            updated = np.array([curve.at(power) for curve, power in zip(self.curves, delivered)])
            if np.max(np.abs(updated - ratios)) < CONVERGED:
                delivered, gain = self._powers(updated, available_w)
                return gain, delivered, updated
            ratios = updated
        raise ModelError(f"the chain's compression did not converge at {dbm(available_w):.2f} dBm")

    def compression_db(self, available_dbm):
        gain, _, _ = self.state(watts(available_dbm))
        return self.small_signal_db - 10 * math.log10(gain)

    def input_compression_point(self, compression=COMPRESSION_DB):
        """Available input power in dBm at which the chain's gain has fallen by compression dB."""
        level = SEARCH_START_DBM
        previous = self.compression_db(level)
        if previous >= compression:
            raise ModelError(f"the chain is compressed by {previous:.3f} dB at {level:g} dBm already")
        while True:
            step = level + SEARCH_STEP_DB
            try:
                now = self.compression_db(step)
            except ModelError as error:
                raise ModelError(f"the chain reaches only {previous:.3f} dB of compression at "
                                 f"{level:.2f} dBm before it leaves a measured curve: {error}") from None
            if now >= compression:
                return brentq(lambda x: self.compression_db(x) - compression, level, step, xtol=1e-6)
            level, previous = step, now
