"""Mismatch draws about a nominal circuit, and the yield of the linearity rows."""

from dataclasses import dataclass, replace

import numpy as np

from model.hybrid import Hybrid, Segmentation
from model.linearity import extract

DNL_LIMIT = 0.5
INL_LIMIT = 1.0


@dataclass
class Nominal:
    """The circuit with no random mismatch: every array is one per cell or unit."""

    segmentation: Segmentation
    vref: float
    cell_current: np.ndarray      # (cells,)
    string_current: float
    string_units: np.ndarray      # (2^k,)
    feedback: object = None       # R_FB(VOUT), or None for 2^k ideal units
    amplifier_error: object = None
    cell_conductance: np.ndarray = None
    drain_level: float = 0.400

    def circuit(self):
        return self.draw(0.0, 0.0, 1, np.random.default_rng(0))

    def draw(self, eps, delta, draws, rng):
        """draws circuits with unit currents Iu (1 + eps N) and resistors Ru (1 + delta N)."""
        seg = self.segmentation
        cells = self.cell_current * (1 + eps * rng.standard_normal((draws, seg.cells)))
        string = self.string_current * (1 + eps * rng.standard_normal(draws))
        units = self.string_units * (1 + delta * rng.standard_normal((draws, seg.string_units)))
        feedback_units = 1 + delta * rng.standard_normal((draws, seg.string_units))
        if self.feedback is None:
            scale = feedback_units.sum(axis=1) * np.mean(self.string_units)
        else:
            scale = feedback_units.mean(axis=1)
        extra = {}
        if self.amplifier_error is not None:
            extra["amplifier_error"] = self.amplifier_error
        return Hybrid(seg, self.vref, cells, string, units, scale, self.feedback,
                      cell_conductance=self.cell_conductance, drain_level=self.drain_level,
                      **extra)


def ideal(segmentation):
    """Unit current 1, unit resistor 1 and tap 0 at 0 V: 1 LSB = 1 V."""
    return Nominal(segmentation, float(segmentation.string_units),
                   np.ones(segmentation.cells), 1.0, np.ones(segmentation.string_units))


def with_segmentation(nominal, segmentation):
    return replace(nominal, segmentation=segmentation)


def sigmas(levels):
    """DNL and INL sigmas over draws: pooled over codes, and the largest of any code."""
    linearity = extract(levels)
    dnl_code = linearity.dnl.std(axis=0, ddof=1)
    inl_code = linearity.inl.std(axis=0, ddof=1)
    return {
        "dnl_pooled": float(np.sqrt(np.mean(dnl_code ** 2))),
        "dnl_max": float(dnl_code.max()),
        "inl_max": float(inl_code.max()),
    }


def yield_pct(levels):
    linearity = extract(levels)
    good = (linearity.peak_dnl() <= DNL_LIMIT) & (linearity.peak_inl() <= INL_LIMIT)
    return 100.0 * np.mean(good), linearity
