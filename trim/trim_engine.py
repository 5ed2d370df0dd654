"""cyc_digital's calibration on the forced frames of one corner's model, for make trim."""

import json
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, First, RisingEdge

from cyc_digital_bench import ENGINE_CYCLES, PERIOD_NS, WEIGHT_CYCLES, Converter, Report, pulse_cal_start, reset


@cocotb.test()
async def calibrate(dut):
    job = json.loads(Path(os.environ["TRIM_JOB"]).read_text())
    forced = {tuple(frame["force"]): frame["bits"] for frame in job["frames"]}
    report = Report(dut._log)
    cocotb.start_soon(Clock(dut.clk, PERIOD_NS, unit="ns").start(start_high=False))
    dut.trim_a.value, dut.trim_b.value = job["start_words"]
    await reset(dut)
    await ClockCycles(dut.clk, WEIGHT_CYCLES)

    # normal frames, then a calibration request in the middle of one
    converter = Converter(dut, report, seed=job["seed"], forced=forced)
    runner = cocotb.start_soon(converter.run())
    await ClockCycles(dut.clk, 20)
    await pulse_cal_start(dut)
    while not (any(frame["cal"] for frame in converter.frames) and not converter.frames[-1]["cal"]):
        await RisingEdge(dut.clk)
    converter.running = False
    await runner

    won = await First(RisingEdge(dut.cal_done), ClockCycles(dut.clk, ENGINE_CYCLES))
    done = isinstance(won, RisingEdge)
    forcings = sorted({frame["force"] for frame in converter.frames if frame["cal"]})
    result = {"done": done, "words": [int(dut.ra_a.value), int(dut.ra_b.value)] if done else None,
              "forcings": forcings, "failures": report.failures[:20]}
    Path(os.environ["TRIM_RESULT"]).write_text(json.dumps(result, indent=1))
