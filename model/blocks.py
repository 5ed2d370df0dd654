"""Block runs of one MDAC stage at a corner, and the model's stage terms taken from them."""

import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import readout
from .stage import TermStage

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "stage_block.sp"
DECK_B = ROOT / "benches" / "stage_block_b.sp"
NOISE_DECK = ROOT / "benches" / "ota_noise.sp"
# production test trims every part at this temperature and supply
TEST_TEMPERATURE = 27.0
TEST_VDD = 1.2
CASES = 8
# (input V differential, decision, mid level) of each case, as the deck lists them
PLAN = [(0.0, 1, 0), (0.25, 1, 1), (0.0, 1, 0), (-0.25, 1, 1), (0.0, 0, 0), (0.125, 1, 1), (-0.125, 1, 1), (0.0, 1, 1)]
NAMES = ("held", "own", "out", "error")
WANTED = [f"{name}_{k}" for name in NAMES for k in range(CASES)] + ["comparator_threshold", "comparator_threshold_wide"]
# the probe comparators' ramps in stage_block.sp, +-3 mV and +-150 mV over 9.6 periods of 250 ns
FINE_RAMP = 0.003
WIDE_RAMP = 0.15
WIDE_STEP = 2 * WIDE_RAMP * 250e-9 / 2.4e-6
KIT_CELLS = ("sg13g2_buf_1", "sg13g2_buf_4", "sg13g2_inv_1", "sg13g2_inv_4", "sg13g2_nand2_1", "sg13g2_nand3_1")
BOLTZMANN = 1.380649e-23
# 38 units of 52 fF a side, as drawn
SAMPLING_CAP = 38 * 52e-15


class BlockError(Exception):
    """A block run did not give what the model needs."""


@dataclass(frozen=True)
class BlockFigures:
    held: tuple
    own: tuple
    out: tuple
    error: tuple
    threshold: float


def kit_cells(netlist, names=KIT_CELLS):
    """The kit gates that the stage deck drives with, unless the cells' netlist holds them already."""
    text = Path(netlist).read_text()
    kit = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice").read_text()
    parts = []
    for cell in names:
        if not re.search(rf"(?im)^\.subckt\s+{cell}\s", text):
            found = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends", kit)
            if not found:
                raise BlockError(f"the kit has no {cell}")
            parts.append(found[0])
    return "\n".join(parts) + "\n"


def bench_deck(deck, header, netlist, cells):
    """A bench deck with its own includes of the schematic replaced by signoff's header and netlist."""
    lines = deck.read_text().split("\n")
    body = [line for line in lines[1:] if not line.lower().startswith(".include ../spice/")]
    body = [f'.include "{deck.parent / "stage_phases.inc"}"' if line.strip() == ".include stage_phases.inc" else line
            for line in body]
    if len(lines) - 1 - len(body) < 5:
        raise BlockError(f"{deck.name} no longer holds the five schematic includes")
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', f'.include "{cells}"'] + body)


def stage_deck(header, netlist, cells, deck=DECK):
    """Stage A's deck, which also includes stage_phases.inc."""
    text = bench_deck(deck, header, netlist, cells)
    if f'.include "{deck.parent / "stage_phases.inc"}"' not in text:
        raise BlockError(f"{deck.name} no longer includes stage_phases.inc")
    return text


def stage_b_deck(header, netlist, cells):
    """Stage B's deck, with stage A as its source and the input selector and stage A as its load."""
    return stage_deck(header, netlist, cells, DECK_B)


def condition(header_text):
    """(temperature, supply) that a header of signoff sets."""
    temperature = re.findall(r"(?im)^\.temp\s+(\S+)\s*$", header_text)
    supply = re.findall(r"(?im)^\.param\s+vdd\s*=\s*(\S+)\s*$", header_text)
    if len(temperature) != 1 or len(supply) != 1:
        raise BlockError("the header does not set .temp and .param vdd once each")
    try:
        return float(temperature[0]), float(supply[0])
    except ValueError:
        raise BlockError(f"the header's temperature {temperature[0]!r} or supply {supply[0]!r} is not a number") from None


def derived_header(header_text, temperature, supply):
    """The header of the same process and passives at another temperature and supply."""
    condition(header_text)
    text = re.sub(r"(?im)^\.temp\s+\S+\s*$", f".temp {temperature:g}", header_text)
    text = re.sub(r"(?im)^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={supply:g}", text)
    title, _, rest = text.partition("\n")
    return f"{title} at {temperature:g} C and {supply:g} V\n{rest}"


def test_header(header, folder):
    """Path of a header for production test's condition on the corner's process and passives, or None
    when the corner is that condition already."""
    text = Path(header).read_text()
    if condition(text) == (TEST_TEMPERATURE, TEST_VDD):
        return None
    place = Path(folder) / "test_condition"
    place.mkdir(parents=True, exist_ok=True)
    (place / "header.spice").write_text(derived_header(text, TEST_TEMPERATURE, TEST_VDD))
    return place / "header.spice"


def noise_deck(header, netlist, cells):
    """The amplify-phase noise deck, whose includes are the five schematic cells."""
    return bench_deck(NOISE_DECK, header, netlist, cells)


def figures(text):
    """BlockFigures from the log of a stage run. A failed read or a value off the stage's range raises."""
    try:
        values = readout.measures(text, WANTED)
    except readout.ReadoutError as error:
        raise BlockError(f"stage run: {error}") from None
    found = {name: tuple(values[f"{name}_{k}"] for k in range(CASES)) for name in NAMES}
    if any(abs(value) > 0.6 for value in found["held"] + found["out"]):
        raise BlockError(f"a residue of the stage run lies off its swing: {found['held']}")
    if any(abs(value - plan[0]) > 0.01 for value, plan in zip(found["own"], PLAN)):
        raise BlockError(f"the stage's held input lies off the source: {found['own']}")
    if any(abs(value) > 0.05 for value in found["error"]):
        raise BlockError(f"a summing-node error of the stage run is not small: {found['error']}")
    return BlockFigures(found["held"], found["own"], found["out"], found["error"], threshold(values))


def threshold(values):
    """The fine probe's threshold, or the wide probe's where the fine ramp does not reach it.

    A probe whose threshold lies off its ramp never rises within it, and reads below the ramp's low end."""
    fine, wide = values["comparator_threshold"], values["comparator_threshold_wide"]
    if abs(wide) > WIDE_RAMP:
        raise BlockError(f"the comparator's threshold {wide} lies off the wide ramp")
    if abs(fine) > FINE_RAMP:
        return wide
    if abs(wide - fine) > WIDE_STEP:
        raise BlockError(f"the fine and wide probes disagree on the comparator's threshold: {fine} and {wide}")
    return fine


def terms(block, vref):
    """Gains, alpha, beta, delta, offset, memory and the OTA gain table of one stage.

    Both gains are taken against the stage's own held input, as the next stage in the loop sees them.
    1 + delta is the closed loop's 1 / (1 + 1/(A f)) with the mean inverse OTA gain of the table and
    f = 1 / (2 + alpha), which gives 1 + delta = 1 - G_in / A. Alpha and beta take the rest, so the
    settling error and any difference between the input and reference paths land in them."""
    held, own = block.held, block.own
    if vref <= 0:
        raise BlockError(f"the reference {vref} V is not positive")
    if own[1] == own[3]:
        raise BlockError("the stage held the same input in cases 1 and 3")
    input_gain = (held[1] - held[3]) / (own[1] - own[3])
    reference_gain = (held[4] - held[0] - input_gain * (own[4] - own[0])) / (2 * vref)
    if not (1.5 < input_gain < 2.5 and 0.5 < reference_gain < 1.5):
        raise BlockError(f"the stage's gains {input_gain:.4f} and {reference_gain:.4f} are not those of a radix near 1.9")

    # memory: case 2 repeats case 0 after a positive residue, and case 0 follows the warm-up's residue,
    # which has the same input and decision
    memory = (held[2] - held[0]) / (held[1] - held[0])

    # incremental OTA gain between the mid-level outputs, in order of output
    points = sorted((block.out[k], block.error[k]) for k in range(CASES) if PLAN[k][2])
    table = []
    for (low_out, low_error), (high_out, high_error) in zip(points, points[1:]):
        if high_error == low_error:
            raise BlockError("two summing-node errors of the stage run are equal")
        table.append(((low_out + high_out) / 2, abs((high_out - low_out) / (high_error - low_error))))
    inverse = sum(1 / gain for _, gain in table) / len(table)
    closed = 1 - input_gain * inverse
    if not 0.9 < closed < 1:
        raise BlockError(f"the OTA gains {[round(gain) for _, gain in table]} leave a closed loop of {closed:.4f}")
    return {
        "input_gain": input_gain,
        "reference_gain": reference_gain,
        "alpha": input_gain / closed - 2,
        "beta": reference_gain / closed - 1,
        "delta": closed - 1,
        "offset": held[7] - input_gain * own[7],
        "memory": memory,
        "gains": tuple(table),
        "threshold": block.threshold,
    }


# ota_noise.sp: the instances whose noise stays out of the amplify-phase figure, and the run's files
SAMPLING_LOAD = ("xnext",)
# stage B's TR switches belong to stage A's sampling network, whose noise is its kT/C
SAMPLING_LOAD_B = ("xnext_b", "xmux_b")
SPECTRUM = "noise_spectrum.raw"
SPECTRUM_B = "noise_spectrum_b.raw"
NOISE_WANTED = ["noise_output_difference", "noise_output_cm_error", "noise_hold_error_p", "noise_hold_error_n"]


def raw_ascii(text):
    """(names, rows) of an ngspice ASCII raw file of one real plot, rows as lists of floats."""
    try:
        head, values = text.split("Values:\n", 1)
        count = int(re.search(r"^No\. Variables:\s*(\d+)", head, re.M)[1])
        points = int(re.search(r"^No\. Points:\s*(\d+)", head, re.M)[1])
        names = [line.split()[1] for line in head.split("Variables:\n", 1)[1].strip().split("\n")]
        numbers = [float(value) for value in values.split()]
    except (TypeError, ValueError, IndexError) as error:
        raise BlockError(f"the noise spectrum is not an ASCII raw file of one real plot ({error})") from None
    if len(names) != count or len(numbers) != points * (count + 1):
        raise BlockError(f"the noise spectrum holds {len(names)} names and {len(numbers)} numbers, "
                         f"not {count} names at {points} points")
    names = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name for name in names]
    rows = [numbers[start + 1:start + 1 + count] for start in range(0, len(numbers), count + 1)]
    return names, rows


def source_instance(name):
    """The top-level instance of a noise source, from its density's name (onoise_n.xdut.x5.nsg13_lv_pmos)."""
    path = name[len("onoise_"):].split(".")
    # OSDI devices and resistors inside subcircuits carry their type letter in front
    if len(path) > 1 and len(path[0]) == 1:
        path = path[1:]
    return path[0]


def integrate(frequency, density):
    """Integral of a power density over a logarithmic sweep, trapezoidal in log frequency."""
    total = 0.0
    for index in range(1, len(frequency)):
        low, high = frequency[index - 1], frequency[index]
        if not 0 < low < high:
            raise BlockError(f"the noise sweep is not increasing at {low:g} Hz")
        total += 0.5 * (density[index - 1] * low + density[index] * high) * math.log(high / low)
    return total


def amplify_noise(text, left_out=SAMPLING_LOAD):
    """(kept, left out) noise in V rms from the spectrum of ota_noise.sp, split by the sources' instances.

    Each source's total density is kept and its parts (thermal, flicker and so on, which ngspice names
    after the total) are dropped. The totals must add up to the output's density at every frequency."""
    names, rows = raw_ascii(text)
    if "frequency" not in names or "onoise_spectrum" not in names:
        raise BlockError("the noise spectrum has no frequency or onoise_spectrum")
    densities = {name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"}
    sources = [index for index, name in enumerate(names) if name in densities
               and not any(name[:cut] in densities for cut in range(len(name)) if name[cut] == "_")]
    outside = [index for index in sources if source_instance(names[index]) in left_out]
    if not outside or len(outside) == len(sources):
        raise BlockError(f"the noise spectrum has {len(outside)} of its {len(sources)} sources in {', '.join(left_out)}")

    at_frequency, at_output = names.index("frequency"), names.index("onoise_spectrum")
    frequency = [row[at_frequency] for row in rows]
    kept, dropped = [], []
    for row in rows:
        total = row[at_output] ** 2
        left = sum(row[index] ** 2 for index in outside)
        summed = sum(row[index] ** 2 for index in sources)
        if not math.isclose(summed, total, rel_tol=1e-3):
            raise BlockError(f"the noise sources add up to {summed:.4g} V^2/Hz against the output's {total:.4g}")
        kept.append(summed - left)
        dropped.append(left)
    return math.sqrt(integrate(frequency, kept)), math.sqrt(integrate(frequency, dropped))


def noise(temperature, ota_rms):
    """Input sampling and per-amplification noise, V rms differential.

    Each sampling leaves kT/C on both sides. ota_rms is the stage's own noise at the residue in the
    amplify phase, from the noise run."""
    sampled = math.sqrt(2 * BOLTZMANN * (temperature + 273.15) / SAMPLING_CAP)
    return sampled, math.sqrt(sampled ** 2 + ota_rms ** 2)


def stage(found, noise_rms=0.0):
    """The model's stage from the terms of a block run."""
    return TermStage(alpha=found["alpha"], beta=found["beta"], delta=found["delta"], offset=found["offset"],
                     threshold=found["threshold"], gains=found["gains"], memory=found["memory"], noise=noise_rms)


def launch(header, netlist, folder, name, deck):
    """Start one ngspice run of a bench deck in folder/name."""
    place = Path(folder) / name
    place.mkdir(parents=True, exist_ok=True)
    (place / "kit_cells.spice").write_text(kit_cells(netlist))
    (place / "deck.sp").write_text(deck(header, netlist, place / "kit_cells.spice"))
    log = open(place / "ngspice.log", "w")
    job = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=place, stdout=log, stderr=subprocess.STDOUT)
    log.close()
    return place, job


def collect(started, label):
    """(log text, CPU seconds) of a started run, once it has ended."""
    place, job = started
    _, status, usage = os.wait4(job.pid, 0)
    job.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    text = (place / "ngspice.log").read_text()
    if job.returncode != 0:
        raise BlockError(f"ngspice exited with {job.returncode} in {place}/ngspice.log")
    if "Transient op finished" in text:
        raise BlockError(f"the stage run's operating point needed ngspice's transient fallback ({place})")
    print(f"{label}_cpu_seconds = {cpu:.1f}")
    return text, cpu


def side_by_side(header, netlist, folder, runs):
    """[(log text, CPU seconds)] of the runs (name, deck, label), all started at once. A failure stops the rest."""
    started = [launch(header, netlist, folder, name, deck) for name, deck, _ in runs]
    try:
        return [collect(one, label) for one, (_, _, label) in zip(started, runs)]
    finally:
        for _, job in started:
            if job.returncode is None and job.poll() is None:
                job.kill()
                job.wait()


def both_terms(text_a, text_b, vref):
    """Terms of stages A and B from the logs of their block runs."""
    found = []
    for name, text in (("A", text_a), ("B", text_b)):
        try:
            found.append(terms(figures(text), vref))
        except BlockError as error:
            raise BlockError(f"stage {name}: {error}") from None
    return found


def stage_terms(header, netlist, folder, vref):
    """Terms of stages A and B from their own block runs, run side by side, and the CPU seconds of both."""
    (text_a, cpu_a), (text_b, cpu_b) = side_by_side(header, netlist, folder, [
        ("stage_block", stage_deck, "block"), ("stage_block_b", stage_b_deck, "block_b")])
    found_a, found_b = both_terms(text_a, text_b, vref)
    return found_a, found_b, cpu_a + cpu_b


def noise_figures(text, place):
    """{stage: (kept, left out)} noise in V rms of stages A and B from a finished noise run in place."""
    wanted = NOISE_WANTED + [name.replace("noise_", "noise_b_", 1) for name in NOISE_WANTED]
    try:
        level = readout.measures(text, wanted)
    except readout.ReadoutError as error:
        raise BlockError(f"noise run: {error}") from None
    found = {}
    for stage_name, prefix, spectrum, left_out in (("a", "noise_", SPECTRUM, SAMPLING_LOAD),
                                                   ("b", "noise_b_", SPECTRUM_B, SAMPLING_LOAD_B)):
        # a stage that has fallen into its dead state sits with both outputs near a rail
        difference, common = level[f"{prefix}output_difference"], level[f"{prefix}output_cm_error"]
        if abs(difference) > 0.005 or abs(common) > 0.05:
            raise BlockError(f"the noise run's outputs of stage {stage_name.upper()} sit {difference:.4f} V apart and "
                             f"{common:.4f} V off VCM")
        hold = max(abs(level[f"{prefix}hold_error_p"]), abs(level[f"{prefix}hold_error_n"]))
        if hold > 0.005:
            raise BlockError(f"leakage moves the summing nodes of stage {stage_name.upper()} in the noise run {hold:.4f} V "
                             "off the level that their resistors hold")
        path = Path(place) / spectrum
        if not path.exists():
            raise BlockError(f"the noise run wrote no {path}")
        found[stage_name] = amplify_noise(path.read_text(), left_out)
    return found


def block_runs(header, netlist, folder, vref, label=""):
    """Both stages' terms and noise from the two stage runs and the noise run, started side by side.

    Returns (terms A, terms B, {stage: (kept, left out) noise}, CPU seconds of the three runs)."""
    folder = Path(folder)
    for spectrum in (SPECTRUM, SPECTRUM_B):
        (folder / "ota_noise" / spectrum).unlink(missing_ok=True)
    (text_a, cpu_a), (text_b, cpu_b), (text_noise, cpu_noise) = side_by_side(header, netlist, folder, [
        ("stage_block", stage_deck, f"{label}block"), ("stage_block_b", stage_b_deck, f"{label}block_b"),
        ("ota_noise", noise_deck, f"{label}noise")])
    found_a, found_b = both_terms(text_a, text_b, vref)
    return found_a, found_b, noise_figures(text_noise, folder / "ota_noise"), cpu_a + cpu_b + cpu_noise


def equivalent_radices(stage_a, stage_b=None):
    """(r_A, r_B) from the terms of both stages. With one set of terms, both stages are that cell."""
    stage_b = stage_b or stage_a

    def radix(own, following):
        return (1 + own["beta"]) * (1 + own["delta"]) * (2 + following["alpha"]) / (1 + following["beta"])

    return radix(stage_a, stage_b), radix(stage_b, stage_a)


def radix_error_pct(measured, model):
    """Worst stage's distance between the transistor radices and the model's, in percent of the model's."""
    if len(measured) != len(model) or not measured:
        raise ValueError("radix_error_pct needs one model radix for every measured one")
    if any(not 1.0 < value < 2.0 for value in list(measured) + list(model)):
        raise ValueError(f"a radix lies outside (1, 2): {measured}, {model}")
    return max(100 * abs(got / want - 1) for got, want in zip(measured, model))


def corner_model(found_a, found_b, temperature, noise_a, noise_b):
    """Stages A and B of the model from their own block runs and noise runs, and the input's sampling noise."""
    input_noise, residue_a = noise(temperature, noise_a)
    _, residue_b = noise(temperature, noise_b)
    return stage(found_a, residue_a), stage(found_b, residue_b), input_noise
