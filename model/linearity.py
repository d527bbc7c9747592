"""Model linearity from a sine histogram, typical parameters"""

import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

import bench
import metrics

# A slow coherent sine 0.2 dB above full scale, 127 cycles in 65536 conversions
SAMPLES = 65536
CYCLES = 127
AMPLITUDE_DBFS = 0.2


def main(arguments):
    if len(arguments) != 2:
        print("usage: linearity.py PARAMETERS OUTPUT", file=sys.stderr)
        return 2
    parameters, output = Path(arguments[0]), Path(arguments[1])
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        binary = bench.build(folder)
        _, codes, _ = bench.simulate(binary, folder, "histogram", [
            f"+params={parameters.resolve()}", "+mode=sine", f"+samples={SAMPLES}", f"+cycles={CYCLES}",
            f"+amplitude_dbfs={AMPLITUDE_DBFS}", f"+mismatch_seed={bench.FIRST_MISMATCH_SEED}",
            f"+noise_seed={bench.FIRST_NOISE_SEED}",
        ])
    sine = [entry[1] for entry in codes.get("sine", [])]
    if len(sine) != SAMPLES:
        raise metrics.RecordError(f"{len(sine)} codes, {SAMPLES} expected")
    dnl, inl = metrics.linearity(sine)
    worst_dnl = int(np.argmax(np.abs(dnl))) + 1
    worst_inl = int(np.argmax(np.abs(inl))) + 1
    lines = [
        f"model linearity from a sine histogram: {SAMPLES} conversions, {CYCLES} cycles, "
        f"{AMPLITUDE_DBFS:+.1f} dBFS, parameters {parameters}, first mismatch and noise seeds",
        f"dnl_min_lsb = {dnl.min():.3f}",
        f"dnl_max_lsb = {dnl.max():.3f} (largest at code {worst_dnl})",
        f"inl_min_lsb = {inl.min():.3f}",
        f"inl_max_lsb = {inl.max():.3f} (largest at code {worst_inl})",
        f"missing_codes = {int(np.sum(dnl <= -0.99))}",
    ]
    output.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
