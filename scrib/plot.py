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


def save(figure, axis, output, corner):
    axis.legend(loc=corner, fontsize=8)
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    print(f"wrote {output}")
    return 0


def main(folder, output, label="impulse bench, extracted core, tt, 1.2 V, 27 C"):
    h = response(Path(folder))
    frequencies = np.logspace(4, np.log10(49e6), 600)
    gain = 20 * np.log10(np.abs(measure.dtft(h, frequencies, post.SAMPLE_RATE)))
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.semilogx(frequencies / 1e6, gain, label=label)
    axis.axvline(0.92, color="grey", linestyle=":", label="-3 dB frequency limits, 0.92 and 1.08 MHz")
    axis.axvline(1.08, color="grey", linestyle=":")
    axis.axhline(-3, color="grey", linestyle="--", linewidth=0.8, label="-3 dB")
    axis.plot([6, 6], [-60, -28], color="red", linewidth=2, label="6 MHz: at least 28 dB down")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("gain (dB)")
    axis.set_ylim(-60, 5)
    axis.grid(True, which="both", alpha=0.3)
    return save(figure, axis, output, "lower left")


def wake(folder, output, label="wake bench, extracted core, tt, 1.2 V, 27 C"):
    """OUT after EN with 100 mV held at IN, sampled at the end of each phase 1, with the 1 % band."""
    record = post.read_record(Path(folder) / "wake.txt", ["phi1", "out", "en", "src"])
    enable = measure.crossings(record["time"], record["en"], 0.5 * np.max(record["en"]), rising=True)[0]
    returns = measure.crossings(record["time"], record["src"], 0.5 * (np.max(record["src"]) + np.min(record["src"])),
                                rising=False)[0]
    ends = post.phase1_ends(record)
    held = ends[ends < returns]
    output_level = post.sampled(record, "out", held)
    final = np.mean(output_level[held > held[-1] - 0.3e-6])
    rest = post.sampled(record, "out", ends[ends > ends[-1] - 0.3e-6]).mean()
    band = 0.01 * abs(final - rest)
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.plot((held - enable) * 1e6, output_level * 1e3, label=label)
    axis.axhspan((final - band) * 1e3, (final + band) * 1e3, color="green", alpha=0.2, label="1 % of the step")
    axis.axvline(2.0, color="red", linestyle=":", label="2 us limit")
    axis.set_xlabel("time after EN (us)")
    axis.set_ylabel("OUT at the end of phase 1 (mV)")
    axis.grid(True, alpha=0.3)
    return save(figure, axis, output, "lower right")


if __name__ == "__main__":
    if len(sys.argv) > 1 and sys.argv[1] == "wake":
        sys.exit(wake(*sys.argv[2:]))
    sys.exit(main(*sys.argv[1:]))
