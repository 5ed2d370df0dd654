#!/usr/bin/env python3
"""make trim at one corner: cyc_digital calibrates on the model at 27 C and 1.2 V, and the model converts the tone at the corner with its words."""

import json
import os
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from model import blocks, radix, spectrum  # noqa: E402
from model.cyclic import calibration_frames  # noqa: E402
from model.engine import FRAMES_PER_FORCING  # noqa: E402
from run_engine import EngineError, calibrate  # noqa: E402

RESULTS = ROOT / "build" / "trim"
TERMS = ("alpha", "beta", "delta", "offset", "threshold", "gains", "memory")


def saved_terms(found_a, found_b, noise):
    """Both stages' terms with their amplify-phase noise, so that plots/spectrum.py can rebuild the model."""
    return {name: dict({key: found[key] for key in TERMS}, ota_noise=noise[name][0])
            for name, found in (("a", found_a), ("b", found_b))}


def main():
    header, netlist, folder = (os.environ.get(key) for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    if not (header and netlist and folder):
        sys.exit("trim: run it through signoff (make trim), which sets SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR")
    corner, folder = os.environ["SIGNOFF_CORNER"], Path(folder)
    vref = float(os.environ["SIGNOFF_VREFP"]) - float(os.environ["SIGNOFF_VREFN"])
    temperature = float(os.environ["SIGNOFF_TEMP"])

    try:
        test_header = blocks.test_header(header, folder)
        runs = {"corner": blocks.block_runs(header, netlist, folder, vref)}
        runs["test"] = blocks.block_runs(test_header, netlist, test_header.parent, vref, "test_") if test_header else runs["corner"]
    except blocks.BlockError as error:
        sys.exit(f"trim: {error}")
    corner_a, corner_b, input_noise = blocks.corner_model(
        runs["corner"][0], runs["corner"][1], temperature, runs["corner"][2]["a"][0], runs["corner"][2]["b"][0])
    test_a, test_b, test_input_noise = blocks.corner_model(
        runs["test"][0], runs["test"][1], blocks.TEST_TEMPERATURE, runs["test"][2]["a"][0], runs["test"][2]["b"][0])

    # production test: the logic calibrates on frames of the test condition's model, from the nominal radix
    # that a fresh part's fuses give it
    rng = numpy.random.default_rng(spectrum.SEED)
    frames = calibration_frames(test_a, test_b, spectrum.CAL_DECISIONS, rng=rng, count=FRAMES_PER_FORCING,
                                input_noise=test_input_noise)
    start = (radix.trim_word(radix.NOMINAL),) * 2
    try:
        words = calibrate(frames, start, folder / "engine")
    except EngineError as error:
        sys.exit(f"trim: {error}")
    radices = tuple(radix.word_radix(word) for word in words)

    # the records draw from a generator of their own, which plots/spectrum.py repeats
    rng = numpy.random.default_rng(spectrum.SEED + 1)
    before = spectrum.sndr_db(spectrum.record(corner_a, corner_b, (radix.NOMINAL,) * 2, rng, input_noise), spectrum.CYCLES)
    after = spectrum.sndr_db(spectrum.record(corner_a, corner_b, radices, rng, input_noise), spectrum.CYCLES)
    corner_radices = blocks.equivalent_radices(runs["corner"][0], runs["corner"][1])
    test_radices = blocks.equivalent_radices(runs["test"][0], runs["test"][1])
    drift = 1e4 * blocks.radix_error_pct(corner_radices, test_radices)

    RESULTS.mkdir(parents=True, exist_ok=True)
    result = {"corner": corner, "test_condition": f"{blocks.TEST_TEMPERATURE:g} C, {blocks.TEST_VDD:g} V",
              "trim_a": words[0], "trim_b": words[1], "r_a": radices[0], "r_b": radices[1],
              "r_a_test": round(test_radices[0], 7), "r_b_test": round(test_radices[1], 7),
              "r_a_corner": round(corner_radices[0], 7), "r_b_corner": round(corner_radices[1], 7),
              "radix_drift_ppm": round(drift, 1), "sndr_before_db": round(before, 2), "sndr_after_db": round(after, 2)}
    for key, value in result.items():
        if key not in ("corner", "test_condition"):
            print(f"{key} = {value}")
    result["temperature"] = temperature
    result["terms"] = saved_terms(runs["corner"][0], runs["corner"][1], runs["corner"][2])
    (RESULTS / f"{corner}.json").write_text(json.dumps(result, indent=1) + "\n")


if __name__ == "__main__":
    main()
