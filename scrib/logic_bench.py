"""The logic bench: the sequencer's own testbench and the testbench of the sequencer inside the
real-number model, run in Icarus, with their failures summed."""

import os
import re
import subprocess
import sys
from pathlib import Path

from scrib import model

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = [model.KIT_VERILOG / "sg13g2_stdcell.v", model.KIT_VERILOG / "sg13g2_udp.v"]
TESTBENCHES = {
    "sequencer": [ROOT / "rtl/tb_scrib_seq.sv", ROOT / "rtl/scrib_seq.sv"],
    "model": [ROOT / "rtl/tb_scrib_logic.sv", ROOT / "rtl/scrib_model.sv", ROOT / "rtl/scrib_seq.sv"],
}


class BenchError(RuntimeError):
    pass


def run_testbench(name, sources, folder, arguments=()):
    """Compiles and runs one testbench, and returns the failures that it counted."""
    program = folder / f"tb_{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-gno-specify", "-I", str(ROOT / "rtl"),
                               "-o", str(program), *map(str, sources), *map(str, KIT_CELLS)],
                              capture_output=True, text=True)
    (folder / f"iverilog_{name}.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"{name} testbench does not compile; see iverilog_{name}.log")

    result = subprocess.run(["vvp", "-n", str(program), *arguments], cwd=folder, capture_output=True, text=True)
    log = folder / f"tb_{name}.log"
    log.write_text(result.stdout + result.stderr)

    # The sequencer's testbench ends with $fatal when it counted failures, so only a run that
    # never printed its count is a crash.
    counts = re.findall(r"^failures = (\d+)$", result.stdout, re.M)
    if len(counts) != 1:
        raise BenchError(f"{name} testbench printed no failure count; see {log.name}")
    failures = int(counts[0])
    if result.returncode != 0 and failures == 0:
        raise BenchError(f"{name} testbench stopped with code {result.returncode}; see {log.name}")
    return failures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic/bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    arguments = {"sequencer": [], "model": model.plusargs(model.typical_parameters())}
    total = 0
    try:
        for name, sources in TESTBENCHES.items():
            failures = run_testbench(name, sources, folder, arguments[name])
            print(f"{name}_failures = {failures}")
            total += failures
    except BenchError as error:
        print(f"error: {error}")
        return 1
    print(f"failures = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
