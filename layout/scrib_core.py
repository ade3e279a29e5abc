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
SHIELD = "shield"   # a VSS track on the phases' metal
GUARD = "guard"     # a VSS track on the signals' metal


def instances(subckt):
    return {instance.name: instance for instance in subckt.instances}


# bootstrapped switch

def bsw(subckt):
    devices = instances(subckt)
    # The switch's two sides sit at the two edges of the channel, with a supply track between
    # each side and the phases. The phase edge on a track beside the far side put a signal-dependent
    # charge on the floating node each cycle and took 6 % off the gain.
    # Each track lies beside tracks that move with it or away from the rail it sits on at that
    # edge, so that no coupling pushes a node past a rail (switch stress, doc/failures.rst):
    # phib falls at turn-on beside x, which is high, phi rises beside the gate, which is low, and
    # phi's fall pulls the midpoint away from VDD just before phib lifts it. The phases stay off
    # the tap, which is OUT or IN.
    nets = ["a", "vss", "phib", "x", "xk", "cb", "ct", "g", "phi", "mid", "tap", "vdd", "b"]
    block = Block("scrib_bsw", nets)
    block.ptap("vss")
    # The main switch's near side rises on Metal3, away from the far side's Metal2 stub, which
    # otherwise doubles the coupling between the two sides (0.51 against 0.23 fF in Magic's
    # extraction of the switch alone).
    block.mos(devices["xmsw"], metal3=["a"])
    for name in ["xmin", "xmbot", "xmxg", "xmxk", "xmxc", "xmdl"]:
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

    # the switch's two sides leave furthest apart
    return block.finish(["a", "vss", "phi", "phib", "tap", "vdd", "b"], pitch=1.2)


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

    # input and output leave far apart, with the supplies between them
    return block.finish(["in", "vss", "en", "vbn", "vdd", "out"], pitch=1.5)


def preset(subckt):
    devices = instances(subckt)
    # A's gate, B's gate and the IN side each keep to their own stretch of the block, and A and
    # B leave beside their own devices, so that no stub of one of them crosses a track of another
    # and their tracks never run side by side. The tees and the controls run the whole length.
    nets = ["vss", "hold", "a", "b", "preset", "a_tee", "b_tee", "preset_b", "in", "vdd"]
    block = Block("scrib_core_preset", nets)
    block.ptap("vss")
    for node in ["a", "b"]:
        block.opening(node)
        for name in [f"xpre_{node}n", f"xpre_{node}h"]:
            block.mos(devices[name])
        block.mos(devices[f"xpre_{node}p"])
        block.ntap("vdd")

    # IN side and inverters, NMOS first, past every PMOS stub drawn so far
    block.x["n"] = max(block.x.values())
    block.ptap("vss")
    for name in ["xpre_ain", "xpre_bin"]:
        block.mos(devices[name])
    block.ptap("vss")
    for name in ["xpre_in", "xpre_hn"]:
        block.mos(devices[name])
    block.ptap("vss")
    for name in ["xpre_aip", "xpre_bip", "xpre_ip", "xpre_hp"]:
        block.mos(devices[name])
    block.ntap("vdd")
    return block.finish(["vss", "preset", "in", "vdd"])


def units(subckt):
    """Unit capacitors of the array by capacitor, as the netlist lists them, and the unit side."""
    return netlist.array_units(subckt)


def arrangement(parts, columns, rows):
    """Slots of the inner grid by capacitor and unit index.

    C1 fills the two outer rows at each end, CB the rows beside the middle one, and CR1, CR2 and
    C2 sit in the middle row. C1 and CB are placed around the centre but are not point-symmetric:
    C1 has more slots than units, and the slot of CB above CR1 holds a dummy, because R1 must not
    see B on both sides. Their centroids therefore lie near the array's, not on it. Each group's
    units touch, so that bridges on their own plates join them and only one wire a group leaves
    the array.
    """
    middle = rows // 2
    centre = columns // 2
    plan = {}
    c1_slots = [(column, row) for row in (0, 1, rows - 2, rows - 1) for column in range(columns)]
    cb_slots = [(column, middle - 1) for column in range(columns - 1)]
    cb_slots += [(column, middle + 1) for column in range(1, columns) if column != centre - 1]
    single = {"xcr1": (centre - 1, middle), "xcr2": (centre, middle), "xc2": (centre + 1, middle)}
    for name, slots in (("xc1", c1_slots), ("xcb", cb_slots)):
        count = len(parts[name][1])
        if count > len(slots):
            raise ValueError(f"{name}: {count} units do not fit the array")
        for index in range(count):
            plan[slots[index]] = (name, index)
    for name, slot in single.items():
        if len(parts[name][1]) != 1:
            raise ValueError(f"{name} must be one unit")
        plan[slot] = (name, 0)
    return plan


SIGNALS = ["a", "b", "r1", "r2", "out"]
GUARDED = ["r1"]


class Cell:
    """A drawn cell and the Metal4 points, each with its net, where the level above meets it."""

    def __init__(self, cell, ports):
        self.cell, self.ports = cell, ports


def capacitors(subckt):
    unit_side, parts = units(subckt)
    inner = (6, 7)
    plan = arrangement(parts, *inner)
    columns, rows = inner[0] + 2, inner[1] + 2
    cell = gdstk.Cell("scrib_core_caps")
    plate = round(max(max(sides) for _, sides in parts.values()) + 1.2, 3)
    pitch_x, pitch_y = round(plate + 0.6, 3), round(plate + 2.5, 3)
    floor = -0.5

    # units, a ring of dummies around the inner grid
    slots = {}
    for column in range(columns):
        for row in range(rows):
            entry = plan.get((column - 1, row - 1))
            if entry is None:
                nets, side = ("vss", "vss"), unit_side
            else:
                nets, sides = parts[entry[0]]
                nets, side = tuple(nets), sides[entry[1]]
            x0, bottom = round(column * pitch_x, 3), round(2.0 + row * pitch_y, 3)
            slots[column, row] = unit_cap(cell, nets, side, unit_side, x0, bottom)

    # bridges between touching units of one net, and the groups that they make
    group = {slot: slot for slot in slots}

    def find(slot):
        while group[slot] != slot:
            slot = group[slot]
        return slot

    for (column, row), unit in slots.items():
        for neighbour in ((column + 1, row), (column, row + 1)):
            other = slots.get(neighbour)
            if other is None:
                continue
            along = neighbour[1] == row
            if unit["nets"][0] == other["nets"][0] != "vss":
                bridge(cell, "topmetal1", unit["top"], other["top"], along, 1.64)
                group[find(neighbour)] = find((column, row))
            if unit["nets"][1] == other["nets"][1]:
                bridge(cell, "metal5", unit["plate"], other["plate"], along, 2.0, right=True)

    # One island or via a group, each on its own Metal4 line down to the floor. The most
    # constrained group chooses first, and each takes the unit of its lowest row that lies
    # furthest from the lines of other nets.
    top_groups, bottom_groups = {}, {}
    for slot, unit in slots.items():
        if unit["nets"][0] != "vss":
            top_groups.setdefault(find(slot), []).append(slot)
        bottom_groups.setdefault((unit["nets"][1], find_plate(slots, slot)), []).append(slot)
    wanted = []
    for members in top_groups.values():
        low = min(row for _, row in members)
        # whole units first, a trimmed one only where the lowest row has no whole unit
        lowest = [m for m in members if m[1] == low]
        whole = [m for m in lowest if slots[m]["side"] >= unit_side]
        wanted.append(("top", slots[members[0]]["nets"][0], whole or lowest))
    for (net, _), members in bottom_groups.items():
        low = min(row for _, row in members)
        wanted.append(("bottom", net, [m for m in members if m[1] == low]))
    ports = []

    def line_x(kind, unit, shift):
        if kind == "top":
            return round(unit["top"][0] + 0.82 + 0.6 * shift, 3)
        return round(unit["x0"] + plate - 0.35 - 0.6 * shift, 3)

    def fits(kind, unit, shift):
        """The island lies on its own top plate and clears the Metal5 strap that bridge() draws at
        the right of the bottom plate (0.21 um, M5.b); a line from below lies on its own plate. A
        trimmed unit is narrower than the others, so not every shift fits it."""
        x = line_x(kind, unit, shift)
        if kind == "top":
            return x + 0.82 <= unit["top"][2] and x + 0.31 + 0.21 <= unit["plate"][2] - 0.2 - 2.0
        return unit["plate"][0] + 0.31 <= x <= unit["plate"][2] - 0.31

    def room(kind, net, choice):
        x = line_x(kind, slots[choice[0]], choice[1])
        space = 1.2 if net in GUARDED else 0.6
        clear = all(abs(x - other_x) >= (1.2 if other in GUARDED else space) for other, other_x, _ in ports)
        return clear, min([abs(x - other_x) for other, other_x, _ in ports if other != net] or [1e9]), -choice[1]

    guards = []
    for kind, net, candidates in sorted(wanted, key=lambda w: (len(w[2]), w[1])):
        choices = [(slot, shift) for slot in sorted(candidates) for shift in range(4) if fits(kind, slots[slot], shift)]
        if not choices:
            raise ValueError(f"no unit of {net} can take its line")
        slot, shift = max(choices, key=lambda c: room(kind, net, c))
        if not room(kind, net, (slot, shift))[0]:
            raise ValueError(f"no free Metal4 line for {net}")
        unit = slots[slot]
        x = line_x(kind, unit, shift)
        if kind == "top":
            island(cell, unit, x, tie=False)
            start_y = unit["bottom"] - 1.3
        else:
            start_y = unit["bottom"] + 0.3
        kit.via(cell, "metal4", x, start_y)
        kit.wire(cell, "metal4", x, start_y, x, floor)
        ports.append((net, x, floor))
        if net in GUARDED:
            guards.append((x, start_y))

    # VSS lines beside R1's line, which otherwise passes B's and A's for the depth of the array
    for x, top in guards:
        for side in (-0.6, 0.6):
            if any(abs(x + side - other_x) < 0.6 for _, other_x, _ in ports):
                raise ValueError(f"no room for a guard line beside the line at {x}")
            kit.wire(cell, "metal4", x + side, top, x + side, floor)
            ports.append(("vss", round(x + side, 3), floor))
    for net, x, y in ports:
        kit.text(cell, "metal4", net, x, y)

    # dummies tie their top plates to their bottom plates
    for unit in slots.values():
        if unit["nets"] == ("vss", "vss"):
            island(cell, unit, round(unit["top"][0] + 0.82, 3), tie=True)
    return Cell(cell, ports)


def find_plate(slots, slot):
    """The lowest, leftmost unit reached from slot over bottom plates of its own net."""
    net = slots[slot]["nets"][1]
    seen, todo = {slot}, [slot]
    while todo:
        column, row = todo.pop()
        for neighbour in ((column + 1, row), (column - 1, row), (column, row + 1), (column, row - 1)):
            if neighbour in slots and neighbour not in seen and slots[neighbour]["nets"][1] == net:
                seen.add(neighbour)
                todo.append(neighbour)
    return min(seen, key=lambda s: (s[1], s[0]))


def unit_cap(cell, nets, side, unit_side, x0, bottom):
    """One cap_cmim of the array; gives its plates' boxes for bridges and connections."""
    side = round(side, 3)
    cap = kit.pcell("cmim", w=f"{side:.3f}u", l=f"{side:.3f}u")
    mim_x = round(x0 + 0.6 + (unit_side - side) / 2, 3) if side < unit_side else x0 + 0.6
    mim_x = round(mim_x / 0.005) * 0.005
    cell.add(gdstk.Reference(cap, (mim_x, bottom + 0.6)))
    top = kit.boxes(cap, "topmetal1")[0]
    top = (mim_x + top[0], bottom + 0.6 + top[1], mim_x + top[2], bottom + 0.6 + top[3])
    plate = (mim_x - 0.6, bottom, mim_x + side + 0.6, bottom + side + 1.2)
    return {"nets": nets, "x0": x0, "bottom": bottom, "side": side, "top": tuple(round(v, 3) for v in top),
            "plate": tuple(round(v, 3) for v in plate)}


def bridge(cell, layer, first, second, along, width, right=False):
    """A strap between the facing sides of two plates, kept clear of the islands on their left."""
    if along:
        low, high = max(first[1], second[1]), min(first[3], second[3])
        y0 = kit.snap((low + high) / 2 - width / 2)
        kit.rect(cell, layer, first[2] - 0.1, y0, second[0] + 0.1, y0 + width)
    else:
        low, high = max(first[0], second[0]), min(first[2], second[2])
        x0 = kit.snap(high - 0.2 - width) if right else kit.snap((low + high) / 2 - width / 2)
        kit.rect(cell, layer, x0, first[3] - 0.1, x0 + width, second[1] + 0.1)


def island(cell, unit, x, tie):
    """The top plate taken down to a Metal5 island below the unit, or onto its own bottom plate."""
    bottom = unit["bottom"]
    kit.rect(cell, "metal5", x - 0.31, bottom - 1.5, x + 0.31, bottom if tie else bottom - 0.3)
    kit.rect(cell, "topvia1", x - 0.21, bottom - 0.82, x + 0.21, bottom - 0.4)
    kit.rect(cell, "topmetal1", x - 0.82, bottom - 1.24, x + 0.82, unit["top"][1] + 0.1)


def core(subckts):
    top = subckts["scrib_core"]
    devices = instances(top)
    switch = bsw(subckts["scrib_bsw"])
    amplifier = amp(subckts["scrib_amp"])
    presets = preset(top)
    caps = capacitors(top)
    # Phases on their own metal at the switch side, each beside VSS shields on that metal, then
    # the supplies with the bias between them, then the signals with an empty track or two between
    # them (None), A and B furthest away. With the four phases side by side, a phase's edge put
    # 17 fF of coupling onto its complement and pushed it 100 mV outside the rails.
    # A VSS track on the signals' metal lies between IN and R1 below and A and B above, because
    # any coupling from IN or R1 to A or B bypasses the filter and sets a floor in its stopband.
    order = [SHIELD, "phi1", SHIELD, "phi1b", SHIELD, "phi2", SHIELD, "phi2b", SHIELD,
             "vss", "vbn", "vdd", "en", "preset", None, None,
             "in", None, None, "r1", None, GUARD, None, "out", None, None, "r2", None, None, None, "a", None, None, None, "b"]
    cell = gdstk.Cell("scrib_core")
    heights = [(net, round(0.35 + kit.PITCH * index, 3)) for index, net in enumerate(order)]
    tracks = {net: y for net, y in heights if net and net not in (SHIELD, GUARD)}
    shields = [y for net, y in heights if net == SHIELD]
    guard = [y for net, y in heights if net == GUARD][0]
    channel_top = 0.35 + kit.PITCH * len(order)
    reach = {net: [] for net in tracks}
    rising = []

    def place(block, x, below, mapping, floor=None):
        (bx0, by0), (bx1, by1) = block.cell.bounding_box()
        y = round((-1.0 - by1) if below else ((floor or channel_top) + 1.0 - by0), 2)
        order = list(tracks)

        # a block above moves right until none of its stubs crosses one from below
        ports = [(port, px, py) for port, (px, py) in block.ports.items()] if isinstance(block.ports, dict) else block.ports
        for _ in range(4000):
            offset = round(x - bx0, 2)
            clear = below or all(abs(offset + px - sx) >= 0.55 or tracks[mapping[port]] > track
                                 for port, px, py in ports for sx, track in rising)
            if clear:
                break
            x += 0.05
        cell.add(gdstk.Reference(block.cell, (offset, y)))
        for port, px, py in ports:
            net = mapping[port]
            gx, gy = round(offset + px, 3), round(y + py, 3)
            if below:
                rising.append((gx, tracks[net]))
            kit.wire(cell, "metal4", gx, gy, gx, tracks[net])
            kit.via(cell, "metal4" if net in PHASES else "metal3", gx, tracks[net], along="x")
            if net == "vss" and below:
                # each VSS stub from below rises through the phase shields and ties them on its
                # way, and goes on to the guard track
                for y_shield in shields:
                    kit.via(cell, "metal4", gx, y_shield, along="x")
                kit.wire(cell, "metal4", gx, tracks[net], gx, guard)
                kit.via(cell, "metal3", gx, guard, along="x")
            reach[net].append(gx)
        return offset + bx1 + 2.0, y + by1

    # the preset block leaves IN at its right end, next to the input switch, so that IN's track stays short
    x = place(presets, 0.0, True, {net: net for net in presets.ports})[0]
    for name in ["xs1", "xs2", "xs3", "xs4"]:
        x = place(switch, x, True, dict(zip(subckts["scrib_bsw"].ports, devices[name].nodes)))[0]

    # the amplifier sits on the array and comes down beside it
    array_top = place(caps, 0.0, False, {net: net for net, _, _ in caps.ports})[1]
    place(amplifier, 0.0, False, dict(zip(subckts["scrib_amp"].ports, devices["xamp"].nodes)), floor=array_top + 1.0)

    for y_shield in shields:
        kit.wire(cell, "metal5", min(reach["vss"]), y_shield, max(reach["vss"]), y_shield)
    signals = [x for net in SIGNALS + ["in"] for x in reach[net]]
    kit.wire(cell, "metal3", min(signals + reach["vss"]), guard, max(signals + reach["vss"]), guard)
    for net, xs in reach.items():
        layer = "metal5" if net in PHASES else "metal3"
        # a net with one stub still gets a track long enough for the metal's area rule
        kit.wire(cell, layer, min(xs), tracks[net], max(max(xs), min(xs) + 0.8), tracks[net])
        kit.label(cell, layer, net, min(xs), tracks[net])
    return cell


# kit devices as the kit's LVS deck reads them, by element letter
ELEMENTS = {"sg13_lv_nmos": "m", "sg13_lv_pmos": "m", "cap_cmim": "c", "isolbox": "d"}


def write_schematic():
    """The netlists that LVS compares, without the wire estimates that the drawn core replaces.

    Kit devices are written as elements (m, c, d) rather than subcircuit calls, because the kit's
    KLayout reader takes every x line as a call of a subcircuit.
    """
    lines = ["* scrib_core for LVS, written by layout/scrib_core.py"]
    for name in ["scrib_bsw", "scrib_amp", "scrib_core"]:
        for line in netlist.logical_lines((SPICE / f"{name}.spice").read_text()):
            words = line.split()
            if words[0].lower().startswith("cw_"):
                continue
            model = [word for word in words if "=" not in word][-1].lower()
            if words[0][0].lower() == "x" and model in ELEMENTS:
                words[0] = ELEMENTS[model] + words[0]
            lines.append(" ".join(words))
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
