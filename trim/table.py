#!/usr/bin/env python3
"""The table of make trim, from the words and SNDR that trim/bench.py wrote into build/trim/."""

import json
import sys
from pathlib import Path

RESULTS = Path(__file__).resolve().parent.parent / "build" / "trim"
KEYS = ("corner", "test_condition", "trim_a", "trim_b", "r_a", "r_b", "radix_drift_ppm", "sndr_before_db", "sndr_after_db")


def rows(corners, results=RESULTS):
    """One result a corner. A missing or incomplete result fails."""
    found = []
    for corner in corners:
        path = Path(results) / f"{corner}.json"
        if not path.exists():
            raise ValueError(f"no result for {corner} at {path}")
        row = json.loads(path.read_text())
        missing = [key for key in KEYS if key not in row]
        if missing:
            raise ValueError(f"{path} has no {', '.join(missing)}; run make trim again")
        found.append(row)
    return found


def table(found):
    lines = [f"{'corner':<9}{'trimmed at':>14}{'trim_a':>8}{'trim_b':>8}{'r_a':>11}{'r_b':>11}{'drift (ppm)':>13}"
             f"{'SNDR before (dB)':>18}{'SNDR after (dB)':>17}"]
    for row in found:
        lines.append(f"{row['corner']:<9}{row['test_condition']:>14}{row['trim_a']:>8}{row['trim_b']:>8}{row['r_a']:>11.6f}"
                     f"{row['r_b']:>11.6f}{row['radix_drift_ppm']:>13.1f}{row['sndr_before_db']:>18.2f}{row['sndr_after_db']:>17.2f}")
    return "\n".join(lines)


def main(corners):
    try:
        print(table(rows(corners)))
    except ValueError as error:
        sys.exit(f"trim: {error}")


if __name__ == "__main__":
    main(sys.argv[1:] or ["tt", "ss_cold", "ff_hot"])
