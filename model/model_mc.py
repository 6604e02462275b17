"""Command bench model_mc: 1000 model draws with this sample's unit sigmas.

The circuit's systematic terms come from the block simulations with mismatch off; the
unit sigmas eps and delta from the same blocks in this sample's mismatch draw (the
extracted array's 64 unit currents, the string's and R_FB's 32 resistor units); the
output noise from .noise on the whole core, at codes 512 and 1023, the larger taken.
"""

import numpy as np

from model import blocks
from model.linearity import extract
from model.montecarlo import yield_pct
from model.spectrum import RECORD, sfdr_snr, tone_codes
from model.spice import Run, SimulationError, command, report, values

DRAWS = 1000
SEED = 1


def measure(run, nominal):
    array = blocks.read_array(run.simulate("benches/model/array.sp",
                                           "array_nominal" if nominal else "array", nominal))
    resistors = blocks.read_resistors(run.simulate(
        "benches/model/resistors.sp", "resistors_nominal" if nominal else "resistors", nominal))
    return array, resistors


def main():
    run = Run()
    if not run.seed:
        raise SimulationError("model_mc draws its sigmas from a mismatch sample; none is set")
    array, resistors = measure(run, nominal=True)
    amplifier = blocks.read_amplifier(run.simulate("benches/model/amp.sp", "amp", True))
    sample_array, sample_resistors = measure(run, nominal=False)
    noise_uv = max(values(run.simulate("benches/noise.sp", "noise"), "total_uv"))
    if noise_uv <= 0:
        raise SimulationError("noise: no output noise")

    eps = blocks.relative_sigma(sample_array.currents, array.currents)
    delta = blocks.relative_sigma(
        np.concatenate([sample_resistors.string_units, sample_resistors.feedback_units]),
        np.concatenate([resistors.string_units, resistors.feedback_units]))

    nominal = blocks.nominal(array, resistors, amplifier)
    rng = np.random.default_rng(SEED)
    draws = nominal.draw(eps, delta, DRAWS, rng)
    levels = draws.transfer()
    good_pct, linearity = yield_pct(levels)

    codes = tone_codes(blocks.SEGMENTATION.codes)
    noise = noise_uv * 1e-6 * rng.standard_normal((DRAWS, RECORD))
    sfdr, snr = sfdr_snr(levels[:, codes] + noise)

    np.savetxt(run.folder / "draws.csv",
               np.column_stack([linearity.peak_dnl(), linearity.peak_inl(), sfdr, snr]),
               delimiter=",", header="peak_dnl_lsb,peak_inl_lsb,sfdr_db,snr_db", comments="")

    report("yield_pct", good_pct)
    report("sfdr_db", np.percentile(sfdr, 1))
    report("snr_db", np.percentile(snr, 1))
    report("eps_pct", 100 * eps)
    report("delta_pct", 100 * delta)
    report("dnl_p99_lsb", np.percentile(linearity.peak_dnl(), 99))
    report("inl_p99_lsb", np.percentile(linearity.peak_inl(), 99))
    report("noise_uv", noise_uv)
    nominal_linearity = extract(nominal.circuit().transfer()[0])
    report("nominal_dnl_lsb", nominal_linearity.peak_dnl())
    report("nominal_inl_lsb", nominal_linearity.peak_inl())
    report("ratio_string_cell", array.currents[63] / array.currents[:63].mean())


if __name__ == "__main__":
    command("model_mc", main)
