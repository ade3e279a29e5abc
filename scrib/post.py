"""Figures of the whole-circuit benches from the records that their decks write.

Run as `python3 -m scrib.post BENCH` from the project root; the records are read from
$SIGNOFF_DIR (or the folder given after the bench name) and the figures are printed as
name = value.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from scrib import measure
from scrib.measure import MeasurementError

SAMPLE_RATE = 100e6
BOLTZMANN = 1.380649e-23


def read_record(path, columns):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: record missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasurementError(f"{path}: record empty")
    names = lines[0].split()
    if len(names) != len(columns) + 1:
        raise MeasurementError(f"{path}: expected {len(columns) + 1} columns, found {names}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable line ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(columns) + 1:
        raise MeasurementError(f"{path}: ragged record")
    # ngspice writes a breakpoint twice; keep the later of two equal times
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    data = data[np.append(steps > 0, True)]
    record = {"time": data[:, 0]}
    for index, name in enumerate(columns):
        record[name] = data[:, index + 1]
    return record


def phase1_ends(record, start=0.0):
    """Instants at which phase 1 ends (phi1 falling through half its swing)."""
    phi1 = record["phi1"]
    level = 0.5 * (np.max(phi1) + np.min(phi1))
    ends = measure.crossings(record["time"], phi1, level, rising=False)
    ends = ends[ends >= start]
    if ends.size < 2:
        raise MeasurementError("phase 1 never ends in the record")
    period = np.median(np.diff(ends))
    if abs(period * SAMPLE_RATE - 1) > 0.01:
        raise MeasurementError(f"phase 1 period is {period * 1e9:.3f} ns, not 10 ns")
    return ends


def sampled(record, name, instants):
    return measure.sample_at(record["time"], record[name], instants)


def emit(figures):
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


def impulse_response(base, step):
    """Baseline-subtracted output samples from the first phase-1 end at which the source is raised,
    with the impulse amplitude and the sampling instants."""
    ends = phase1_ends(step)
    drive = sampled(step, "src", ends) - sampled(base, "src", ends)
    raised = np.nonzero(drive > 0.5 * np.max(drive))[0]
    if raised.size != 1:
        raise MeasurementError(f"expected one raised phase-1 sample, found {raised.size}")
    first = raised[0]
    instants = ends[first:]
    response = sampled(step, "out", instants) - sampled(base, "out", instants)
    return response, drive[first], instants


def late_impulse_response(record, window=0.3e-6, drift_limit=10e-6):
    """Output samples from the one raised phase-1 sample on, less the mean output over the window
    just before it, with the impulse amplitude, the sampling instants and the drift of that mean.

    The baseline holds only once the wake-up tail has died out, so a mean that still moves between
    the two halves of the window by more than drift_limit fails the run."""
    ends = phase1_ends(record)
    drive = sampled(record, "src", ends)
    rest = np.median(drive)
    if np.max(drive) - rest < 1e-3:
        raise MeasurementError("no impulse found at the source")
    raised = np.nonzero(drive - rest > 0.5 * (np.max(drive) - rest))[0]
    if raised.size != 1:
        raise MeasurementError(f"expected one raised phase-1 sample, found {raised.size}")
    first = raised[0]
    count = int(round(window * SAMPLE_RATE))
    if first < count:
        raise MeasurementError(f"impulse at sample {first} leaves no {window * 1e6:.2f} us baseline before it")
    before = sampled(record, "out", ends[first - count:first])
    drift = np.mean(before[count // 2:]) - np.mean(before[:count // 2])
    if abs(drift) > drift_limit:
        raise MeasurementError(f"output still moves by {drift * 1e6:.1f} uV before the impulse")
    response = sampled(record, "out", ends[first:]) - np.mean(before)
    return response, drive[first] - rest, ends, first, drift


def impulse(folder):
    columns = ["phi1", "out", "src", "in", "a", "b"]
    record = read_record(folder / "impulse.txt", columns)
    response, amplitude, ends, first, drift = late_impulse_response(record)
    figures = measure.impulse_figures(response, SAMPLE_RATE, amplitude)

    # running levels of A and B against IN, over the baseline window
    quiet = ends[first - 30:first]
    figures["a_minus_in_mv"] = 1e3 * np.mean(sampled(record, "a", quiet) - sampled(record, "in", quiet))
    figures["b_minus_in_mv"] = 1e3 * np.mean(sampled(record, "b", quiet) - sampled(record, "in", quiet))
    figures["out_minus_in_mv"] = 1e3 * np.mean(sampled(record, "out", quiet) - sampled(record, "in", quiet))
    figures["baseline_drift_uv"] = 1e6 * drift
    figures["impulse_at_us"] = ends[first] * 1e6
    emit(figures)


TONE = 390.625e3


def fit_window(record, start, periods=1):
    """Ends of phase 1 over whole periods of the tone from start, which the record must cover."""
    stop = start + periods / TONE
    ends = phase1_ends(record, start=start)
    ends = ends[ends <= stop + 1e-12]
    if ends.size < 256 * periods - 6:
        raise MeasurementError(f"fit window holds {ends.size} samples, need {256 * periods}")
    return ends


def function(folder, tones=(TONE, 6e6), start=1.2e-6):
    record = read_record(folder / "function.txt", ["phi1", "out", "in"])
    ends = fit_window(record, start)
    level, amplitudes = measure.sine_fit(ends, sampled(record, "out", ends), tones)
    input_level, _ = measure.sine_fit(ends, sampled(record, "in", ends), tones)
    emit({"rejection_db": 20 * math.log10(amplitudes[0] / amplitudes[1]),
          "tone_mv": 1e3 * amplitudes[0], "blocker_mv": 1e3 * amplitudes[1],
          "dc_offset_mv": 1e3 * (level - input_level)})


def hd3(folder, periods=1, start=1.6e-6):
    record = read_record(folder / "hd3.txt", ["phi1", "out"])
    ends = fit_window(record, start, periods)
    _, amplitudes = measure.sine_fit(ends, sampled(record, "out", ends), [TONE, 2 * TONE, 3 * TONE])
    emit({"hd3_dbc": 20 * math.log10(amplitudes[0] / amplitudes[2]), "fundamental_mv": 1e3 * amplitudes[0]})


def wake(folder):
    """Settling of OUT after EN with 100 mV held at IN. IN then returns to the common mode in the
    same run, and the band is 1 % of the difference of the two settled outputs."""
    record = read_record(folder / "wake.txt", ["phi1", "out", "en", "src"])
    enable = measure.crossings(record["time"], record["en"], 0.5 * np.max(record["en"]), rising=True)
    if enable.size != 1:
        raise MeasurementError(f"expected one rising EN, found {enable.size}")
    level = 0.5 * (np.max(record["src"]) + np.min(record["src"]))
    returns = measure.crossings(record["time"], record["src"], level, rising=False)
    if returns.size != 1:
        raise MeasurementError(f"expected IN to return to the common mode once, found {returns.size}")
    ends = phase1_ends(record)
    held_ends = ends[ends < returns[0]]
    output = sampled(record, "out", held_ends)
    final = np.mean(output[held_ends > held_ends[-1] - 0.3e-6])

    # the reference is the mean of the last 0.3 us, which must start 1.1 us after IN returns
    rest_ends = ends[ends > returns[0]]
    if rest_ends.size < 2 or rest_ends[-1] < returns[0] + 1.4e-6:
        last = rest_ends[-1] if rest_ends.size else returns[0]
        raise MeasurementError(f"record ends {(last - returns[0]) * 1e6:.2f} us after IN returns, need 1.4 us")
    rest = np.mean(sampled(record, "out", rest_ends)[rest_ends > rest_ends[-1] - 0.3e-6])
    step = final - rest
    if abs(step) < 0.02:
        raise MeasurementError(f"held and rest outputs differ by only {step * 1e3:.2f} mV")
    settled = measure.settle_time(held_ends, output, final, 0.01 * abs(step), start=enable[0], hold=0.5e-6)
    emit({"settle_us": settled * 1e6, "step_mv": step * 1e3})


def input_range(folder, band=0.01, ramp=(1.5e-6, 4.5e-6, 10.5e-6)):
    """Range of IN over which OUT follows B within band of their offset at the common mode.

    IN falls from the common mode from ramp[0] to ramp[1] and rises from ramp[1] to ramp[2]. A
    side that never leaves the band prints the end of its ramp and a limited flag of 0."""
    record = read_record(folder / "input_range.txt", ["phi1", "out", "in", "b"])
    ends = phase1_ends(record)
    if ends[-1] < ramp[2] - 20e-9:
        raise MeasurementError(f"record ends at {ends[-1] * 1e6:.2f} us, before the ramp's end")
    out, node_b, level = (sampled(record, name, ends) for name in ("out", "b", "in"))
    settled = (ends > ramp[0] - 0.3e-6) & (ends <= ramp[0])
    if np.count_nonzero(settled) < 20:
        raise MeasurementError("no settled window before the ramp")
    deviation = out - node_b - np.mean((out - node_b)[settled])

    def edge(keep):
        inside = np.abs(deviation[keep]) <= band
        levels = level[keep]
        if inside.all():
            return levels[-1], 0
        first = int(np.argmin(inside))
        if first == 0:
            raise MeasurementError("OUT leaves the band as soon as the ramp starts")
        return levels[first - 1], 1

    low, low_limited = edge((ends > ramp[0]) & (ends <= ramp[1]))
    high, high_limited = edge((ends > ramp[1]) & (ends <= ramp[2]) & (level >= 0.6))
    emit({"in_low_v": low, "in_high_v": high, "low_limited": low_limited, "high_limited": high_limited,
          "offset_mv": 1e3 * np.mean((out - node_b)[settled])})


def core_capacitors(path="spice/scrib_core.spice"):
    """Branch and node capacitors of the core, from its cap_cmim sides."""
    from scrib import design, netlist

    core = netlist.read(path)["scrib_core"]
    sizes = {}
    for instance in core.instances:
        if instance.model == "cap_cmim":
            width, length = (netlist.si(instance.params[key]) * 1e6 for key in ("w", "l"))
            name = netlist.base_name(instance.name)
            sizes[name] = sizes.get(name, 0.0) + netlist.cmim_capacitance(width, length)
    missing = {"xcr1", "xcr2", "xc1", "xc2", "xcb"} - set(sizes)
    if missing:
        raise MeasurementError(f"core lacks capacitors {sorted(missing)}")
    return design.Capacitors(cr1=sizes["xcr1"], cr2=sizes["xcr2"], c1=sizes["xc1"], c2=sizes["xc2"], cb=sizes["xcb"])


def noise(folder):
    """Output noise estimate: the amplifier's .noise plus the branches' kT/C through the filter.

    Each branch capacitor samples kT/C once a period at IN (CR1) and twice at A and B
    (CR2), and that noise is taken as white at the filter's input. It is shaped by H(z) of
    the nominal capacitors, solved with the amplifier's gain as the compensation solves them,
    because the drawn capacitors are these less their parasitics and alone would make a
    slower filter. kT/C is taken on the drawn branch capacitors, without the parasitics that
    sample beside them, so that term errs high.
    """
    from scrib import compensate, design

    found = compensate.figures((folder / "run.log").read_text())
    missing = {"amp_uvrms", "amp_gain"} - set(found)
    if missing:
        raise MeasurementError(f"run log lacks {', '.join(sorted(missing))}")
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    caps = core_capacitors()
    shaping = float(np.sum(design.impulse_response(compensate.nominal_capacitors(found["amp_gain"]), 3000) ** 2))
    kt = BOLTZMANN * temperature
    sampled_power = (kt / caps.cr1 + 2 * kt / caps.cr2) * shaping
    total = math.sqrt(sampled_power + (found["amp_uvrms"] * 1e-6) ** 2)
    emit({"output_uvrms": total * 1e6, "ktc_uvrms": math.sqrt(sampled_power) * 1e6, "ktc_shaping": shaping})


BENCHES = {"impulse": impulse, "function": function, "hd3": hd3, "wake": wake, "noise": noise,
           "input_range": input_range}


def main(argv):
    if len(argv) < 2 or argv[1] not in {*BENCHES, "hd3_periods"}:
        print(f"usage: python3 -m scrib.post {{{'|'.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    # hd3_periods takes a count of periods where the others take a folder
    given = argv[2] if len(argv) > 2 and argv[1] != "hd3_periods" else os.environ.get("SIGNOFF_DIR")
    if not given or not Path(given).is_dir():
        print("no run folder: give one or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    folder = Path(given)
    try:
        if argv[1] == "hd3_periods":
            hd3(folder, periods=int(argv[2]))
        else:
            BENCHES[argv[1]](folder)
    except (MeasurementError, OSError, ValueError) as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
