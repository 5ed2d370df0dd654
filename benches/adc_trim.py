#!/usr/bin/env python3
"""Trim bench of the whole converter on transistors, run by signoff as a command bench."""

import concurrent.futures
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import radix, readout  # noqa: E402

PERIOD = 250e-9
FIRST_RISE = 250e-9
RESET_RELEASE = 0.3125e-6
START_UP = 2.0e-6
RAMP = 0.2e-6
NORMAL_CYCLES, CAL_CYCLES = 8, 11
# Kept at 1e-4 until one corner shows that 1e-3 moves every DC error by less than 0.1 LSB.
RELTOL = 1e-4
FORCED = [(1, 1), (1, 0), (2, 1), (2, 0)]
DC_INPUTS = [round(-0.47 + 0.94 * index / 7, 4) for index in range(8)]

# Reset holds the frame counter in the first cycle of a frame, so tracking starts on the seventh
# rising edge after RST_N rises.
FIRST_TRACK_AFTER_RESET = 7


@dataclass
class Conversion:
    name: str
    vin: float = 0.0
    force: tuple = None
    measured: bool = True
    track: float = 0.0

    @property
    def cycles(self):
        return CAL_CYCLES if self.force else NORMAL_CYCLES

    @property
    def decisions(self):
        return 2 * (self.cycles - 1)


def first_track():
    """Index of the rising edge that starts the first tracking after reset (edge 0 is FIRST_RISE)."""
    return math.floor((RESET_RELEASE - FIRST_RISE) / PERIOD) + FIRST_TRACK_AFTER_RESET


def plan(measured):
    """Warm-up conversions at zero input until START_UP, then the measured ones, back to back."""
    warm, edge = [], first_track()
    while FIRST_RISE + edge * PERIOD < START_UP - 1e-12:
        warm.append(Conversion(f"warm{len(warm)}", measured=False))
        edge += NORMAL_CYCLES
    edge = first_track()
    for conversion in warm + measured:
        conversion.track = FIRST_RISE + edge * PERIOD
        edge += conversion.cycles
    return warm + measured


def runs():
    forced = [Conversion(f"force{bit}{value}", force=(bit, value)) for bit, value in FORCED]
    direct = [Conversion(f"dc{index}", vin=vin) for index, vin in enumerate(DC_INPUTS)]
    return {
        "bit1": plan(forced[:2] + direct[:2]),
        "bit2": plan(forced[2:] + direct[2:4]),
        "dc": plan(direct[4:]),
    }


def pwl(points):
    return "PWL(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def steps(initial, changes, edge=2e-9):
    """PWL points of a level that starts at initial and takes each (time, value) with a finite edge."""
    initial = next((value for when, value in reversed(changes) if when <= 0), initial)
    points, level = [(0, initial)], initial
    for when, value in changes:
        if when > 0 and value != level:
            points += [(when, level), (when + edge, value)]
            level = value
    return points


def powered(points):
    """A source's points with its first level reached at the end of the supply ramp."""
    return [(0, 0), (RAMP, points[0][1])] + [point for point in points[1:] if point[0] > RAMP]


def clock(stop):
    points, rise = [(0, 0)], FIRST_RISE
    while rise < stop:
        points += [(rise - 50e-12, 0), (rise + 50e-12, 1), (rise + PERIOD / 2 - 50e-12, 1), (rise + PERIOD / 2 + 50e-12, 0)]
        rise += PERIOD
    return points


def sample_times(conversion):
    """DOUT_A on the rising edges and DOUT_B on the falling edges that follow the conversion's decisions."""
    half = conversion.decisions // 2
    odd = [conversion.track + (1 + index) * PERIOD for index in range(1, half + 1)]
    even = [conversion.track + (1.5 + index) * PERIOD for index in range(1, half + 1)]
    return odd, even


def deck(name, conversions, header, netlist, vdd, vcm):
    stop = conversions[-1].track + (conversions[-1].cycles + 1) * PERIOD
    measured = [one for one in conversions if one.measured]
    pins = {
        "cal": steps(0, [(one.track - 90e-9, int(bool(one.force))) for one in conversions]),
        "force_sel": steps(0, [(one.track - 90e-9, int(bool(one.force) and one.force[0] == 2)) for one in conversions]),
        "force_val": steps(0, [(one.track - 90e-9, one.force[1] if one.force else 0) for one in conversions]),
        "rst_n": steps(0, [(RESET_RELEASE, 1)]),
    }
    vin = steps(0.0, [(one.track - 3 * PERIOD, one.vin) for one in conversions], edge=10e-9)
    lines = [
        f"* adc_trim {name}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT}/spice/cyc_mdac.spice"',
        f'.include "{ROOT}/spice/cyc_adc.spice"',
        f".options reltol={RELTOL:g} klu",
        "",
        "* supplies and references, ramped up together from zero",
        "* The run starts at power-up (uic): the operating point of the whole top failed at reltol 1e-4.",
        f"vsupply vdd 0 PWL(0 0 {RAMP:g} {{vdd}})",
        f"vrefp_src vrefp_s 0 PWL(0 0 {RAMP:g} {{vrefp}})",
        "rrefp vrefp_s vrefp 10",
        f"vrefn_src vrefn_s 0 PWL(0 0 {RAMP:g} {{vrefn}})",
        "rrefn vrefn_s vrefn 10",
        f"vcm_src vcm_s 0 PWL(0 0 {RAMP:g} {{vcm}})",
        "rvcm vcm_s vcm 10",
        "",
        "* input through 1 kOhm a leg",
        f"vinp_src inp_s 0 {pwl(powered([(t, vcm + v / 2) for t, v in vin]))}",
        "rinp inp_s inp 1k",
        f"vinn_src inn_s 0 {pwl(powered([(t, vcm - v / 2) for t, v in vin]))}",
        "rinn inn_s inn 1k",
        "",
        "* clock and control pins through kit buffers",
        f"vclk_src clk_s 0 {pwl([(t, v * vdd) for t, v in clock(stop)])}",
        "xclk_buf clk clk_s vdd 0 sg13g2_buf_4",
    ]
    for pin, points in pins.items():
        lines += [f"v{pin}_src {pin}_s 0 {pwl([(t, v * vdd) for t, v in points])}", f"x{pin}_buf {pin} {pin}_s vdd 0 sg13g2_buf_1"]
    lines += [
        "",
        "xdut vdd 0 inp inn vrefp vrefn vcm clk rst_n cal force_sel force_val dout_a dout_b soc cyc_adc",
        "",
        "* next stage: the digital block's input pins",
        "xload_a dout_a 0 cparasitic c=50f",
        "xload_b dout_b 0 cparasitic c=50f",
        "xload_s soc 0 cparasitic c=50f",
        "",
        ".save v(dout_a) v(dout_b) v(soc) v(vdd) v(vrefp_s) v(vrefn_s) v(vcm_s) i(vsupply) i(vrefp_src) i(vrefn_src) i(vcm_src)",
        f".tran 0.1n {stop:.6g} 0 1n uic",
    ]
    wanted = []
    for index, conversion in enumerate(measured):
        odd, even = sample_times(conversion)
        for bit, when in enumerate(odd, 1):
            lines.append(f".meas tran a_{index}_{bit} find v(dout_a) at={when:.6g}")
        for bit, when in enumerate(even, 1):
            lines.append(f".meas tran b_{index}_{bit} find v(dout_b) at={when:.6g}")
        lines.append(f".meas tran soc_{index} find v(soc) at={odd[0]:.6g}")
        lines.append(f".meas tran socx_{index} find v(soc) at={odd[1]:.6g}")
        wanted += [f"a_{index}_{bit}" for bit in range(1, len(odd) + 1)] + [f"b_{index}_{bit}" for bit in range(1, len(even) + 1)]
        wanted += [f"soc_{index}", f"socx_{index}"]
    normal = [one for one in measured if not one.force]
    start, end = normal[0].track, normal[-1].track + normal[-1].cycles * PERIOD
    for source, node in (("vsupply", "vdd"), ("vrefp_src", "vrefp_s"), ("vrefn_src", "vrefn_s"), ("vcm_src", "vcm_s")):
        lines.append(f".meas tran p_{source} avg par('-v({node})*i({source})') from={start:.6g} to={end:.6g}")
        wanted.append(f"p_{source}")
    return "\n".join(lines + [".end", ""]), wanted


def kit_drivers(netlist):
    """The kit buffers that the bench uses, unless the netlist of the cells holds them already."""
    text = Path(netlist).read_text()
    kit = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice").read_text()
    parts = []
    for cell in ("sg13g2_buf_1", "sg13g2_buf_4"):
        if not re.search(rf"(?im)^\.subckt\s+{cell}\s", text):
            parts.append(re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends", kit)[0])
    return "\n".join(parts) + "\n"


def simulate(name, text, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    began = time.monotonic()
    with open(folder / "ngspice.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    return name, done.returncode, (folder / "ngspice.log").read_text(), (time.monotonic() - began) / 60


def main():
    header, netlist, folder = (os.environ.get(key) for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    if not (header and netlist and folder):
        sys.exit("adc_trim: run it through signoff, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR")
    folder, vdd, vcm = Path(folder), float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VCM"])
    (folder / "drivers.spice").write_text(kit_drivers(netlist))

    plans, decks = runs(), {}
    for name, conversions in plans.items():
        text, wanted = deck(name, conversions, header, netlist, vdd, vcm)
        decks[name] = (text.replace(f'.include "{netlist}"', f'.include "{netlist}"\n.include "{folder}/drivers.spice"'), wanted)

    # Three independent runs, each with its own start-up, side by side.
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(decks)) as pool:
        jobs = [pool.submit(simulate, name, text, folder / name) for name, (text, _) in decks.items()]
        for job in jobs:
            name, code, log, minutes = job.result()
            print(f"minutes_{name} = {minutes:.1f}")
            if code != 0:
                sys.exit(f"adc_trim: ngspice exited with {code} in run {name}; see {folder / name}/ngspice.log")
            results[name] = readout.measures(log, decks[name][1])

    frames, power = {}, []
    for name, conversions in plans.items():
        values = results[name]
        for index, conversion in enumerate(one for one in conversions if one.measured):
            if readout.logic_level(values[f"soc_{index}"], vdd, f"SOC of {conversion.name}") != 1 or \
                    readout.logic_level(values[f"socx_{index}"], vdd, f"SOC after {conversion.name}") != 0:
                sys.exit(f"adc_trim: SOC does not mark {conversion.name} where the schedule puts it")
            half = conversion.decisions // 2
            bits = []
            for bit in range(1, half + 1):
                bits.append(readout.logic_level(values[f"a_{index}_{bit}"], vdd, f"D{2 * bit - 1} of {conversion.name}"))
                bits.append(readout.logic_level(values[f"b_{index}_{bit}"], vdd, f"D{2 * bit} of {conversion.name}"))
            frames[conversion.name] = (conversion, bits)
        normal = sum(1 for conversion in conversions if conversion.measured and not conversion.force)
        if normal:
            power.append((normal, sum(values[key] for key in values if key.startswith("p_"))))

    forced = {conversion.force: bits for conversion, bits in frames.values() if conversion.force}
    radix_a, radix_b = radix.calibrate(forced)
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
    print(f"trim_a = {radix.trim_word(radix_a)}")
    print(f"trim_b = {radix.trim_word(radix_b)}")
    print(f"inl_lsb = {radix.inl_lsb(inputs, codes):.4f}")
    print(f"power_mw = {1e3 * sum(count * watts for count, watts in power) / sum(count for count, _ in power):.4f}")


if __name__ == "__main__":
    main()
