#!/usr/bin/env python3
"""Simulator tolerance of the whole top: amplified residues against a reference run, run by signoff as a command bench."""


import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import adc_trim  # noqa: E402
from adc_trim import PERIOD, Conversion  # noqa: E402
from model import readout  # noqa: E402

# (options, clock breakpoints after the first samplings, largest step); the trim bench runs the first setting
REFERENCE = ("reltol=1e-5", True, 1e-9)
SETTINGS = [(adc_trim.OPTIONS, adc_trim.WINDOWS, adc_trim.MAX_STEP), (adc_trim.OPTIONS, not adc_trim.WINDOWS, adc_trim.MAX_STEP),
            (adc_trim.OPTIONS + " trtol=20", True, adc_trim.MAX_STEP)]
STAGE_GAIN = 1.9
LIMIT_UV = 61.0

# stage A's residue feeds stage B, stage B's feeds stage A
OUTPUTS = {"a": ("xdut.aoutp", "xdut.aoutn"), "b": ("xdut.resp", "xdut.resn")}


def label(setting):
    options, windows, max_step = setting
    return re.sub(r"\W+", "_", options).strip("_") + ("_windows" if windows else "") + f"_step_{round(max_step * 1e9)}n"


def amplify_ends(conversion):
    """(phase, stage, time) at the end of every amplify phase of a frame. Phase 0 starts one period after tracking."""
    ends = []
    for phase in range(1, conversion.decisions):
        end = conversion.track + PERIOD + (phase + 1) * PERIOD / 2
        ends.append((phase, "a" if phase % 2 else "b", end - 0.2e-9))
    return ends


def probes(conversions):
    lines, wanted = [], []
    for index, conversion in enumerate(conversions):
        for phase, stage, when in amplify_ends(conversion):
            for side, node in zip("pn", OUTPUTS[stage]):
                name = f"r_{index}_{phase}_{side}"
                lines.append(f"meas tran {name} find v({node}) at={when:.6g}")
                wanted.append(name)
    return lines, wanted


def residues(values, conversions):
    """{(frame, phase): differential residue} of one run."""
    return {(index, phase): values[f"r_{index}_{phase}_p"] - values[f"r_{index}_{phase}_n"]
            for index, conversion in enumerate(conversions) for phase, _, _ in amplify_ends(conversion)}


def input_referred(reference, other, decisions_agree):
    """Worst difference of the residues referred to the input, in uV, over the phases where the decisions agree."""
    worst = {}
    for (index, phase), value in reference.items():
        if phase > decisions_agree[index]:
            continue
        error = abs(other[(index, phase)] - value) / STAGE_GAIN ** phase
        worst[index] = max(worst.get(index, 0.0), 1e6 * error)
    return worst


def agreeing_phases(reference_bits, bits):
    """Last amplify phase before the first decision in which the runs differ (D_k sets phase k's residue)."""
    for position, (left, right) in enumerate(zip(reference_bits, bits), 1):
        if left != right:
            return position - 1
    return len(bits) - 1


def main():
    header, netlist, folder = (os.environ.get(key) for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    if not (header and netlist and folder):
        sys.exit("tolerance: run it through signoff, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR")
    folder, vdd, vcm = Path(folder), float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VCM"])
    (folder / "drivers.spice").write_text(adc_trim.drivers(netlist))
    settings = SETTINGS

    release = adc_trim.RELEASES["forced"]
    conversions = adc_trim.plan([Conversion("force11", force=(1, 1)), Conversion("dc", vin=0.1234)], release)
    extra, probed = probes(conversions)
    decks, wanted = {}, {}
    for setting in [REFERENCE] + settings:
        nodes = [node for pair in OUTPUTS.values() for node in pair]
        options, windows, max_step = setting
        text, names = adc_trim.deck(label(setting), conversions, header, netlist, vdd, vcm, release,
                                    options=options, probes=nodes, windows=windows, max_step=max_step)
        text = text.replace(f'.include "{netlist}"', f'.include "{netlist}"\n.include "{folder}/drivers.spice"')
        decks[label(setting)] = text.replace("\n.endc\n", "\n" + "\n".join(extra) + "\n.endc\n")
        wanted[label(setting)] = names + probed

    try:
        runs = adc_trim.simulate(decks, folder, stop_on_failure=False)
        if runs[label(REFERENCE)][0] is None:
            raise adc_trim.BenchError("the reference run failed")
        found = {}
        for name, (log, cpu, _) in runs.items():
            if log is None:
                found[name] = None
                continue
            values = readout.measures(log, wanted[name])
            problems = adc_trim.frame_marks(values, conversions, vdd)
            if problems:
                raise adc_trim.BenchError(f"run {name}: " + "; ".join(problems[:4]))
            bits = [adc_trim.frame_bits(values, index, one, vdd) for index, one in enumerate(conversions)]
            found[name] = (residues(values, conversions), bits, cpu)
    except (adc_trim.BenchError, readout.ReadoutError) as error:
        sys.exit(f"tolerance: {error}")

    reference, reference_bits, reference_cpu = found[label(REFERENCE)]
    for setting in settings:
        name = label(setting)
        if found[name] is None:
            print(f"simulated_{name} = 0")
            print(f"accepted_{name} = 0")
            continue
        values, bits, cpu = found[name]
        agree = [agreeing_phases(left, right) for left, right in zip(reference_bits, bits)]
        worst = input_referred(reference, values, agree)
        for index, conversion in enumerate(conversions):
            print(f"error_uv_{name}_{conversion.name} = {worst.get(index, 0.0):.1f}")
            print(f"phases_{name}_{conversion.name} = {agree[index]}")
        print(f"cpu_ratio_{name} = {cpu / reference_cpu:.3f}")
        print(f"accepted_{name} = {int(max(worst.values()) <= LIMIT_UV)}")


if __name__ == "__main__":
    main()
