"""Draws scrib_core into build/gds/scrib_core.gds from the sizes in the netlists."""

import math
import sys
from pathlib import Path

import gdstk

from layout import kit, rules
from layout.block import Block, um
from scrib import netlist

SPICE = Path("spice")
OUT = Path("build/gds/scrib_core.gds")
SCHEMATIC = Path("build/lvs/scrib_core.spice")
PHASES = ("phi1", "phi1b", "phi2", "phi2b")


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


def segments(instance, fingers=2):
    """Copies of a multi-finger device with `fingers` fingers each, which LVS merges back."""
    ng = int(instance.params.get("ng", "1"))
    if ng % fingers:
        raise ValueError(f"{instance.name}: {ng} fingers do not split into {fingers}")
    width = um(instance.params["w"]) * fingers / ng
    params = dict(instance.params, w=f"{width:.3f}u", ng=str(fingers))
    return [netlist.Instance(f"{instance.name}_{index}", instance.nodes, instance.model, params) for index in range(ng // fingers)]


def dummy(like, net):
    """A device of like's length and finger with every terminal on net, dropped by LVS."""
    finger = um(like.params["w"]) / int(like.params.get("ng", "1"))
    return netlist.Instance(f"{like.name}_dummy", [net] * 4, like.model, {"w": f"{finger:.3f}u", "l": like.params["l"], "ng": "1"})


def interleave(first, second):
    """Two lists of segments in slots that are point-symmetric for each of them."""
    total = len(first) + len(second)
    pairs = total // 2
    odd, even = (first, second) if len(first) % 2 else (second, first)
    slots = [None] * total
    if total % 2:
        if len(odd) % 2 == 0:
            raise ValueError("an odd row needs one device with an odd count")
        slots[pairs] = odd.pop()
    share = len(first) // 2
    chosen = {round((k + 0.5) * pairs / share - 0.5) for k in range(share)} if share else set()
    first, second = list(first), list(second)
    for pair in range(pairs):
        source = first if pair in chosen else second
        slots[pair], slots[total - 1 - pair] = source.pop(), source.pop()
    return slots


def amp(subckt):
    devices = instances(subckt)
    nets = ["vss", "enb", "vbn", "tail", "sin", "sfb", "in", "en", "out", "mirror", "vdd"]
    block = Block("scrib_amp", nets)

    def row(items, tap, every=4):
        # a tie every few segments keeps every N+ area within reach of LU.b
        for index, item in enumerate(items):
            if index and index % every == 0:
                tap()
            block.mos(item)
        tap()

    block.ptap("vss")
    row([devices["xenn"], devices["xpdn"]], lambda: block.ptap("vss"))
    row([devices["xtail"]], lambda: block.ptap("vss"))
    legs = interleave(segments(devices["xdegin"]), segments(devices["xdegfb"]))
    row([dummy(legs[0], "vss"), *legs, dummy(legs[0], "vss")], lambda: block.ptap("vss"))
    pair = interleave(segments(devices["xin"]), segments(devices["xfb"]))
    row([dummy(pair[0], "vss"), *pair, dummy(pair[0], "vss")], lambda: block.ptap("vss"))

    block.x["p"] = 0.0
    block.ntap("vdd")
    row([devices["xenp"], devices["xpup"]], lambda: block.ntap("vdd"))
    mirror = interleave(segments(devices["xpd"]), segments(devices["xpo"]))
    row([dummy(mirror[0], "vdd"), *mirror, dummy(mirror[0], "vdd")], lambda: block.ntap("vdd"))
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


def units(subckt):
    """Unit capacitors of the array by capacitor, as the netlist lists them."""
    parts = {}
    for instance in subckt.instances:
        if instance.model == "cap_cmim":
            nets, sides = parts.setdefault(netlist.base_name(instance.name), (instance.nodes[:2], []))
            sides.append(um(instance.params["w"]))
    unit_side = parts["xcr1"][1][0]
    return unit_side, parts


def centroid(parts, columns, rows):
    """Slots of a columns x rows grid, filled in point-symmetric pairs around its centre."""
    centre = ((columns - 1) / 2, (rows - 1) / 2)
    slots = [(i, j) for i in range(columns) for j in range(rows)]
    pairs = []
    for slot in sorted(slots, key=lambda s: (abs(s[0] - centre[0]) + abs(s[1] - centre[1]), s)):
        mirror = (columns - 1 - slot[0], rows - 1 - slot[1])
        if not any(slot in pair for pair in pairs):
            pairs.append((slot, mirror))
    layout = {}

    # the two branch capacitors share the pair nearest the centre, C2 takes the next
    first = pairs.pop(0)
    layout[first[0]], layout[first[1]] = ("xcr1", 0), ("xcr2", 0)
    second = pairs.pop(0)
    layout[second[0]] = ("xc2", 0)
    layout[second[1]] = None
    big = [name for name in ["xcb", "xc1"]]
    counts = {name: len(parts[name][1]) for name in big}
    need = {name: (counts[name] + 1) // 2 for name in big}
    total = sum(need.values())
    if total > len(pairs):
        raise ValueError("capacitor array too small")

    # spread the CB pairs evenly among the C1 pairs
    cb_at = {int((k + 0.5) * total / need["xcb"]) for k in range(need["xcb"])}
    placed = {name: 0 for name in big}
    for index, pair in enumerate(pairs[:total]):
        name = "xcb" if index in cb_at else "xc1"
        for slot in pair:
            if placed[name] < counts[name]:
                layout[slot] = (name, placed[name])
                placed[name] += 1
            else:
                layout[slot] = None
    for pair in pairs[total:]:
        for slot in pair:
            layout[slot] = None
    return layout


class Cell:
    """A drawn cell and the Metal4 points where the level above meets its nets."""

    def __init__(self, cell, ports):
        self.cell, self.ports = cell, ports


SIGNALS = ["a", "b", "r1", "r2", "out"]


def capacitors(subckt):
    """The array: rows of units, each row over a channel of its nets with VSS between them,
    and the channels joined by Metal4 lines on the left, again with VSS between them."""
    unit_side, parts = units(subckt)
    inner = (6, 7)
    layout = centroid(parts, *inner)
    columns, rows = inner[0] + 2, inner[1] + 2
    cell = gdstk.Cell("scrib_core_caps")
    plate = max(max(sides) for _, sides in parts.values()) + 1.2
    pitch_x = round(plate + 0.6, 3)
    width = columns * pitch_x

    grid = {}
    for column in range(columns):
        for row in range(rows):
            slot = (column - 1, row - 1)
            entry = layout.get(slot) if 0 <= slot[0] < inner[0] and 0 <= slot[1] < inner[1] else None
            if entry is None:
                grid[column, row] = (("vss", "vss"), unit_side)
            else:
                nets, sides = parts[entry[0]]
                grid[column, row] = (tuple(nets), sides[entry[1]])

    # each row's channel, top track first; mirrored rows get the same height
    channels = []
    for row in range(rows):
        present = [net for net in SIGNALS if any(net in grid[column, row][0] for column in range(columns))]
        channels.append(["vss"] + [track for net in present for track in (net, "vss")])
    heights = [len(channel) * kit.PITCH for channel in channels]
    heights = [max(height, heights[rows - 1 - row]) for row, height in enumerate(heights)]

    verticals = ["vss", "a", "vss", "b", "vss", "r1", "vss", "r2", "vss", "out", "vss"]
    vertical_x = [round(-0.8 - 0.6 * index, 3) for index in range(len(verticals))]
    first_x = {net: vertical_x[verticals.index(net)] for net in set(verticals)}
    reach = {index: [] for index in range(len(verticals))}
    y = 0.0
    for row in range(rows):
        top = y + heights[row]
        tracks = [(net, round(top - 0.25 - kit.PITCH * index, 3)) for index, net in enumerate(channels[row])]
        bottom = round(top + 1.8, 3)
        stubs = []
        for column in range(columns):
            nets, side = grid[column, row]
            stubs += unit_cap(cell, nets, side, unit_side, round(column * pitch_x, 3), bottom, plate)
        for net, x, y_from in stubs:
            track = next(track_y for track_net, track_y in tracks if track_net == net)
            kit.wire(cell, "metal4", x, y_from, x, track)
            kit.via(cell, "metal3", x, track, along="x")
        for index, (net, track_y) in enumerate(tracks):
            if net == "vss":
                left = vertical_x[-1] if index == 0 else first_x["vss"]
                kit.wire(cell, "metal3", left, track_y, width, track_y)
                for column, name in enumerate(verticals):
                    if name == "vss" and (index == 0 or column == 0):
                        kit.via(cell, "metal3", vertical_x[column], track_y, along="x")
                        reach[column].append(track_y)
            else:
                right = max(x for stub_net, x, _ in stubs if stub_net == net)
                kit.wire(cell, "metal3", first_x[net], track_y, right, track_y)
                kit.via(cell, "metal3", first_x[net], track_y, along="x")
                reach[verticals.index(net)].append(track_y)
        y = bottom + plate + 0.6

    ports = {}
    floor = -1.0
    for index, net in enumerate(verticals):
        kit.wire(cell, "metal4", vertical_x[index], floor, vertical_x[index], max(reach[index]))
        if net not in ports:
            ports[net] = (vertical_x[index], floor)
    return Cell(cell, ports)


def unit_cap(cell, nets, side, unit_side, x0, bottom, plate):
    """One cap_cmim of the array with its top plate brought down through an island; gives the
    points where its two plates meet Metal4."""
    top_net, bottom_net = nets
    side = round(side, 3)
    cap = kit.pcell("cmim", w=f"{side:.3f}u", l=f"{side:.3f}u")
    island_x = round(x0 + 1.6, 3)
    bottom_x = round(x0 + plate - 0.35, 3)
    mim_x = x0 + 0.6 if side >= unit_side - 1e-6 else round(max(x0 + 0.6, island_x - side / 2), 3)
    cell.add(gdstk.Reference(cap, (mim_x, bottom + 0.6)))
    top_plate = kit.boxes(cap, "topmetal1")[0]
    island_x = max(island_x, round(mim_x + top_plate[0] + 0.82, 3))
    kit.rect(cell, "metal5", island_x - 0.31, bottom - 1.5, island_x + 0.31, bottom - 0.3)
    kit.rect(cell, "topvia1", island_x - 0.21, bottom - 0.82, island_x + 0.21, bottom - 0.4)
    kit.rect(cell, "topmetal1", island_x - 0.82, bottom - 1.24, island_x + 0.82, bottom + 0.6 + top_plate[1] + 0.1)
    if side < unit_side - 1e-6:
        # the trimmed plate reaches its via along the bottom margin
        kit.rect(cell, "metal5", mim_x - 0.6, bottom, bottom_x + 0.2, bottom + 0.6)
    kit.via(cell, "metal4", island_x, bottom - 1.3)
    kit.via(cell, "metal4", bottom_x, bottom + 0.3)
    return [(top_net, island_x, bottom - 1.3), (bottom_net, bottom_x, bottom + 0.3)]


def core(subckts):
    top = subckts["scrib_core"]
    devices = instances(top)
    switch = bsw(subckts["scrib_bsw"])
    amplifier = amp(subckts["scrib_amp"])
    presets = preset(top)
    caps = capacitors(top)
    # phases on their own metal at the switch side, a supply track, and A and B furthest away
    nets = ["phi1", "phi1b", "phi2", "phi2b", "vss", "vdd", "preset", "en", "vbn", "in", "out", "r1", "r2", "a", "b"]
    cell = gdstk.Cell("scrib_core")
    tracks = {net: 0.35 + kit.PITCH * index for index, net in enumerate(nets)}
    channel_top = 0.35 + kit.PITCH * len(nets)
    reach = {net: [] for net in nets}
    rising = []

    def place(block, x, below, mapping, floor=None):
        (bx0, by0), (bx1, by1) = block.cell.bounding_box()
        y = round((-1.0 - by1) if below else ((floor or channel_top) + 1.0 - by0), 2)
        order = list(tracks)

        # a block above moves right until none of its stubs crosses one from below
        for _ in range(4000):
            offset = round(x - bx0, 2)
            clear = below or all(abs(offset + px - sx) >= 0.55 or order.index(mapping[port]) > index
                                 for port, (px, py) in block.ports.items() for sx, index in rising)
            if clear:
                break
            x += 0.05
        cell.add(gdstk.Reference(block.cell, (offset, y)))
        for port, (px, py) in block.ports.items():
            net = mapping[port]
            gx, gy = round(offset + px, 3), round(y + py, 3)
            if below:
                rising.append((gx, order.index(net)))
            kit.wire(cell, "metal4", gx, gy, gx, tracks[net])
            kit.via(cell, "metal4" if net in PHASES else "metal3", gx, tracks[net], along="x")
            reach[net].append(gx)
        return offset + bx1 + 2.0, y + by1

    x = 0.0
    for name in ["xs1", "xs2", "xs3", "xs4"]:
        x = place(switch, x, True, dict(zip(subckts["scrib_bsw"].ports, devices[name].nodes)))[0]
    place(presets, x, True, {net: net for net in presets.ports})

    # the amplifier sits on the array and comes down beside it
    array_top = place(caps, 0.0, False, {net: net for net in caps.ports})[1]
    place(amplifier, 0.0, False, dict(zip(subckts["scrib_amp"].ports, devices["xamp"].nodes)), floor=array_top + 1.0)

    left = min(min(xs) for xs in reach.values() if xs) - 1.0
    for net, xs in reach.items():
        layer = "metal5" if net in PHASES else "metal3"
        kit.wire(cell, layer, left, tracks[net], max(xs), tracks[net])
        kit.label(cell, layer, net, left + 0.2, tracks[net])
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
    lines, failed = rules.report(OUT, "scrib_core")
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
