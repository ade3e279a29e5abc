"""Draws scrib_core into build/gds/scrib_core.gds from the sizes in the netlists."""

import math
import sys
from pathlib import Path

import gdstk

from layout import kit
from layout.block import Block, um
from scrib import netlist

SPICE = Path("spice")
OUT = Path("build/gds/scrib_core.gds")
SCHEMATIC = Path("build/lvs/scrib_core.spice")


def instances(subckt):
    return {instance.name: instance for instance in subckt.instances}


# bootstrapped switch

def bsw(subckt):
    devices = instances(subckt)
    nets = ["vss", "phib", "b", "a", "g", "tap", "cb", "xk", "mid", "x", "ct", "vdd", "phi"]
    block = Block("scrib_bsw", nets)
    block.ptap("vss")
    for name in ["xmsw", "xmin", "xmbot", "xmxg", "xmxk", "xmxc", "xmdl"]:
        block.mos(devices[name])
    block.ptap("vss")
    block.isolated(devices["xmdu"], devices["xiso"])
    block.ptap("vss")

    # PMOS on the top plate's well, then on VDD, clear of the NMOS stubs
    block.x["p"] = block.x["n"]
    for name in ["xmchg", "xmtop"]:
        block.mos(devices[name])
    block.ntap("ct")
    block.new_well()
    for name in ["xmxp", "xmmid"]:
        block.mos(devices[name])
    block.ntap("vdd")

    block.cmim(devices["xcboot"], 0.0, block.top + 2.0)
    return block.finish(subckt.ports)


def amp(subckt):
    devices = instances(subckt)
    nets = ["vss", "enb", "vbn", "tail", "sin", "sfb", "in", "en", "out", "mirror", "vdd"]
    block = Block("scrib_amp", nets)
    block.ptap("vss")
    for name in ["xenn", "xpdn", "xtail", "xdegin", "xin", "xfb", "xdegfb"]:
        block.mos(devices[name])
        block.ptap("vss")
    block.x["p"] = 0.0
    block.ntap("vdd")
    for name in ["xenp", "xpup", "xpd", "xpo"]:
        block.mos(devices[name])
        block.ntap("vdd")
    return block.finish(subckt.ports)


def preset(subckt):
    devices = instances(subckt)
    block = Block("scrib_core_preset", ["vss", "preset", "a", "in", "b", "preset_b", "vdd"])
    block.ptap("vss")
    for name in ["xpre_an", "xpre_bn", "xpre_in"]:
        block.mos(devices[name])
    block.ptap("vss")
    block.x["p"] = block.x["n"]
    block.ntap("vdd")
    for name in ["xpre_ap", "xpre_bp", "xpre_ip"]:
        block.mos(devices[name])
    block.ntap("vdd")
    return block.finish(["vss", "preset", "a", "in", "b", "vdd"])


def capacitors(subckt):
    devices = instances(subckt)
    block = Block("scrib_core_caps", ["vss", "r1", "r2", "a", "b", "out"])
    x = 0.0
    for name in ["xcr1", "xc2", "xcb", "xc1", "xcr2"]:
        x = round(block.cmim(devices[name], x, block.top + 2.0)[0] + 3.0, 2)
    block.x["n"] = block.x["p"] = x
    return block.finish(["vss", "r1", "r2", "a", "b", "out"])


def core(subckts):
    top = subckts["scrib_core"]
    devices = instances(top)
    switch = bsw(subckts["scrib_bsw"])
    amplifier = amp(subckts["scrib_amp"])
    presets = preset(top)
    caps = capacitors(top)
    nets = ["vss", "vdd", "in", "r1", "a", "r2", "b", "out", "phi1", "phi1b", "phi2", "phi2b", "preset", "en", "vbn"]
    cell = gdstk.Cell("scrib_core")
    tracks = {net: 0.35 + kit.PITCH * index for index, net in enumerate(nets)}
    channel_top = 0.35 + kit.PITCH * len(nets)
    reach = {net: [] for net in nets}

    def place(block, x, below, mapping):
        (bx0, by0), (bx1, by1) = block.cell.bounding_box()
        y = round((-1.0 - by1) if below else (channel_top + 1.0 - by0), 2)
        x = round(x - bx0, 2) + bx0
        cell.add(gdstk.Reference(block.cell, (round(x - bx0, 2), y)))
        for port, (px, py) in block.ports.items():
            net = mapping[port]
            gx, gy = round(x - bx0 + px, 3), round(y + py, 3)
            kit.wire(cell, "metal4", gx, gy, gx, tracks[net])
            kit.via(cell, "metal3", gx, tracks[net], along="x")
            reach[net].append(gx)
        return x + (bx1 - bx0) + 2.0

    x = 0.0
    for name in ["xs1", "xs2", "xs3", "xs4"]:
        x = place(switch, x, True, dict(zip(subckts["scrib_bsw"].ports, devices[name].nodes)))
    x = place(presets, x, True, {net: net for net in presets.ports})
    x = place(amplifier, 0.0, False, dict(zip(subckts["scrib_amp"].ports, devices["xamp"].nodes)))
    place(caps, x, False, {net: net for net in caps.ports})

    left = min(min(xs) for xs in reach.values() if xs) - 1.0
    for net, xs in reach.items():
        kit.wire(cell, "metal3", left, tracks[net], max(xs), tracks[net])
        kit.label(cell, "metal3", net, left + 0.2, tracks[net])
    return cell


def write_schematic():
    """The netlists that LVS compares, without the wire estimates that the drawn core replaces."""
    lines = ["* scrib_core for LVS, written by layout/scrib_core.py"]
    for name in ["scrib_bsw", "scrib_amp", "scrib_core"]:
        text = (SPICE / f"{name}.spice").read_text().splitlines()
        lines += [line for line in text if not line.lower().startswith("cw_")]
    SCHEMATIC.parent.mkdir(parents=True, exist_ok=True)
    SCHEMATIC.write_text("\n".join(lines) + "\n")


def main():
    subckts = {}
    for name in ["scrib_bsw", "scrib_amp", "scrib_core"]:
        subckts.update(netlist.read(SPICE / f"{name}.spice"))
    library = gdstk.Library("scrib", unit=1e-6, precision=1e-9)
    top = core(subckts)
    library.add(top, *top.dependencies(True))
    OUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUT)
    write_schematic()
    (bx0, by0), (bx1, by1) = top.bounding_box()
    print(f"wrote {OUT}, {bx1 - bx0:.1f} um by {by1 - by0:.1f} um")


if __name__ == "__main__":
    sys.exit(main())
