"""The output equation's systematic terms, against hand arithmetic."""

import numpy as np
import pytest

from model.hybrid import Segmentation, carry_steps
from model.linearity import extract
from model.montecarlo import ideal

SEGMENTATION = Segmentation(4, 6)
CARRIES = np.arange(1, 64)


def circuit(**terms):
    nominal = ideal(SEGMENTATION)
    for name, value in terms.items():
        setattr(nominal, name, value)
    return nominal.circuit()


def test_ideal_carries_are_one_lsb():
    levels = circuit().transfer()
    assert carry_steps(levels, SEGMENTATION)[0] == pytest.approx(np.ones(63), abs=1e-12)
    assert extract(levels[0]).peak_inl() == pytest.approx(0, abs=1e-12)


def test_output_resistance_shortens_carries_by_the_cells_already_on():
    # unit current 1, R_FB 16, taps at 0 to 15 V: the j - 1 cells already on lose 15 g each
    g = 1e-5
    levels = circuit(cell_conductance=np.full(63, g), drain_level=0.0).transfer()
    lsb = (15 + 16 * 63 * (1 + 15 * g)) / 1023
    expected = (1 - 240 * g * (CARRIES - 1)) / lsb
    assert carry_steps(levels, SEGMENTATION)[0] == pytest.approx(expected, abs=1e-9)


def test_output_resistance_is_paid_back_inside_each_segment():
    # the string steps of segment j grow by 16 j g, so the INL is a sawtooth, not a bow
    g = 1e-5
    levels = circuit(cell_conductance=np.full(63, g), drain_level=0.0).transfer()
    assert extract(levels[0]).peak_inl() < 240 * g * 63


def test_common_mode_error_lengthens_every_carry_alike():
    cmrr = 1000.0
    levels = circuit(amplifier_error=lambda vout, vcm: np.asarray(vcm) / cmrr
                     + 0 * np.asarray(vout)).transfer()
    lsb = (15 * (1 - 1 / cmrr) + 1008) / 1023
    expected = np.full(63, (1 + 15 / cmrr) / lsb)
    assert carry_steps(levels, SEGMENTATION)[0] == pytest.approx(expected, abs=1e-9)


def test_string_cell_ratio_sets_the_carry():
    # a string cell at 3/4 of a unit: string steps 0.75, carries 16 - 15 * 0.75
    levels = circuit(string_current=0.75).transfer()
    lsb = (0.75 * 15 + 1008) / 1023
    steps = carry_steps(levels, SEGMENTATION)[0]
    assert steps == pytest.approx(np.full(63, (16 - 11.25) / lsb), abs=1e-9)
    assert extract(levels[0]).peak_dnl() > 3
