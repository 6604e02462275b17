"""SFDR and SNR of the coherent tone."""

import numpy as np
import pytest

from model.spectrum import CYCLES, RECORD, sfdr_snr, tone_codes


def test_ideal_ten_bit_tone():
    codes = tone_codes(1024)
    sfdr, snr = sfdr_snr(codes)
    # quantisation alone: 6.02 n + 1.76 dB, less the 0.5 dB back-off
    assert snr == pytest.approx(6.02 * 10 + 1.76 - 0.5, abs=0.7)
    assert sfdr > 75


@pytest.mark.parametrize("order, level_db", [(2, -55.0), (3, -64.0)])
def test_planted_harmonic_sets_sfdr(order, level_db):
    phase = 2 * np.pi * CYCLES * np.arange(RECORD) / RECORD
    samples = np.sin(phase) + 10 ** (level_db / 20) * np.sin(order * phase)
    sfdr, snr = sfdr_snr(samples)
    assert sfdr == pytest.approx(-level_db, abs=0.1)
    assert snr > 200


def test_white_noise_sets_snr():
    phase = 2 * np.pi * CYCLES * np.arange(RECORD) / RECORD
    rng = np.random.default_rng(5)
    noise = 1e-3 * rng.standard_normal(RECORD)
    sfdr, snr = sfdr_snr(np.sin(phase) + noise)
    expected = 10 * np.log10(0.5 / 1e-6)
    assert snr == pytest.approx(expected, abs=0.5)
