"""Datasheet plots from the model and agreement bench runs"""

import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import metrics  # noqa: E402

SAMPLE_RATE_HZ = 10e6


def figure():
    fig, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.grid(True, linewidth=0.4, alpha=0.5)
    return fig, axes


def spectrum(record, output, caption):
    header, codes, _ = metrics.read_record(record)
    sine = np.array([entry[1] for entry in codes["sine"]], dtype=float)
    figures = metrics.spectrum(sine, header["cycles"])
    power = np.abs(np.fft.rfft(sine - sine.mean())) ** 2
    full_scale = (len(sine) * 512 / 2) ** 2
    decibels = 10 * np.log10(np.maximum(power, 1e-20) / full_scale)
    frequency = np.arange(len(power)) * SAMPLE_RATE_HZ / len(sine) / 1e6
    fig, axes = figure()
    axes.plot(frequency[1:], decibels[1:], linewidth=0.6, color="tab:blue")
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Power (dBFS)")
    axes.set_ylim(-130, 5)
    axes.set_title(f"Model output, 4.87 MHz at -1 dBFS: SNDR {figures['sndr_db']:.1f} dB, "
                   f"SFDR {figures['sfdr_db']:.1f} dB", fontsize=9)
    axes.text(0.01, 0.02, caption, transform=axes.transAxes, fontsize=7)
    fig.tight_layout()
    fig.savefig(output)


def code_error(agreement_log, output, caption):
    text = open(agreement_log).read()
    rows = re.findall(r"^([-+]\d\.\d+) (\d+) (\d+) (\d+)$", text, re.MULTILINE)
    if len(rows) != 6:
        raise metrics.RecordError(f"{agreement_log}: {len(rows)} levels, 6 expected")
    levels = np.array([float(row[0]) for row in rows])
    transistor = np.array([int(row[1]) - int(row[3]) for row in rows])
    model = np.array([int(row[2]) - int(row[3]) for row in rows])
    fig, axes = figure()
    axes.plot(levels, transistor, "o", label="transistors", color="tab:red")
    axes.plot(levels, model, "x", label="model", color="tab:blue", markersize=9)
    axes.axhspan(-2, 2, color="tab:green", alpha=0.1, label="function_typical limit")
    axes.set_xlabel("Differential input (V)")
    axes.set_ylabel("Code error (LSB)")
    axes.set_ylim(-3.5, 3.5)
    axes.legend(fontsize=8)
    axes.set_title("Code error against the ideal code at six DC levels, typical", fontsize=9)
    axes.text(0.01, 0.02, caption, transform=axes.transAxes, fontsize=7)
    fig.tight_layout()
    fig.savefig(output)


def search(trace, output, caption):
    steps = metrics.read_trace(trace)
    release_ns = 100.0
    times = [(time - release_ns) / 1000 for time, _, _ in steps]
    values = [trim for _, trim, _ in steps]
    ready = next((time for time, _, flag in steps if flag), None)
    fig, axes = figure()
    axes.step(times, values, where="post", color="tab:blue")
    axes.plot(times, values, "o", color="tab:blue", markersize=3)
    if ready is not None:
        axes.axvline((ready - release_ns) / 1000, color="tab:green", linewidth=0.8, label="READY")
        axes.legend(fontsize=8, loc="lower right")
    axes.set_xlabel("Time from power-down release (µs)")
    axes.set_ylabel("TRIM")
    axes.set_ylim(-1, 32)
    axes.set_title(f"Calibration search in the model, typical: trim code {values[-1]}", fontsize=9)
    axes.text(0.01, 0.9, caption, transform=axes.transAxes, fontsize=7)
    fig.tight_layout()
    fig.savefig(output)


def main(arguments):
    plots = {"spectrum": spectrum, "code_error": code_error, "search": search}
    if len(arguments) != 4 or arguments[0] not in plots:
        print(f"usage: plots.py {'|'.join(plots)} INPUT OUTPUT CAPTION", file=sys.stderr)
        return 2
    plots[arguments[0]](*arguments[1:])
    print(f"wrote {arguments[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
