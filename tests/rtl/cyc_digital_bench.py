"""Self-checking cocotb bench of cyc_digital around the Python model of the converter."""

import json
import os
import random

import cocotb
import numpy
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, Edge, FallingEdge, First, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from model import cyclic, engine, radix, stage

PERIOD_NS = 250
# Decisions, SOC and forcing latches change this long after their clock edge.
DELAY_NS = 3
NORMAL_CYCLES = 8
CAL_CYCLES = 11
# The code weights are rebuilt within about 800 cycles of reset or a trim change.
WEIGHT_CYCLES = 1000
# 1,024 accepted frames and the few dropped where the forcing changes
COLLECT_CYCLES = 4 * engine.FRAMES_PER_FORCING * CAL_CYCLES + 2000
# 1,024 updates of about 480 cycles each
ENGINE_CYCLES = 600_000
QUIET_CYCLES = 3000
# Normal frames after a calibration run through the rebuild of the words set during it and eight more.
# Each change comes after the last rebuild ends and one cycle later in the 8-cycle frame than the one
# before, so the rebuilds end at every pair of a frame.
CHANGE_CYCLES = tuple(1000 + 1001 * change for change in range(8))
STREAM_CYCLES = CHANGE_CYCLES[-1] + 1200

# Two stages at slightly different Cs/Cf, so both radices are off 1.9 and differ.
STAGE_A = stage.Stage(ratio=0.897)
STAGE_B = stage.Stage(ratio=0.9025)
RADIX_A = stage.equivalent_radix(STAGE_A, STAGE_B)
RADIX_B = stage.equivalent_radix(STAGE_B, STAGE_A)
# Residue noise of 2 mV makes nearly every calibration frame differ from the others.
NOISE = 2e-3
CAL_SEED = 23


def noisy_frames(stage_a, stage_b, noise=NOISE, seed=CAL_SEED):
    """FRAMES_PER_FORCING distinct frames of each forcing from the stages with residue noise."""
    stage_a, stage_b = (stage.TermStage(alpha=item.alpha, beta=item.beta, delta=item.delta, noise=noise)
                        for item in (stage_a, stage_b))
    rng = numpy.random.default_rng(seed)
    frames = {}
    for force in engine.FORCED:
        found = {}
        for _ in range(20 * engine.FRAMES_PER_FORCING):
            bits = cyclic.convert(0.0, stage_a, stage_b, engine.CAL_DECISIONS, force=force, rng=rng)
            found.setdefault(tuple(bits), bits)
            if len(found) == engine.FRAMES_PER_FORCING:
                break
        else:
            raise ValueError(f"the noisy model gave only {len(found)} distinct frames of {force}")
        frames[force] = list(found.values())
    return frames


class Converter:
    """The sequencer and both stages: it latches CAL, FORCE_SEL and FORCE_VAL on the edge that starts a
    frame's tracking and drives DOUT_A, DOUT_B and SOC with the frame's decisions."""

    def __init__(self, dut, report, seed, stages=None, forced=None):
        self.dut, self.report = dut, report
        self.stages = stages or (STAGE_A, STAGE_B)
        # Each forcing's calibration frames are taken in turn, in place of the stages' own conversions,
        # and again from the first once all are used.
        self.forced = forced or {}
        self.used = {force: 0 for force in self.forced}
        self.random = random.Random(seed)
        self.inputs = []
        self.stuck = None
        self.running = False
        self.frames = []
        self.completions = {}
        self.completion_times = set()
        self.edge = 0
        self.next_track = None
        self.dout_a, self.dout_b, self.soc = {}, {}, {}
        # Trim words in the order they were set. A code may come from the words of its last code or
        # from later ones, never from earlier ones.
        self.words = [(int(dut.trim_a.value), int(dut.trim_b.value))]
        self.in_use = 0
        self.weights = {}

    def set_words(self, words):
        self.dut.trim_a.value, self.dut.trim_b.value = words
        self.words.append(tuple(words))

    def junk(self):
        return self.random.randint(0, 1)

    def latch(self, edge):
        cal, select, value = (int(self.dut.cal.value), int(self.dut.force_sel.value), int(self.dut.force_val.value))
        decisions = 20 if cal else 14
        force = (select + 1, value) if cal else None
        vin = 0.0 if cal else (self.inputs.pop(0) if self.inputs else self.random.uniform(-0.47, 0.47))
        if force in self.forced:
            bits = self.forced[force][self.used[force] % len(self.forced[force])]
            self.used[force] += 1
        else:
            bits = cyclic.convert(vin, *self.stages, decisions, force=force)
        if self.stuck is not None:
            bits = [self.stuck] * decisions
        frame = {"track": edge, "cal": cal, "force": force, "vin": vin, "bits": bits}
        for pair in range(1, decisions // 2 + 1):
            self.dout_a[edge + pair] = bits[2 * pair - 2]
            self.dout_b[edge + 1 + pair] = bits[2 * pair - 1]
        self.soc[edge + 1] = 1
        done = edge + 2 + decisions // 2
        self.completions[done] = frame
        self.completion_times.add(get_sim_time(unit="ns") + (done - edge) * PERIOD_NS)
        self.frames.append(frame)
        self.next_track = edge + (CAL_CYCLES if cal else NORMAL_CYCLES)

    async def run(self):
        self.running = True
        self.next_track = self.edge + 1
        while self.running or self.completions:
            await RisingEdge(self.dut.clk)
            self.edge += 1
            await ReadOnly()
            self.check_outputs()
            if self.running and self.edge == self.next_track:
                self.latch(self.edge)
            await Timer(DELAY_NS, unit="ns")
            self.dut.dout_b.value = self.dout_b.pop(self.edge, self.junk())
            await FallingEdge(self.dut.clk)
            await Timer(DELAY_NS, unit="ns")
            self.dut.dout_a.value = self.dout_a.pop(self.edge, self.junk())
            self.dut.soc.value = self.soc.pop(self.edge, 0)
        self.dut.soc.value = 0

    def check_outputs(self):
        frame = self.completions.pop(self.edge, None)
        expected = frame is not None and not frame["cal"]
        if int(self.dut.raw_valid.value) != expected:
            self.report.fail(f"raw_valid is {int(self.dut.raw_valid.value)} at edge {self.edge}, expected {int(expected)}")
            return
        if not expected:
            return
        bits = frame["bits"]
        raw = int(self.dut.raw.value)
        word = int("".join(map(str, bits)), 2)
        if raw != word:
            self.report.fail(f"raw {raw:014b} against {word:014b} for {frame['vin']:+.4f} V")
        self.report.normal += 1
        if self.stuck is None and all(bit == bits[0] for bit in bits):
            self.report.uniform.add(bits[0])
        code, over = int(self.dut.code.value), int(self.dut.over_range.value)
        matches = [index for index in range(self.in_use, len(self.words)) if (code, over) == self.fixed_code(bits, index)]
        if not matches:
            self.report.fail(f"code {code}, over_range {over} for {frame['vin']:+.4f} V is from none of the trim words "
                             f"{self.words[self.in_use:]}, which is mixed or stale weights")
            return
        self.in_use = matches[0]
        trim_a, trim_b = self.words[self.in_use]
        real = radix.output_code(bits, radix.word_radix(trim_a), radix.word_radix(trim_b))
        if abs(code - real[0]) > 1 or over != int(real[1]):
            self.report.fail(f"code {code} is off the floating-point code {real[0]} for {frame['vin']:+.4f} V")

    def fixed_code(self, bits, index):
        words = self.words[index]
        if words not in self.weights:
            self.weights[words] = engine.code_weights(*words)
        code, over = engine.output_code(bits, self.weights[words])
        return code, int(over)

    def check_newest(self, when):
        if self.in_use != len(self.words) - 1:
            self.report.fail(f"the codes {when} never came from the newest trim words {self.words[-1]}")


class Report:
    def __init__(self, log):
        self.log = log
        self.failures = []
        self.normal = 0
        self.uniform = set()
        self.allowed_changes = set()

    def fail(self, text):
        self.failures.append(text)
        self.log.error(text)


async def watch_pins(dut, converter, report):
    """CAL, FORCE_SEL and FORCE_VAL may change only on the edge where a frame completes."""
    while True:
        await First(Edge(dut.cal), Edge(dut.force_sel), Edge(dut.force_val))
        if not int(dut.rst_n.value):
            continue
        if get_sim_time(unit="ns") not in converter.completion_times:
            report.fail(f"the forcing pins changed at {get_sim_time(unit='ns')} ns, not where a frame completes")


async def reset(dut):
    dut.rst_n.value = 0
    dut.cal_start.value = 0
    dut.dout_a.value = 0
    dut.dout_b.value = 0
    dut.soc.value = 0
    await ClockCycles(dut.clk, 3)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1


async def pulse_cal_start(dut):
    dut.cal_start.value = 1
    await FallingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.cal_start.value = 0


async def stays_low(dut, signal, cycles):
    """True when signal stays 0 for the given cycles."""
    if int(signal.value):
        return False
    won = await First(RisingEdge(signal), ClockCycles(dut.clk, cycles))
    return not isinstance(won, RisingEdge)


async def stream_with_new_words(dut, converter, report, changes, when):
    """Normal frames of random inputs, with the trim words changed under them. Every frame must come out,
    and its code must come from one whole set of weights."""
    before, latched = report.normal, len(converter.frames)
    converter.running = True
    runner = cocotb.start_soon(converter.run())
    cycle = 0
    for when_changed, words in zip(CHANGE_CYCLES, changes):
        await ClockCycles(dut.clk, when_changed - cycle)
        converter.set_words(words)
        cycle = when_changed
    await ClockCycles(dut.clk, STREAM_CYCLES - cycle)
    converter.running = False
    await runner
    if report.normal - before != len(converter.frames) - latched:
        report.fail(f"{len(converter.frames) - latched} normal frames went in {when} and {report.normal - before} came out")
    converter.check_newest(when)


@cocotb.test()
async def cyc_digital_bench(dut):
    report = Report(dut._log)
    cocotb.start_soon(Clock(dut.clk, PERIOD_NS, unit="ns").start(start_high=False))
    trim_a, trim_b = radix.trim_word(RADIX_A), radix.trim_word(RADIX_B)
    dut.trim_a.value = trim_a
    dut.trim_b.value = trim_b
    await reset(dut)
    await ClockCycles(dut.clk, WEIGHT_CYCLES)

    # normal frames, with inputs past both ends of the range for all-ones and all-zeros words
    frames = noisy_frames(STAGE_A, STAGE_B)
    converter = Converter(dut, report, seed=7, forced=frames)
    cocotb.start_soon(watch_pins(dut, converter, report))
    cases = random.Random(11)
    converter.inputs = [0.7, -0.7, 0.5, -0.5, 0.499, -0.499, 0.0] + [cases.uniform(-0.5, 0.5) for _ in range(40)]
    runner = cocotb.start_soon(converter.run())
    while converter.inputs:
        await RisingEdge(dut.clk)
    if report.uniform != {0, 1}:
        report.fail(f"the all-ones and all-zeros words were not both seen ({sorted(report.uniform)})")

    # One calibration carries the engine's three hazards. The trim words change a few cycles before the
    # request, so that it comes during a weight rebuild (the rebuild and the engine share one unit, and
    # the request must wait for it rather than be lost), and in the middle of a normal frame. The codes
    # of the normal frames under the rebuild must keep the old words. The words change back while the
    # engine runs, which must wait for the engine. A second calibration would double the bench's time,
    # because each one runs all 1,024 updates.
    while (converter.edge - converter.frames[-1]["track"]) != 2 or converter.frames[-1]["cal"]:
        await RisingEdge(dut.clk)
    converter.set_words((trim_b, trim_a))
    await ClockCycles(dut.clk, 2)
    await FallingEdge(dut.clk)
    requested = get_sim_time(unit="ns")
    await pulse_cal_start(dut)
    for _ in range(QUIET_CYCLES):
        if any(frame["cal"] for frame in converter.frames):
            break
        await RisingEdge(dut.clk)
    else:
        report.fail("the request made during a weight rebuild in a normal frame was lost")
    for _ in range(COLLECT_CYCLES):
        if any(frame["cal"] for frame in converter.frames) and not converter.frames[-1]["cal"]:
            break
        await RisingEdge(dut.clk)
    else:
        report.fail(f"the engine asked for calibration frames for more than {COLLECT_CYCLES} cycles")
    forcings = [frame["force"] for frame in converter.frames if frame["cal"]]
    runs = [force for index, force in enumerate(forcings) if index == 0 or force != forcings[index - 1]]
    if runs != list(engine.FORCED):
        report.fail(f"the calibration frames had the forcings {runs} in turn")
    short = {force: count for force, count in converter.used.items() if count < engine.FRAMES_PER_FORCING}
    if short:
        report.fail(f"the engine asked for too few frames of these forcings: {short}")
    converter.running = False
    await runner
    converter.check_newest("before the calibration frames")
    await ClockCycles(dut.clk, 100)
    if int(dut.cal_done.value):
        report.fail("cal_done rose within 100 cycles of the last calibration frame")
    converter.set_words((trim_a, trim_b))
    # a bound in simulated time, so that no Python wakes on each of the engine's cycles
    won = await First(RisingEdge(dut.cal_done), Timer(ENGINE_CYCLES * PERIOD_NS, unit="ns"))
    if not isinstance(won, RisingEdge):
        report.fail(f"cal_done did not rise within {ENGINE_CYCLES} cycles")
    cycles = round((get_sim_time(unit="ns") - requested) / PERIOD_NS)
    fixed_a, fixed_b = engine.calibrate(frames)
    real_a, real_b = radix.calibrate(frames)
    words = (int(dut.ra_a.value), int(dut.ra_b.value))
    dut._log.info(f"ra_a {words[0]} ra_b {words[1]}, model {radix.trim_word(real_a)} {radix.trim_word(real_b)}, "
                  f"stages {trim_a} {trim_b}, cal_start to cal_done {cycles} cycles")
    if words != (engine.trim_word(fixed_a), engine.trim_word(fixed_b)):
        report.fail(f"trim words {words} against the bit-accurate model's "
                    f"{(engine.trim_word(fixed_a), engine.trim_word(fixed_b))}")
    if abs(words[0] - radix.trim_word(real_a)) > 1 or abs(words[1] - radix.trim_word(real_b)) > 1:
        report.fail(f"trim words {words} are off the floating-point calibration")

    # Codes through nine rebuilds, the last to the measured words. The words in between go back and forth
    # between radices near 1.9 and near 1.7, so that a code from a mix of two sets misses both.
    changes = [(trim_b + 100 * change, trim_a - 100 * change) if change % 2 else (45000 + 100 * change, 47000 - 100 * change)
               for change in range(1, 8)] + [words]
    await stream_with_new_words(dut, converter, report, changes, "after the calibration")

    # no code stream: a new request clears cal_done, which then stays low
    await pulse_cal_start(dut)
    await RisingEdge(dut.clk)
    if not await stays_low(dut, dut.cal_done, QUIET_CYCLES):
        report.fail("cal_done was high without any frame")

    # SOC stuck high: no frame completes
    await reset(dut)
    await pulse_cal_start(dut)
    dut.soc.value = 1
    if not await stays_low(dut, dut.raw_valid, QUIET_CYCLES):
        report.fail("raw_valid rose with SOC stuck high")
    if int(dut.cal.value) or int(dut.cal_done.value):
        report.fail("the engine left idle with SOC stuck high")
    dut.soc.value = 0

    # DOUT lines stuck low while the sequencer runs: no forced-1 frame carries its forced bit
    await reset(dut)
    converter.stuck = 0
    converter.running = True
    runner = cocotb.start_soon(converter.run())
    await ClockCycles(dut.clk, 20)
    await pulse_cal_start(dut)
    if not await stays_low(dut, dut.cal_done, QUIET_CYCLES):
        report.fail("cal_done rose with the DOUT lines stuck low")
    if not any(frame["cal"] for frame in converter.frames[-50:]):
        report.fail("the engine asked for no calibration frame with the DOUT lines stuck low")
    converter.running = False
    await runner

    dut._log.info(f"{report.normal} normal frames checked, {len(report.failures)} failures")
    with open(os.environ.get("RTL_RESULTS", "rtl_results.json"), "w") as handle:
        json.dump({"failures": len(report.failures), "messages": report.failures[:50]}, handle, indent=1)
