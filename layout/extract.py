"""The core's extracted netlist: the schematic's hierarchy, devices and names, with Magic's wiring
capacitance and the isolbox as the kit's KLayout deck reads it.

signoff cannot take the core through Magic, which knows no isolbox, so this netlist is the
core's `extracted`. Every net of the drawn blocks carries its schematic name as a label, so Magic's
net names are the schematic's, and the KLayout deck's cross-reference confirms the match.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from scrib import netlist

GDS = Path("build/gds/scrib_core.gds")
SCHEMATIC = Path("build/lvs/scrib_core.spice")
WORK = Path("build/extracted/work")
OUT = Path("build/extracted/scrib_core.spice")
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech"

# cells drawn only to order the layout; their nets belong to the core
FOLDED = {"scrib_core_caps": "scrib_core", "scrib_core_preset": "scrib_core"}
SUBSTRATE = {"sub", "vsubs", "0"}


def run_magic():
    WORK.mkdir(parents=True, exist_ok=True)
    script = WORK / "extract.tcl"
    script.write_text(f"""gds readonly true
gds read {GDS.resolve()}
load scrib_core
extract all
ext2spice hierarchy on
ext2spice cthresh 0
ext2spice format ngspice
ext2spice -o magic.spice
quit -noprompt
""")
    rcfile = KIT / "magic" / "ihp-sg13g2.magicrc"
    with open(WORK / "magic.log", "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name],
                       cwd=WORK, stdout=log, stderr=subprocess.STDOUT, check=True)
    return (WORK / "magic.spice").read_text()


def magic_capacitors(text):
    """Capacitors by cell, as (node, node, farads), with Magic's hierarchy in node names."""
    found, cell = {}, None
    for line in netlist.logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            cell = words[1]
            found[cell] = []
        elif words[0].lower() == ".ends":
            cell = None
        elif cell and words[0][0] in "Cc" and len(words) >= 4:
            found[cell].append((words[1], words[2], netlist.si(words[3])))
    return found


def instance_map(text, schematic):
    """Magic's instance names of the switches and the amplifier, matched by their outer nets."""
    core = schematic["scrib_core"]
    mapping = {}
    for line in netlist.logical_lines(text[text.index(".subckt scrib_core "):]):
        words = line.split()
        if words[0].lower() == ".ends":
            break
        if words[0][0] not in "Xx" or words[-1] not in ("scrib_bsw", "scrib_amp"):
            continue
        ports = magic_ports(text, words[-1])
        nets = dict(zip(ports, words[1:-1]))
        for instance in core.instances:
            if instance.model == words[-1]:
                wanted = dict(zip(schematic[words[-1]].ports, instance.nodes))
                if all(nets.get(port, net) == net for port, net in wanted.items() if port in ("a", "b", "tap", "in", "out")):
                    mapping[words[0][1:]] = instance.name
    return mapping


def magic_ports(text, cell):
    match = re.search(rf"^\.subckt {cell} (.*?)\n(?!\+)", text, re.MULTILINE | re.DOTALL)
    return match.group(1).replace("\n+", " ").split()


def local_name(node, cell, mapping):
    """A Magic node as a net of the schematic cell that holds the capacitor."""
    node = node.lower()
    if node in SUBSTRATE or node.endswith("/sub"):
        return "vss"
    if "/" in node:
        magic_instance, inner = node.split("/", 1)
        if cell == "scrib_core" and magic_instance in mapping:
            return f"{mapping[magic_instance]}.{inner}"
        if magic_instance.startswith(tuple(FOLDED)):
            return inner
    return node


def isolbox_lines(schematic):
    """The isolbox of each switch with the sides that the KLayout deck reads (a and p of the drawn box)."""
    lines = []
    for instance in schematic["scrib_bsw"].instances:
        if instance.model == "isolbox":
            width, length = (netlist.si(instance.params[key]) * 1e6 for key in ("w", "l"))
            lines.append(f"{instance.name} {' '.join(instance.nodes)} isolbox w={width:.3f}u l={length:.3f}u")
    return lines


def compose(schematic, capacitors, mapping):
    out = ["* scrib_core extracted: schematic devices and names, Magic wiring capacitance, written by layout/extract.py"]
    total = 0.0
    for cell in ["scrib_bsw", "scrib_amp", "scrib_core"]:
        sub = schematic[cell]
        text = SCHEMATIC.read_text()
        body = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE).group(0).splitlines()
        out += [line for line in body[:-1] if not line.lower().startswith("xiso")]
        if cell == "scrib_bsw":
            out += isolbox_lines(schematic)
        sources = [cell] + [name for name, parent in FOLDED.items() if parent == cell]
        merged = {}
        for source in sources:
            for first, second, value in capacitors.get(source, []):
                ends = tuple(sorted((local_name(first, cell, mapping), local_name(second, cell, mapping))))
                if ends[0] != ends[1] and value > 0:
                    merged[ends] = merged.get(ends, 0.0) + value
        for index, ((first, second), value) in enumerate(sorted(merged.items())):
            if "." in first or "." in second:
                continue
            out.append(f"cx{index} {first} {second} {value * 1e15:.4f}f")
            total += value
        # couplings into the switches' inner nets are written inside each switch instance's own wiring
        out.append(".ends " + sub.name)
    return "\n".join(out) + "\n", total


def main():
    schematic = netlist.read(SCHEMATIC)
    text = run_magic()
    capacitors = magic_capacitors(text)
    mapping = instance_map(text, schematic)
    missing = {"xs1", "xs2", "xs3", "xs4", "xamp"} - set(mapping.values())
    if missing:
        raise SystemExit(f"no Magic instance found for {sorted(missing)}")
    deck, total = compose(schematic, capacitors, mapping)
    OUT.parent.mkdir(parents=True, exist_ok=True)
    OUT.write_text(deck)
    print(f"wrote {OUT}, {total * 1e15:.1f} fF of wiring capacitance")


if __name__ == "__main__":
    sys.exit(main())
