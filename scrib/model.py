"""Parameters of the real-number model (rtl/scrib_model.sv) and its runs in Icarus."""

import csv
import os
import subprocess
from dataclasses import dataclass, field, fields
from pathlib import Path

import numpy as np

from scrib import measure, post

SAMPLE_RATE = 100e6
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "benches/model/tb_scrib_model.sv", ROOT / "rtl/scrib_model.sv", ROOT / "rtl/scrib_seq.sv",
           KIT_VERILOG / "sg13g2_stdcell.v", KIT_VERILOG / "sg13g2_udp.v"]
RECORD = "runs/model_parameters_{corner}.csv"


def quantity(unit, about):
    return field(metadata={"unit": unit, "about": about})


@dataclass(frozen=True)
class Parameters:
    """Every figure that the model takes, in SI units; the plusarg of each is its name."""

    # clock generator
    clk_to_phi1: float = quantity("s", "rising CLK to rising phi1, at half the supply")
    phi1_on: float = quantity("s", "phase 1 high time")
    nonoverlap_12: float = quantity("s", "phi1 falling to phi2 rising")
    phi2_on: float = quantity("s", "phase 2 high time")

    # amplifier: OUT = gain_0 + gain_1 x + gain_2 x^2 + gain_3 x^3, x = V(B) - gain_center
    gain_center: float = quantity("V", "level about which G(V_B) is expanded")
    gain_0: float = quantity("V", "OUT at gain_center")
    gain_1: float = quantity("1", "small-signal gain at gain_center")
    gain_2: float = quantity("1/V", "second-order coefficient of G")
    gain_3: float = quantity("1/V^2", "third-order coefficient of G")
    amp_tau: float = quantity("s", "time constant of OUT into its load")
    bias_settle: float = quantity("s", "bias_en to a settled bias")

    # switches and source
    ron_04: float = quantity("ohm", "switch on-resistance at 0.4 V")
    ron_06: float = quantity("ohm", "switch on-resistance at 0.6 V")
    ron_08: float = quantity("ohm", "switch on-resistance at 0.8 V")
    source_resistance: float = quantity("ohm", "resistance that drives IN")
    tap_in: float = quantity("C", "charge a cycle that the input switch's bootstrap takes from IN")
    tap_out: float = quantity("C", "charge a cycle that each other switch's bootstrap takes from OUT")

    # node capacitance to VSS, C1, and the couplings between nodes
    c_r1: float = quantity("F", "R1 to VSS")
    c_r2: float = quantity("F", "R2 to VSS")
    c_a: float = quantity("F", "A to VSS")
    c_b: float = quantity("F", "B to VSS")
    c_out: float = quantity("F", "OUT to VSS, load included")
    c1: float = quantity("F", "A to OUT")
    c_in_r1: float = quantity("F", "IN to R1")
    c_in_r2: float = quantity("F", "IN to R2")
    c_in_a: float = quantity("F", "IN to A")
    c_in_b: float = quantity("F", "IN to B")
    c_r1_r2: float = quantity("F", "R1 to R2")
    c_r1_a: float = quantity("F", "R1 to A")
    c_r1_b: float = quantity("F", "R1 to B")
    c_r1_out: float = quantity("F", "R1 to OUT")
    c_r2_a: float = quantity("F", "R2 to A")
    c_r2_b: float = quantity("F", "R2 to B")
    c_r2_out: float = quantity("F", "R2 to OUT")
    c_a_b: float = quantity("F", "A to B")
    c_b_out: float = quantity("F", "B to OUT")


NAMES = [item.name for item in fields(Parameters)]
COUPLINGS = [name for name in NAMES if name.count("_") == 2 and name.startswith("c_")]


def plusargs(parameters):
    """The model's plusargs, one for every parameter."""
    return [f"+{name}={getattr(parameters, name):.9g}" for name in NAMES]


def ideal_parameters(caps=None):
    """The charge model of scrib/design.py: its capacitors, settled branches, a linear G and no
    couplings. The default capacitors are those of spice/scrib_core.spice."""
    caps = post.core_capacitors() if caps is None else caps
    values = {name: 0.0 for name in NAMES}
    values.update(
        clk_to_phi1=0.3e-9, phi1_on=4.5e-9, nonoverlap_12=0.25e-9, phi2_on=4.5e-9,
        gain_center=0.6, gain_0=0.6, gain_1=caps.gain, amp_tau=1e-15, bias_settle=100e-9,
        ron_04=1e-3, ron_06=1e-3, ron_08=1e-3, source_resistance=1e-3,
        c_r1=caps.cr1 + caps.par_r1, c_r2=caps.cr2 + caps.par_r2, c_a=caps.c2 + caps.par_a,
        c_b=caps.cb + caps.par_b, c_out=1e-12, c1=caps.c1)
    return Parameters(**values)


def typical_parameters():
    """Parameters of the committed record at tt, or the ideal set while there is none."""
    path = Path(RECORD.format(corner="tt"))
    return read(path) if path.is_file() else ideal_parameters()


def write(parameters, path, header):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    units = {item.name: item.metadata["unit"] for item in fields(Parameters)}
    about = {item.name: item.metadata["about"] for item in fields(Parameters)}
    with path.open("w", newline="") as handle:
        handle.write(f"# {header}\n")
        writer = csv.writer(handle)
        writer.writerow(["name", "value", "unit", "about"])
        for name in NAMES:
            writer.writerow([name, f"{getattr(parameters, name):.6g}", units[name], about[name]])


def read(path):
    rows = [line for line in Path(path).read_text().splitlines() if line and not line.startswith("#")]
    values = {}
    for row in list(csv.reader(rows))[1:]:
        values[row[0]] = float(row[1])
    missing = set(NAMES) - set(values)
    if missing:
        raise ValueError(f"{path}: no value for {sorted(missing)}")
    unknown = set(values) - set(NAMES)
    if unknown:
        raise ValueError(f"{path}: unknown parameters {sorted(unknown)}")
    return Parameters(**values)


# Icarus

class ModelError(RuntimeError):
    """Raised when the model does not compile or a run fails."""


def compile_model(folder, sources=SOURCES):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "tb_scrib_model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-gno-specify", "-o", str(program), *map(str, sources)],
                            capture_output=True, text=True)
    (folder / "iverilog.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed; see {folder / 'iverilog.log'}")
    return program


@dataclass(frozen=True)
class Stimulus:
    """What the testbench drives: IN = level + step (from step_at to step_end) + a sine, and EN,
    which rises at en_at and then, with en_period set, stays high for en_on in every en_period."""

    stop: float
    level: float = 0.6
    step: float = 0.0
    step_at: float = 0.0
    step_end: float = 1.0
    tone: float = 0.0
    tone_frequency: float = 0.0
    tone_phase: float = 0.0
    in_step: float = 1e-9
    en_at: float = 20e-9
    en_period: float = 0.0
    en_on: float = 0.0

    def plusargs(self):
        return [f"+{item.name}={getattr(self, item.name):.12g}" for item in fields(Stimulus)]


def run(parameters, stimulus, folder, program=None, name="samples"):
    """Runs the model and returns its samples at the end of each phase 1: time, IN and OUT."""
    folder = Path(folder)
    program = compile_model(folder) if program is None else program
    output = folder / f"{name}.txt"
    command = ["vvp", "-n", str(Path(program).resolve()), f"+samples={output.resolve()}",
               *plusargs(parameters), *stimulus.plusargs()]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise ModelError(f"model run failed; see {folder / f'{name}.log'}")
    data = np.loadtxt(output, comments="#", ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 3:
        raise ModelError(f"{output}: no samples")
    return {"time": data[:, 0], "in": data[:, 1], "out": data[:, 2]}


def as_record(samples, vdd=1.2):
    """The samples as a waveform record of scrib/post.py, phi1 falling at each sampling instant."""
    edge = 1e-12
    time = np.repeat(samples["time"], 2) + np.tile([-edge, edge], samples["time"].size)
    return {"time": time, "phi1": np.tile([vdd, 0.0], samples["time"].size),
            "out": np.repeat(samples["out"], 2), "src": np.repeat(samples["in"], 2)}


IMPULSE = Stimulus(stop=5.6e-6, step=0.2, step_at=2527.5e-9, step_end=2537.5e-9)


def impulse_figures(parameters, folder, program=None):
    """The impulse bench's figures of the model, measured as the transistors' are."""
    samples = run(parameters, IMPULSE, folder, program, name="impulse")
    response, amplitude, *_ = post.late_impulse_response(as_record(samples))
    return measure.impulse_figures(response, SAMPLE_RATE, amplitude), response / amplitude
