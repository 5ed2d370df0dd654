#!/usr/bin/env python3
"""Command bench of cyc_digital: the Icarus reset test and the cocotb bench, printing their figures."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "rtl" / "cyc_digital.sv"
TESTS = ROOT / "tests" / "rtl"


def reset_test(place):
    binary = place / "reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(SOURCE), str(TESTS / "reset_tb.sv")], check=True)
    log = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True).stdout
    (place / "reset.log").write_text(log)
    found = re.findall(r"^unknown_outputs = (\d+)$", log, re.MULTILINE)
    if len(found) != 1:
        raise RuntimeError(f"the reset test printed {len(found)} unknown_outputs lines")
    return int(found[0])


def cocotb_bench(place):
    from cocotb_tools.runner import get_runner

    results = place / "results.json"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=[SOURCE], hdl_toplevel="cyc_digital", build_dir=place / "sim_build",
                 timescale=("1ns", "1ps"), always=True, log_file=place / "build.log")
    # The runner hands our sys.path to the simulator as its PYTHONPATH.
    sys.path[:0] = [str(ROOT), str(TESTS)]
    junit = runner.test(test_module="cyc_digital_bench", hdl_toplevel="cyc_digital", seed=1,
                        build_dir=place / "sim_build", test_dir=place, log_file=place / "bench.log",
                        extra_env={"RTL_RESULTS": str(results)})
    if "<failure" in Path(junit).read_text() or not results.exists():
        raise RuntimeError(f"the cocotb bench did not finish (see {place / 'bench.log'})")
    return json.loads(results.read_text())


def main():
    place = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "rtl")).resolve()
    place.mkdir(parents=True, exist_ok=True)
    try:
        unknown = reset_test(place)
        bench = cocotb_bench(place)
    except (subprocess.CalledProcessError, RuntimeError, OSError, ValueError) as error:
        print(f"rtl bench: {error}", file=sys.stderr)
        return 1
    for message in bench["messages"]:
        print(f"failure: {message}")
    print(f"unknown_outputs = {unknown}")
    print(f"failures = {bench['failures']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
