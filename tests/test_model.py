import math
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from scrib import design, measure, model, post

# a long record, so that the truncated impulse response reads as the whole one
LONG_IMPULSE = replace(model.IMPULSE, stop=10.6e-6)
CAPS = replace(post.core_capacitors(), gain=0.98)


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    return model.compile_model(tmp_path_factory.mktemp("model"))


def model_response(parameters, folder, program):
    samples = model.run(parameters, LONG_IMPULSE, folder, program)
    response, amplitude, *_ = post.late_impulse_response(model.as_record(samples))
    return response / amplitude


def deviation_db(response, caps):
    """Largest difference in dB between the model's response and H(z) of scrib/design.py at 10 kHz,
    the -3 dB frequency and 6 MHz."""
    frequencies = [10e3, design.f3db(caps), 6e6]
    measured = np.abs(measure.dtft(response, frequencies, post.SAMPLE_RATE))
    expected = np.abs(design.transfer(caps, frequencies))
    return float(np.max(np.abs(20 * np.log10(measured / expected))))


def test_ideal_model_follows_the_charge_equations(tmp_path, program):
    response = model_response(model.ideal_parameters(CAPS), tmp_path, program)
    assert deviation_db(response, CAPS) < 0.01
    assert measure.f3db(response, post.SAMPLE_RATE) == pytest.approx(design.f3db(CAPS), rel=1e-3)


def test_a_doubled_capacitor_is_seen(tmp_path, program):
    doubled = replace(model.ideal_parameters(CAPS), c_b=2 * CAPS.cb)
    assert deviation_db(model_response(doubled, tmp_path, program), CAPS) > 0.5


def test_a_switch_on_the_wrong_phase_is_seen(tmp_path):
    # xs3 moved from phase 1 to phase 2 in a copy of the model
    source = model.SOURCES[1].read_text()
    assert source.count("    close(A, R2);\n") == 1
    swapped = source.replace("    close(A, R2);\n", "").replace("      close(R2, B);\n", "      close(R2, B);\n      close(A, R2);\n")
    copy = tmp_path / "scrib_model.sv"
    copy.write_text(swapped)
    program = model.compile_model(tmp_path, [model.SOURCES[0], copy, *model.SOURCES[2:]])
    assert deviation_db(model_response(model.ideal_parameters(CAPS), tmp_path, program), CAPS) > 0.5


def test_a_missing_parameter_ends_the_run(tmp_path, program):
    arguments = [argument for argument in model.plusargs(model.ideal_parameters(CAPS)) if not argument.startswith("+c_b=")]
    result = subprocess.run(["vvp", "-n", str(program), f"+samples={tmp_path / 'samples.txt'}", *arguments,
                             *model.IMPULSE.plusargs()], capture_output=True, text=True)
    assert result.returncode != 0
    assert "no value for +c_b" in result.stdout + result.stderr


def test_parameters_survive_their_record(tmp_path):
    parameters = replace(model.ideal_parameters(CAPS), c_in_b=1.5e-15, gain_3=0.4)
    path = tmp_path / "parameters.csv"
    model.write(parameters, path, "written by a test")
    assert Path(path).read_text().startswith("# written by a test\n")
    read = model.read(path)
    for name in model.NAMES:
        assert getattr(read, name) == pytest.approx(getattr(parameters, name), rel=1e-5, abs=1e-30)
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("c_out,")))
    with pytest.raises(ValueError, match="c_out"):
        model.read(path)


def test_plusargs_name_every_parameter():
    arguments = model.plusargs(model.ideal_parameters(CAPS))
    assert [argument[1:].split("=")[0] for argument in arguments] == model.NAMES
    assert all(math.isfinite(float(argument.split("=")[1])) for argument in arguments)
