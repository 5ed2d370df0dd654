#!/usr/bin/env python3
"""Delay tables of the sg13g2_stdcell gates in the sequencer, swept in ngspice by sizing/delay_sweep.sp."""

import argparse
import csv
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = {
    "tt": ("mos_tt", 27, 1.2),
    "ss_cold": ("mos_ss", -40, 1.14),
    "ff_hot": ("mos_ff", 85, 1.26),
}
CELLS = {
    "inv1": "sg13g2_inv_1", "inv2": "sg13g2_inv_2", "inv4": "sg13g2_inv_4",
    "buf2": "sg13g2_buf_2", "buf4": "sg13g2_buf_4",
    "nand2": "sg13g2_nand2_1", "nor2": "sg13g2_nor2_1", "nor3": "sg13g2_nor3_1", "and2": "sg13g2_and2_1",
    "dly1": "sg13g2_dlygate4sd1_1", "dly2": "sg13g2_dlygate4sd2_1", "dly3": "sg13g2_dlygate4sd3_1",
    "latch": "sg13g2_dlhq_1", "flop": "sg13g2_dfrbp_1",
}
# The flop is timed from its clock, the latch from D with its gate open.
CLOCKED = {"flop"}


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "ihp-sg13g2").is_dir():
        sys.exit("delay_tables: PDK_ROOT must hold ihp-sg13g2")
    return Path(root)


def sweep(corner, folder):
    section, temp, vdd = CORNERS[corner]
    kit = pdk_root() / "ihp-sg13g2"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    (folder / "corner.inc").write_text(
        f".lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib {section}\n"
        f".include {kit}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice\n"
        f".temp {temp}\n.param vdd={vdd}\n")
    shutil.copy(ROOT / "sizing/delay_sweep.sp", folder / "delay_sweep.sp")
    done = subprocess.run(["ngspice", "-b", "delay_sweep.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"PDK": "ihp-sg13g2"})
    log = done.stdout + done.stderr
    (folder / "delay_sweep.log").write_text(log)
    if done.returncode != 0 or re.search(r"^\s*error", log, re.I | re.M):
        sys.exit(f"delay_tables: ngspice failed at {corner}:\n{log[-2000:]}")
    return log


def parse(log):
    """One row per cell and load: the delay of the output's rising and falling edges in ps."""
    runs = re.split(r"^load = ", log, flags=re.M)[1:]
    if not runs:
        sys.exit("delay_tables: the sweep printed no loads")
    table = []
    for run in runs:
        load = run.split()[0]
        times = {name: float(value) for name, value in re.findall(r"^(\w+)\s+=\s+([-+\d.eE]+)", run, re.M)}
        for short, cell in CELLS.items():
            inputs = [times.get("ck_r1"), times.get("ck_r2")] if short in CLOCKED else [times.get("in_r"), times.get("in_f")]
            row = {"cell": cell, "short": short, "load_ff": float(load.rstrip("f"))}
            for edge in ("r", "f"):
                out = times.get(f"{short}_{edge}")
                if out is None or None in inputs:
                    sys.exit(f"delay_tables: no {short}_{edge} crossing at load {load}")
                before = [out - start for start in inputs if start < out]
                if not before:
                    sys.exit(f"delay_tables: {short}_{edge} crossed before any input edge at load {load}")
                row["rise_ps" if edge == "r" else "fall_ps"] = round(min(before) * 1e12, 1)
            table.append(row)
    return table


def write(corner, folder, table):
    out = folder / f"delay_{corner}.csv"
    with open(out, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=list(table[0]))
        writer.writeheader()
        writer.writerows(table)
    return out


def load(corner):
    path = ROOT / "build/sizing/delay" / corner / f"delay_{corner}.csv"
    if not path.exists():
        sys.exit(f"delay_tables: no table at {path}; run 'python3 sizing/delay_tables.py sweep {corner}'")
    with open(path) as stream:
        return [{key: (value if key in ("cell", "short") else float(value)) for key, value in row.items()}
                for row in csv.DictReader(stream)]


def lookup(table, cell, load_ff):
    """Rise and fall delay of a cell at a load, interpolated linearly between the swept loads."""
    rows = sorted((row for row in table if cell in (row["cell"], row["short"])), key=lambda row: row["load_ff"])
    if not rows:
        sys.exit(f"delay_tables: {cell} is not in the table")
    if not rows[0]["load_ff"] <= load_ff <= rows[-1]["load_ff"]:
        sys.exit(f"delay_tables: load {load_ff} fF is outside the sweep of {cell}")
    for low, high in zip(rows, rows[1:]):
        if low["load_ff"] <= load_ff <= high["load_ff"]:
            share = (load_ff - low["load_ff"]) / (high["load_ff"] - low["load_ff"])
            return {edge: low[edge] + share * (high[edge] - low[edge]) for edge in ("rise_ps", "fall_ps")}
    return {edge: rows[-1][edge] for edge in ("rise_ps", "fall_ps")}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("sweep", help="sweep one or more corners into build/sizing/delay/")
    run.add_argument("corners", nargs="*", default=list(CORNERS))
    ask = commands.add_parser("lookup", help="a cell's delay at a load, at every swept corner")
    ask.add_argument("cell", help="kit name or short name (" + ", ".join(CELLS) + ")")
    ask.add_argument("--load", type=float, default=10, help="load in fF")
    ask.add_argument("--count", type=int, default=1, help="cells in a chain, each loaded like the first")
    args = parser.parse_args()

    if args.command == "sweep":
        for corner in args.corners:
            folder = ROOT / "build/sizing/delay" / corner
            table = parse(sweep(corner, folder))
            print(f"{corner}: {write(corner, folder, table)}")
        return
    for corner in CORNERS:
        delay = lookup(load(corner), args.cell, args.load)
        rise, fall = (args.count * delay[edge] for edge in ("rise_ps", "fall_ps"))
        print(f"{corner}: rise_ps = {rise:.0f}  fall_ps = {fall:.0f}")


if __name__ == "__main__":
    main()
