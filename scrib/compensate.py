"""Parasitic compensation of the capacitor array: C_comp = C_nom - CF * C_par.

The node parasitics and the amplifier gain come from an AC run of the core with its
capacitors taken out. The nominal capacitors are solved from H(z) with that gain, and CF
is then searched between 0 and 5 with the whole-circuit impulse bench at typical. The
chosen sides are written into spice/scrib_core.spice and every trial into
runs/compensation.csv.
"""

import csv
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

from scrib import design, netlist, ngspice

CORE = Path("spice/scrib_core.spice")
WORK = Path("build/compensate")
RECORD = Path("runs/compensation.csv")
BRANCH = 100e-15
NODE_A = 100e-15
CAPACITORS = {"xcr1": "cr1", "xcr2": "cr2", "xc1": "c1", "xc2": "c2", "xcb": "cb"}
PARASITIC = {"cr1": "par_r1", "cr2": "par_r2", "c2": "par_a", "cb": "par_b"}
GRID = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
EXTRACTED = Path("build/extracted/scrib_core.spice")
EXTRACTED_RECORD = Path("runs/compensation_extracted.csv")
EXTRACTED_GRID = [0.0, 0.75, 1.25]


def core_without_capacitors(text=None):
    text = CORE.read_text() if text is None else text
    lines = [line for line in text.splitlines()
             if line.split()[:1] and netlist.base_name(line.split()[0]) not in CAPACITORS]
    text = "\n".join(lines) + "\n"
    text = re.sub(r"^\.subckt scrib_core (.*)$", r".subckt scrib_core_bare \1 r1 a r2 b", text, flags=re.MULTILINE)
    return text.replace(".ends scrib_core", ".ends scrib_core_bare")


def parasitic_deck(core_text=None):
    """AC run of four bare cores, each driven by a 1 A AC current into one node."""
    models = ngspice.MODELS
    cells = "".join(Path(f"spice/{name}.spice").read_text() for name in ("scrib_bsw", "scrib_amp", "scrib_bias"))
    copies = []
    for node in ("r1", "a", "r2", "b"):
        copies.append(f"""
xcore_{node} in_{node} out_{node} 0 vdd 0 vdd 0 vdd vbn vdd 0 r1_{node} a_{node} r2_{node} b_{node} scrib_core_bare
vin_{node} in_{node} 0 0.6
cl_{node} out_{node} 0 1p
iac_{node} 0 {node}_{node} dc 0 ac 1
""")
    holds = "".join(f"rhold_{node}_{target} {target}_{node} hold 1g noisy=0\n"
                    for node in ("r1", "a", "r2", "b") for target in ("r1", "a", "r2", "b"))
    return f"""* core node parasitics
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerCAP.lib cap_typ
.lib {models}/cornerDIO.lib dio_tt
.lib {models}/cornerRES.lib res_typ
.option reltol=1e-4 method=gear
.temp 27
{cells}
{core_without_capacitors(core_text)}
vdd vdd 0 1.2
iref vdd ibias 10u
xbias ibias vdd vbn vdd 0 scrib_bias
vhold hold 0 0.6
{''.join(copies)}
{holds}
.control
ac lin 1 1meg 1meg
""" + "".join(f"let c_{node} = -1 / (2 * pi * 1e6 * imag(v({node}_{node})))\necho \"c_{node} = $&c_{node}\"\n"
              for node in ("r1", "a", "r2", "b")) + """let gain = real(v(out_b) / v(b_b))
echo "gain = $&gain"
.endc
.end
"""


def run_ngspice(deck, folder):
    return figures(ngspice.run(deck, folder))


def figures(text):
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def measured_parasitics(core_text=None, folder=WORK / "parasitics"):
    values = run_ngspice(parasitic_deck(core_text), folder)
    missing = {"c_r1", "c_a", "c_r2", "c_b", "gain"} - set(values)
    if missing:
        raise RuntimeError(f"parasitic run lacks {sorted(missing)}")
    return values


def write_core(caps, path, text=None, unit_side=None):
    """Core netlist with the capacitors of caps, each as unit instances of CR1's side, or of
    unit_side where that is given."""
    text = CORE.read_text() if text is None else text
    for instance, field in CAPACITORS.items():
        value = getattr(caps, field)
        if value <= 0 or netlist.cmim_side(value) < 1.5:
            raise RuntimeError(f"{instance}: {value * 1e15:.1f} fF is below the smallest cap_cmim")
        if unit_side is None:
            unit_side = round(netlist.cmim_side(value) / 0.005) * 0.005
        pattern = re.compile(rf"^{instance}(_\d+)? (\S+) (\S+) cap_cmim w=\S+ l=\S+\n", re.MULTILINE)
        found = list(pattern.finditer(text))
        if not found:
            raise RuntimeError(f"{instance} not found in the core")
        plus, minus = found[0].group(2), found[0].group(3)
        sides = netlist.cmim_units(value, unit_side)
        lines = "".join(f"{instance}_{index + 1} {plus} {minus} cap_cmim w={side:.3f}u l={side:.3f}u\n"
                        for index, side in enumerate(sides))
        text = text[:found[0].start()] + lines + pattern.sub("", text[found[0].start():])
    Path(path).write_text(text)


def trial_deck(core_path, amplitude):
    """Impulse run of the core with its clock generator and bias; the sequencer is left out to
    keep the search short, and the preset is released from the deck at a phase-1 start."""
    models = ngspice.MODELS
    cells = "".join(Path(f"spice/{name}.spice").read_text() for name in ("scrib_bsw", "scrib_amp", "scrib_bias", "scrib_clkgen"))
    return f"""* compensation trial
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerCAP.lib cap_typ
.lib {models}/cornerDIO.lib dio_tt
.lib {models}/cornerRES.lib res_typ
.option reltol=1e-4 method=gear rshunt=1e12 num_threads=1
.temp 27
{cells}
{Path(core_path).read_text()}
.param imp = {amplitude}
vdd vdd 0 1.2
vclk clk_source 0 pulse(0 1.2 0 100p 100p 4.9n 10n)
rclk clk_source clk 50
iref vdd ibias 10u
rref vdd ibias 1meg
ven en 0 1.2
vpreset preset 0 pwl(0 1.2 300n 1.2 300.1n 0)
vsrc src 0 pwl(0 0.6 407.5n 0.6 407.6n {{0.6 + imp}} 417.5n {{0.6 + imp}} 417.6n 0.6)
rin src in 1k
cload out 0 1p
xbias ibias en vbn vdd 0 scrib_bias
xclk clk en phi1 phi1b phi2 phi2b vdd 0 scrib_clkgen
xcore in out phi1 phi1b phi2 phi2b preset en vbn vdd 0 scrib_core
.control
save v(phi1) v(out) v(src) v(in)
set wr_singlescale
set wr_vecnames
alterparam imp = 0
reset
tran 0.1n 3.0u 0 0.2n
wrdata base.txt v(phi1) v(out) v(src) v(in)
alterparam imp = {amplitude}
reset
tran 0.1n 3.0u 0 0.2n
wrdata step.txt v(phi1) v(out) v(src) v(in)
rusage totcputime
.endc
.end
"""


def impulse_trial(label, caps, amplitude=0.2, **core):
    """Impulse response of the core at tt with its capacitors set to caps; core may give the
    text of another core netlist (the extracted one) and its unit side."""
    from scrib import measure, post

    folder = WORK / label
    folder.mkdir(parents=True, exist_ok=True)
    write_core(caps, folder / "scrib_core.spice", **core)
    run_ngspice(trial_deck(folder / "scrib_core.spice", amplitude), folder)
    columns = ["phi1", "out", "src", "in"]
    response, amplitude, _ = post.impulse_response(post.read_record(folder / "base.txt", columns),
                                                   post.read_record(folder / "step.txt", columns))
    h = response / amplitude
    gain = measure.gain_db(h, 10e3, post.SAMPLE_RATE)
    return {"gain_10k_db": gain, "f3db_mhz": measure.f3db(h, post.SAMPLE_RATE) / 1e6,
            "atten_6m_db": gain - measure.gain_db(h, 6e6, post.SAMPLE_RATE)}


def nominal_capacitors(gain):
    """The capacitors that H(z) asks for with the amplifier's gain: CR1, CR2 and C2 at their design
    values, CB and C1 solved for 1 MHz and Q = 0.707. The drawn capacitors with the parasitics that
    the compensation takes off come to these."""
    return design.solve(design.Capacitors(cr1=BRANCH, cr2=BRANCH, c1=0.0, c2=NODE_A, cb=0.0, gain=gain))


def main():
    parasitics = measured_parasitics()
    nominal = nominal_capacitors(parasitics["gain"])
    par = {"par_r1": parasitics["c_r1"], "par_a": parasitics["c_a"], "par_r2": parasitics["c_r2"], "par_b": parasitics["c_b"]}
    print("parasitics (fF, wire estimates included): " + ", ".join(f"{key} {value * 1e15:.2f}" for key, value in par.items()))
    print(f"amplifier gain {parasitics['gain']:.5f}; nominal CB {nominal.cb * 1e15:.1f} fF, C1 {nominal.c1 * 1e15:.1f} fF")

    def compensated(cf):
        values = {field: getattr(nominal, field) - cf * par[PARASITIC[field]] for field in PARASITIC}
        return replace(nominal, **values)

    def trial(cf):
        caps = compensated(cf)
        model = design.f3db(replace(caps, **par)) / 1e6
        found = impulse_trial(f"cf_{cf:.3f}", caps)
        return cf, caps, model, found

    workers = int(os.environ.get("COMPENSATE_WORKERS", "3"))
    with ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(trial, GRID))

    # one refinement by interpolation between the two trials that bracket 1 MHz
    ordered = sorted(results, key=lambda item: item[0])
    target = None
    for (cf_low, _, _, low), (cf_high, _, _, high) in zip(ordered, ordered[1:]):
        if (low["f3db_mhz"] - 1) * (high["f3db_mhz"] - 1) <= 0:
            target = cf_low + (1 - low["f3db_mhz"]) * (cf_high - cf_low) / (high["f3db_mhz"] - low["f3db_mhz"])
    if target is not None:
        results.append(trial(round(target, 3)))
    best = min(results, key=lambda item: abs(item[3]["f3db_mhz"] - 1))

    RECORD.parent.mkdir(exist_ok=True)
    with RECORD.open("w", newline="") as handle:
        handle.write("# generated by scrib/compensate.py (make compensate): CF trials, impulse runs of the core with its clock generator and bias at tt, schematic\n")
        writer = csv.writer(handle)
        writer.writerow(["cf", "cr1_ff", "cr2_ff", "c2_ff", "cb_ff", "c1_ff", "model_f3db_mhz",
                         "gain_10k_db", "f3db_mhz", "atten_6m_db", "chosen"])
        for cf, caps, model, found in sorted(results, key=lambda item: item[0]):
            writer.writerow([f"{cf:.3f}"] + [f"{getattr(caps, name) * 1e15:.2f}" for name in ("cr1", "cr2", "c2", "cb", "c1")]
                            + [f"{model:.4f}"] + [f"{found.get(name, math.nan):.4f}" for name in ("gain_10k_db", "f3db_mhz", "atten_6m_db")]
                            + ["yes" if cf == best[0] else ""])
    write_core(best[1], CORE)
    print(f"chosen CF {best[0]:.3f}: f3db {best[3]['f3db_mhz']:.4f} MHz, gain {best[3]['gain_10k_db']:.3f} dB")
    return 0


def array_capacitors(subckt):
    """The capacitors of a core subcircuit, summed over their unit cap_cmims, and the unit side."""
    unit_side, parts = netlist.array_units(subckt)
    found = {CAPACITORS[name]: sum(netlist.cmim_capacitance(side, side) for side in sides)
             for name, (_, sides) in parts.items() if name in CAPACITORS}
    return found, unit_side


def pair_capacitance(subckt, first, second):
    """Wiring capacitance that the extraction puts between two nets of a subcircuit."""
    return sum(netlist.si(instance.params["value"]) for instance in subckt.instances
               if instance.model == "C" and set(instance.nodes) == {first, second})


def schematic_compensated():
    """The capacitors that the first step chose, from its record, so that the second step starts
    from them however often it is run, and never takes the wiring off twice."""
    rows = [row for row in csv.DictReader(line for line in RECORD.read_text().splitlines() if not line.startswith("#"))
            if row["chosen"] == "yes"]
    if len(rows) != 1:
        raise SystemExit(f"{RECORD} holds {len(rows)} chosen rows, need one")
    return {name: float(rows[0][f"{name}_ff"]) * 1e-15 for name in ("cr1", "cr2", "c2", "cb", "c1")}


def extracted():
    """Second step, on the drawn core: C = C_schematic - k * (P_extracted - P_schematic), from the
    capacitors that the first step chose.

    The node parasitics of the extracted core less the schematic's (its wire estimates
    included) are the wiring that the drawing adds. The wiring between A and OUT is part of C1
    and comes off C1; the rest of A's comes off C2. k is searched with impulse runs of the
    extracted core at tt, whose capacitors are replaced in its netlist, and the k nearest
    1 MHz is written into the core. Each trial goes into runs/compensation_extracted.csv.
    """
    extracted_text = EXTRACTED.read_text()
    _, unit_side = array_capacitors(netlist.read(CORE)["scrib_core"])
    now = schematic_compensated()
    schematic = measured_parasitics(None, WORK / "parasitics_schematic")
    drawn = measured_parasitics(extracted_text, WORK / "parasitics_extracted")
    a_out = pair_capacitance(netlist.read(EXTRACTED)["scrib_core"], "a", "out")
    added = {"cr1": drawn["c_r1"] - schematic["c_r1"], "cr2": drawn["c_r2"] - schematic["c_r2"],
             "c1": a_out, "c2": drawn["c_a"] - schematic["c_a"] - a_out, "cb": drawn["c_b"] - schematic["c_b"]}
    print("wiring added by the drawing (fF): " + ", ".join(f"{key} {value * 1e15:.2f}" for key, value in added.items()))
    present = design.Capacitors(**now)

    def trial(k):
        caps = replace(present, **{field: now[field] - k * added[field] for field in added})
        found = impulse_trial(f"extracted_k_{k:.3f}", caps, text=extracted_text, unit_side=unit_side)
        return k, caps, found

    workers = int(os.environ.get("COMPENSATE_WORKERS", "3"))
    with ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(trial, EXTRACTED_GRID))
    ordered = sorted(results, key=lambda item: item[0])
    for (k_low, _, low), (k_high, _, high) in zip(ordered, ordered[1:]):
        if (low["f3db_mhz"] - 1) * (high["f3db_mhz"] - 1) <= 0:
            results.append(trial(round(k_low + (1 - low["f3db_mhz"]) * (k_high - k_low) / (high["f3db_mhz"] - low["f3db_mhz"]), 3)))
            break
    best = min(results, key=lambda item: abs(item[2]["f3db_mhz"] - 1))

    with EXTRACTED_RECORD.open("w", newline="") as handle:
        handle.write("# generated by scrib/compensate.py (make compensate-extracted): k trials, impulse runs of the extracted core "
                     "with its clock generator and bias at tt, capacitors replaced in the extracted netlist\n")
        handle.write("# wiring added by the drawing (fF): " + ", ".join(f"{key} {value * 1e15:.2f}" for key, value in added.items()) + "\n")
        writer = csv.writer(handle)
        writer.writerow(["k", "cr1_ff", "cr2_ff", "c2_ff", "cb_ff", "c1_ff", "gain_10k_db", "f3db_mhz", "atten_6m_db", "chosen"])
        for k, caps, found in sorted(results, key=lambda item: item[0]):
            writer.writerow([f"{k:.3f}"] + [f"{getattr(caps, name) * 1e15:.2f}" for name in ("cr1", "cr2", "c2", "cb", "c1")]
                            + [f"{found.get(name, math.nan):.4f}" for name in ("gain_10k_db", "f3db_mhz", "atten_6m_db")]
                            + ["yes" if k == best[0] else ""])
    write_core(best[1], CORE, unit_side=unit_side)
    print(f"chosen k {best[0]:.3f}: f3db {best[2]['f3db_mhz']:.4f} MHz, gain {best[2]['gain_10k_db']:.3f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(extracted() if sys.argv[1:] == ["extracted"] else main())
