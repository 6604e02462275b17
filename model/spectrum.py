"""Coherent single-tone test of the static transfer: SFDR and SNR."""

import numpy as np

SAMPLE_RATE = 2e6
RECORD = 4096
# 409 cycles in 4096 samples: prime, so every code phase is distinct, and 199.7 kHz
CYCLES = 409
BACKOFF_DB = 0.5


def tone_frequency():
    return CYCLES * SAMPLE_RATE / RECORD


def tone_codes(codes):
    """Near-full-scale sine codes, 0.5 dB below full scale."""
    amplitude = (codes - 1) / 2 * 10 ** (-BACKOFF_DB / 20)
    phase = 2 * np.pi * CYCLES * np.arange(RECORD) / RECORD
    return np.rint((codes - 1) / 2 + amplitude * np.sin(phase)).astype(int)


def sfdr_snr(samples, harmonics=9):
    """SFDR and SNR in dB of records (..., RECORD) holding the tone.

    SNR counts every bin but DC, the tone and its first harmonics (folded).
    """
    samples = np.asarray(samples, dtype=float)
    spectrum = np.abs(np.fft.rfft(samples - samples.mean(axis=-1, keepdims=True), axis=-1)) ** 2
    spectrum[..., 0] = 0
    tone = spectrum[..., CYCLES]
    spurs = spectrum.copy()
    spurs[..., CYCLES] = 0
    sfdr = 10 * np.log10(tone / spurs.max(axis=-1))

    harmonic_bins = []
    for order in range(2, harmonics + 1):
        folded = (order * CYCLES) % RECORD
        harmonic_bins.append(min(folded, RECORD - folded))
    noise = spurs.copy()
    noise[..., harmonic_bins] = 0
    snr = 10 * np.log10(tone / noise.sum(axis=-1))
    return sfdr, snr
