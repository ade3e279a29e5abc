"""Magnitude response of an impulse bench run, with the limits of the specification."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from scrib import measure, post


def response(folder):
    columns = ["phi1", "out", "src", "in", "a", "b"]
    record = post.read_record(folder / "impulse.txt", columns)
    response, amplitude, *_ = post.late_impulse_response(record)
    return response / amplitude


def main(folder, output, label="whole circuit, tt, 1.2 V, 27 C"):
    h = response(Path(folder))
    frequencies = np.logspace(4, np.log10(49e6), 600)
    gain = 20 * np.log10(np.abs(measure.dtft(h, frequencies, post.SAMPLE_RATE)))
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.semilogx(frequencies / 1e6, gain, label=label)
    axis.axvline(0.92, color="grey", linestyle=":")
    axis.axvline(1.08, color="grey", linestyle=":")
    axis.plot([6, 6], [-60, -28], color="red", linewidth=2, label="6 MHz: at least 28 dB down")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("gain (dB)")
    axis.set_ylim(-60, 5)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
