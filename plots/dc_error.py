#!/usr/bin/env python3
"""DC error of the transistor converter against its best-fit line, from the trim bench's logs."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from figure import save  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402
from adc_trim import DC_INPUTS  # noqa: E402
from model import radix, readout  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
RUNS = ROOT / "build/signoff/cyclic_adc/spec/adc_trim"


def codes(log):
    names = [f"code_dc{index}" for index in range(len(DC_INPUTS))]
    values = readout.measures(log.read_text(), names)
    return [values[name] for name in names]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=Path, default=RUNS, help="adc_trim's folder of a sign-off run")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/dc_error.png")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    args = parser.parse_args()

    figure, axes = plt.subplots(figsize=(5, 3), dpi=120)
    for corner in args.corners:
        log = args.runs / corner / "command.log"
        if not log.exists():
            sys.exit(f"dc_error: no trim bench log at {log}")
        axes.plot(DC_INPUTS, radix.line_errors_lsb(DC_INPUTS, codes(log)), marker="o", label=corner)
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xlabel("differential input (V)")
    axes.set_ylabel("error from best fit (LSB)")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    save(figure, args.out, "dc_error")


if __name__ == "__main__":
    main()
