"""Runs cyc_digital's calibration in Icarus through cocotb on a set of forced frames."""

import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import engine  # noqa: E402

SOURCE = ROOT / "rtl" / "cyc_digital.sv"
TESTS = ROOT / "tests" / "rtl"


class EngineError(Exception):
    """The logic did not finish its calibration."""


def calibrate(frames, start_words, place, seed=1):
    """Trim words that cyc_digital measures from frames {(bit, value): [256 frames of 20 decisions]},
    starting from start_words."""
    from cocotb_tools.runner import get_runner

    engine.check_frames(frames)
    place = Path(place)
    place.mkdir(parents=True, exist_ok=True)
    job, result = place / "job.json", place / "result.json"
    job.write_text(json.dumps({"frames": [{"force": list(force), "frames": found} for force, found in frames.items()],
                               "start_words": list(start_words), "seed": seed}))
    result.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=[SOURCE], hdl_toplevel="cyc_digital", build_dir=place / "sim_build",
                 timescale=("1ns", "1ps"), always=True, log_file=place / "build.log")
    sys.path[:0] = [str(ROOT), str(TESTS), str(Path(__file__).resolve().parent)]
    junit = runner.test(test_module="trim_engine", hdl_toplevel="cyc_digital", seed=seed,
                        build_dir=place / "sim_build", test_dir=place, log_file=place / "engine.log",
                        extra_env={"TRIM_JOB": str(job), "TRIM_RESULT": str(result)})
    if "<failure" in Path(junit).read_text() or not result.exists():
        raise EngineError(f"the calibration run did not finish (see {place / 'engine.log'})")
    found = json.loads(result.read_text())
    if not found["done"]:
        raise EngineError(f"cal_done never rose; the frames seen had the forcings {found['forcings']}")
    if found["short"]:
        raise EngineError(f"the engine finished on fewer than {engine.FRAMES_PER_FORCING} frames of {found['short']}")
    return tuple(found["words"])
