"""Longer records run by hand (make hd3-long, hd3-reference, baseline-check, tolerance-check,
crossings, accuracy, accuracy-ci, function-accuracy, sequencer-share, mismatch-corners, input-range,
supply-windows, settings-check, step-profile, transistor-run), written under runs/."""

import csv
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from scrib.compensate import figures as printed_figures

WORK = Path("build/records")


def summary_figures(text):
    """Figures of signoff's summary lines, written as name=value pairs."""
    return {match.group(1): float(match.group(2))
            for match in re.finditer(r"(\w+)=([-+0-9.eE]+)(?=[,\s]|$)", text)}


def ci_options(source):
    """The options line of the whole-circuit configuration, which the records vary from reltol 1e-4."""
    options = re.search(r'^options = "(.*)"$', source, flags=re.M)
    if not options or "reltol=1e-4" not in options.group(1):
        raise SystemExit("signoff/scrib.toml has no options line with reltol=1e-4")
    return options


def head_commit():
    return subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()


def bench_at_xtrtol(bench):
    """The bench's deck as a function of xtrtol, which the deck must set exactly once."""
    deck = Path(f"benches/{bench}.sp").read_text()
    own = re.findall(r"^set xtrtol=\d+$", deck, flags=re.M)
    if len(own) != 1:
        raise SystemExit(f"benches/{bench}.sp must set xtrtol exactly once")
    return lambda xtrtol: deck.replace(own[0], f"set xtrtol={xtrtol}")


def write_record(path, comment, columns, rows):
    """A record under runs/ with its generator's comment line first, printed as written."""
    with Path(path).open("w", newline="") as handle:
        handle.write(f"# {comment}\n")
        writer = csv.writer(handle)
        writer.writerow(columns)
        writer.writerows(rows)
    print(Path(path).read_text())


def waveform_figures(bench, folder):
    """A run's figures measured by scrib/post.py from its waveform, and the count of the Icarus
    shim's time reversals in its log, for runs from which signoff takes no figures."""
    result = subprocess.run([sys.executable, "-m", "scrib.post", bench, str(folder)], capture_output=True, text=True)
    log = Path(folder) / "run.log"
    reversals = log.read_text(errors="replace").count("time reversal") if log.exists() else None
    return printed_figures(result.stdout), reversals, result.stderr.strip()


def variant(label, bench, deck=None, post=None, options=None, point=("tt", 1.2, 27), samples=0, jobs=1,
            schematic=False):
    """Runs a changed copy of a bench through signoff sim at one point (corner, vdd, temp) and
    returns the figures of its summary lines; the run folder is build/signoff/record_LABEL.

    deck replaces the bench's deck, post its post script and options the simulator options of the
    configuration. schematic runs the core's schematic in place of its extraction."""
    WORK.mkdir(parents=True, exist_ok=True)
    config = Path("signoff/scrib.toml").read_text()
    if deck is not None:
        deck_path = WORK / f"{label}.sp"
        deck_path.write_text(deck)
        config, count = re.subn(rf'deck = "benches/{bench}.sp"', f'deck = "{deck_path}"', config)
        if count != 1:
            raise SystemExit(f"signoff/scrib.toml has no single deck line for {bench}")
    if post:
        config = config.replace(f'post = "python3 -m scrib.post {bench}"', f'post = "{post}"')
    if options:
        config, count = re.subn(r'^options = ".*"$', f'options = "{options}"', config, flags=re.M)
        if count != 1:
            raise SystemExit("signoff/scrib.toml has no single options line")
        # the tight-tolerance references run long
        config = re.sub(r"^minutes = \d+$", "minutes = 240", config, flags=re.M)
    config_path = Path("build") / f"record_{label}.toml"
    config_path.write_text(config)
    corner, vdd, temp = point
    command = ["signoff", "sim", str(config_path), bench, "--corner", corner, "--samples", str(samples),
               "--at", f"vdd={vdd}", "--at", f"temp={temp}", "-j", str(jobs), "--out", f"build/signoff/record_{label}"]
    if schematic:
        command.append("--schematic")
    result = subprocess.run(command, capture_output=True, text=True)
    (WORK / f"{label}.log").write_text(result.stdout + result.stderr)
    return summary_figures(result.stdout)


def variant_once(label, *args, **kwargs):
    """variant(), or the figures of its earlier run when build/signoff/record_LABEL and its log are
    already there."""
    log = WORK / f"{label}.log"
    if Path(f"build/signoff/record_{label}").is_dir() and log.is_file():
        return summary_figures(log.read_text())
    return variant(label, *args, **kwargs)


def baseline():
    """Impulse 1.5 us and 4 us after enable, each at two tolerances (design review R7).

    The runs use the compensation search's deck (core, clock generator and bias, with EN high
    from 0 and the preset released at 300 ns), which takes its baseline as the impulse bench does.
    """
    from scrib import compensate, measure, post

    def trial(case):
        delay_us, reltol = case
        folder = WORK / f"baseline_{delay_us}us_{reltol}"
        start = delay_us * 1000 + 7.5
        deck = compensate.trial_deck("spice/scrib_core.spice", 0.2)
        deck = deck.replace("407.5n", f"{start}n").replace("407.6n", f"{start + 0.1}n")
        deck = deck.replace("417.5n", f"{start + 10}n").replace("417.6n", f"{start + 10.1}n")
        deck = deck.replace("tran 0.1n 3.0u 0 0.2n", f"tran 0.1n {(start + 3050) / 1000:.3f}u 0 0.2n")
        deck = deck.replace(".option reltol=1e-4", f".option reltol={reltol}")
        compensate.run_ngspice(deck, folder)
        columns = ["phi1", "out", "src", "in"]
        response, amplitude, _ = post.impulse_response(post.read_record(folder / "base.txt", columns),
                                                       post.read_record(folder / "step.txt", columns))
        figures = measure.impulse_figures(response, post.SAMPLE_RATE, amplitude)
        return case, figures

    cases = [(delay, reltol) for delay in (1.5, 4.0) for reltol in ("1e-4", "1e-5")]
    with ThreadPoolExecutor(4) as pool:
        results = list(pool.map(trial, cases))
    path = Path("runs/baseline_check.csv")
    path.parent.mkdir(exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write("# generated by scrib/records.py (make baseline-check): impulse runs of the core with its clock "
                     "generator and bias at tt, schematic, EN high from 0 and the preset released at 300 ns\n")
        writer = csv.writer(handle)
        writer.writerow(["impulse_after_en_us", "reltol", "gain_10k_db", "f3db_mhz", "atten_6m_db", "ring_pct"])
        for (delay, reltol), figures in results:
            writer.writerow([delay, reltol] + [f"{figures[name]:.4f}" for name in
                                               ("gain_10k_db", "f3db_mhz", "atten_6m_db", "ring_pct")])
    print(path.read_text())


def hd3_long(periods=8):
    """HD3 over several coherent periods after settling, the record too long for CI."""
    source = Path("benches/hd3.sp").read_text()
    stop_us = 1.6 + periods * 2.56 + 0.05
    deck = source.replace("4.21u", f"{stop_us:.2f}u")
    found = variant("hd3_long", "hd3", deck, post=f"python3 -m scrib.post hd3_periods {periods}")
    if "hd3_dbc" not in found:
        raise SystemExit(f"hd3_long gave no hd3_dbc; see {WORK / 'hd3_long.log'}")
    path = Path("runs/hd3_long.txt")
    path.parent.mkdir(exist_ok=True)
    path.write_text("# generated by scrib/records.py (make hd3-long): hd3 bench at tt, schematic, "
                    f"{periods} periods of 390.625 kHz after 1.6 us\n"
                    + "".join(f"{name} = {value}\n" for name, value in found.items()))
    print(path.read_text())


def hd3_reference():
    """The hd3 bench as CI runs it and at reltol 1e-5, at tt, 1.2 V, 27 C, so that the stretch row's
    miss can be split into the simulator's part and the circuit's. Each run's figures come from its
    waveform, measured by scrib/post.py, because the Icarus shim may report a time reversal at
    reltol 1e-5 (see accuracy_table)."""
    source = Path("signoff/scrib.toml").read_text()
    options = ci_options(source)
    settings = [("1e-4", options.group(1)), ("1e-5", options.group(1).replace("reltol=1e-4", "reltol=1e-5"))]

    def trial(setting):
        reltol, line = setting
        label = f"hd3_reference_{reltol}"
        variant(label, "hd3", Path("benches/hd3.sp").read_text(), options=line)
        folders = sorted(Path(f"build/signoff/record_{label}").glob("spec/hd3/*"))
        if len(folders) != 1:
            raise SystemExit(f"{label}: no run folder; see {WORK / f'{label}.log'}")
        found, reversals, error = waveform_figures("hd3", folders[0])
        if "hd3_dbc" not in found:
            raise SystemExit(f"{label}: no hd3_dbc from the waveform ({error})")
        return reltol, line, found, cpu_seconds(f"build/signoff/record_{label}"), reversals

    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(trial, settings))
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    core = "extracted" if "extracted = " in source else "schematic"
    path = Path("runs/hd3_reference.csv")
    with path.open("w", newline="") as handle:
        handle.write("# generated by scrib/records.py (make hd3-reference): hd3 bench at tt, 1.2 V, 27 C, whole "
                     f"circuit at commit {commit} with the {core} core, at CI's options and at reltol 1e-5; "
                     "figures by scrib/post.py from each run's waveform; cpu_s is ngspice's analysis time\n")
        writer = csv.writer(handle)
        writer.writerow(["reltol", "options", "hd3_dbc", "fundamental_mv", "cpu_s", "shim_time_reversals"])
        for reltol, line, found, cpu, reversals in results:
            writer.writerow([reltol, line, f"{found['hd3_dbc']:.3f}", f"{found['fundamental_mv']:.3f}",
                             "" if cpu is None else f"{cpu:.0f}", reversals])
    print(path.read_text())


# Simulator settings tried on the impulse, function and hd3 benches at tt. Each impulse figure is the
# difference of two runs, so the time grids of the two runs must stay alike after the impulse.
TOLERANCES = [
    ("gear_1e-14", "reltol=1e-4 method=gear rshunt=1e12 num_threads=1"),
    ("gear_3e-14", "reltol=1e-4 method=gear rshunt=1e12 num_threads=1 chgtol=3e-14"),
    ("gear_1e-13", "reltol=1e-4 method=gear rshunt=1e12 num_threads=1 chgtol=1e-13"),
    ("trap_1e-14", "reltol=1e-4 method=trap rshunt=1e12 num_threads=1"),
    ("trap_3e-14", "reltol=1e-4 method=trap rshunt=1e12 num_threads=1 chgtol=3e-14"),
    ("trap_1e-13", "reltol=1e-4 method=trap rshunt=1e12 num_threads=1 chgtol=1e-13"),
    ("gear_1e-14_reltol_1e-5", "reltol=1e-5 method=gear rshunt=1e12 num_threads=1"),
    ("trap_1e-14_reltol_1e-5", "reltol=1e-5 method=trap rshunt=1e12 num_threads=1"),
]
TOLERANCE_BENCHES = {"impulse": ["gear_1e-14", "gear_3e-14", "gear_1e-13", "trap_1e-14", "trap_3e-14",
                                 "trap_1e-13", "gear_1e-14_reltol_1e-5", "trap_1e-14_reltol_1e-5"],
                     "function": ["gear_1e-14", "gear_1e-13", "trap_1e-14", "trap_1e-13"],
                     "hd3": ["gear_1e-14", "trap_1e-14", "trap_1e-13"]}
TOLERANCE_FIGURES = ["gain_10k_db", "f3db_mhz", "atten_6m_db", "ring_pct", "a_minus_in_mv",
                     "rejection_db", "tone_mv", "stress_margin_mv", "hd3_dbc"]


def run_seconds(label):
    """Wall clock of a record run, from its run folder (other runs going at the same time slow it)."""
    logs = list(Path(f"build/signoff/record_{label}/spec").glob("*/*/run.log"))
    if len(logs) != 1:
        return ""
    return f"{logs[0].stat().st_mtime - logs[0].with_suffix('.log.cmd').stat().st_mtime:.0f}"


def tolerance(workers=8):
    """Impulse, function and hd3 benches at tt, 1.2 V, 27 C under the settings of TOLERANCES.

    A case whose log under build/records already holds its bench's figures is read, not rerun."""
    options = dict(TOLERANCES)

    def trial(case):
        bench, name = case
        label = f"tol_{bench}_{name}"
        log = WORK / f"{label}.log"
        if log.is_file() and f"{bench} tt " in log.read_text():
            text = log.read_text()
            found = summary_figures(text)
        else:
            found = variant(label, bench, Path(f"benches/{bench}.sp").read_text(), options=options[name])
        return case, found, run_seconds(label)

    cases = [(bench, name) for bench, names in TOLERANCE_BENCHES.items() for name in names]
    with ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(trial, cases))
    path = Path("runs/tolerance_check.csv")
    with path.open("w", newline="") as handle:
        handle.write("# generated by scrib/records.py (make tolerance-check): impulse, function and hd3 benches at "
                     "tt, 1.2 V, 27 C, schematic, under several simulator settings; seconds is the run's "
                     "wall clock with up to twelve runs going at once on eight cores\n")
        writer = csv.writer(handle)
        writer.writerow(["bench", "setting", "options"] + TOLERANCE_FIGURES + ["seconds"])
        for (bench, name), found, seconds in results:
            if not any(figure in found for figure in TOLERANCE_FIGURES):
                raise SystemExit(f"{bench} under {name} gave no figures; see {WORK / f'tol_{bench}_{name}.log'}")
            writer.writerow([bench, name, options[name]]
                            + [f"{found[figure]:.4f}" if figure in found else "" for figure in TOLERANCE_FIGURES]
                            + [seconds])
    print(path.read_text())


# Impulse figures at CI's settings against a reltol 1e-5 reference, at typical and at the two
# extremes that moved most in the first landing's records
ACCURACY_POINTS = [("tt", 1.2, 27), ("ss", 1.26, -40), ("ff", 1.14, 85)]
# (reltol, xtrtol), the reference last
ACCURACY_SETTINGS = [("1e-4", 7), ("3e-5", 7), ("1e-4", 1), ("3e-5", 1), ("1e-5", 1)]
ACCURACY_FIGURES = ["gain_10k_db", "f3db_mhz", "atten_6m_db", "ring_pct", "baseline_drift_uv"]


def cpu_seconds(folder):
    """CPU time of the ngspice run in a signoff run folder, from its rusage line."""
    logs = list(Path(folder).glob("spec/*/*/run.log")) + list(Path(folder).glob("spec/*/*/*.log"))
    for log in logs:
        match = re.search(r"Total analysis time \(seconds\) = ([0-9.]+)", log.read_text(errors="replace"))
        if match:
            return float(match.group(1))
    return None


def accuracy(workers=6, points=None, settings=None, name="impulse_accuracy", target="accuracy", schematic=True):
    """The impulse bench as CI runs it, at each (reltol, xtrtol) of ACCURACY_SETTINGS at each of
    ACCURACY_POINTS, then the table of accuracy_table(), written to runs/NAME.csv. The record of
    make accuracy is the schematic core's, and that of make accuracy-ci the extracted core's."""
    points = points or ACCURACY_POINTS
    settings = settings or ACCURACY_SETTINGS
    options = ci_options(Path("signoff/scrib.toml").read_text())
    deck = bench_at_xtrtol("impulse")

    for line in (".option chgtol=1e-14\n", "tran 0.1n 5.6u 0 0.2n uic\n"):
        if deck(3).count(line) != 1:
            raise SystemExit(f"benches/impulse.sp must hold {line.strip()!r} exactly once")

    def trial(case):
        point, setting = case
        reltol, xtrtol, chgtol, step = setting_of(setting)
        variant(accuracy_label(name, point, setting), "impulse",
                deck(xtrtol).replace(".option chgtol=1e-14\n", f".option chgtol={chgtol}\n")
                .replace("tran 0.1n 5.6u 0 0.2n uic\n", f"tran 0.1n 5.6u 0 {step} uic\n"),
                options=options.group(1).replace("reltol=1e-4", f"reltol={reltol}"), point=point,
                schematic=schematic)

    # the references take longest, so they start first
    cases = [(point, setting) for setting in settings[::-1] for point in points
             if not Path(f"build/signoff/record_{accuracy_label(name, point, setting)}").is_dir()]
    with ThreadPoolExecutor(workers) as pool:
        list(pool.map(trial, cases))
    accuracy_table(points, settings, name, target, "schematic" if schematic else "extracted")


# the extracted core with KLU: CI's trtol 3 and the looser step and charge tolerances that were tried
ACCURACY_CI_SETTINGS = [("1e-4", 3), ("1e-4", 5), ("1e-4", 3, "3e-14"), ("1e-4", 3, "1e-13"),
                        ("1e-4", 3, "1e-14", "0.5n"), ("1e-5", 1)]


def setting_of(setting):
    """(reltol, xtrtol, chgtol, step) of an accuracy setting, whose chgtol and largest step are the
    impulse deck's own 1e-14 and 0.2 ns unless it names others."""
    return (tuple(setting) + ("1e-14", "0.2n")[len(setting) - 2:])[:4]


def accuracy_label(name, point, setting):
    reltol, xtrtol, chgtol, step = setting_of(setting)
    return (f"{name}_{point[0]}_{reltol}_trtol{xtrtol}" + ("" if chgtol == "1e-14" else f"_chgtol{chgtol}")
            + ("" if step == "0.2n" else f"_step{step}"))


def accuracy_ci():
    """The settings of ACCURACY_CI_SETTINGS at the three points of ACCURACY_POINTS."""
    accuracy(settings=ACCURACY_CI_SETTINGS, name="impulse_accuracy_ci", target="accuracy-ci", schematic=False)


def accuracy_table(points=None, settings=None, name="impulse_accuracy", target="accuracy", core="schematic"):
    """Figures of each accuracy run, measured by our own post script from the run's waveform, with
    each figure's distance from the last setting's run at its point.

    The Icarus shim of the event model reports a time reversal when ngspice rejects a step after a
    clock event has reached Icarus, and signoff then takes no figures from the run. Those runs
    complete, so their waveform is measured here and the count of such messages is recorded."""
    points = points or ACCURACY_POINTS
    settings = settings or ACCURACY_SETTINGS
    results = {}
    for point in points:
        for setting in settings:
            folders = sorted(Path(f"build/signoff/record_{accuracy_label(name, point, setting)}").glob("spec/impulse/*"))
            found, cpu, reversals = {}, None, None
            if len(folders) == 1:
                found, reversals, _ = waveform_figures("impulse", folders[0])
                cpu = cpu_seconds(folders[0].parent.parent.parent)
            results[(point, setting)] = (found, cpu, reversals)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    solver = "KLU" if re.search(r"\bklu\b", ci_options(Path("signoff/scrib.toml").read_text()).group(1)) else "Sparse 1.3"
    path = Path(f"runs/{name}.csv")
    misses = 0
    with path.open("w", newline="") as handle:
        handle.write(f"# generated by scrib/records.py (make {target}): impulse bench at CI's settings but reltol, xtrtol and the deck's chgtol and largest step, "
                     f"table written at commit {commit}, whole circuit with the {core} core and the {solver} solver, runs kept from earlier commits of the same circuit and deck; xtrtol 1 is what ngspice takes "
                     "in a circuit with XSPICE devices; error is the distance from the reltol 1e-5, xtrtol 1 "
                     "run, within 0.05 dB and 0.5 % to pass; figures by scrib/post.py from each run's waveform\n")
        writer = csv.writer(handle)
        writer.writerow(["corner", "vdd", "temp", "reltol", "xtrtol", "chgtol", "largest_step"] + ACCURACY_FIGURES
                        + ["gain_error_db", "f3db_error_pct", "atten_error_db", "cpu_s", "shim_time_reversals",
                           "verdict"])
        for point in points:
            reference = results[(point, settings[-1])][0]
            for setting in settings:
                found, cpu, reversals = results[(point, setting)]
                row = list(point) + list(setting_of(setting)) + [f"{found[f]:.5g}" if f in found else ""
                                                                 for f in ACCURACY_FIGURES]
                try:
                    errors = [found["gain_10k_db"] - reference["gain_10k_db"],
                              100 * (found["f3db_mhz"] / reference["f3db_mhz"] - 1),
                              found["atten_6m_db"] - reference["atten_6m_db"]]
                    verdict = "met" if abs(errors[0]) <= 0.05 and abs(errors[1]) <= 0.5 and abs(errors[2]) <= 0.05 \
                        else "miss"
                    row += [f"{error:.4f}" for error in errors]
                except KeyError:
                    row += ["", "", ""]
                    verdict = "run failed"
                misses += verdict != "met"
                writer.writerow(row + ["" if cpu is None else f"{cpu:.0f}", "" if reversals is None else reversals,
                                       verdict])
    print(path.read_text())
    print(f"{misses} settings missed or failed")


# Crossings of the specification's ranges: slow and cold at both supplies, fast and hot at the low
# supply, and the passives against the transistors at each extreme's own supply and temperature.
CROSSINGS = [
    ("ss_cold_1v14", "ss", 1.14, -40, "wcs"),
    ("ss_cold_1v26", "ss", 1.26, -40, "wcs"),
    ("ff_hot_1v14", "ff", 1.14, 85, "bcs"),
    ("ss_mos_bcs_passives", "ss", 1.14, -40, "bcs"),
    ("ff_mos_wcs_passives", "ff", 1.26, 85, "wcs"),
]

# block requirements of the architecture's Blocks table, as (figure, lowest, highest)
BLOCK_LIMITS = {
    "amp": [("tau_ns", None, 0.7), ("residual_phi1_pct", None, 0.1), ("residual_phi2_pct", None, 0.1),
            ("offset_mv", -50, 50)],
    "bias": [("settle_ns", None, 150)],
    "bsw": [("ron_04_kohm", None, 1.5), ("ron_06_kohm", None, 1.5), ("ron_08_kohm", None, 1.5),
            ("stress_margin_mv", 0, None)],
    "clkgen": [("nonoverlap_12_ps", 150, 500), ("nonoverlap_21_ps", 150, 500), ("edge_max_ps", None, 100),
               ("lead_min_ps", 0, None), ("lag_min_ps", 0, None)],
    "seq": [("preset_release_cycles", 31.5, 33.5)],
}


def crossings(workers=4, rerun=True):
    """Each block's bench once at every crossing, outside CI, with the figures held to the block's
    requirements. A figure that a bench does not print is recorded as missing, which fails."""
    text = Path("benches/blocks/blocks.toml").read_text()
    head, rest = text.split("[[corner]]", 1)
    tail = rest[rest.index("[library]"):]
    corners = "".join(f'[[corner]]\nname = "{name}"\nprocess = "{process}"\nvdd = {vdd}\ntemp = {temp}\n'
                      f'res = "{passives}"\ncap = "{passives}"\nhbt = "{passives}"\n\n'
                      for name, process, vdd, temp, passives in CROSSINGS)
    # the block benches want tt, ss and ff among the corners
    config_path = Path("build/crossings.toml")
    config_path.parent.mkdir(exist_ok=True)
    config_path.write_text(head + "[[corner]]" + rest[:rest.index("[library]")] + corners + tail)

    def trial(case):
        bench, corner = case
        label = f"crossing_{bench}_{corner}"
        command = ["signoff", "sim", str(config_path), bench, "--corner", corner, "--samples", "0",
                   "-j", "1", "--out", f"build/signoff/{label}"]
        log_path = WORK / f"{label}.log"
        code_path = WORK / f"{label}.code"
        # without rerun, a case is read back only where its exit code was kept
        if rerun or not code_path.exists():
            result = subprocess.run(command, capture_output=True, text=True)
            WORK.mkdir(parents=True, exist_ok=True)
            log_path.write_text(result.stdout + result.stderr)
            code_path.write_text(f"{result.returncode}\n")
        code = int(code_path.read_text())
        # signoff's summary line shortens long lists, so the figures come from the run's own log
        found = {}
        for log in sorted(Path(f"build/signoff/{label}").glob("spec/*/*/*.log")):
            found.update(printed_figures(log.read_text(errors="replace")))
        return case, found, code

    cases = [(bench, corner[0]) for bench in BLOCK_LIMITS for corner in CROSSINGS]
    with ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(trial, cases))
    path = Path("runs/crossings.csv")
    misses = 0
    with path.open("w", newline="") as handle:
        handle.write("# generated by scrib/records.py (make crossings): block benches at the crossings of the "
                     "specification's ranges, schematic, one run each\n")
        writer = csv.writer(handle)
        writer.writerow(["block", "crossing", "process", "vdd", "temp", "passives", "figure", "value",
                         "lowest", "highest", "verdict"])
        settings = {name: (process, vdd, temp, passives) for name, process, vdd, temp, passives in CROSSINGS}
        for (bench, corner), found, code in results:
            for figure, lowest, highest in BLOCK_LIMITS[bench]:
                value = found.get(figure)
                if value is None:
                    verdict = "missing" if code == 0 else "run failed"
                elif (lowest is not None and value < lowest) or (highest is not None and value > highest):
                    verdict = "miss"
                else:
                    verdict = "met"
                misses += verdict != "met"
                writer.writerow([bench, corner, *settings[corner], figure,
                                 "" if value is None else f"{value:.4g}",
                                 "" if lowest is None else lowest, "" if highest is None else highest, verdict])
    print(path.read_text())
    print(f"{misses} figures missed or missing")


# The sequencer's share of a whole-circuit run (design review R11): the supply bench's wake-up
# for 400 ns at tt with the transistor sequencer, with its event model, and with fixed sources that
# give the transistor sequencer's edges at tt, which is the least a run can cost.
# XSPICE lowers trtol from 7 to 1 in any circuit with an A device unless xtrtol is set, so the
# event model is run both ways.
SHARE_FIXTURES = [("transistor", "benches/fixture.inc", 7), ("event", "benches/fixture_event.inc", 1),
                  ("event", "benches/fixture_event.inc", 7), ("sources", "build/records/fixture_sources_only.inc", 7)]
STATIC_SEQUENCER = """.subckt scrib_seq_static clk en bias_en clk_en preset vdd vss
vbias_en bias_en vss pwl(0 0 30.42n 0 30.52n {vdd})
vclk_en clk_en vss pwl(0 0 190.38n 0 190.46n {vdd})
vpreset preset vss pwl(0 0 10n {vdd} 350.50n {vdd} 350.58n 0)
.ends
"""


def write_static_fixture():
    top = Path("spice/scrib.spice").read_text()
    static_top, count = re.subn(r"^(xseq .*) scrib_seq$", r"\1 scrib_seq_static", top, flags=re.M)
    if count != 1:
        raise SystemExit("spice/scrib.spice has no single xseq line")
    WORK.mkdir(parents=True, exist_ok=True)
    (WORK / "scrib_static.spice").write_text(static_top + STATIC_SEQUENCER)
    (WORK / "fixture_sources_only.inc").write_text(
        "* written by scrib/records.py: the whole circuit with fixed sources for the sequencer\n"
        ".include $ROOT/spice/scrib_core.spice\n"
        ".include $ROOT/build/records/scrib_static.spice\n"
        ".include $ROOT/benches/fixture_sources.inc\n")


def sequencer_share():
    """The 400 ns wake-up of the whole circuit with each view of the sequencer, with its CPU time."""
    source = Path("benches/supply.sp").read_text()
    head = source[:source.index(".control")]
    if "$ROOT/benches/fixture.inc" not in head:
        raise SystemExit("benches/supply.sp does not include benches/fixture.inc")
    control = """.control
save i(vdd) v(vdd) v(en) v(xdut.preset)
tran 0.1n 400n 0 0.2n uic
let half = maximum(v(vdd))/2
meas tran t_en when v(en)=$&half rise=1
meas tran t_release when v(xdut.preset)=$&half fall=1
meas tran idd_avg avg i(vdd) from=20n to=400n
let release = (t_release - t_en) * 1e6
let idd = -idd_avg * 1e3
echo "release_us = $&release"
echo "idd_wake_ma = $&idd"
rusage time
.endc
.end
"""

    def trial(view):
        name, fixture, trtol = view
        label = f"share_{name}_trtol_{trtol}"
        deck = head.replace("$ROOT/benches/fixture.inc", f"$ROOT/{fixture}") \
            + control.replace(".control\n", f".control\nset xtrtol={trtol}\n")
        found = variant(label, "supply", deck)
        return name, fixture, trtol, found, cpu_seconds(f"build/signoff/record_{label}")

    write_static_fixture()
    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(trial, SHARE_FIXTURES))
    path = Path("runs/sequencer_share.csv")
    with path.open("w", newline="") as handle:
        handle.write("# generated by scrib/records.py (make sequencer-share): supply bench's wake-up for 400 ns "
                     "at tt, 1.2 V, 27 C, schematic, two runs at once; cpu_s is ngspice's analysis time\n")
        writer = csv.writer(handle)
        writer.writerow(["sequencer", "fixture", "trtol", "release_us", "idd_wake_ma", "cpu_s"])
        for name, fixture, trtol, found, cpu in results:
            if cpu is None or "release_us" not in found:
                raise SystemExit(f"the {name} run at trtol {trtol} gave no figures; see "
                                 f"{WORK / f'share_{name}_trtol_{trtol}.log'}")
            writer.writerow([name, fixture, trtol, f"{found['release_us']:.4f}", f"{found['idd_wake_ma']:.4f}",
                             f"{cpu:.1f}"])
    print(path.read_text())


# Mismatch at the two points with the least gain margin in the CI run of commit d8c577d
MISMATCH_POINTS = [("ff", 1.14, 85), ("ss", 1.26, -40)]
MISMATCH_FIGURES = ["gain_10k_db", "f3db_mhz", "atten_6m_db", "ring_pct"]
# (figure, lowest, highest) of the specification's rows on the impulse bench
IMPULSE_LIMITS = [("gain_10k_db", -0.5, 0.5), ("f3db_mhz", 0.92, 1.08), ("atten_6m_db", 28, None), ("ring_pct", None, 1)]


def sample_figures(folder):
    """Figures of each mismatch sample of one signoff run, from the post log of its sample folder."""
    found = {}
    for log in sorted(Path(folder).glob("spec/*/*_sample_*/post.log")):
        sample = int(log.parent.name.rsplit("_", 1)[1])
        found[sample] = printed_figures(log.read_text())
    return found


def mismatch_corners(samples=10, jobs=4):
    """Ten fixed-seed mismatch samples of the impulse bench at each of MISMATCH_POINTS, each held to
    the specification's rows, written to runs/mismatch_corners.csv."""
    labels = {point: f"mismatch_{point[0]}_{point[1]}_{point[2]}" for point in MISMATCH_POINTS}
    # a point whose samples have all been measured is read again, not rerun
    todo = [point for point in MISMATCH_POINTS if len(sample_figures(f"build/signoff/record_{labels[point]}")) < samples]
    with ThreadPoolExecutor(2) as pool:
        list(pool.map(lambda point: variant(labels[point], "impulse", point=point, samples=samples, jobs=jobs), todo))
    rows = []
    for point, label in labels.items():
        found = sample_figures(f"build/signoff/record_{label}")
        if len(found) != samples:
            raise SystemExit(f"{label}: {len(found)} of {samples} samples gave figures; see {WORK / f'{label}.log'}")
        for sample, figures in sorted(found.items()):
            missing = [name for name in MISMATCH_FIGURES if name not in figures]
            if missing:
                raise SystemExit(f"{label} sample {sample} lacks {missing}")
            verdict = "met" if all((low is None or figures[name] >= low) and (high is None or figures[name] <= high)
                                   for name, low, high in IMPULSE_LIMITS) else "miss"
            rows.append(list(point) + [sample] + [f"{figures[name]:.4f}" for name in MISMATCH_FIGURES] + [verdict])
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    path = Path("runs/mismatch_corners.csv")
    with path.open("w", newline="") as handle:
        handle.write("# generated by scrib/records.py (make mismatch-corners): impulse bench with fixed-seed mismatch "
                     f"samples, whole circuit at commit {commit} with the extracted core, at CI's options\n")
        writer = csv.writer(handle)
        writer.writerow(["corner", "vdd", "temp", "sample"] + MISMATCH_FIGURES + ["verdict"])
        writer.writerows(rows)
    print(path.read_text())


# input range at the corners, each at its own supply and temperature
RANGE_POINTS = [("tt", 1.2, 27), ("ss", 1.14, -40), ("ff", 1.26, 85)]
RANGE_FIGURES = ["in_low_v", "in_high_v", "low_limited", "high_limited", "offset_mv"]


def input_range():
    """Range of IN over which OUT follows B within 10 mV, from a slow ramp of IN on the running
    filter (benches/records/input_range.sp), written to runs/input_range.csv."""
    deck = Path("benches/records/input_range.sp").read_text()

    def trial(point):
        label = f"input_range_{point[0]}"
        # the wake bench's entry carries the deck, since it has the same fixture and time limit
        found = variant(label, "wake", deck, post="python3 -m scrib.post input_range", point=point)
        missing = [name for name in RANGE_FIGURES if name not in found]
        if missing:
            raise SystemExit(f"{label} lacks {missing}; see {WORK / f'{label}.log'}")
        return point, found

    with ThreadPoolExecutor(len(RANGE_POINTS)) as pool:
        results = list(pool.map(trial, RANGE_POINTS))
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    path = Path("runs/input_range.csv")
    with path.open("w", newline="") as handle:
        handle.write("# generated by scrib/records.py (make input-range): IN ramped from 0.6 to 0.2 V and up to 1.0 V at "
                     f"0.13 V/us on the running filter, whole circuit at commit {commit} with the extracted core; "
                     "in_low_v and in_high_v bound the IN over which OUT - B stays within 10 mV of its value at "
                     "0.6 V, and a limited flag of 0 means the ramp ended first\n")
        writer = csv.writer(handle)
        writer.writerow(["corner", "vdd", "temp"] + RANGE_FIGURES)
        for point, found in results:
            writer.writerow(list(point) + [f"{found[name]:.4g}" for name in RANGE_FIGURES])
    print(path.read_text())


# (name, start, stop) in us after the preset's release; the supply bench's own window first
SUPPLY_WINDOWS = [("bench", 0.3, 0.8), ("early", 0.2, 0.7), ("later", 0.5, 1.0), ("long", 0.5, 1.5),
                  ("late", 1.0, 1.5)]


def supply_windows():
    """The supply bench at tt, run to 1.95 us, with the clocked current averaged over each window of
    SUPPLY_WINDOWS, written to runs/supply_windows.csv."""
    deck = Path("benches/supply.sp").read_text()
    deck, count = re.subn(r"^tran 0\.1n [0-9.]+u ", "tran 0.1n 1.95u ", deck, flags=re.M)
    if count != 1:
        raise SystemExit("benches/supply.sp has no single tran line")
    lines = ""
    for name, start, stop in SUPPLY_WINDOWS:
        lines += (f"  let t_a = t_release + {start}u\n  let t_b = t_release + {stop}u\n"
                  f"  meas tran i_{name} avg i(vdd) from=$&t_a to=$&t_b\n  let ma_{name} = -i_{name} * 1e3\n"
                  f"  echo \"window_{name}_ma = $&ma_{name}\"\n")
    anchor = '  echo "ibias_pin_ua = $&ipin"\n'
    if deck.count(anchor) != 1:
        raise SystemExit("benches/supply.sp has no single ibias_pin_ua line")
    found = variant("supply_windows", "supply", deck.replace(anchor, anchor + lines))
    missing = [name for name, *_ in SUPPLY_WINDOWS if f"window_{name}_ma" not in found]
    if missing:
        raise SystemExit(f"supply_windows lacks {missing}; see {WORK / 'supply_windows.log'}")
    write_record("runs/supply_windows.csv",
                 "generated by scrib/records.py (make supply-windows): supply bench at tt, 1.2 V, 27 C run to "
                 f"1.95 us, whole circuit with the transistor sequencer at commit {head_commit()}; idd_ma is the "
                 "supply current averaged from start_us to stop_us after the preset's release",
                 ["window", "start_us", "stop_us", "idd_ma"],
                 [[name, start, stop, f"{found[f'window_{name}_ma']:.5g}"] for name, start, stop in SUPPLY_WINDOWS])


FUNCTION_ACCURACY_FIGURES = ["rejection_db", "stress_margin_mv", "gate_bulk_max_v", "tone_mv", "dc_offset_mv"]


def function_accuracy(settings=(3, 1)):
    """The function bench at each xtrtol of settings at the three points of ACCURACY_POINTS, at CI's
    reltol, with each figure's distance from the last setting's run, written to
    runs/function_accuracy.csv. The runs of one point start together and run side by side, so that
    their CPU times compare."""
    deck = bench_at_xtrtol("function")

    def label(point, xtrtol):
        return f"function_accuracy_{point[0]}_trtol{xtrtol}"

    results = {}
    for point in ACCURACY_POINTS:
        with ThreadPoolExecutor(len(settings)) as pool:
            found = pool.map(lambda xtrtol: variant(label(point, xtrtol), "function", deck(xtrtol), point=point),
                             settings)
            results.update({(point, xtrtol): figures for xtrtol, figures in zip(settings, found)})
    rows = []
    misses = 0
    for point in ACCURACY_POINTS:
        reference = results[(point, settings[-1])]
        for xtrtol in settings:
            found = results[(point, xtrtol)]
            if any(name not in found or name not in reference for name in FUNCTION_ACCURACY_FIGURES):
                misses += 1
                rows.append(list(point) + [xtrtol] + [""] * (len(FUNCTION_ACCURACY_FIGURES) + 3))
                continue
            cpu = cpu_seconds(Path(f"build/signoff/record_{label(point, xtrtol)}"))
            rows.append(list(point) + [xtrtol] + [f"{found[name]:.5g}" for name in FUNCTION_ACCURACY_FIGURES]
                        + [f"{found['rejection_db'] - reference['rejection_db']:.4f}",
                           f"{found['stress_margin_mv'] - reference['stress_margin_mv']:.2f}",
                           "" if cpu is None else f"{cpu:.0f}"])
    write_record("runs/function_accuracy.csv",
                 "generated by scrib/records.py (make function-accuracy): function bench at CI's settings but "
                 f"xtrtol, whole circuit at commit {head_commit()} with the extracted core; xtrtol 1 is what "
                 "ngspice takes in a circuit with XSPICE devices; each distance is from the xtrtol 1 run at the "
                 "same point, which ran side by side with it",
                 ["corner", "vdd", "temp", "xtrtol"] + FUNCTION_ACCURACY_FIGURES
                 + ["rejection_distance_db", "stress_distance_mv", "cpu_s"], rows)
    if misses:
        raise SystemExit(f"{misses} runs gave no figures")



# Benches that take the configuration's charge tolerance, and the points at which they are recorded
SETTINGS_CASES = [("function", point) for point in ACCURACY_POINTS] + [
    ("wake", ACCURACY_POINTS[0]), ("hd3", ACCURACY_POINTS[0]), ("supply", ACCURACY_POINTS[0])]
SETTINGS_FIGURES = {"function": ["rejection_db", "stress_margin_mv", "dc_offset_mv"], "wake": ["settle_us"],
                    "hd3": ["hd3_dbc"], "supply": ["idd_ma", "preset_release_us"]}
# each setting: the configuration's chgtol and the largest step, None for the deck's own
SETTINGS = [("before", "1e-14", "0.2n"), ("chgtol", "1e-13", "0.2n"), ("step", "1e-13", "0.5n"), ("ci", "1e-13", None)]


def timepoints(folder):
    """Accepted timepoints of a run, the lines of its waveform file less the header; unlike CPU
    time, they do not depend on how many runs share the machine."""
    records = [path for path in Path(folder).glob("spec/*/*/*.txt")]
    if len(records) != 1:
        return None
    with records[0].open() as handle:
        return sum(1 for _ in handle) - 1


def settings_check(workers=8):
    """Each bench of SETTINGS_CASES at each of SETTINGS: as the CI run of commit 456580a ran it
    (before: ngspice's default chgtol 1e-14 and a 0.2 ns largest step), with the configuration's
    chgtol 1e-13 alone, with it and a 0.5 ns largest step, and as CI runs it (ci: chgtol 1e-13 and
    the deck's own largest step, 0.5 ns but for the hd3 bench's 0.2 ns), written to
    runs/settings_check.csv with each figure's distance from before."""
    options = ci_options(Path("signoff/scrib.toml").read_text()).group(1)
    if "chgtol=1e-13" not in options.split():
        raise SystemExit("signoff/scrib.toml's options hold no chgtol=1e-13")

    def own_step(bench):
        steps = re.findall(r"^tran 0\.1n [0-9.]+u 0 ([0-9.]+n) uic$", Path(f"benches/{bench}.sp").read_text(), flags=re.M)
        if len(steps) != 1:
            raise SystemExit(f"benches/{bench}.sp has no single tran line with a largest step")
        return steps[0]

    # each run once: a setting that names the deck's own step is the same run as the one that names it
    def run_of(bench, point, setting):
        return bench, point, setting[1], setting[2] or own_step(bench)

    def label(bench, point, setting):
        _, _, chgtol, step = run_of(bench, point, setting)
        return f"settings_check_{bench}_{point[0]}_{chgtol}_{step}"

    def trial(run):
        bench, point, chgtol, step = run
        deck = Path(f"benches/{bench}.sp").read_text()
        deck = re.sub(r"^(tran 0\.1n [0-9.]+u 0) [0-9.]+n uic$", rf"\g<1> {step} uic", deck, flags=re.M)
        return run, variant_once(f"settings_check_{bench}_{point[0]}_{chgtol}_{step}", bench, deck,
                                 options=options.replace("chgtol=1e-13", f"chgtol={chgtol}"), point=point)

    runs = {run_of(bench, point, setting) for setting in SETTINGS for bench, point in SETTINGS_CASES}
    with ThreadPoolExecutor(workers) as pool:
        found_of = dict(pool.map(trial, sorted(runs)))
    results = {(bench, point, setting): found_of[run_of(bench, point, setting)]
               for setting in SETTINGS for bench, point in SETTINGS_CASES}
    rows, misses = [], 0
    for bench, point in SETTINGS_CASES:
        before = results[(bench, point, SETTINGS[0])]
        points = [timepoints(f"build/signoff/record_{label(bench, point, setting)}") for setting in SETTINGS]
        for name in SETTINGS_FIGURES[bench]:
            row = [bench] + list(point) + [name]
            for setting in SETTINGS:
                found = results[(bench, point, setting)]
                if name not in found or name not in before:
                    misses += 1
                    row += ["", ""]
                    continue
                row += [f"{found[name]:.5g}", f"{found[name] - before[name]:.4g}"]
            rows.append(row + points)
    write_record("runs/settings_check.csv",
                 "generated by scrib/records.py (make settings-check): whole circuit with the extracted core at "
                 f"commit {head_commit()}, run by run kept from earlier commits of the same circuit and decks; "
                 "before is each bench as the CI run of commit 456580a ran it (ngspice's default chgtol 1e-14, "
                 "a 0.2 ns largest step), chgtol the configuration's chgtol 1e-13 alone, step chgtol 1e-13 with a "
                 "0.5 ns largest step, ci each bench as CI runs it (chgtol 1e-13, a 0.5 ns largest step but for "
                 "the hd3 bench's 0.2 ns); each distance "
                 "is from before; timepoints are the accepted timepoints of each run's waveform",
                 ["bench", "corner", "vdd", "temp", "figure"]
                 + [f"{column}_{setting[0]}" for setting in SETTINGS for column in ("value", "distance")]
                 + [f"timepoints_{setting[0]}" for setting in SETTINGS], rows)
    if misses:
        raise SystemExit(f"{misses} figures missing")


def step_profile():
    """The first microsecond of the impulse deck at tt, 1.14 V, -40 C, at the deck's chgtol 1e-14
    and at 1e-13, with ngspice's full accounting: where the timepoints of a clock period fall and
    where the time goes, written to runs/step_profile.csv."""
    deck = Path("benches/impulse.sp").read_text()
    rows = []
    for chgtol in ("1e-14", "1e-13"):
        label = f"step_profile_{chgtol}"
        changed = deck.replace(".option chgtol=1e-14\n", f".option chgtol={chgtol}\n")
        changed = changed.replace("tran 0.1n 5.6u 0 0.2n uic\n", "tran 0.1n 1.0u 0 0.2n uic\n")
        changed = changed.replace("rusage time\n", "rusage all\n")
        if changed.count("tran 0.1n 1.0u") != 1 or "rusage all" not in changed:
            raise SystemExit("benches/impulse.sp has no single tran line and rusage line to change")
        variant(label, "impulse", changed, point=("tt", 1.14, -40))
        folders = sorted(Path(f"build/signoff/record_{label}").glob("spec/impulse/*"))
        if len(folders) != 1:
            raise SystemExit(f"{label}: no run folder")
        log = (folders[0] / "run.log").read_text(errors="replace")
        accounting = {}
        for key, name in (("iterations", "Total iterations"), ("accepted", "Accepted timepoints"),
                          ("rejected", "Rejected timepoints"), ("total", "Total analysis time (seconds)"),
                          ("load", "Transient load time")):
            found = re.search(re.escape(name) + r" = ([0-9.eE+-]+)", log)
            if not found:
                raise SystemExit(f"{label}: no '{name}' in ngspice's accounting")
            accounting[key] = float(found.group(1))
        tried = accounting["accepted"] + accounting["rejected"]
        with (folders[0] / "impulse.txt").open() as handle:
            next(handle)
            time = [float(line.split()[0]) for line in handle]
        # 40 clock periods of the running filter, 0.5 to 0.9 us
        window = [t for t in time if 0.5e-6 < t < 0.9e-6]
        steps = [later - earlier for earlier, later in zip(window, window[1:])]
        phase = [(t % 5e-9) for t in window]
        rows.append([chgtol, f"{len(window) / 40:.0f}", f"{sum(1 for x in phase if x < 1e-9) / 40:.0f}",
                     f"{sum(1 for step in steps if step >= 0.19e-9) / 40:.0f}",
                     f"{accounting['iterations'] / tried:.2f}", f"{100 * accounting['rejected'] / tried:.0f}",
                     f"{100 * accounting['load'] / accounting['total']:.0f}"])
    write_record("runs/step_profile.csv",
                 "generated by scrib/records.py (make step-profile): the impulse deck's first 1.0 us at tt, 1.14 V, "
                 f"-40 C, whole circuit with the extracted core at commit {head_commit()}, at its own chgtol 1e-14 and at "
                 "1e-13; per clock period over 0.5 to 0.9 us: timepoints, those in the nanosecond after each clock "
                 "edge, those at the 0.2 ns largest step; Newton iterations a timepoint, rejected timepoints and "
                 "the share of the analysis time spent loading the devices, from ngspice's accounting",
                 ["chgtol", "timepoints_per_period", "after_edges_per_period", "at_largest_step_per_period",
                  "iterations_per_timepoint", "rejected_pct", "load_time_pct"], rows)


# the model bench's corners, each at its own supply and temperature
MODEL_POINTS = [("tt", 1.2, 27), ("ss", 1.14, -40), ("ff", 1.26, 85)]


def transistor_run(workers=6):
    """The model bench's transistor impulse run against the impulse bench at each model corner, both
    as CI runs them, written to runs/transistor_run.csv."""
    def trial(case):
        bench, point = case
        return case, variant_once(f"transistor_run_{bench}_{point[0]}", bench, point=point)

    cases = [(bench, point) for bench in ("model", "impulse") for point in MODEL_POINTS]
    with ThreadPoolExecutor(workers) as pool:
        results = dict(pool.map(trial, cases))
    rows, misses = [], 0
    for point in MODEL_POINTS:
        model_run, impulse_run = results[("model", point)], results[("impulse", point)]
        row = list(point)
        for name in ("gain_10k_db", "atten_6m_db", "atten_40m_db"):
            if f"transistor_{name}" in model_run and name in impulse_run:
                row += [f"{model_run[f'transistor_{name}']:.4f}", f"{impulse_run[name]:.4f}",
                        f"{model_run[f'transistor_{name}'] - impulse_run[name]:.4f}"]
            else:
                misses += 1
                row += ["", "", ""]
        row.append(f"{model_run['atten_6m_error_db']:.4f}" if "atten_6m_error_db" in model_run else "")
        rows.append(row)
    write_record("runs/transistor_run.csv",
                 "generated by scrib/records.py (make transistor-run): the model bench's transistor impulse run "
                 "(xtrtol 7, the configuration's chgtol 1e-13, record ending 2 us after the impulse) against the "
                 f"impulse bench (xtrtol 3, chgtol 1e-14), whole circuit with the extracted core at commit {head_commit()}",
                 ["corner", "vdd", "temp"] + [f"{name}_{view}" for name in ("gain_10k_db", "atten_6m_db", "atten_40m_db")
                                              for view in ("model_bench", "impulse_bench", "distance")]
                 + ["model_atten_6m_error_db"], rows)
    if misses:
        raise SystemExit(f"{misses} figures missing")


if __name__ == "__main__":
    {"baseline": baseline, "hd3_long": hd3_long, "hd3_reference": hd3_reference, "tolerance": tolerance,
     "crossings": crossings, "accuracy": accuracy, "accuracy_ci": accuracy_ci, "accuracy_table": accuracy_table,
     "sequencer_share": sequencer_share, "mismatch_corners": mismatch_corners,
     "input_range": input_range, "supply_windows": supply_windows,
     "function_accuracy": function_accuracy, "settings_check": settings_check, "step_profile": step_profile, "transistor_run": transistor_run}[sys.argv[1]]()
