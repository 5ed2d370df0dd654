#!/usr/bin/env python3
"""The table of make trim, from the words and SNDR that trim/bench.py wrote into build/trim/."""

import json
import sys
from pathlib import Path

RESULTS = Path(__file__).resolve().parent.parent / "build" / "trim"


def main(corners):
    rows = []
    for corner in corners:
        path = RESULTS / f"{corner}.json"
        if not path.exists():
            sys.exit(f"trim: no result for {corner} at {path}")
        rows.append(json.loads(path.read_text()))
    print(f"{'corner':<9}{'trim_a':>8}{'trim_b':>8}{'r_a':>11}{'r_b':>11}{'SNDR before (dB)':>18}{'SNDR after (dB)':>17}")
    for row in rows:
        print(f"{row['corner']:<9}{row['trim_a']:>8}{row['trim_b']:>8}{row['r_a']:>11.6f}{row['r_b']:>11.6f}"
              f"{row['sndr_before_db']:>18.2f}{row['sndr_after_db']:>17.2f}")


if __name__ == "__main__":
    main(sys.argv[1:] or ["tt", "ss_cold", "ff_hot"])
