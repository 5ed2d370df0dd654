"""cyc_digital's calibration on the forced frames of one corner's model, for make trim."""

import json
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, First, FallingEdge, RisingEdge
from cocotb.utils import get_sim_time

from cyc_digital_bench import (COLLECT_CYCLES, ENGINE_CYCLES, PERIOD_NS, WEIGHT_CYCLES, Converter, Report,
                               pulse_cal_start, reset)
from model import engine


@cocotb.test()
async def calibrate(dut):
    job = json.loads(Path(os.environ["TRIM_JOB"]).read_text())
    forced = {tuple(item["force"]): item["frames"] for item in job["frames"]}
    report = Report(dut._log)
    cocotb.start_soon(Clock(dut.clk, PERIOD_NS, unit="ns").start(start_high=False))
    dut.trim_a.value, dut.trim_b.value = job["start_words"]
    await reset(dut)
    await ClockCycles(dut.clk, WEIGHT_CYCLES)

    # normal frames, then a calibration request in the middle of one
    converter = Converter(dut, report, seed=job["seed"], forced=forced)
    runner = cocotb.start_soon(converter.run())
    await ClockCycles(dut.clk, 20)
    await FallingEdge(dut.clk)
    requested = get_sim_time(unit="ns")
    await pulse_cal_start(dut)
    for _ in range(COLLECT_CYCLES):
        if any(frame["cal"] for frame in converter.frames) and not converter.frames[-1]["cal"]:
            break
        await RisingEdge(dut.clk)
    converter.running = False
    await runner

    won = await First(RisingEdge(dut.cal_done), ClockCycles(dut.clk, ENGINE_CYCLES))
    done = isinstance(won, RisingEdge)
    forcings = sorted({frame["force"] for frame in converter.frames if frame["cal"]})
    short = [force for force, count in converter.used.items() if count < engine.FRAMES_PER_FORCING]
    result = {"done": done, "words": [int(dut.ra_a.value), int(dut.ra_b.value)] if done else None,
              "cycles": round((get_sim_time(unit="ns") - requested) / PERIOD_NS) if done else None,
              "forcings": forcings, "short": short, "failures": report.failures[:20]}
    Path(os.environ["TRIM_RESULT"]).write_text(json.dumps(result, indent=1))
