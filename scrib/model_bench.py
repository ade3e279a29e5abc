"""The model bench: block runs of the drawn core set the model, which is judged against the transistors."""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from scrib import measure, model, post
from scrib.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
COSIM = "scrib_seq_cosim.vvp"
NODES = ["r1", "r2", "a", "b", "out", "in"]
FLOATING = ["r1", "r2", "a", "b"]
AC_FREQUENCY = 1e6


class BenchError(RuntimeError):
    """Raised when a simulation or a measurement of the bench fails."""


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def ports_of(netlist_text, name):
    """Ports of a subcircuit of the netlist, continuation lines included."""
    match = re.search(rf"^\.subckt {name} (.*?)$((?:\n\+.*$)*)", netlist_text, flags=re.M | re.I)
    if not match:
        raise BenchError(f"$SIGNOFF_NETLIST holds no subcircuit {name}")
    words = (match.group(1) + " " + match.group(2).replace("\n+", " ")).split()
    return [word for word in words if "=" not in word]


def call(instance, name, netlist_text, nets, extra="0"):
    """An instance line of a drawn subcircuit: its schematic ports from nets, and the ports that the
    extraction added for couplings to other core nets held at extra."""
    return f"{instance} {' '.join(nets.get(port, extra) for port in ports_of(netlist_text, name))} {name}"


def header(env, title):
    return (f"{title}\n.include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n")


def run_deck(name, text, folder):
    """Runs a deck in the bench's folder and returns its printed figures."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = Path(folder) / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*error", result.stdout + result.stderr, flags=re.M | re.I):
        raise BenchError(f"ngspice failed on {path.name}; see {log}")
    figures = {}
    for line in result.stdout.splitlines():
        found = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if found:
            figures[found.group(1)] = float(found.group(2))
    return figures


def need(figures, names, deck):
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise BenchError(f"{deck} gave no {', '.join(missing)}")
    return figures


# node capacitance and couplings

def probe_core(netlist_text):
    """The extracted core with R1, R2, A and B brought out as ports."""
    body = re.search(r"^\.subckt scrib_core (.*?)^\.ends", netlist_text, flags=re.M | re.S | re.I)
    if not body:
        raise BenchError("$SIGNOFF_NETLIST holds no scrib_core")
    text = body.group(0)
    first, rest = text.split("\n", 1)
    return f"{first.replace('scrib_core', 'scrib_core_probe', 1)} r1 r2 a b\n{rest}s scrib_core_probe\n"


def capacitance_deck(env, netlist_text):
    """One .op and, for each node in turn, an .ac with that node driven and every other held.

    The phases are held off and the preset released, so R1, R2, A and B float as they do between
    edges, and each is held here by a source at the common mode."""
    lines = [header(env, "SCRIB core node capacitance and couplings, model bench"), probe_core(netlist_text)]
    lines.append(f"""vdd vdd 0 {{vdd}}
iref vdd ibias 10u
rref vdd ibias 1meg
xbias ibias vdd vbn vdd 0 scrib_bias
xcore in out 0 vdd 0 vdd 0 vdd vbn vdd 0 r1 r2 a b scrib_core_probe
cload out 0 1p
""")
    for node in NODES:
        lines.append(f"v_{node} {node} 0 dc 0.6 ac 0\n")
    lines.append(".control\nop\n")
    for driven in NODES:
        for node in NODES:
            lines.append(f"alter @v_{node}[acmag] = {1 if node == driven else 0}\n")
        lines.append(f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}\n")
        for node in NODES:
            lines.append(f"let c_{node}_by_{driven} = imag(i(v_{node})) / (2 * pi * {AC_FREQUENCY:g})\n")
            lines.append(f"echo \"c_{node}_by_{driven} = $&c_{node}_by_{driven}\"\n")
    lines.append(".endc\n.end\n")
    return "".join(lines)


def capacitances(figures):
    """Node capacitances to VSS and the couplings, from the currents of the held nodes.

    The current into a held node k while node j is driven gives the coupling C_kj; that of the
    driven node itself gives its whole capacitance. A coupling to IN or OUT is read at the
    floating node, since the amplifier drives OUT."""
    names = [f"c_{node}_by_{driven}" for node in NODES for driven in NODES]
    need(figures, names, "capacitance deck")
    total = {node: -figures[f"c_{node}_by_{node}"] for node in NODES}
    coupling = {}
    for index, node in enumerate(NODES):
        for other in NODES[index + 1:]:
            if node in FLOATING and other in FLOATING:
                value = 0.5 * (figures[f"c_{node}_by_{other}"] + figures[f"c_{other}_by_{node}"])
            elif node in FLOATING:
                value = figures[f"c_{node}_by_{other}"]
            else:
                value = figures[f"c_{other}_by_{node}"]
            coupling[(node, other)] = coupling[(other, node)] = value
    ground = {node: total[node] - sum(coupling[(node, other)] for other in NODES if other != node)
              for node in NODES}
    for node in FLOATING:
        if total[node] <= 0 or ground[node] <= 0:
            raise BenchError(f"capacitance of {node} reads {total[node] * 1e15:.2f} fF in all, "
                             f"{ground[node] * 1e15:.2f} fF to VSS")
    return ground, coupling


# block runs

def amplifier_deck(env, netlist_text, load_a, c1, tap_current):
    """DC transfer of the drawn amplifier from B to OUT, then its step into the core's load: 1 pF,
    and C1 in series with what node A holds, with the bootstraps' mean current out of OUT."""
    nets = {"in": "b", "out": "out", "en": "vdd", "vbn": "vbn", "vdd": "vdd", "vss": "0"}
    return header(env, "SCRIB amplifier transfer and time constant, model bench") + f"""
vdd vdd 0 {{vdd}}
iref vdd ibias 10u
rref vdd ibias 1meg
xbias ibias vdd vbn vdd 0 scrib_bias
vcm cm 0 dc 0.6
vstep src cm dc 0 pwl(0 0 20n 0 20.1n 10m)
rsrc src b 1k
{call('xamp', 'scrib_amp_xamp', netlist_text, nets)}
cload out 0 1p
c1 out a {c1:.6g}
ca a 0 {load_a:.6g}
rdc a 0 1g
itap out 0 dc {tap_current:.6g}
.control
dc vcm 0.3 0.9 0.005
let index = 0
let count = length(v(b))
while index < count
  let vb = v(b)[index]
  let vo = v(out)[index]
  echo "dc_b_$&index = $&vb"
  echo "dc_out_$&index = $&vo"
  let index = index + 1
end
alter vcm dc = 0.6
tran 5p 60n
let vfinal = 0
let vstart = 0
meas tran vstart find v(out) at=19n
meas tran vfinal find v(out) at=55n
let step = vfinal - vstart
if step <= 0
  echo "error: no output step"
end
let th10 = vstart + 0.1 * step
let th90 = vstart + 0.9 * step
let t10 = -1
let t90 = -1
meas tran t10 when v(out)=$&th10 rise=1 from=20n
meas tran t90 when v(out)=$&th90 rise=1 from=20n
if t10 < 0 or t90 < 0
  echo "error: step edges not found"
end
let amp_tau = (t90 - t10) / ln(9)
echo "amp_tau = $&amp_tau"
.endc
.end
"""


def gain_fit(figures, center=0.6, span=0.15):
    """Cubic G(V_B) about center, least squares over center +- span."""
    count = len([name for name in figures if name.startswith("dc_b_")])
    if count < 20:
        raise BenchError("amplifier deck gave no DC sweep")
    vb = np.array([figures[f"dc_b_{index}"] for index in range(count)])
    vo = np.array([figures[f"dc_out_{index}"] for index in range(count)])
    keep = np.abs(vb - center) <= span + 1e-9
    coefficients = np.polyfit(vb[keep] - center, vo[keep], 3)
    residual = np.max(np.abs(np.polyval(coefficients, vb[keep] - center) - vo[keep]))
    gain_3, gain_2, gain_1, gain_0 = coefficients
    return {"gain_center": center, "gain_0": gain_0, "gain_1": gain_1, "gain_2": gain_2, "gain_3": gain_3}, residual


def switch_deck(env, netlist_text):
    """The drawn input switch at 0.4, 0.6 and 0.8 V with 10 mV across it, on phase 1 of the clock
    generator, and the drawn xs2 on phase 2 with its tap held at 0.6 V, as OUT holds it. The
    bootstrap taps are held by sources whose charge is counted over five cycles."""
    lines = [header(env, "SCRIB switch resistance and bootstrap charge, model bench"), f"""
vdd vdd 0 {{vdd}}
vclk clksrc 0 pulse(0 {{vdd}} 1.4n 100p 100p 4.9n 10n)
rclk clksrc clk 50
ven clk_en 0 pwl(0 0 0.5n 0 0.6n {{vdd}})
xck clk clk_en phi1 phi1b phi2 phi2b vdd 0 scrib_clkgen
cl1 phi1 0 30f
cl1b phi1b 0 30f
cl2 phi2 0 30f
cl2b phi2b 0 30f
"""]
    for level in ("04", "06", "08"):
        volts = int(level) / 10
        nets = {"a": f"a{level}", "b": f"b{level}", "tap": f"tap{level}", "phi": "phi1", "phib": "phi1b",
                "vdd": "vdd", "vss": "0"}
        lines.append(f"""{call(f'xs{level}', 'scrib_bsw_xs1', netlist_text, nets)}
va{level} a{level} 0 {volts - 0.005:.3f}
vb{level} b{level} 0 {volts + 0.005:.3f}
vt{level} tap{level} 0 {volts:.3f}
""")
    nets = {"a": "a_out", "b": "b_out", "tap": "tap_out", "phi": "phi2", "phib": "phi2b", "vdd": "vdd", "vss": "0"}
    lines.append(f"""{call('xsout', 'scrib_bsw_xs2', netlist_text, nets)}
va_out a_out 0 0.6
vb_out b_out 0 0.6
vt_out tap_out 0 0.6
.control
tran 10p 100n
""")
    for level in ("04", "06", "08"):
        lines.append(f"""meas tran ib{level} avg i(vb{level}) from=85.5n to=86.0n
let ron_{level} = 0.01 / abs(ib{level})
echo "ron_{level} = $&ron_{level}"
""")
    lines.append("""meas tran q_in integ i(vt06) from=50n to=100n
meas tran q_out integ i(vt_out) from=50n to=100n
let tap_in = -q_in / 5
let tap_out = -q_out / 5
echo "tap_in = $&tap_in"
echo "tap_out = $&tap_out"
.endc
.end
""")
    return "".join(lines)


def clock_deck(env, netlist_text):
    """The clock generator driving the drawn core, preset on, for the phase times that the core's
    switches and phase bus see."""
    return header(env, "SCRIB phase timing into the drawn core, model bench") + """
vdd vdd 0 {vdd}
vclk clksrc 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclk clksrc clk 50
ven clk_en 0 pwl(0 0 10.3n 0 10.4n {vdd})
iref vdd ibias 10u
rref vdd ibias 1meg
xbias ibias vdd vbn vdd 0 scrib_bias
xck clk clk_en phi1 phi1b phi2 phi2b vdd 0 scrib_clkgen
vsrc src 0 0.6
rin src in 1k
xcore in out phi1 phi1b phi2 phi2b vdd vdd vbn vdd 0 scrib_core
cload out 0 1p
.ic v(in)=0.6 v(xcore.a)=0.6 v(xcore.b)=0.6 v(xcore.r1)=0.6 v(xcore.r2)=0.6
.control
tran 5p 100n 0 20p uic
let half = {vdd} / 2
meas tran t_clk when v(clk)=$&half rise=1 from=69n
meas tran t1r when v(phi1)=$&half rise=1 from=69n
meas tran t1f when v(phi1)=$&half fall=1 from=69n
meas tran t2r when v(phi2)=$&half rise=1 from=$&t1f
meas tran t2f when v(phi2)=$&half fall=1 from=$&t2r
meas tran t1r2 when v(phi1)=$&half rise=1 from=$&t2f
let clk_to_phi1 = t1r - t_clk
let phi1_on = t1f - t1r
let nonoverlap_12 = t2r - t1f
let phi2_on = t2f - t2r
let nonoverlap_21 = t1r2 - t2f
echo "clk_to_phi1 = $&clk_to_phi1"
echo "phi1_on = $&phi1_on"
echo "nonoverlap_12 = $&nonoverlap_12"
echo "phi2_on = $&phi2_on"
echo "nonoverlap_21 = $&nonoverlap_21"
.endc
.end
""".replace("{vdd}", env["SIGNOFF_VDD"])


def bias_deck(env, netlist_text):
    """The bias block's settling after EN into the drawn amplifier, to 1 % of its final vbn."""
    nets = {"in": "in", "out": "out", "en": "en", "vbn": "vbn", "vdd": "vdd", "vss": "0"}
    return header(env, "SCRIB bias settling, model bench") + f"""
vdd vdd 0 {{vdd}}
vensrc ensrc 0 pwl(0 0 20n 0 20.1n {{vdd}})
ren ensrc en 100
iref vdd ibias 10u
rref vdd ibias 1meg
xbias ibias en vbn vdd 0 scrib_bias
vin in 0 0.6
{call('xamp', 'scrib_amp_xamp', netlist_text, nets)}
cload out 0 1p
.control
tran 10p 400n
let vbn_final = -1
meas tran vbn_final find v(vbn) at=390n
if vbn_final <= 0
  echo "error: vbn did not rise"
end
let outside = abs(v(vbn) - vbn_final) gt (0.01 * vbn_final)
let window = time lt 390n
let settle = vecmax(time * outside * window)
let bias_settle = settle - 20.1n
echo "bias_settle = $&bias_settle"
.endc
.end
"""


def block_parameters(env, folder):
    """The model's parameters at this corner, from the block runs, and the figures printed beside."""
    netlist_text = Path(env["SIGNOFF_NETLIST"]).read_text()
    values = {"source_resistance": 1e3}

    ground, coupling = capacitances(run_deck("capacitance", capacitance_deck(env, netlist_text), folder))
    values.update(c_r1=ground["r1"], c_r2=ground["r2"], c_a=ground["a"], c_b=ground["b"], c_out=ground["out"],
                  c1=coupling[("a", "out")])
    for name in model.COUPLINGS:
        first, second = name[2:].split("_")
        values[name] = coupling[(first, second)]

    switch = need(run_deck("switch", switch_deck(env, netlist_text), folder),
                  ["ron_04", "ron_06", "ron_08", "tap_in", "tap_out"], "switch deck")
    values.update({name: switch[name] for name in ["ron_04", "ron_06", "ron_08", "tap_in", "tap_out"]})

    load_a = ground["a"] + coupling[("a", "r1")] + ground["r1"]
    tap_current = 3 * values["tap_out"] * post.SAMPLE_RATE
    amplifier = run_deck("amplifier", amplifier_deck(env, netlist_text, load_a, values["c1"], tap_current), folder)
    fit, residual = gain_fit(amplifier)
    values.update(fit)
    values["amp_tau"] = need(amplifier, ["amp_tau"], "amplifier deck")["amp_tau"]

    clock = need(run_deck("clock", clock_deck(env, netlist_text), folder),
                 ["clk_to_phi1", "phi1_on", "nonoverlap_12", "phi2_on", "nonoverlap_21"], "clock deck")
    values.update({name: clock[name] for name in ["clk_to_phi1", "phi1_on", "nonoverlap_12", "phi2_on"]})

    values["bias_settle"] = need(run_deck("bias", bias_deck(env, netlist_text), folder),
                                 ["bias_settle"], "bias deck")["bias_settle"]

    parameters = model.Parameters(**values)
    printed = {
        "gain_1": parameters.gain_1, "gain_3_per_v2": parameters.gain_3, "gain_fit_residual_mv": 1e3 * residual,
        "amp_tau_ns": 1e9 * parameters.amp_tau, "ron_06_kohm": 1e-3 * parameters.ron_06,
        "tap_out_fc": 1e15 * parameters.tap_out, "phi1_on_ns": 1e9 * parameters.phi1_on,
        "nonoverlap_12_ps": 1e12 * parameters.nonoverlap_12, "nonoverlap_21_ps": 1e12 * clock["nonoverlap_21"],
        "bias_settle_ns": 1e9 * parameters.bias_settle, "c_b_ff": 1e15 * parameters.c_b,
        "c1_ff": 1e15 * parameters.c1, "c_in_b_ff": 1e15 * parameters.c_in_b, "c_in_a_ff": 1e15 * parameters.c_in_a,
    }
    for name, value in values.items():
        if not math.isfinite(value):
            raise BenchError(f"parameter {name} is not finite")
    return parameters, printed


# transistor impulse run

def expand(path, cosim):
    """A bench file with its includes inlined, $ROOT filled in and the event model's path local."""
    lines = []
    for line in Path(path).read_text().splitlines():
        line = line.replace(f"$ROOT/build/{COSIM}", cosim).replace("$ROOT", str(ROOT))
        found = re.match(r"^\.include\s+(\S+)", line, flags=re.I)
        if found:
            lines.append(expand(found.group(1), cosim))
        else:
            lines.append(line)
    return "\n".join(lines)


# The transistor run's three changes from the impulse bench, each of which the bench's deck must
# hold exactly once
TRANSISTOR_RUN = [
    # trtol 7 in place of 3
    ("set xtrtol=3\n", "set xtrtol=7\n"),
    # the configuration's charge tolerance in place of the impulse bench's own
    (".option chgtol=1e-14\n", ""),
    # the record ends TRANSISTOR_RECORD after the impulse
    ("tran 0.1n 5.6u 0 0.2n uic\n", "tran 0.1n {end}n 0 0.2n uic\n"),
]
# the transistor run's record after the impulse, where the response has fallen below 1e-4 of its
# peak, in s
TRANSISTOR_RECORD = 2e-6


def impulse_deck(env):
    """benches/impulse.sp with the drawn core from $SIGNOFF_NETLIST ahead of every project file.

    The run takes the changes of TRANSISTOR_RUN, which together halve its timepoints. The 6 MHz
    attenuation that it reads lies within 0.34 dB of the impulse bench's at tt, ss and ff
    (runs/transistor_run.csv), against the model row's 1 dB."""
    source = Path(ROOT / "benches/impulse.sp").read_text()
    impulse = re.findall(r"^\.param t_imp = ([0-9.]+)n$", source, flags=re.M)
    if len(impulse) != 1:
        raise BenchError("benches/impulse.sp must set t_imp in ns exactly once")
    for old, new in TRANSISTOR_RUN:
        if source.count(old) != 1:
            raise BenchError(f"benches/impulse.sp must hold {old.strip()!r} exactly once")
        source = source.replace(old, new.replace("{end}", f"{float(impulse[0]) + 1e9 * TRANSISTOR_RECORD:g}"))
    source = source.splitlines()
    body = expand_text(source[1:], f"./{COSIM}")
    return (header(env, "SCRIB impulse response at the end of phase 1, model bench")
            + f".include {KIT_CELLS}\n" + body + "\n")


def expand_text(lines, cosim):
    out = []
    for line in lines:
        found = re.match(r"^\.include\s+\$ROOT/(\S+)", line, flags=re.I)
        if found:
            out.append(expand(ROOT / found.group(1), cosim))
        else:
            out.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(out)


def transistor_impulse(env, folder):
    compiled = ROOT / "build" / COSIM
    if not compiled.is_file():
        raise BenchError(f"{compiled} is missing; run make netlists")
    link = Path(folder) / COSIM
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(compiled)
    run_deck("impulse", impulse_deck(env), folder)
    record = post.read_record(Path(folder) / "impulse.txt", ["phi1", "out", "src", "in", "a", "b"])
    response, amplitude, *_ = post.late_impulse_response(record)
    # the last phase-1 end falls up to two sample periods before the record's end
    return measure.transfer_figures(response, post.SAMPLE_RATE, amplitude,
                                    record_min=TRANSISTOR_RECORD - 2 / post.SAMPLE_RATE)


def emit(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
        print(f"{name} = {value:.6g}", flush=True)


def model_side(env, folder):
    """The model's parameters from the block runs, and its impulse figures."""
    parameters, printed = block_parameters(env, folder)
    model.write(parameters, folder / "model_parameters.csv",
                f"generated by scrib/model_bench.py from block runs of the extracted core at {env['SIGNOFF_CORNER']}, "
                f"{env['SIGNOFF_VDD']} V, {env['SIGNOFF_TEMP']} C")
    figures, _ = model.impulse_figures(parameters, folder / "model")
    return figures, printed


def main(argv):
    try:
        env = environment()
        folder = Path(env["SIGNOFF_DIR"])
        # The transistor run is the longest, so it starts first and runs beside the block runs and
        # the model, each of which is one ngspice or Icarus process after the other.
        with ThreadPoolExecutor(1) as pool:
            transistor_run = pool.submit(transistor_impulse, env, folder)
            figures, printed = model_side(env, folder)
            transistor = transistor_run.result()
        emit(printed)
        emit({"gain_10k_db": figures["gain_10k_db"], "f3db_mhz": figures["f3db_mhz"],
              "atten_6m_db": figures["atten_6m_db"], "atten_40m_db": figures["atten_40m_db"]})
        emit({"transistor_gain_10k_db": transistor["gain_10k_db"],
              "transistor_atten_6m_db": transistor["atten_6m_db"],
              "transistor_atten_40m_db": transistor["atten_40m_db"],
              "atten_6m_error_db": abs(figures["atten_6m_db"] - transistor["atten_6m_db"])})
    except (BenchError, MeasurementError, model.ModelError, OSError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
