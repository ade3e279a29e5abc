#!/usr/bin/env python3
"""Write the mapped scrib_seq from Yosys JSON as a SPICE subcircuit of sg13g2 standard cells."""

import argparse
import json
import os
import re
import sys

PORTS = ["clk", "en", "bias_en", "clk_en", "preset"]
WIRE_FF = 1.0

# Each output pin is driven by its own kit buffer, so the event model can take over at the buffer
# input. The preset drives the gates of every preset switch in the core, hence the larger buffer.
BUFFERS = {"bias_en": "sg13g2_buf_1", "clk_en": "sg13g2_buf_1", "preset": "sg13g2_buf_2"}


def kit_spice_path():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return os.path.join(root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")


def read_kit_cells(path):
    """Return {cell: (pins, text)} for every subcircuit of the kit's netlist."""
    cells = {}
    with open(path) as handle:
        lines = handle.read().splitlines()
    name = None
    body = []
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name = words[1]
            body = [line]
            pins = words[2:]
        elif name is not None:
            body.append(line)
            if words and words[0].lower() == ".ends":
                cells[name] = (pins, "\n".join(body))
                name = None
    return cells


def net_names(module):
    """Map each bit to a net name, the RTL name where Yosys kept one and n<bit> otherwise."""
    names = {}
    # names of the top module first, then those that flattening brought in from kept gates
    ordered = sorted(module["netnames"].items(), key=lambda item: ("." in item[0], item[0]))
    for name, net in ordered:
        if net.get("hide_name", 0):
            continue
        bits = net["bits"]
        offset = net.get("offset", 0)
        for index, bit in enumerate(bits):
            if isinstance(bit, str):
                continue
            label = name if len(bits) == 1 else f"{name}_{offset + index}"
            names.setdefault(bit, re.sub(r"[^A-Za-z0-9_]", "_", label))
    return names


def build(json_path, out_path, with_cells):
    with open(json_path) as handle:
        design = json.load(handle)
    module = design["modules"]["scrib_seq"]
    kit = read_kit_cells(kit_spice_path())
    names = net_names(module)

    for port in PORTS:
        bits = module["ports"][port]["bits"]
        if len(bits) != 1 or isinstance(bits[0], str):
            sys.exit(f"error: port {port} is not a single net")
        names[bits[0]] = f"{port}_logic" if port in BUFFERS else port

    lines = ["* scrib_seq mapped onto sg13g2 standard cells, written by synth/spice_netlist.py", ""]
    used = []
    instances = []
    for instance, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in kit:
            sys.exit(f"error: {kind} is not a kit cell")
        if kind not in used:
            used.append(kind)
        pins, _ = kit[kind]
        nodes = []
        for pin in pins:
            if pin == "VDD":
                nodes.append("vdd")
            elif pin == "VSS":
                nodes.append("vss")
            else:
                bits = cell["connections"].get(pin)
                if not bits or len(bits) != 1 or isinstance(bits[0], str):
                    sys.exit(f"error: pin {pin} of {instance} is unconnected or constant")
                nodes.append(names.setdefault(bits[0], f"n{bits[0]}"))
        instances.append(f"x{len(instances) + 1} {' '.join(nodes)} {kind}")

    # output buffers
    for port, kind in BUFFERS.items():
        if kind not in kit:
            sys.exit(f"error: {kind} is not a kit cell")
        if kind not in used:
            used.append(kind)
        pins, _ = kit[kind]
        wiring = {"A": f"{port}_logic", "X": port, "VDD": "vdd", "VSS": "vss"}
        instances.append(f"xbuf_{port} {' '.join(wiring[pin] for pin in pins)} {kind}")

    nets = sorted({node for line in instances for node in line.split()[1:-1]} - {"vdd", "vss"})

    lines.append(f".subckt scrib_seq {' '.join(PORTS)} vdd vss")
    lines.extend(instances)
    lines.append("")
    lines.append("* wire estimates")
    for net in nets:
        lines.append(f"cw_{net} {net} vss {WIRE_FF:g}f")
    lines.append(".ends")

    if with_cells:
        lines.append("")
        lines.append("* kit cells, copied from the kit's netlist at build time")
        for kind in used:
            lines.append(kit[kind][1])

    with open(out_path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"{out_path}: {len(instances)} cells of {len(used)} kinds: {' '.join(sorted(used))}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--json", default="build/scrib_seq.json")
    parser.add_argument("--out", default="build/scrib_seq.spice")
    parser.add_argument("--with-cells", action="store_true", help="append the kit subcircuits that are used")
    args = parser.parse_args()
    build(args.json, args.out, args.with_cells)


if __name__ == "__main__":
    main()
