"""Known results of the R-I hybrid's output equation."""

import numpy as np
import pytest

from model.hybrid import Segmentation
from model.montecarlo import ideal, sigmas

DRAWS = 2000


def run(k, m, eps, delta, seed=1, draws=DRAWS):
    nominal = ideal(Segmentation(k, m))
    circuit = nominal.draw(eps, delta, draws, np.random.default_rng(seed))
    return sigmas(circuit.transfer())


def test_unary_dnl_and_inl_sigma():
    eps = 0.01
    result = run(0, 10, eps, 0.0)
    assert result["dnl_pooled"] == pytest.approx(eps, rel=0.05)
    assert result["inl_max"] == pytest.approx(0.5 * np.sqrt(2 ** 10) * eps, rel=0.05)


def test_segmentation_4_6_beats_8_2():
    balanced = run(4, 6, 0.02, 0.02)
    string_heavy = run(8, 2, 0.02, 0.02)
    assert string_heavy["dnl_max"] > balanced["dnl_max"]
    assert string_heavy["inl_max"] > balanced["inl_max"]


# The hybrid matching rule's sizing: eps^2 = 2^-16 for the current units, delta^2 = 2^-8
# for the resistors. The article's Table 1 gives sigma_INL^2 = 4348 eps^2 + 30 delta^2 for
# k = 4, m = 6, that is 0.066 + 0.117 LSB^2, so the resistor term is the larger there:
# doubling eps gives 1.44 and doubling delta 1.71 by that table. The case is kept as written.
@pytest.mark.xfail(strict=True, reason="listed miss: at the rule's sizing the resistor term "
                   "dominates (4348 eps^2 + 30 delta^2 = 0.066 + 0.117 LSB^2)")
def test_rule_sizing_eps_outweighs_delta():
    eps, delta = 2.0 ** -8, 2.0 ** -4
    base = run(4, 6, eps, delta)["inl_max"]
    double_eps = run(4, 6, 2 * eps, delta, seed=2)["inl_max"]
    double_delta = run(4, 6, eps, 2 * delta, seed=3)["inl_max"]
    assert double_eps / base >= 1.7
    assert double_delta / base <= 1.3
