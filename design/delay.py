#!/usr/bin/env python3
"""Comparator delay table and input noise estimate."""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import gmid

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "design"
CELL = ROOT / "cells" / "noarc_comparator.spice"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
STANDARD_CELLS = KIT / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"

INPUT_WIDTHS = [6, 10, 14, 20]
TAIL_WIDTHS = [4, 8, 12, 16]
INPUT_UNITS = ["xinpa", "xinpb", "xinna", "xinnb"]

# 160 MHz clock with 50 ps edges and no breakpoints, as in the benches
CLOCK = "bclock clockin 0 v={vddd}*0.5*(1 + tanh(44*sin(1.00531e9*(time - 1n))))"

# plate drive: -1 mV, then +1 mV and -1 mV, so OUTP and OUTN each rise once
STEPS = [
    "vbottomp bottomp 0 pwl(0 -0.5m 5n -0.5m 5.05n 0.5m 11.25n 0.5m 11.3n -0.5m)",
    "vbottomn bottomn 0 pwl(0 0.5m 5n 0.5m 5.05n -0.5m 11.25n -0.5m 11.3n 0.5m)",
]


def kit_header(process, temp, vdd):
    return "\n".join([
        f'.lib "{KIT}/libs.tech/combined/sky130.lib.spice" {process}',
        f".temp {temp}",
        f".param vdd={vdd} vddd={vdd}",
        ".option num_threads=1",
    ])


def standard_cells(names):
    text = STANDARD_CELLS.read_text()
    blocks = []
    for name in names:
        match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S)
        if not match:
            raise SystemExit(f"delay: {name} is missing from {STANDARD_CELLS}")
        blocks.append(match[0])
    return "\n".join(blocks)


def resize(cell, sizes):
    """The cell with new widths on the named devices, junctions scaled to suit."""
    lines = []
    for line in cell.split("\n"):
        words = line.split()
        if words and words[0] in sizes:
            width = sizes[words[0]]
            area, perimeter = width * 0.29, 2 * (width + 0.29)
            line, count = re.subn(
                r"w=\S+ (l=\S+) ad=\S+ as=\S+ pd=\S+ ps=\S+",
                f"w={width:g} \\1 ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}",
                line,
            )
            if count != 1:
                raise SystemExit(f"delay: can't resize {words[0]} in {CELL.name}")
        lines.append(line)
    return "\n".join(lines)


def variant(index, input_width, tail_width):
    """One sized copy of the comparator under its own name."""
    cell = CELL.read_text()
    sizes = {unit: input_width / 2 for unit in INPUT_UNITS} | {"xtail": tail_width}
    cell = resize(cell, sizes)
    return cell.replace("noarc_comparator", f"comparator{index}")


def stimulus(index):
    """The comparator bench around copy INDEX: plates, clock buffer and output loads."""
    n = index
    return f"""
vdda{n} vdda{n} 0 {{vdd}}
xclock{n} clockin 0 0 vddd vddd clk{n} sky130_fd_sc_hd__buf_2
eholdp{n} holdp{n} vcm bottomp 0 1
eholdn{n} holdn{n} vcm bottomn 0 1
rholdp{n} inp{n} holdp{n} 100meg
rholdn{n} inn{n} holdn{n} 100meg
ctopp{n} inp{n} bottomp 0.7p
ctopn{n} inn{n} bottomn 0.7p
xdut{n} inp{n} inn{n} clk{n} outp{n} outn{n} vdda{n} 0 comparator{n}
xloadp{n} outp{n} 0 0 vddd vddd bufferp{n} sky130_fd_sc_hd__buf_1
xloadn{n} outn{n} 0 0 vddd vddd buffern{n} sky130_fd_sc_hd__buf_1
.meas tran clock1_{n} when v(clk{n})={{vdd/2}} rise=1 td=7n
.meas tran outp1_{n} when v(outp{n})={{vdd/2}} rise=1 td=7n
.meas tran clock2_{n} when v(clk{n})={{vdd/2}} rise=1 td=13.25n
.meas tran outn2_{n} when v(outn{n})={{vdd/2}} rise=1 td=13.25n
.meas tran charge_{n} integ i(vdda{n}) from=6.75n to=13n
"""


def simulate(deck_text, name):
    with tempfile.TemporaryDirectory(prefix="delay_") as work:
        deck = Path(work) / f"{name}.sp"
        deck.write_text(deck_text)
        print(f"delay: simulating {deck}", flush=True)
        result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=work)
    log = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"Timestep too small|simulation\(s\) aborted|^Error", log, re.M):
        sys.stderr.write(log[-3000:])
        raise SystemExit("delay: ngspice failed")
    return log


def measured(log, name):
    """A measure's value, or None where it failed."""
    match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", log, re.M)
    return float(match[1]) if match else None


def table(process, temp, vdd):
    points = [(w_in, w_tail) for w_in in INPUT_WIDTHS for w_tail in TAIL_WIDTHS]
    parts = [
        "* comparator delay table",
        kit_header(process, temp, vdd),
        standard_cells(["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2"]),
        *(variant(index, *point) for index, point in enumerate(points)),
        "vddd vddd 0 {vddd}",
        "vcm vcm 0 0.9",
        CLOCK,
        *STEPS,
        *(stimulus(index) for index in range(len(points))),
        ".save " + " ".join(f"v(clk{n}) v(outp{n}) v(outn{n}) i(vdda{n})" for n in range(len(points))),
        ".tran 2p 16n 0 10p",
        ".end",
    ]
    log = simulate("\n".join(parts) + "\n", "delay")

    BUILD.mkdir(parents=True, exist_ok=True)
    suffix = "" if (process, temp, vdd) == ("ss", -20.0, 1.71) else f"_{process}_{temp:g}C_{vdd:g}V"
    out = BUILD / f"comparator_delay{suffix}.csv"
    with open(out, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["w_input_um", "w_tail_um", "decision_ns", "energy_fj"])
        for index, (w_in, w_tail) in enumerate(points):
            values = [measured(log, f"{name}_{index}") for name in ("clock1", "outp1", "clock2", "outn2", "charge")]
            if None in values:
                decision, energy = "failed", "failed"
            else:
                clock1, outp1, clock2, outn2, charge = values
                decision = f"{1e9 * max(outp1 - clock1, outn2 - clock2):.4f}"
                energy = f"{-1e15 * charge * vdd:.1f}"
            writer.writerow([w_in, w_tail, decision, energy])
            print(f"delay: input {w_in:g} um a side, tail {w_tail:g} um: {decision} ns, {energy} fJ", flush=True)
    print(f"delay: wrote {out.relative_to(ROOT)}")


def pair_lines():
    """The tail and input units of the cell, which set the integration noise."""
    names = {"xtail", *INPUT_UNITS}
    lines = [line for line in CELL.read_text().split("\n") if line.split() and line.split()[0] in names]
    if len(lines) != len(names):
        raise SystemExit(f"delay: {CELL.name} lacks one of {sorted(names)}")
    return lines


def noise(process, temp, vdd, drain):
    """Input noise of the integration phase, from .noise and the measured integration time.

    The pair is held with the tail on and both drains at DRAIN volts, and its
    differential drain current is read through a noiseless transresistance, so
    .noise gives the input-referred density S. A window of length T passes white
    noise with a bandwidth of 1/(2T), so the estimate is sqrt(S/(2T)). T runs from
    the strobe until the latch nodes have fallen by a p-channel threshold, when
    regeneration takes over.
    """
    pair = "\n".join(pair_lines()).replace("INP", "inp").replace("INN", "inn")
    pair = pair.replace("drainp", "sensep").replace("drainn", "sensen").replace("VSSA", "0").replace("CLK", "vdda")
    noise_deck = "\n".join([
        "* comparator integration noise",
        kit_header(process, temp, vdd),
        "vdda vdda 0 {vdd}",
        "vinp inp 0 dc 0.9 ac 1",
        "binn inn 0 v=1.8 - v(inp)",
        pair,
        "vsensep drains sensep 0",
        "vsensen drains sensen 0",
        f"vdrains drains 0 {drain}",
        "hdiff out 0 poly(2) vsensen vsensep 0 1 -1",
        ".noise v(out) vinp dec 10 1e8 1e9",
        ".control",
        "run",
        "setplot noise1",
        "let s = inoise_spectrum[0]^2",
        "echo input_density = $&s",
        ".endc",
        ".end",
    ])
    log = simulate(noise_deck + "\n", "noise")
    density = measured(log, "input_density")

    cell = CELL.read_text()
    timing_deck = "\n".join([
        "* comparator integration time",
        kit_header(process, temp, vdd),
        standard_cells(["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2"]),
        cell.replace("noarc_comparator", "comparator0"),
        "vddd vddd 0 {vddd}",
        "vcm vcm 0 0.9",
        CLOCK,
        *STEPS,
        stimulus(0),
        "ecommon common 0 vol='(v(xdut0.latchp) + v(xdut0.latchn))/2'",
        ".meas tran strobe when v(clk0)={vdd/2} rise=1 td=7n",
        f".meas tran regenerate when v(common)={{vdd - {threshold()}}} fall=1 td=7n",
        ".save v(clk0) v(common) v(outp0) v(outn0) i(vdda0)",
        ".tran 2p 16n 0 10p",
        ".end",
    ])
    log = simulate(timing_deck + "\n", "timing")
    strobe, regenerate = measured(log, "strobe"), measured(log, "regenerate")
    if None in (density, strobe, regenerate):
        raise SystemExit("delay: a noise or timing measure failed")
    window = regenerate - strobe
    sigma = math.sqrt(density / (2 * window))
    print(f"delay: {process} {temp:g} C {vdd:g} V, drains at {drain:g} V: input density "
          f"{math.sqrt(density) * 1e9:.1f} nV/rtHz, integration {window * 1e12:.0f} ps, "
          f"input noise {sigma * 1e6:.0f} uV rms")
    return sigma


def threshold():
    """Threshold of the p-channel latch pair at typical, from the gm/ID table."""
    return round(gmid.lookup("pfet_01v8", 0.15, 10)["vth"], 3)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("what", choices=["table", "noise"])
    parser.add_argument("--process", default="ss")
    parser.add_argument("--temp", type=float, default=-20.0)
    parser.add_argument("--vdd", type=float, default=1.71)
    parser.add_argument("--drain", type=float, default=1.2, help="drain voltage for the noise estimate")
    arguments = parser.parse_args()
    if arguments.what == "table":
        table(arguments.process, arguments.temp, arguments.vdd)
    else:
        noise(arguments.process, arguments.temp, arguments.vdd, arguments.drain)


if __name__ == "__main__":
    main()
