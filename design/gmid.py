#!/usr/bin/env python3
"""gm/ID sizing tables for the kit's core transistors."""

import argparse
import csv
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "design"

WIDTH_UM = 5.0
VDS = 0.9
VGS_STEP = 0.01
DIFFUSION_UM = 0.29

# Sweep lengths per device
DEVICES = {
    "nfet_01v8": ("n", [0.15, 0.25, 0.5, 1.0, 2.0]),
    "nfet_01v8_lvt": ("n", [0.15, 0.25, 0.5, 1.0, 2.0]),
    "pfet_01v8": ("p", [0.15, 0.25, 0.5, 1.0, 2.0]),
}

COLUMNS = ["l_um", "vgs", "id_a", "gm_id", "id_w", "ft_hz", "gm_gds", "vth", "cgg_f_per_um"]


def table_path(device, process="tt", temp=27.0):
    suffix = "" if (process, temp) == ("tt", 27.0) else f"_{process}_{temp:g}C"
    return BUILD / f"gmid_{device}{suffix}.csv"


def instance(device, index):
    return f"x{device}_{index}"


def internal(device, index):
    return f"@m.{instance(device, index)}.msky130_fd_pr__{device}"


def write_deck(path, process, temp, output):
    area = WIDTH_UM * DIFFUSION_UM
    perimeter = 2 * (WIDTH_UM + DIFFUSION_UM)
    lines = [
        "* gm/ID sweep",
        f'.lib "{os.environ["PDK_ROOT"]}/sky130A/libs.tech/combined/sky130.lib.spice" {process}',
        f".temp {temp}",
        "vg g 0 0",
        "eg gp 0 g 0 -1",
    ]
    saves = ["v(g)"]
    for device, (polarity, lengths) in DEVICES.items():
        for index, length in enumerate(lengths):
            name = instance(device, index)
            gate, drain = ("g", VDS) if polarity == "n" else ("gp", -VDS)
            lines.append(f"vd_{name} d_{name} 0 {drain}")
            lines.append(
                f"{name} d_{name} {gate} 0 0 sky130_fd_pr__{device} w={WIDTH_UM} l={length} "
                f"ad={area:.4f} as={area:.4f} pd={perimeter:.4f} ps={perimeter:.4f}"
            )
            saves.append(f"i(vd_{name})")
            for parameter in ("gm", "gds", "vth", "cgg", "cgso", "cgdo"):
                saves.append(f"{internal(device, index)}[{parameter}]")
    lines += [
        f".dc vg 0 1.8 {VGS_STEP}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "save " + " ".join(saves),
        "run",
        f"wrdata {output} " + " ".join(saves[1:]),
        ".endc",
        ".end",
    ]
    path.write_text("\n".join(lines) + "\n")


def read_wrdata(path):
    with open(path) as handle:
        header = handle.readline().split()
        rows = [[float(value) for value in line.split()] for line in handle if line.strip()]
    return header, rows


def sweep(process="tt", temp=27.0):
    BUILD.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="gmid_") as work:
        deck = Path(work) / "gmid.sp"
        raw = Path(work) / "gmid.txt"
        write_deck(deck, process, temp, raw)
        print(f"gmid: simulating {process} at {temp:g} C ({deck})", flush=True)
        result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True)
        if result.returncode != 0 or not raw.exists():
            sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
            raise SystemExit("gmid: ngspice failed")
        header, rows = read_wrdata(raw)

    column = {name: position for position, name in enumerate(header)}
    written = []
    for device, (polarity, lengths) in DEVICES.items():
        out = table_path(device, process, temp)
        with open(out, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(COLUMNS)
            for index, length in enumerate(lengths):
                prefix = internal(device, index)
                for row in rows:
                    value = lambda key: row[column[f"{prefix}[{key}]"]]
                    drain = abs(row[column[f"i(vd_{instance(device, index)})"]])
                    if drain <= 0:
                        continue
                    gm, gds = abs(value("gm")), abs(value("gds"))
                    gate = abs(value("cgg")) + abs(value("cgso")) + abs(value("cgdo"))
                    writer.writerow([
                        length,
                        f"{row[0]:.3f}",
                        f"{drain:.6e}",
                        f"{gm / drain:.4f}",
                        f"{drain / WIDTH_UM:.6e}",
                        f"{gm / (2 * math.pi * gate):.6e}",
                        f"{gm / gds:.3f}" if gds > 0 else "inf",
                        f"{abs(value('vth')):.4f}",
                        f"{gate / WIDTH_UM:.6e}",
                    ])
        written.append(out)
        print(f"gmid: wrote {out.relative_to(ROOT)}", flush=True)
    return written


def load(device, process="tt", temp=27.0):
    path = table_path(device, process, temp)
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing: run 'python3 design/gmid.py sweep'")
    table = {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            table.setdefault(float(row["l_um"]), []).append({key: float(row[key]) for key in COLUMNS})
    return table


def lookup(device, length, gm_id, process="tt", temp=27.0):
    """Row of the table at one length, interpolated in VGS to the given gm/ID.

    Only the part of the curve above the gm/ID peak is used, where gm/ID falls
    steadily with VGS, so every reachable gm/ID has exactly one row.
    """
    table = load(device, process, temp)
    lengths = sorted(table)
    nearest = min(lengths, key=lambda value: abs(value - length))
    if abs(nearest - length) > 1e-6:
        raise ValueError(f"{device} was swept at L = {lengths} um, not {length}")
    rows = table[nearest]
    peak = max(range(len(rows)), key=lambda position: rows[position]["gm_id"])
    rows = rows[peak:]
    if not rows[-1]["gm_id"] <= gm_id <= rows[0]["gm_id"]:
        raise ValueError(
            f"gm/ID {gm_id} is outside {rows[-1]['gm_id']:.1f} to {rows[0]['gm_id']:.1f} "
            f"for {device} at L = {nearest} um"
        )
    for upper, lower in zip(rows, rows[1:]):
        if lower["gm_id"] <= gm_id <= upper["gm_id"]:
            span = upper["gm_id"] - lower["gm_id"]
            weight = 0.0 if span == 0 else (upper["gm_id"] - gm_id) / span
            return {key: upper[key] + weight * (lower[key] - upper[key]) for key in COLUMNS}
    raise AssertionError("interpolation fell through")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("sweep", help="simulate and write build/design/gmid_DEVICE.csv")
    run.add_argument("--process", default="tt")
    run.add_argument("--temp", type=float, default=27.0)
    show = commands.add_parser("row", help="print one interpolated row")
    show.add_argument("device", choices=sorted(DEVICES))
    show.add_argument("length", type=float, help="um")
    show.add_argument("gm_id", type=float, help="1/V")
    show.add_argument("--process", default="tt")
    show.add_argument("--temp", type=float, default=27.0)
    arguments = parser.parse_args()

    if arguments.command == "sweep":
        sweep(arguments.process, arguments.temp)
        return
    try:
        row = lookup(arguments.device, arguments.length, arguments.gm_id, arguments.process, arguments.temp)
    except (FileNotFoundError, ValueError) as error:
        raise SystemExit(f"gmid: {error}")
    print(
        f"{arguments.device} L={row['l_um']:g}u gm/ID={row['gm_id']:.1f}: "
        f"VGS={row['vgs']:.3f} V, ID/W={row['id_w'] * 1e6:.2f} uA/um, "
        f"fT={row['ft_hz'] / 1e9:.2f} GHz, gm/gds={row['gm_gds']:.1f}, "
        f"Cgg/W={row['cgg_f_per_um'] * 1e15:.2f} fF/um, VT={row['vth']:.3f} V"
    )


if __name__ == "__main__":
    main()
