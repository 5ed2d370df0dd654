#!/usr/bin/env python3
"""Spectra of the model's tone record before and after trim at one corner, from make trim's results."""

import argparse
import json
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(ROOT))

from figure import save  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402
from model import blocks, radix, spectrum  # noqa: E402


def spectrum_db(codes):
    """Power of each bin against the tone's bin, in dB. The record is coherent, so it needs no window."""
    values = numpy.asarray(codes, dtype=float)
    power = numpy.abs(numpy.fft.rfft(values - values.mean())) ** 2
    return 10 * numpy.log10(power / power[spectrum.CYCLES] + 1e-30)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ff_hot")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/spectrum.png")
    args = parser.parse_args()
    path = ROOT / "build/trim" / f"{args.corner}.json"
    if not path.exists():
        sys.exit(f"spectrum: no result of make trim at {path}")
    found = json.loads(path.read_text())
    if "terms" not in found or set(found["terms"]) != {"a", "b"} or "temperature" not in found:
        sys.exit(f"spectrum: {path} does not hold both stages' terms, so it predates them; run make trim again")
    terms = {name: dict(values, gains=[tuple(point) for point in values["gains"]]) for name, values in found["terms"].items()}
    stage_a, stage_b, input_noise = blocks.corner_model(terms["a"], terms["b"], found["temperature"],
                                                        terms["a"]["ota_noise"], terms["b"]["ota_noise"])
    # make trim's own record draws, so that the figures match its table
    rng = numpy.random.default_rng(spectrum.SEED + 1)
    words = (found["r_a"], found["r_b"])
    records = {"before trim (radices 1.9)": (radix.NOMINAL, radix.NOMINAL), "after trim": words}

    figure, axes = plt.subplots(len(records), 1, figsize=(5, 4.5), dpi=120, sharex=True)
    for axis, (label, radices) in zip(axes, records.items()):
        codes = spectrum.record(stage_a, stage_b, radices, rng, input_noise)
        level = spectrum_db(codes)
        frequency = numpy.arange(len(level)) * 500.0 / spectrum.SAMPLES
        axis.plot(frequency, level, linewidth=0.5)
        axis.set_title(f"{args.corner}, {label}: SNDR {spectrum.sndr_db(codes, spectrum.CYCLES):.1f} dB", fontsize=9)
        axis.set_ylabel("dBc")
        axis.set_ylim(-140, 5)
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("frequency (kHz)")
    save(figure, args.out, "spectrum")


if __name__ == "__main__":
    main()
