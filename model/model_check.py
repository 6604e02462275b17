"""Command bench model_check: the model's 63 carries against the transistors'.

The model takes its terms from block simulations at this corner (the extracted array
with gouri_bias, the string and R_FB, the output amplifier with R_FB and its load);
the transistors' carries come from the carries deck on the whole core, run here again.
"""

import numpy as np

from model import blocks
from model.hybrid import carry_steps
from model.linearity import extract
from model.spice import Run, SimulationError, command, report, values


def main():
    run = Run()
    array = blocks.read_array(run.simulate("benches/model/array.sp", "array"))
    resistors = blocks.read_resistors(run.simulate("benches/model/resistors.sp", "resistors"))
    amplifier = blocks.read_amplifier(run.simulate("benches/model/amp.sp", "amp"))
    circuit = blocks.nominal(array, resistors, amplifier).circuit()
    levels = circuit.transfer()
    model = carry_steps(levels, blocks.SEGMENTATION)[0]

    transistors = np.array(values(run.simulate("benches/carries.sp", "carries"), "step_lsb"))
    if transistors.shape != model.shape:
        raise SimulationError(f"carries printed {transistors.size} steps, "
                              f"{model.size} expected")
    difference = model - transistors
    worst = int(np.argmax(np.abs(difference)))

    report("carry_diff_lsb", abs(difference[worst]))
    report("worst_carry", worst + 1)
    report("model_step_min_lsb", model.min())
    report("model_step_max_lsb", model.max())
    report("transistor_step_min_lsb", transistors.min())
    report("transistor_step_max_lsb", transistors.max())
    report("model_inl_lsb", extract(levels[0]).peak_inl())
    report("ratio_string_cell", array.currents[63] / array.currents[:63].mean())
    report("ratio_feedback", amplifier.feedback()(0.9) / resistors.string_units.sum())
    report("amp_gain_db", amplifier.gain_db())
    report("amp_cmrr_db", amplifier.cmrr_db())
    report("cell_ro_mohm", 1e-6 / array.conductance[:63].mean())


if __name__ == "__main__":
    command("model_check", main)
