"""Reading the model's block simulations: known values, and broken logs that must fail."""

import numpy as np
import pytest

from model import blocks
from model.spice import SimulationError


def array_log(currents, steps):
    lines = ["drain_v = 4.0000000000e-01", "drain_step_v = 1.4700000000e-02",
             "vb_src_v = 6.7000000000e-01"]
    for cell, (current, step) in enumerate(zip(currents, steps)):
        lines += [f"current_a_{cell} = {current:.10e}", f"current_step_a_{cell} = {step:.10e}"]
    return lines


def test_array_reads_currents_and_output_resistance():
    currents = 2e-6 * (1 + 0.01 * np.arange(64) / 64)
    steps = np.full(64, 14.7e-3 / 200e6)
    result = blocks.read_array(array_log(currents, steps))
    assert result.currents == pytest.approx(currents, rel=1e-9)
    assert 1 / result.conductance == pytest.approx(np.full(64, 200e6), rel=1e-9)


def test_array_with_a_missing_cell_fails():
    lines = array_log(np.full(64, 2e-6), np.full(64, 1e-10))
    with pytest.raises(SimulationError):
        blocks.read_array([line for line in lines if not line.startswith("current_a_17 ")])


def test_array_with_a_nan_fails():
    lines = array_log(np.full(64, 2e-6), np.full(64, 1e-10))
    lines[5] = "current_a_1 = nan"
    with pytest.raises(SimulationError):
        blocks.read_array(lines)


def resistors_log(string, feedback):
    lines = []
    for unit in range(16):
        lines += [f"string_ohm_{unit} = {string[unit]:.10e}",
                  f"feedback_ohm_{unit} = {feedback[unit]:.10e}"]
    return lines


def test_resistors_are_read_in_order():
    string = 500 + np.arange(16)
    feedback = 600 - np.arange(16)
    result = blocks.read_resistors(resistors_log(string, feedback))
    assert result.string_units == pytest.approx(string)
    assert result.feedback_units == pytest.approx(feedback)


def test_garbled_resistor_fails():
    lines = resistors_log(np.full(16, 500.0), np.full(16, 500.0))
    lines[3] = "feedback_ohm_1 = 5.0O0e+02"
    with pytest.raises(SimulationError):
        blocks.read_resistors(lines)


def amplifier_log(gain=1e4, cmrr=1e5, rfb=8000.0, points=81):
    lines = []
    for common in (0.4, 0.4147):
        lines += [f"common_v = {common}", f"points = {points}"]
        for index in range(points):
            sink = 2.5e-6 * index
            vout = (common + rfb * sink) / (1 + 1 / gain)
            error = vout / gain + (common - 0.4) / cmrr
            lines += [f"sink_a = {sink:.10e}", f"vout_v = {vout:.10e}",
                      f"error_v = {error:.10e}", f"feedback_ohm = {rfb if index else 0:.10e}"]
    return lines


def test_amplifier_gain_and_common_mode_rejection():
    result = blocks.read_amplifier(amplifier_log())
    assert result.gain_db() == pytest.approx(80, abs=0.01)
    assert result.cmrr_db() == pytest.approx(100, abs=0.01)
    assert result.feedback()(1.0) == pytest.approx(8000)
    assert result.error_at()(1.0, 0.4) == pytest.approx(1e-4, rel=1e-6)


def test_amplifier_that_stops_short_fails():
    with pytest.raises(SimulationError):
        blocks.read_amplifier(amplifier_log(points=41))


def test_truncated_amplifier_log_fails():
    with pytest.raises(SimulationError):
        blocks.read_amplifier(amplifier_log()[:-4])
