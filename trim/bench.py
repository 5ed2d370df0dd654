#!/usr/bin/env python3
"""make trim at one corner: cyc_digital calibrates on the corner's model, and the model converts the tone with its words."""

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
from run_engine import EngineError, calibrate  # noqa: E402

RESULTS = ROOT / "build" / "trim"


def main():
    header, netlist, folder = (os.environ.get(key) for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    if not (header and netlist and folder):
        sys.exit("trim: run it through signoff (make trim), which sets SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR")
    corner, folder = os.environ["SIGNOFF_CORNER"], Path(folder)
    vref = float(os.environ["SIGNOFF_VREFP"]) - float(os.environ["SIGNOFF_VREFN"])

    try:
        found, _ = blocks.corner_stage(header, netlist, folder, vref)
        found["ota_noise"], _, _ = blocks.corner_noise(header, netlist, folder)
    except blocks.BlockError as error:
        sys.exit(f"trim: {error}")
    stage_a, stage_b, input_noise, _ = blocks.corner_model(found, float(os.environ["SIGNOFF_TEMP"]), found["ota_noise"])
    rng = numpy.random.default_rng(spectrum.SEED)
    frames = calibration_frames(stage_a, stage_b, spectrum.CAL_DECISIONS, rng=rng)

    # the logic starts from the nominal radix, as a fresh part's fuses would give it
    start = (radix.trim_word(radix.NOMINAL),) * 2
    try:
        words = calibrate(frames, start, folder / "engine")
    except EngineError as error:
        sys.exit(f"trim: {error}")
    radices = tuple(radix.word_radix(word) for word in words)

    before = spectrum.sndr_db(spectrum.record(stage_a, stage_b, (radix.NOMINAL,) * 2, rng, input_noise), spectrum.CYCLES)
    after = spectrum.sndr_db(spectrum.record(stage_a, stage_b, radices, rng, input_noise), spectrum.CYCLES)

    RESULTS.mkdir(parents=True, exist_ok=True)
    result = {"corner": corner, "trim_a": words[0], "trim_b": words[1], "r_a": radices[0], "r_b": radices[1],
              "sndr_before_db": round(before, 2), "sndr_after_db": round(after, 2)}
    for key, value in result.items():
        if key != "corner":
            print(f"{key} = {value}")
    # the stage's terms go along, so that plots/spectrum.py can rebuild the model without simulating
    result["terms"] = {key: found[key] for key in ("alpha", "beta", "delta", "offset", "threshold", "gains", "memory", "ota_noise")}
    (RESULTS / f"{corner}.json").write_text(json.dumps(result, indent=1) + "\n")


if __name__ == "__main__":
    main()
