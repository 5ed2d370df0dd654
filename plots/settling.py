#!/usr/bin/env python3
"""Residue error of each settle case at the three corners, from the settle logs of a sign-off run."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(Path(__file__).resolve().parent))

from figure import save  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
RUNS = ROOT / "build/signoff/cyclic_adc/spec/settle"
CASES = ["+0.5 V, D=1", "+0.026 V, D=0", "-0.5 V, D=0", "-0.026 V, D=1",
         "+0.026 V, D=0 *", "+0.5 V, D=1 *", "-0.026 V, D=1 *", "-0.5 V, D=0 *"]


PATHS = ("stage A into stage B", "stage B into stage A through the selector")


def case_errors(log):
    """The cases' errors on each loading path, in the order of PATHS."""
    found = re.findall(r"case errors in uV, into stage B then into stage A: ([-0-9.e+ ]+)", log.read_text())
    if len(found) != 1:
        sys.exit(f"settling: {log} holds {len(found)} lines of case errors, not one")
    values = [float(value) for value in found[0].split()]
    if len(values) != len(PATHS) * len(CASES):
        sys.exit(f"settling: {log} gives {len(values)} case errors, not {len(PATHS) * len(CASES)}")
    return [values[start:start + len(CASES)] for start in range(0, len(values), len(CASES))]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=Path, default=RUNS, help="the settle bench's folder of a sign-off run")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/settling.png")
    args = parser.parse_args()

    figure, panels = plt.subplots(1, len(PATHS), figsize=(8, 3), dpi=120, sharey=True)
    width = 0.8 / len(CORNERS)
    for offset, corner in enumerate(CORNERS):
        log = args.runs / corner / "run.log"
        if not log.exists():
            sys.exit(f"settling: no settle log at {log}")
        positions = [index + (offset - 1) * width for index in range(len(CASES))]
        for axes, errors in zip(panels, case_errors(log)):
            axes.bar(positions, errors, width, label=corner)
    for axes, path in zip(panels, PATHS):
        axes.axhline(120, color="red", linewidth=0.8, label="limit")
        axes.set_xticks(range(len(CASES)))
        axes.set_xticklabels(CASES, rotation=35, ha="right", fontsize=7)
        axes.set_title(path, fontsize=8)
    panels[0].set_ylabel("residue error (uV)")
    panels[-1].legend(fontsize=7)
    figure.suptitle("settle, extracted stage; cases marked * follow a residue of the other sign", fontsize=8)
    save(figure, args.out, "settling")


if __name__ == "__main__":
    main()
