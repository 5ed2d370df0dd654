#!/usr/bin/env python3
"""Model bench: production trim at 27 C and 1.2 V on the model of both stages, the tone converted at the corner."""

import os
import statistics
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import blocks, radix, spectrum  # noqa: E402
from model.cyclic import calibration_frames  # noqa: E402
from model.engine import FRAMES_PER_FORCING  # noqa: E402
from model.spectrum import CAL_DECISIONS, CYCLES, SEED, record  # noqa: E402

# each seed draws its own calibration and record noise
SEEDS = tuple(SEED + index for index in range(16))


class ModelError(Exception):
    """The bench's figures cannot be formed."""


def build(found_a, found_b, noise, temperature):
    """(stage A, stage B, input noise) of the model from one condition's block runs."""
    return blocks.corner_model(found_a, found_b, temperature, noise["a"][0], noise["b"][0])


def trim(stage_a, stage_b, input_noise, rng, count=FRAMES_PER_FORCING):
    """The radices that one production trim finds, count frames a forcing."""
    frames = calibration_frames(stage_a, stage_b, CAL_DECISIONS, rng=rng, count=count, input_noise=input_noise)
    return radix.calibrate(frames)


def fused(radices):
    """The radices that the fuses hold, as 16-bit trim words give them back."""
    return tuple(radix.word_radix(radix.trim_word(value)) for value in radices)


def drift_ppm(corner, test):
    """Worst stage's distance of the corner's equivalent radix from the test condition's, in ppm."""
    try:
        return 1e4 * blocks.radix_error_pct(corner, test)
    except ValueError as error:
        raise ModelError(f"radix drift: {error}") from None


def noise_ppm(trimmed, noiseless):
    """Worst stage's rms distance of the trimmed radices from a noiseless trim, in ppm."""
    if not trimmed or any(len(one) != len(noiseless) for one in trimmed):
        raise ModelError("the spread needs every trim with one radix a stage")
    return max(1e6 * (sum((one[index] / noiseless[index] - 1) ** 2 for one in trimmed) / len(trimmed)) ** 0.5
               for index in range(len(noiseless)))


def main():
    header, netlist, folder = (os.environ.get(key) for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    if not (header and netlist and folder):
        sys.exit("model: run it through signoff, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR")
    vref = float(os.environ["SIGNOFF_VREFP"]) - float(os.environ["SIGNOFF_VREFN"])
    temperature = float(os.environ["SIGNOFF_TEMP"])

    # the corner's runs, then the test condition's; at the test condition one set serves both
    try:
        test_header = blocks.test_header(header, folder)
        runs = {"corner": blocks.block_runs(header, netlist, folder, vref)}
        if test_header:
            runs["test"] = blocks.block_runs(test_header, netlist, test_header.parent, vref, "test_")
        else:
            runs["test"] = runs["corner"]
    except blocks.BlockError as error:
        sys.exit(f"model: {error}")
    cpu = runs["corner"][3] + (runs["test"][3] if test_header else 0.0)
    print(f"spice_cpu_seconds = {cpu:.1f}")

    corner_a, corner_b, input_noise = build(*runs["corner"][:3], temperature)
    test_a, test_b, test_input_noise = build(*runs["test"][:3], blocks.TEST_TEMPERATURE)
    corner_radices = blocks.equivalent_radices(runs["corner"][0], runs["corner"][1])
    test_radices = blocks.equivalent_radices(runs["test"][0], runs["test"][1])

    # production test trims on its own condition's model, and the part converts at the corner
    noiseless = radix.calibrate(calibration_frames(test_a, test_b, CAL_DECISIONS))
    trimmed, sndr = [], []
    for seed in SEEDS:
        rng = numpy.random.default_rng(seed)
        found = trim(test_a, test_b, test_input_noise, rng)
        trimmed.append(found)
        sndr.append(spectrum.sndr_db(record(corner_a, corner_b, fused(found), rng, input_noise), CYCLES))
    rng = numpy.random.default_rng(SEED)
    untrimmed = spectrum.sndr_db(record(corner_a, corner_b, (radix.NOMINAL, radix.NOMINAL), rng, input_noise), CYCLES)

    for stage_name, index in (("a", 0), ("b", 1)):
        found = runs["corner"][index]
        for name in ("input_gain", "reference_gain", "alpha", "beta", "delta"):
            print(f"{name}_{stage_name} = {found[name]:.7f}")
        print(f"offset_mv_{stage_name} = {1e3 * found['offset']:.4f}")
        print(f"memory_ppm_{stage_name} = {1e6 * found['memory']:.2f}")
        print(f"comparator_threshold_mv_{stage_name} = {1e3 * found['threshold']:.3f}")
        print(f"min_ota_gain_db_{stage_name} = {20 * numpy.log10(min(gain for _, gain in found['gains'])):.2f}")
        # the amplify phase's own noise referred to the stage's held input, as the architecture budgets it
        print(f"ota_noise_uv_{stage_name} = {1e6 * runs['corner'][2][stage_name][0] / found['input_gain']:.1f}")
        print(f"next_stage_noise_uv_{stage_name} = {1e6 * runs['corner'][2][stage_name][1]:.1f}")
    print(f"r_a_model = {corner_radices[0]:.7f}")
    print(f"r_b_model = {corner_radices[1]:.7f}")
    print(f"r_a_test = {test_radices[0]:.7f}")
    print(f"r_b_test = {test_radices[1]:.7f}")
    print(f"r_a_trim = {noiseless[0]:.7f}")
    print(f"r_b_trim = {noiseless[1]:.7f}")
    print(f"input_noise_uv = {1e6 * input_noise:.1f}")
    print(f"residue_noise_uv_a = {1e6 * corner_a.noise:.1f}")
    print(f"residue_noise_uv_b = {1e6 * corner_b.noise:.1f}")
    try:
        print(f"radix_drift_ppm = {drift_ppm(corner_radices, test_radices):.1f}")
        print(f"radix_noise_ppm = {noise_ppm(trimmed, noiseless):.1f}")
    except ModelError as error:
        sys.exit(f"model: {error}")
    print(f"sndr_median_db = {statistics.median(sndr):.3f}")
    print(f"sndr_db = {min(sndr):.3f}")
    print(f"sndr_untrimmed_db = {untrimmed:.3f}")


if __name__ == "__main__":
    main()
