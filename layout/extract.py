"""The core's extracted netlist: the schematic's hierarchy, devices and names, with Magic's wiring
capacitance and the isolbox as the kit's KLayout deck reads it.

signoff cannot take the core through Magic, which knows no isolbox, so this netlist is the
core's `extracted`. Each switch and the amplifier get their own copy of their subcircuit, which
holds the capacitance of that instance, so that every instance keeps its schematic path
(xcore.xs1.g).
"""

import math
import os
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

from scrib import netlist

GDS = Path("build/gds/scrib_core.gds")
SPICE = Path("spice")
WORK = Path("build/extracted/work")
OUT = Path("build/extracted/scrib_core.spice")
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech"
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)

BLOCKS = ["scrib_bsw", "scrib_amp", "scrib_core"]
# cells drawn only to order the layout; their nets belong to the core
FOLDED = ("scrib_core_caps_", "scrib_core_preset_")
SUBSTRATE = {"sub", "vsubs", "gnd!", "0"}


# Magic

def run_magic(flat):
    WORK.mkdir(parents=True, exist_ok=True)
    name = "flat" if flat else "hierarchy"
    script = WORK / f"{name}.tcl"
    script.write_text(f"""gds readonly true
gds read {GDS.resolve()}
load scrib_core
extract all
ext2spice hierarchy {"off" if flat else "on"}
ext2spice cthresh 0
ext2spice format ngspice
ext2spice -o {name}.spice
quit -noprompt
""")
    rcfile = KIT / "magic" / "ihp-sg13g2.magicrc"
    with open(WORK / f"{name}.log", "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name],
                       cwd=WORK, stdout=log, stderr=subprocess.STDOUT, check=True)
    return (WORK / f"{name}.spice").read_text()


def instances_in_magic(text, schematic):
    """Magic's instance names of the switches and the amplifier, matched by their outer nets."""
    body = text[text.index(".subckt scrib_core "):]
    core = schematic["scrib_core"]
    mapping = {}
    for line in netlist.logical_lines(body):
        words = line.split()
        if words[0].lower() == ".ends":
            break
        if words[0][0] not in "Xx" or words[-1] not in ("scrib_bsw", "scrib_amp"):
            continue
        ports = re.search(rf"^\.subckt {words[-1]} (.*?)\n(?!\+)", text, re.MULTILINE | re.DOTALL).group(1).replace("\n+", " ").split()
        nets = dict(zip(ports, words[1:-1]))
        for instance in core.instances:
            if instance.model != words[-1]:
                continue
            wanted = dict(zip(schematic[words[-1]].ports, instance.nodes))
            if all(nets.get(port) == net for port, net in wanted.items() if port in nets and port not in ("vdd", "vss")):
                mapping[words[0][1:]] = instance.name
    return mapping


def flat_capacitors(text):
    found = []
    for line in netlist.logical_lines(text):
        words = line.split()
        if words[0][0] in "Cc" and len(words) >= 4:
            found.append((words[1], words[2], netlist.si(words[3])))
    return found


# the kit's KLayout deck

def isolboxes_in_deck():
    """Area and perimeter of every isolbox that the kit's LVS deck finds in the GDS."""
    run = WORK / "deck"
    run.mkdir(parents=True, exist_ok=True)
    deck = KIT / "klayout" / "tech" / "lvs" / "run_lvs.py"
    with open(WORK / "deck.log", "w") as log:
        subprocess.run([PYTHON, str(deck), f"--layout={GDS}", "--net_only", "--topcell=scrib_core",
                        f"--run_dir={run}", "--run_mode=flat"], stdout=log, stderr=subprocess.STDOUT, check=True)
    text = (run / "scrib_core_extracted.cir").read_text()
    found = []
    for line in netlist.logical_lines(text):
        if line.split()[-3:][0].lower() == "isolbox" or " isolbox " in f" {line.lower()} ":
            values = dict(re.findall(r"(\w+)=(\S+)", line))
            found.append((netlist.si(values["a"]), netlist.si(values["p"])))
    return found


def sides(area, perimeter):
    """The w and l of a rectangle of this area and perimeter, as the kit's isolbox model takes them."""
    half = perimeter / 2
    root = math.sqrt(max(half * half - 4 * area, 0.0))
    return (half - root) / 2, (half + root) / 2


# names

class Naming:
    """Magic's flat node names as (owner, net): owner is "" for the core or a schematic instance."""

    def __init__(self, schematic, magic_instances):
        self.schematic = schematic
        self.magic_instances = magic_instances
        self.outer = {}
        for instance in schematic["scrib_core"].instances:
            if instance.model in ("scrib_bsw", "scrib_amp"):
                self.outer[instance.name] = dict(zip(schematic[instance.model].ports, instance.nodes))
        self.unknown = defaultdict(float)

    def __call__(self, node):
        node = node.lower()
        if node in SUBSTRATE or node.endswith("/sub") or node.endswith("/vsubs"):
            return "", "vss"
        parts = node.split("/")
        if len(parts) == 1:
            return "", node
        if len(parts) == 2 and parts[0].startswith(FOLDED):
            return "", parts[1]
        if len(parts) == 2 and parts[0] in self.magic_instances:
            owner = self.magic_instances[parts[0]]
            net = parts[1]
            if net in self.outer[owner]:
                return "", self.outer[owner][net]
            return owner, net
        return None


# the netlist

def device_lines(cell):
    """The schematic's devices of a block without its wire estimates, as simulated."""
    lines = []
    for line in netlist.logical_lines((SPICE / f"{cell}.spice").read_text()):
        first = line.split()[0].lower()
        if first.startswith("cw_") or first.startswith(".subckt") or first.startswith(".ends"):
            continue
        lines.append(line)
    return lines


def compose(schematic, capacitors, naming, isolboxes):
    own = defaultdict(lambda: defaultdict(float))
    extra = defaultdict(set)
    total, kept, lumped = 0.0, 0.0, 0.0
    for first, second, value in capacitors:
        total += value
        ends = [naming(first), naming(second)]
        if None in ends:
            naming.unknown[first if ends[0] is None else second] += value
            ends = [end or ("", "vss") for end in ends]
        if value <= 0 or ends[0] == ends[1]:
            continue
        owners = {owner for owner, _ in ends}
        if len(owners - {""}) > 1:
            # between the inner nets of two blocks, which no subcircuit can hold, taken to VSS in the first
            lumped += value
            owner = ends[0][0]
            ends = [ends[0], (owner, "vss")]
        owner = next((o for o in owners if o), "")
        local = []
        for end_owner, net in ends:
            if end_owner == owner:
                local.append(net)
            else:
                # a core net seen from inside a block: its port if it has one, else an added port
                ports = {outer: inner for inner, outer in naming.outer[owner].items()}
                if net in ports:
                    local.append(ports[net])
                else:
                    extra[owner].add(net)
                    local.append(f"core_{net}")
        if local[0] == local[1]:
            continue
        own[owner][tuple(sorted(local))] += value
        kept += value

    out = ["* scrib_core extracted: schematic devices and names with Magic's wiring capacitance, written by layout/extract.py"]
    boxes = iter(isolboxes)
    for instance in schematic["scrib_core"].instances:
        if instance.model not in ("scrib_bsw", "scrib_amp"):
            continue
        name = instance.name
        added = sorted(extra[name])
        out.append(f".subckt {instance.model}_{name} {' '.join(schematic[instance.model].ports + [f'core_{net}' for net in added])}")
        for line in device_lines(instance.model):
            words = line.split()
            if words[-1] == "isolbox" or "isolbox" in words:
                area, perimeter = next(boxes)
                width, length = sides(area, perimeter)
                model_at = words.index("isolbox")
                line = " ".join(words[:model_at + 1]) + f" w={width * 1e6:.4f}u l={length * 1e6:.4f}u"
            out.append(line)
        out += capacitor_lines(own[name])
        out.append(f".ends {instance.model}_{name}")
    if next(boxes, None) is not None:
        raise SystemExit("the kit's deck finds more isolboxes than the schematic holds")

    out.append(f".subckt scrib_core {' '.join(schematic['scrib_core'].ports)}")
    for line in device_lines("scrib_core"):
        words = line.split()
        if words[0] in naming.outer:
            nodes = words[1:-1] + sorted(extra[words[0]])
            line = f"{words[0]} {' '.join(nodes)} {words[-1]}_{words[0]}"
        out.append(line)
    out += capacitor_lines(own[""])
    out.append(".ends scrib_core")
    return "\n".join(out) + "\n", total, kept, lumped


def capacitor_lines(pairs):
    return [f"cpar{index} {first} {second} {value * 1e15:.4f}f" for index, ((first, second), value) in enumerate(sorted(pairs.items()))]


def main():
    schematic = {}
    for cell in BLOCKS:
        schematic.update(netlist.read(SPICE / f"{cell}.spice"))
    magic_instances = instances_in_magic(run_magic(flat=False), schematic)
    missing = {"xs1", "xs2", "xs3", "xs4", "xamp"} - set(magic_instances.values())
    if missing:
        raise SystemExit(f"no Magic instance found for {sorted(missing)}")
    capacitors = flat_capacitors(run_magic(flat=True))
    isolboxes = isolboxes_in_deck()
    naming = Naming(schematic, magic_instances)
    deck, total, kept, lumped = compose(schematic, capacitors, naming, isolboxes)
    OUT.parent.mkdir(parents=True, exist_ok=True)
    OUT.write_text(deck)
    print(f"wrote {OUT}")
    print(f"Magic's capacitance = {total * 1e15:.1f} fF, kept = {kept * 1e15:.1f} fF ({kept / total:.0%})")
    if lumped:
        print(f"between inner nets of two blocks, taken to VSS = {lumped * 1e15:.2f} fF")
    for node, value in sorted(naming.unknown.items(), key=lambda item: -item[1]):
        print(f"unmapped node {node} = {value * 1e15:.2f} fF, taken to VSS")
    return 0 if kept >= 0.5 * total else 1


if __name__ == "__main__":
    sys.exit(main())
