import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"


def run_testbench(folder, sequencer):
    binary = folder / "tb_scrib_seq"
    subprocess.run(
        ["iverilog", "-g2012", "-gno-specify", "-o", str(binary), str(ROOT / "rtl/tb_scrib_seq.sv"),
         str(sequencer), str(KIT_VERILOG / "sg13g2_stdcell.v"), str(KIT_VERILOG / "sg13g2_udp.v")],
        check=True, capture_output=True, text=True)
    return subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)


def test_uncleared_release_flop_is_seen(tmp_path):
    (tmp_path / "rtl").mkdir()
    shutil.copy(ROOT / "rtl/scrib_seq.sv", tmp_path / "rtl")
    subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(ROOT / "tests/faults/seq_release_not_cleared.patch")],
                   check=True, capture_output=True, text=True)

    result = run_testbench(tmp_path, tmp_path / "rtl/scrib_seq.sv")
    assert result.returncode != 0
    assert "FAIL" in result.stdout and "unknown output" in result.stdout
    assert "failures = 0\n" not in result.stdout
