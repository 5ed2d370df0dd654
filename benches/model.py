#!/usr/bin/env python3
"""Model bench: the stage's block runs at the corner feed the converter model, which gives SNDR after trim and untrimmed."""

import os
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import blocks, radix, spectrum  # noqa: E402
from model.cyclic import calibration_frames  # noqa: E402
from model.spectrum import CAL_DECISIONS, CYCLES, SEED, record  # noqa: E402

def main():
    header, netlist, folder = (os.environ.get(key) for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    if not (header and netlist and folder):
        sys.exit("model: run it through signoff, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR")
    vref = float(os.environ["SIGNOFF_VREFP"]) - float(os.environ["SIGNOFF_VREFN"])
    temperature = float(os.environ["SIGNOFF_TEMP"])

    try:
        found, cpu = blocks.corner_stage(header, netlist, folder, vref)
        ota_rms, next_rms, noise_cpu = blocks.corner_noise(header, netlist, folder)
    except blocks.BlockError as error:
        sys.exit(f"model: {error}")
    print(f"block_cpu_seconds = {cpu:.1f}")
    print(f"noise_cpu_seconds = {noise_cpu:.1f}")

    stage_a, stage_b, input_noise, residue_noise = blocks.corner_model(found, temperature, ota_rms)
    rng = numpy.random.default_rng(SEED)
    radices = radix.calibrate(calibration_frames(stage_a, stage_b, CAL_DECISIONS, rng=rng))

    trimmed = spectrum.sndr_db(record(stage_a, stage_b, radices, rng, input_noise), CYCLES)
    untrimmed = spectrum.sndr_db(record(stage_a, stage_b, (radix.NOMINAL, radix.NOMINAL), rng, input_noise), CYCLES)

    for name in ("input_gain", "reference_gain", "alpha", "beta", "delta"):
        print(f"{name} = {found[name]:.7f}")
    print(f"offset_mv = {1e3 * found['offset']:.4f}")
    print(f"memory_ppm = {1e6 * found['memory']:.2f}")
    print(f"comparator_threshold_mv = {1e3 * found['threshold']:.3f}")
    for index, (level, gain) in enumerate(found["gains"]):
        print(f"ota_gain_db_{index} = {20 * numpy.log10(gain):.2f}")
    print(f"min_ota_gain_db = {20 * numpy.log10(min(gain for _, gain in found['gains'])):.2f}")
    print(f"r_a_model = {blocks.equivalent_radices(found)[0]:.7f}")
    print(f"r_b_model = {blocks.equivalent_radices(found)[1]:.7f}")
    print(f"r_a_trim = {radices[0]:.7f}")
    print(f"r_b_trim = {radices[1]:.7f}")
    # the amplify phase's own noise referred to the stage's held input, as the architecture budgets it
    print(f"ota_noise_uv = {1e6 * ota_rms / found['input_gain']:.1f}")
    print(f"next_stage_noise_uv = {1e6 * next_rms:.1f}")
    print(f"input_noise_uv = {1e6 * input_noise:.1f}")
    print(f"residue_noise_uv = {1e6 * residue_noise:.1f}")
    print(f"sndr_db = {trimmed:.3f}")
    print(f"sndr_untrimmed_db = {untrimmed:.3f}")


if __name__ == "__main__":
    main()
