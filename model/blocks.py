"""The model's parameters, read from the block simulations of one corner or sample."""

from dataclasses import dataclass

import numpy as np
from scipy.interpolate import PchipInterpolator

from model.hybrid import Segmentation
from model.montecarlo import Nominal
from model.spice import SimulationError, value, values

SEGMENTATION = Segmentation(4, 6)
VREF = 0.41565
CELLS = 64
UNITS = 16
# the sweep is kept up to SWEEP_TOP and must pass the code range's top
FULL_SCALE = 1.41
SWEEP_TOP = 1.5


@dataclass
class Array:
    currents: np.ndarray        # (64,) A at the low drain level; cell 63 feeds the string
    conductance: np.ndarray     # (64,) S, from the two drain levels
    drain_level: float
    vb_src: float


def read_array(lines):
    level = value(lines, "drain_v")
    step = value(lines, "drain_step_v")
    currents = np.array([value(lines, f"current_a_{cell}") for cell in range(CELLS)])
    steps = np.array([value(lines, f"current_step_a_{cell}") for cell in range(CELLS)])
    if np.any(currents <= 0):
        raise SimulationError("array: a cell sinks no current")
    return Array(currents, steps / step, level, value(lines, "vb_src_v"))


@dataclass
class Resistors:
    string_units: np.ndarray    # (16,) ohm, unit u between taps u and u + 1
    feedback_units: np.ndarray  # (16,) ohm, from VOUT down to SUM


def read_resistors(lines):
    string_units = np.array([value(lines, f"string_ohm_{unit}") for unit in range(UNITS)])
    feedback_units = np.array([value(lines, f"feedback_ohm_{unit}") for unit in range(UNITS)])
    if np.any(string_units <= 0) or np.any(feedback_units <= 0):
        raise SimulationError("resistors: a unit is not positive")
    return Resistors(string_units, feedback_units)


@dataclass
class Amplifier:
    """Input error VP - SUM over VOUT at two common modes, and R_FB's own curve."""

    common: np.ndarray          # (2,) V
    vout: list                  # per common mode, (points,)
    error: list                 # per common mode, (points,)
    feedback_vout: np.ndarray
    feedback_ohm: np.ndarray

    def error_at(self):
        curves = [PchipInterpolator(v, e, extrapolate=True) for v, e in zip(self.vout, self.error)]
        low, high = self.common

        def amplifier_error(vout, vcm):
            share = (np.asarray(vcm) - low) / (high - low)
            return (1 - share) * curves[0](vout) + share * curves[1](vout)
        return amplifier_error

    def feedback(self):
        return PchipInterpolator(self.feedback_vout, self.feedback_ohm, extrapolate=True)

    def gain_db(self):
        """Open-loop gain from the slope of VOUT against the input error, lowest over VOUT."""
        slopes = [np.abs(np.gradient(v, e)) for v, e in zip(self.vout, self.error)]
        return 20 * np.log10(min(np.min(s[1:-1]) for s in slopes))

    def cmrr_db(self, vout=0.9):
        shift = abs(self.error_at()(vout, self.common[1]) - self.error_at()(vout, self.common[0]))
        return 20 * np.log10((self.common[1] - self.common[0]) / max(shift, 1e-12))


def read_amplifier(lines):
    common = values(lines, "common_v")
    counts = [int(count) for count in values(lines, "points")]
    table = np.array([values(lines, name) for name in
                      ("sink_a", "vout_v", "error_v", "feedback_ohm")]).T
    if len(common) != 2 or len(counts) != 2 or len(table) != sum(counts):
        raise SimulationError("amplifier: sweeps incomplete")
    parts = [part[part[:, 1] <= SWEEP_TOP] for part in np.split(table, [counts[0]])]
    vout = [part[:, 1] for part in parts]
    error = [part[:, 2] for part in parts]
    if any(np.any(np.diff(v) <= 0) for v in vout):
        raise SimulationError("amplifier: VOUT does not rise with the sink current")
    if any(v[-1] < FULL_SCALE for v in vout):
        raise SimulationError(f"amplifier: VOUT stops short of {FULL_SCALE} V")
    loaded = parts[0][parts[0][:, 0] > 0]
    return Amplifier(np.array(common), vout, error, loaded[:, 1], loaded[:, 3])


def nominal(array, resistors, amplifier):
    """The circuit with its measured systematic terms and no random draw."""
    return Nominal(
        SEGMENTATION, VREF,
        cell_current=array.currents[:CELLS - 1],
        string_current=float(array.currents[CELLS - 1]),
        string_units=resistors.string_units,
        feedback=amplifier.feedback(),
        amplifier_error=amplifier.error_at(),
        cell_conductance=array.conductance[:CELLS - 1],
        drain_level=array.drain_level,
    )


def relative_sigma(sample, nominal_values):
    deviation = np.asarray(sample) / np.asarray(nominal_values) - 1
    return float(np.std(deviation, ddof=1))
