"""The R-I hybrid's output equation, with the circuit's own systematic terms.

The unmatched form is the journal article on segmentation and matching precision
of the R-I hybrid DAC, section 3, equation (4): VOUT(i) follows BH unary cells of
current Iu (1 + eps_j) through R_FB, made of 2^k units Ru (1 + delta_FB,j), plus BL
string units Ru (1 + delta_j) carrying the string cell's current Iu (1 + eps_R).
Here the string hangs from VREF, so tap BL sits at

    VP = VREF - I_R * sum(R_u, u = BL .. 2^k - 1)

and the amplifier closes the loop on SUM:

    SUM  = VP - verr(VOUT, VP)
    VOUT = SUM + R_FB(VOUT) * sum(I_j + (SUM - v0) / Ro_j, j < BH)

verr is the amplifier's input error (offset, finite gain over VOUT, common mode),
R_FB(VOUT) the feedback resistor's own curve and Ro the cells' output resistance
about the drain level v0. No term is linearised, so the equation is solved by
fixed-point iteration, which converges because verr and the Ro term are small.
"""

from dataclasses import dataclass, field
from typing import Callable

import numpy as np


@dataclass
class Segmentation:
    k: int = 4
    m: int = 6

    @property
    def bits(self):
        return self.k + self.m

    @property
    def codes(self):
        return 2 ** self.bits

    @property
    def string_units(self):
        return 2 ** self.k

    @property
    def cells(self):
        return 2 ** self.m - 1

    def split(self, code):
        code = np.asarray(code)
        return code >> self.k, code & (self.string_units - 1)


def no_error(vout, vcm):
    return np.zeros(np.broadcast(vout, vcm).shape)


@dataclass
class Hybrid:
    """One circuit, or a batch of draws along the first axis of every array."""

    segmentation: Segmentation
    vref: float
    cell_current: np.ndarray          # (draws, cells) A, at drain level v0
    string_current: np.ndarray        # (draws,) A
    string_units: np.ndarray          # (draws, 2^k) ohm, unit u between taps u and u + 1
    feedback_scale: np.ndarray        # (draws,) R_FB against its nominal curve
    feedback: Callable = None         # nominal R_FB(VOUT); none: feedback_scale is R_FB in ohm
    amplifier_error: Callable = field(default=no_error)
    cell_conductance: np.ndarray = None   # (cells,) 1 / Ro, S
    drain_level: float = 0.400
    iterations: int = 6

    def taps(self):
        """VP for every BL, (draws, 2^k)."""
        above = np.cumsum(self.string_units[:, ::-1], axis=1)[:, ::-1]
        return self.vref - self.string_current[:, None] * above

    def transfer(self):
        """VOUT for every code, (draws, 2^n)."""
        seg = self.segmentation
        high, low = seg.split(np.arange(seg.codes))
        draws = self.cell_current.shape[0]
        on_current = np.concatenate(
            [np.zeros((draws, 1)), np.cumsum(self.cell_current, axis=1)], axis=1)[:, high]
        conductance = self.cell_conductance
        if conductance is None:
            conductance = np.zeros(seg.cells)
        on_conductance = np.concatenate([[0.0], np.cumsum(conductance)])[high]
        vp = self.taps()[:, low]
        feedback = self.feedback or (lambda vout: np.full(np.shape(vout), 1.0))

        vout = vp + self.feedback_scale[:, None] * feedback(vp) * on_current
        for _ in range(self.iterations):
            summing = vp - self.amplifier_error(vout, vp)
            current = on_current + (summing - self.drain_level) * on_conductance
            vout = summing + self.feedback_scale[:, None] * feedback(vout) * current
        return vout


def carry_steps(vout, segmentation):
    """The 2^m - 1 carries 16j - 1 to 16j in end-point LSB, (draws, cells)."""
    lsb = (vout[..., -1] - vout[..., 0]) / (segmentation.codes - 1)
    carry = np.arange(1, segmentation.cells + 1) * segmentation.string_units
    return (vout[..., carry] - vout[..., carry - 1]) / lsb[..., None]
