"""The DNL/INL extractor and its ramp records."""

from pathlib import Path

import numpy as np
import pytest

from model.linearity import extract, read_ramp

CASES = Path(__file__).parent / "cases"
LSB = 0.978e-3


def ramp(codes=1024):
    return 0.4 + LSB * np.arange(codes)


@pytest.mark.parametrize("size", [2.0, -2.0])
@pytest.mark.parametrize("code", [37, 512, 1000])
def test_planted_step_is_found_with_its_size(code, size):
    levels = ramp()
    levels[code:] += size * LSB
    result = extract(levels)
    assert result.worst_dnl_code() == code
    # the end-point lsb grows by size / 1023, so the step reads a little short
    expected = (1 + size) / (1 + size / 1023) - 1
    assert result.dnl[code - 1] == pytest.approx(expected, abs=1e-9)
    assert result.peak_dnl() == pytest.approx(abs(expected), abs=1e-9)
    assert np.sign(result.dnl[code - 1]) == np.sign(size)


@pytest.mark.parametrize("first, second", [(0.3, -0.6), (-0.6, 0.3)])
def test_worst_inl_is_the_larger_of_two(first, second):
    levels = ramp()
    levels[200] += first * LSB
    levels[700] += second * LSB
    result = extract(levels)
    worst = 200 if abs(first) > abs(second) else 700
    assert result.worst_inl_code() == worst
    assert result.peak_inl() == pytest.approx(0.6, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.2, -0.45), (-0.45, 0.2)])
def test_worst_dnl_is_the_larger_of_two(first, second):
    levels = ramp()
    levels[300:] += first * LSB
    levels[800:] += second * LSB
    result = extract(levels)
    worst = 300 if abs(first) > abs(second) else 800
    assert result.worst_dnl_code() == worst


def test_inl_of_a_bow():
    codes = np.arange(1024)
    levels = ramp() + 0.5 * LSB * np.sin(np.pi * codes / 1023)
    result = extract(levels)
    assert result.peak_inl() == pytest.approx(0.5, abs=1e-3)
    assert result.worst_inl_code() in (511, 512)


def test_falling_ramp_is_refused():
    with pytest.raises(ValueError):
        extract(ramp()[::-1])


def test_record_is_read():
    levels = read_ramp(CASES / "ramp16.txt", 16)
    assert levels[0] == pytest.approx(0.4)
    assert extract(levels).peak_inl() == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("name", ["ramp16_truncated.txt", "ramp16_garbled.txt",
                                  "ramp16_out_of_order.txt"])
def test_bad_record_fails(name):
    with pytest.raises(ValueError):
        read_ramp(CASES / name, 16)


def test_missing_record_fails():
    with pytest.raises(OSError):
        read_ramp(CASES / "no_such_ramp.txt", 16)
