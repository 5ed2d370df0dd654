#!/usr/bin/env python3
"""gm/ID tables of the sg13_lv devices, swept in ngspice by sizing/gmid_sweep.sp."""

import argparse
import csv
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = {
    "tt": ("mos_tt", 27),
    "ss_cold": ("mos_ss", -40),
    "ff_hot": ("mos_ff", 85),
}
COLUMNS = ("id", "gm", "gds", "cgg", "vth", "vdss")
WIDTH = 10e-6


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "ihp-sg13g2").is_dir():
        sys.exit("gmid_tables: PDK_ROOT must hold ihp-sg13g2")
    return Path(root)


def sweep(corner, folder):
    section, temp = CORNERS[corner]
    kit = pdk_root() / "ihp-sg13g2/libs.tech/ngspice"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit / ".spiceinit", folder / ".spiceinit")
    (folder / "corner.inc").write_text(f".lib {kit}/models/cornerMOSlv.lib {section}\n.temp {temp}\n")
    shutil.copy(ROOT / "sizing/gmid_sweep.sp", folder / "gmid_sweep.sp")
    done = subprocess.run(["ngspice", "-b", "gmid_sweep.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"PDK": "ihp-sg13g2"})
    if done.returncode != 0 or "rror" in done.stdout + done.stderr:
        sys.exit(f"gmid_tables: ngspice failed at {corner}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")


def read_run(path):
    rows = []
    with open(path) as stream:
        header = stream.readline().split()
        for line in stream:
            values = dict(zip(header, map(float, line.split())))
            rows.append(values)
    return rows


def build(corner, folder):
    table = []
    for path in sorted(folder.glob("[np]mos_*.txt")):
        device, length, drain = path.stem.split("_")
        for point in read_run(path):
            row = {key: abs(point[f"{key}_{device[0]}"]) for key in COLUMNS}
            if row["id"] <= 1e-12:
                continue
            vgs = abs(point[[name for name in point if name.startswith("v-sweep") or name.endswith("sweep")][0]])
            table.append({
                "device": device, "l_um": float(length.rstrip("u")), "vds": float(drain), "vgs": round(vgs, 4),
                "id_per_um": row["id"] / (WIDTH * 1e6), "gm_id": row["gm"] / row["id"],
                "gm_gds": row["gm"] / row["gds"], "ft_ghz": row["gm"] / (2 * math.pi * row["cgg"]) / 1e9,
                "vth": row["vth"], "vdsat": row["vdss"],
            })
    out = folder / f"gmid_{corner}.csv"
    with open(out, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=list(table[0]))
        writer.writeheader()
        writer.writerows(table)
    return out


def load(corner):
    path = ROOT / "build/sizing" / corner / f"gmid_{corner}.csv"
    if not path.exists():
        sys.exit(f"gmid_tables: no table at {path}; run 'python3 sizing/gmid_tables.py sweep {corner}'")
    with open(path) as stream:
        return [{key: (value if key == "device" else float(value)) for key, value in row.items()} for row in csv.DictReader(stream)]


def lookup(table, device, length, vds, gm_id):
    """The row of this device, length and drain voltage nearest to the wanted gm/ID, interpolated in vgs."""
    rows = [row for row in table if row["device"] == device and row["l_um"] == length and row["vds"] == vds]
    if not rows:
        sys.exit(f"gmid_tables: no sweep of {device} at l={length} um, vds={vds} V")
    rows.sort(key=lambda row: row["vgs"])
    for low, high in zip(rows, rows[1:]):
        if (low["gm_id"] - gm_id) * (high["gm_id"] - gm_id) <= 0 and low["gm_id"] != high["gm_id"]:
            share = (gm_id - low["gm_id"]) / (high["gm_id"] - low["gm_id"])
            return {key: low[key] + share * (high[key] - low[key]) if key != "device" else low[key] for key in low}
    sys.exit(f"gmid_tables: gm/ID {gm_id} is outside the sweep of {device} at l={length} um")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("sweep", help="sweep one or more corners into build/sizing/")
    run.add_argument("corners", nargs="*", default=list(CORNERS))
    ask = commands.add_parser("lookup", help="a device's operating point at a gm/ID")
    ask.add_argument("device", choices=("nmos", "pmos"))
    ask.add_argument("--l", type=float, required=True, help="length in um")
    ask.add_argument("--vds", type=float, default=0.6)
    ask.add_argument("--gmid", type=float, required=True)
    ask.add_argument("--id", type=float, help="drain current in A, to give the width")
    ask.add_argument("--corner", default="tt", choices=list(CORNERS))
    args = parser.parse_args()

    if args.command == "sweep":
        for corner in args.corners:
            folder = ROOT / "build/sizing" / corner
            sweep(corner, folder)
            print(f"{corner}: {build(corner, folder)}")
        return
    row = lookup(load(args.corner), args.device, args.l, args.vds, args.gmid)
    for key in ("vgs", "id_per_um", "gm_gds", "ft_ghz", "vth", "vdsat"):
        print(f"{key} = {row[key]:.4g}")
    if args.id:
        print(f"w_um = {args.id / row['id_per_um']:.4g}")


if __name__ == "__main__":
    main()
