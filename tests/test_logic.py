import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"


def run_testbench(folder, sequencer):
    binary = folder / "tb_scrib_seq"
    subprocess.run(
        ["iverilog", "-g2012", "-gno-specify", "-I", str(ROOT / "rtl"), "-o", str(binary),
         str(ROOT / "rtl/tb_scrib_seq.sv"), str(sequencer), str(KIT_VERILOG / "sg13g2_stdcell.v"),
         str(KIT_VERILOG / "sg13g2_udp.v")],
        check=True, capture_output=True, text=True)
    return subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)


def patched_sequencer(folder, patch):
    (folder / "rtl").mkdir()
    shutil.copy(ROOT / "rtl/scrib_seq.sv", folder / "rtl")
    subprocess.run(["patch", "-p1", "-d", str(folder), "-i", str(ROOT / "tests/faults" / patch)],
                   check=True, capture_output=True, text=True)
    return folder / "rtl/scrib_seq.sv"


def test_sequencer_passes(tmp_path):
    result = run_testbench(tmp_path, ROOT / "rtl/scrib_seq.sv")
    assert result.returncode == 0, result.stdout
    assert "failures = 0\n" in result.stdout


def test_uncleared_release_flop_is_seen(tmp_path):
    result = run_testbench(tmp_path, patched_sequencer(tmp_path, "seq_release_not_cleared.patch"))
    assert result.returncode != 0
    assert "FAIL" in result.stdout and "unknown output" in result.stdout
    assert "failures = 0\n" not in result.stdout


def test_early_phases_are_seen(tmp_path):
    result = run_testbench(tmp_path, patched_sequencer(tmp_path, "seq_phases_with_bias.patch"))
    assert result.returncode != 0
    assert "clk_en after 2 edges" in result.stdout
    assert "failures = 0\n" not in result.stdout


# flow figures

CORNER_REPORT = """setup_slack_slow_ns = 6.9305
hold_slack_slow_ns = 0.4267
setup_slack_fast_ns = 7.5637
hold_slack_fast_ns = -0.0210
antenna_nets = 1
unrouted_nets = 0
"""

DRC_REPORT = """violation type: Short
\tsrcs: net:count[1] net:count[2]
\tbbox = ( 20.1, 30.2 ) - ( 20.3, 30.4 ) on Layer Metal2
violation type: Cut Spacing
\tsrcs: net:VDD
\tbbox = ( 40.1, 30.2 ) - ( 40.3, 30.4 ) on Layer Via1
"""


def flow_work(folder, corners=CORNER_REPORT, drc=DRC_REPORT, counted=2):
    reports = folder / "reports/ihp-sg13g2/scrib_seq/base"
    logs = folder / "logs/ihp-sg13g2/scrib_seq/base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    if corners is not None:
        (reports / "6_scrib_corners.rpt").write_text(corners)
    (reports / "5_route_drc.rpt").write_text(drc)
    (logs / "5_2_route.json").write_text(f'{{"detailedroute__route__drc_errors": {counted}}}')
    return folder


def flow_figures(folder):
    result = subprocess.run(["python3", str(ROOT / "flow/figures.py"), str(folder)], capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result, figures


def test_flow_figures_sum_and_worst(tmp_path):
    result, figures = flow_figures(flow_work(tmp_path))
    assert result.returncode == 0
    assert figures["drc_violations"] == "2"
    assert figures["antenna_violations"] == "1"
    assert figures["violations"] == "3"
    assert float(figures["worst_slack_ns"]) == -0.021


def test_flow_figures_refuse_a_missing_report(tmp_path):
    result, figures = flow_figures(flow_work(tmp_path, corners=None))
    assert result.returncode != 0
    assert "violations" not in figures


def test_flow_figures_refuse_an_unread_line(tmp_path):
    result, _ = flow_figures(flow_work(tmp_path, corners=CORNER_REPORT + "hold_slack_fast_ns = nan\n"))
    assert result.returncode != 0
    result, _ = flow_figures(flow_work(tmp_path / "drc", drc=DRC_REPORT + "Total 2 violations\n"))
    assert result.returncode != 0


def test_flow_figures_refuse_a_missing_corner(tmp_path):
    corners = "".join(line + "\n" for line in CORNER_REPORT.splitlines() if "fast" not in line)
    result, _ = flow_figures(flow_work(tmp_path, corners=corners))
    assert result.returncode != 0


def test_flow_figures_refuse_counts_that_disagree(tmp_path):
    result, _ = flow_figures(flow_work(tmp_path, counted=0))
    assert result.returncode != 0
