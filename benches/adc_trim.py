#!/usr/bin/env python3
"""Trim bench of the whole converter on transistors, run by signoff as a command bench."""

import math
import os
import signal
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import blocks, radix, readout  # noqa: E402

PERIOD = 250e-9
FIRST_RISE = 250e-9
# start of RST_N's ramp in each run
# seq_timing releases reset while t12 is high. Here the forced run releases it in the middle of a low clock
# phase, and the dc run at a rising edge, 5 ns before t12 rises there.
RELEASES = {"forced": 0.4325e-6, "dc": 0.4975e-6}
# A 2 ns edge stopped the normal-frame run at ss_cold with "timestep too small" 0.6 ns into the release.
# With a 20 ns edge, SOC was never where the schedule expects it in the calibration run at ss_cold.
# With 10 ns the calibration run at ff_hot stopped 2.3 ns into the release on gear.
RESET_EDGE = 10e-9
RAMP, RAMP_POINTS = 0.2e-6, 100
WINDOW, WINDOW_STEP = 8e-9, 50e-12
# Breakpoints after the first samplings of each frame. The tolerance bench (make tolerance, at tt) found the
# trim bench's setting within 29.8 uV of a reltol 1e-5 run with them and within 24.0 uV without them, in
# 14% less CPU time. Without them, three of the six runs of a sign-off run stopped with "timestep too
# small" at VREFP, where none had stopped with them in two sign-off runs, so the bench keeps them.
WINDOWS = True
NORMAL_CYCLES, CAL_CYCLES = 8, 11
# Gear (the configuration's method) at reltol 5e-4, with 1 fF on every node (cshunt), which stands for the
# wiring that the schematic cells lack. Trapezoidal integration at reltol 1e-3 took half the CPU time, but
# with the reset synchroniser and the decoupled references it stopped with "timestep too small" in both
# runs at ss_cold, at tt with the old references and at ff_hot_low, and the sign-off voids a run whose
# output reports that stop even when its repeat goes through. This setting went through every run at tt,
# ss_cold and ff_hot. The tolerance bench has not run it on the present references.
OPTIONS = "reltol=5e-4 cshunt=1e-15"
# A run that stops all the same is started again with the next setting, each of which takes another
# sequence of time steps: gear at half the tolerance, then trapezoidal damped a little (xmu).
RETRIES = ("reltol=2.5e-4 cshunt=1e-15", "reltol=1e-3 method=trap xmu=0.45 cshunt=1e-15")
MAX_STEP = 10e-9
FORCED = [(1, 1), (1, 0), (2, 1), (2, 0)]
DC_INPUTS = [round(-0.47 + 0.94 * index / 7, 4) for index in range(8)]

# cyc_seq takes the release of RST_N at the fall of t12, about 5 ns after a falling clock edge, and its
# counter leaves reset in the first cycle of a frame, so tracking starts on the seventh rising edge after
# that falling edge. A release whose ramp is halfway up within SYNC_GUARD of that instant could be taken
# one cycle either way, and the bench refuses it.
SYNC_DELAY, SYNC_GUARD = 5e-9, 15e-9
FIRST_TRACK_AFTER_SYNC = 7

# references and common mode as a chip delivers them
# The reference buffer's closed-loop output resistance (20 Ohm) and the bond wire, pad and about 1 mm of
# top metal (2.5 Ohm) in one resistor, into a cap_cmim beside the macro. An amplify phase takes up to
# 0.5 pC from a rail (Cs of 0.94 pF through 0.5 V). 10 pF (82 um square) holds that kick near 50 mV, and
# behind 22.5 Ohm it decays with a 0.23 ns time constant, long before the 125 ns phase ends. A node
# between the two resistances stopped runs with "timestep too small", bare at tt and with the pad's
# 1 pF at ss_hot, because 2.5 Ohm against a picofarad or less is a time constant of picoseconds.
R_SOURCE = 20 + 2.5
DECOUPLING = "w=82u l=82u"

# A repeat runs on another integration setting, which the tolerance bench accepts within a quarter LSB
# (61 uV) referred to the input. A decision near its threshold can fall either way between two settings,
# and the redundancy carries the difference into the later decisions (D14 to D16 of force11 read 100 and
# 011 at ff_hot_low, 4.5 uV apart), so each frame's value at the nominal radix is compared, not its bits.
ACCEPTED_UV = 61.0
FULL_SCALE = 1.0

# ngspice's note when the operating point converged only by its transient fallback
FALLBACK = "Transient op finished"
# The whole top at reltol 1e-3 stopped with this now and then, at an instant and node that moved from run to run
# (the reset release, a clock edge, a pin buffer), and the same deck ran through with other settings.
STALL = "Timestep too small"


class BenchError(Exception):
    """A run did not give what the trim bench needs."""


@dataclass
class Conversion:
    name: str
    vin: float = 0.0
    force: tuple = None
    track: float = 0.0

    @property
    def cycles(self):
        return CAL_CYCLES if self.force else NORMAL_CYCLES

    @property
    def decisions(self):
        return 2 * (self.cycles - 1)


def capture_edge(release):
    """The falling clock edge whose t12 takes the release of RST_N that starts its ramp at release."""
    middle = release + RESET_EDGE / 2
    edges = [FIRST_RISE + PERIOD / 2]
    while edges[-1] + SYNC_DELAY <= middle:
        edges.append(edges[-1] + PERIOD)
    if min(abs(middle - edge - SYNC_DELAY) for edge in edges[-2:]) < SYNC_GUARD:
        raise BenchError(f"a release at {release * 1e9:.2f} ns comes too close to the fall of t12")
    return edges[-1]


def first_track(release):
    """Time of the rising edge that starts the first tracking after the release of RST_N."""
    return capture_edge(release) + PERIOD / 2 + (FIRST_TRACK_AFTER_SYNC - 1) * PERIOD


def plan(conversions, release):
    """The conversions back to back from the first tracking after the release."""
    start = first_track(release)
    for conversion in conversions:
        conversion.track = start
        start += conversion.cycles * PERIOD
    return conversions


def runs():
    """Two runs that share no state: the forced frames with one DC input, and the other seven inputs."""
    forced = [Conversion(f"force{bit}{value}", force=(bit, value)) for bit, value in FORCED]
    direct = [Conversion(f"dc{index}", vin=vin) for index, vin in enumerate(DC_INPUTS)]
    return {"forced": plan(forced + direct[:1], RELEASES["forced"]), "dc": plan(direct[1:], RELEASES["dc"])}


def stop_time(conversions):
    return conversions[-1].track + (conversions[-1].cycles + 1) * PERIOD


def rising_edges(conversions):
    """Every rising clock edge of a run before its last, where cyc_digital samples SOC.

    The run stops on a rising edge, where a measure can fall outside the run, so that edge is left out."""
    count = math.floor((stop_time(conversions) - FIRST_RISE) / PERIOD - 0.5) + 1
    return [FIRST_RISE + number * PERIOD for number in range(count)]


def marked_edges(conversions):
    """Indices of the rising edges at which SOC must be high: each frame's D1 cycle, and no other."""
    edges = rising_edges(conversions)
    marks = set()
    for conversion in conversions:
        when = conversion.track + 2 * PERIOD
        index = min(range(len(edges)), key=lambda number: abs(edges[number] - when))
        if abs(edges[index] - when) > PERIOD / 100:
            raise BenchError(f"{conversion.name} starts its D1 cycle off the clock")
        marks.add(index)
    return marks


def pwl(points):
    return "PWL(" + " ".join(f"{when:.10g} {value:.6g}" for when, value in points) + ")"


def steps(initial, changes, edge=2e-9):
    """PWL points of a level that starts at initial and takes each (time, value) with a finite edge."""
    points, level = [(0, initial)], initial
    for when, value in changes:
        if value != level:
            points += [(when, level), (when + edge, value)]
            level = value
    return points


def first_samplings(conversions):
    """The clock edges that end stage A's sampling of the input and stage B's first sampling, in every frame."""
    return [edge for one in conversions for edge in (one.track + 1.5 * PERIOD, one.track + 2 * PERIOD)]


def clock(stop, windows=()):
    """Clock points, with a corner every WINDOW_STEP through WINDOW after each edge in windows.

    Each corner is a breakpoint, which keeps the time step short while the sampled charge is frozen.
    Referred to the input, the first two samplings of a frame count the most, and a global tolerance
    does not control them."""
    points, rise = [(0, 0)], FIRST_RISE
    while rise < stop:
        points += [(rise - 50e-12, 0), (rise + 50e-12, 1), (rise + PERIOD / 2 - 50e-12, 1), (rise + PERIOD / 2 + 50e-12, 0)]
        rise += PERIOD
    edges = list(points)
    for edge in windows:
        level = next(value for when, value in reversed(edges) if when <= edge + 1e-9)
        points += [(edge + step * WINDOW_STEP, level) for step in range(2, round(WINDOW / WINDOW_STEP) + 1)]
    return sorted(points)


def sample_times(conversion):
    """DOUT_A on the rising edges and DOUT_B on the falling edges that follow the conversion's decisions."""
    half = conversion.decisions // 2
    odd = [conversion.track + (1 + index) * PERIOD for index in range(1, half + 1)]
    even = [conversion.track + (1.5 + index) * PERIOD for index in range(1, half + 1)]
    return odd, even


def deck(name, conversions, header, netlist, vdd, vcm, release, options=OPTIONS, probes=(), windows=WINDOWS,
         max_step=MAX_STEP):
    """The run's deck and the names of the measures it must print.

    probes are more nodes to save, and windows adds the clock's breakpoints after the first samplings."""
    # A corner every RAMP / RAMP_POINTS keeps the time step short while the devices turn on,
    # because the 10 ns largest step stalled the power-up at reltol 1e-3.
    def ramp(level):
        return "PWL(" + " ".join(f"{RAMP * step / RAMP_POINTS:.10g} {{{level}*{step / RAMP_POINTS:g}}}"
                                 for step in range(RAMP_POINTS + 1)) + ")"
    stop = stop_time(conversions)
    pins = {
        "cal": steps(0, [(one.track - 90e-9, int(bool(one.force))) for one in conversions]),
        "force_sel": steps(0, [(one.track - 90e-9, int(bool(one.force) and one.force[0] == 2)) for one in conversions]),
        "force_val": steps(0, [(one.track - 90e-9, one.force[1] if one.force else 0) for one in conversions]),
        "rst_n": steps(0, [(release, 1)], edge=RESET_EDGE),
    }
    vin = steps(conversions[0].vin, [(one.track - 3 * PERIOD, one.vin) for one in conversions[1:]], edge=10e-9)
    legs = {side: [(t, vcm + sign * v / 2) for t, v in vin] for side, sign in (("p", 1), ("n", -1))}
    legs = {side: [(0, 0), (RAMP, points[0][1])] + [point for point in points if point[0] > RAMP] for side, points in legs.items()}
    lines = [
        f"* adc_trim {name}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT}/spice/cyc_adc.spice"',
        f".options {options} klu",
        "",
        f"vsupply vdd 0 {ramp('vdd')}",
        "",
        "* references and common mode: buffer, bond wire, pad and routing, decoupling beside the macro",
    ]
    for rail in ("vrefp", "vrefn", "vcm"):
        lines += [
            f"{rail}_src {rail}_s 0 {ramp(rail)}",
            f"r{rail} {rail}_s {rail} {R_SOURCE:g}",
            f"x{rail}_decap {rail} 0 cap_cmim {DECOUPLING}",
        ]
    lines += [
        "",
        "* input through 1 kOhm a leg",
        f"vinp_src inp_s 0 {pwl(legs['p'])}",
        "rinp inp_s inp 1k",
        f"vinn_src inn_s 0 {pwl(legs['n'])}",
        "rinn inn_s inn 1k",
        "",
        "* clock and control pins through kit buffers",
        f"vclk_src clk_s 0 {pwl([(t, v * vdd) for t, v in clock(stop, first_samplings(conversions) if windows else ())])}",
        "xclk_buf clk clk_s vdd 0 sg13g2_buf_4",
    ]
    for pin, points in pins.items():
        lines += [f"v{pin}_src {pin}_s 0 {pwl([(t, v * vdd) for t, v in points])}", f"x{pin}_buf {pin} {pin}_s vdd 0 sg13g2_buf_1"]
    lines += [
        "",
        "xdut vdd 0 inp inn vrefp vrefn vcm clk rst_n cal force_sel force_val dout_a dout_b soc cyc_adc",
        "",
        "* the digital block's input pins and their routing",
        "xload_a dout_a 0 cparasitic c=200f",
        "xload_b dout_b 0 cparasitic c=200f",
        "xload_s soc 0 cparasitic c=200f",
        "",
        ".save v(dout_a) v(dout_b) v(soc) v(vdd) v(vrefp_s) v(vrefn_s) v(vcm_s) i(vsupply) i(vrefp_src) i(vrefn_src) i(vcm_src)"
        + "".join(f" v({node})" for node in probes),
        "",
        "* The run starts at power-up (uic), because the operating point of the whole top falls back to",
        "* ngspice's transient method. Supplies, references and inputs ramp together from zero in RAMP.",
        "* The measures run in a control block, so that a run that stops still reads what it reached.",
        ".control",
        f"tran 0.1n {stop:.6g} 0 {max_step:g} uic",
    ]
    wanted = []
    for index, conversion in enumerate(conversions):
        odd, even = sample_times(conversion)
        for bit, when in enumerate(odd, 1):
            lines.append(f"meas tran a_{index}_{bit} find v(dout_a) at={when:.6g}")
        for bit, when in enumerate(even, 1):
            lines.append(f"meas tran b_{index}_{bit} find v(dout_b) at={when:.6g}")
        wanted += [f"a_{index}_{bit}" for bit in range(1, len(odd) + 1)] + [f"b_{index}_{bit}" for bit in range(1, len(even) + 1)]
    for number, when in enumerate(rising_edges(conversions)):
        lines.append(f"meas tran soc_{number} find v(soc) at={when:.6g}")
        wanted.append(f"soc_{number}")
    normal = [one for one in conversions if not one.force]
    start, end = normal[0].track, normal[-1].track + normal[-1].cycles * PERIOD
    for source, node in POWER_SOURCES:
        lines.append(f"let w_{source} = -v({node}) * i({source})")
        lines.append(f"meas tran p_{source} avg w_{source} from={start:.6g} to={end:.6g}")
        wanted.append(f"p_{source}")
    return "\n".join(lines + [".endc", ".end", ""]), wanted


POWER_SOURCES = (("vsupply", "vdd"), ("vrefp_src", "vrefp_s"), ("vrefn_src", "vrefn_s"), ("vcm_src", "vcm_s"))


def interleave(dout_a, dout_b):
    """D1 .. DN from stage A's decisions (D1, D3, ...) and stage B's (D2, D4, ...)."""
    if len(dout_a) != len(dout_b) or not dout_a:
        raise BenchError(f"a frame needs as many DOUT_A as DOUT_B samples, not {len(dout_a)} and {len(dout_b)}")
    return [bit for pair in zip(dout_a, dout_b) for bit in pair]


def frame_bits(values, index, conversion, vdd):
    """Decisions of the index-th conversion of a run."""
    level = readout.logic_level
    half = conversion.decisions // 2
    dout_a = [level(values[f"a_{index}_{bit}"], vdd, f"D{2 * bit - 1} of {conversion.name}") for bit in range(1, half + 1)]
    dout_b = [level(values[f"b_{index}_{bit}"], vdd, f"D{2 * bit} of {conversion.name}") for bit in range(1, half + 1)]
    return interleave(dout_a, dout_b)


def frame_marks(values, conversions, vdd):
    """Frames that SOC marks wrongly or misses, with SOC read at every rising edge as cyc_digital reads it."""
    marks, problems = marked_edges(conversions), []
    starts = {round(one.track / PERIOD) + 2: one.name for one in conversions}
    for number, when in enumerate(rising_edges(conversions)):
        high = readout.logic_level(values[f"soc_{number}"], vdd, f"SOC at {when * 1e6:.4g} us")
        if high and number not in marks:
            problems.append(f"SOC marks a frame at {when * 1e6:.4g} us, where the schedule starts none")
        if not high and number in marks:
            problems.append(f"SOC misses {starts[round(when / PERIOD)]} at {when * 1e6:.4g} us")
    return problems


def reached(text):
    """{name: value} of every measure that a run printed, for a run that stopped before its end."""
    found = {}
    for line in text.split("\n"):
        match = readout.MEASURE.match(line.strip())
        if match:
            try:
                value = float(match[2])
            except ValueError:
                continue
            if math.isfinite(value):
                found[match[1].lower()] = value
    return found


def frame_value_uv(bits):
    """A frame's place in the full scale at the nominal radix, in uV referred to the input."""
    full = sum(radix.weights(radix.NOMINAL, radix.NOMINAL, len(bits)))
    return 1e6 * FULL_SCALE * radix.code(bits, radix.NOMINAL, radix.NOMINAL) / full


def agreeing_frames(stopped, values, conversions, vdd):
    """Frames that a stopped run decided in full. Each must lie within ACCEPTED_UV of the run that went
    through."""
    count = 0
    for index, conversion in enumerate(conversions):
        try:
            early = frame_bits(stopped, index, conversion, vdd)
        except (KeyError, readout.ReadoutError):
            continue
        apart = abs(frame_value_uv(early) - frame_value_uv(frame_bits(values, index, conversion, vdd)))
        if apart > ACCEPTED_UV:
            raise BenchError(f"{conversion.name} lies {apart:.1f} uV apart in the run that stopped and in its repeat")
        count += 1
    return count


def run_power(values):
    """Mean power that the bench's sources deliver, in W. A reference pin that sinks current counts negative."""
    missing = [source for source, _ in POWER_SOURCES if f"p_{source}" not in values]
    if missing:
        raise BenchError(f"no power measure for {', '.join(missing)}")
    return sum(values[f"p_{source}"] for source, _ in POWER_SOURCES)


def mean_power(per_run):
    """Mean over whole conversions of (normal frames, watts) pairs, so a run counts by the frames it measures."""
    frames = sum(count for count, _ in per_run)
    if frames <= 0:
        raise BenchError("no normal frame was measured for power")
    return sum(count * watts for count, watts in per_run) / frames


def drivers(netlist):
    """The kit buffers that the bench uses, unless the netlist of the cells holds them already."""
    return blocks.kit_cells(netlist, ("sg13g2_buf_1", "sg13g2_buf_4"))


def simulate(decks, folder, stop_on_failure=True, retries=()):
    """Every deck side by side, one ngspice each, as {name: (log, CPU seconds, logs of the runs that stopped)}.

    A run that stops with "timestep too small" is started again with each setting of retries in turn.
    The first failure stops the others, unless stop_on_failure is off, in which case a failed run's log
    is None."""
    jobs, spent, attempts, stopped = {}, {}, {}, {}

    def stop_all(*_):
        for job, _, _ in jobs.values():
            if job.poll() is None:
                job.kill()
        sys.exit("adc_trim: stopped, and every ngspice run with it")

    def start(name, text, log_name):
        place = folder / name
        place.mkdir(parents=True, exist_ok=True)
        deck_name = log_name.replace(".log", ".sp").replace("ngspice", "deck")
        (place / deck_name).write_text(text)
        with open(place / log_name, "w") as log:
            job = subprocess.Popen(["ngspice", "-b", deck_name], cwd=place, stdout=log, stderr=subprocess.STDOUT)
        jobs[name] = (job, time.monotonic(), log_name)

    signal.signal(signal.SIGTERM, stop_all)
    signal.signal(signal.SIGINT, stop_all)
    for name, text in decks.items():
        start(name, text, "ngspice.log")

    results, waiting = {}, set(jobs)
    while waiting:
        pid, status, usage = os.wait4(-1, 0)
        name = next((key for key in waiting if jobs[key][0].pid == pid), None)
        if name is None:
            continue
        job, began, log_name = jobs[name]
        job.returncode = os.waitstatus_to_exitcode(status)
        cpu = spent.get(name, 0.0) + usage.ru_utime + usage.ru_stime
        text = (folder / name / log_name).read_text()
        done = attempts.get(name, 0)
        if STALL in text and done < len(retries):
            print(f"adc_trim: run {name} stopped with '{STALL}'; started again with '{retries[done]}'", file=sys.stderr)
            attempts[name] = done + 1
            print(f"repeated_{name} = {done + 1}")
            spent[name] = cpu
            stopped.setdefault(name, []).append(text)
            start(name, with_options(decks[name], retries[done]), f"ngspice_retry{done + 1}.log")
            continue
        waiting.discard(name)
        print(f"minutes_{name} = {(time.monotonic() - began) / 60:.1f}")
        print(f"cpu_minutes_{name} = {cpu / 60:.1f}")
        if job.returncode != 0 or FALLBACK in text or STALL in text:
            why = f"ngspice exited with {job.returncode}" if job.returncode else \
                f"'{STALL}' after every retry" if STALL in text else "the operating point needed ngspice's transient fallback"
            if not stop_on_failure:
                print(f"adc_trim: {why} in run {name}", file=sys.stderr)
                results[name] = (None, cpu, stopped.get(name, []))
                continue
            for other in waiting:
                jobs[other][0].kill()
            raise BenchError(f"{why} in run {name}; see {folder / name}/{log_name}")
        results[name] = (text, cpu, stopped.get(name, []))
    return results


def with_options(text, options):
    """The same deck with its options line set to options."""
    line = f".options {OPTIONS} klu"
    if line not in text:
        raise BenchError(f"the deck has no line '{line}' to replace")
    return text.replace(line, f".options {options} klu")


def main():
    header, netlist, folder = (os.environ.get(key) for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    if not (header and netlist and folder):
        sys.exit("adc_trim: run it through signoff, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR")
    folder, vdd, vcm = Path(folder), float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VCM"])
    (folder / "drivers.spice").write_text(drivers(netlist))

    try:
        plans = runs()
    except BenchError as error:
        sys.exit(f"adc_trim: {error}")
    decks, wanted = {}, {}
    for name, conversions in plans.items():
        text, wanted[name] = deck(name, conversions, header, netlist, vdd, vcm, RELEASES[name])
        decks[name] = text.replace(f'.include "{netlist}"', f'.include "{netlist}"\n.include "{folder}/drivers.spice"')

    try:
        logs = simulate(decks, folder, retries=RETRIES)
        # the stage's block run for the model's radix, after the converter's runs so that two cores suffice
        vref = float(os.environ["SIGNOFF_VREFP"]) - float(os.environ["SIGNOFF_VREFN"])
        model_radices = blocks.equivalent_radices(*blocks.stage_terms(header, netlist, folder, vref)[:2])
        frames, power = {}, []
        for name, conversions in plans.items():
            values = readout.measures(logs[name][0], wanted[name])
            problems = frame_marks(values, conversions, vdd)
            if problems:
                raise BenchError(f"run {name}: " + "; ".join(problems[:4]) + (" and more" if len(problems) > 4 else ""))
            print(f"frames_marked_{name} = {len(conversions)}")
            for index, conversion in enumerate(conversions):
                frames[conversion.name] = (conversion, frame_bits(values, index, conversion, vdd))
            for number, text in enumerate(logs[name][2], 1):
                agreed = agreeing_frames(reached(text), values, conversions, vdd)
                print(f"agreed_frames_{name}_{number} = {agreed}")
            power.append((sum(1 for one in conversions if not one.force), run_power(values)))
    except (BenchError, blocks.BlockError, readout.ReadoutError) as error:
        sys.exit(f"adc_trim: {error}")

    forced = {conversion.force: bits for conversion, bits in frames.values() if conversion.force}
    radix_a, radix_b = radix.calibrate({force: [bits] for force, bits in forced.items()})
    inputs, codes = [], []
    for conversion, bits in frames.values():
        if not conversion.force:
            value, over = radix.output_code(bits, radix_a, radix_b)
            if over:
                sys.exit(f"adc_trim: {conversion.name} at {conversion.vin} V is over range")
            inputs.append(conversion.vin)
            codes.append(value)
            print(f"code_{conversion.name} = {value}")

    print(f"r_a = {radix_a:.7f}")
    print(f"r_b = {radix_b:.7f}")
    print(f"r_a_model = {model_radices[0]:.7f}")
    print(f"r_b_model = {model_radices[1]:.7f}")
    print(f"radix_error_pct = {blocks.radix_error_pct((radix_a, radix_b), model_radices):.4f}")
    print(f"trim_a = {radix.trim_word(radix_a)}")
    print(f"trim_b = {radix.trim_word(radix_b)}")
    print(f"inl_lsb = {radix.inl_lsb(inputs, codes):.4f}")
    print(f"power_mw = {1e3 * mean_power(power):.4f}")


if __name__ == "__main__":
    main()
