"""LVS of the core by the kit's KLayout deck, with taps as wires and the isolbox's ring on its NWell.

signoff's own schematic reader refuses the isolbox, so this is the core's LVS until it takes it.
The kit's deck extracts the flat layout and reads the schematic. Its comparison cannot match as
it stands, for two reasons that we mend on the extracted side before comparing again:
- a ptap1 is a device between the tie and the substrate, where the schematic has one net;
- the deck never joins nBuLay to NWell, so the isolbox's ring terminal (I) is a net of its own.
We join the I terminal to the net of the NWell that lies on its nBuLay, found by probing the
layout there, so a ring left unconnected in the layout still fails.
"""

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db

GDS = Path("build/gds/scrib_core.gds")
SCHEMATIC = Path("build/lvs/scrib_core.spice")
RUN = Path("build/lvs/kit")
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "lvs"
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)
TAPS = ("ptap1", "ntap1")
CONT, NBULAY = (6, 0), (32, 0)


def run_deck(top):
    RUN.mkdir(parents=True, exist_ok=True)
    with open(RUN / "deck.log", "w") as log:
        subprocess.run([PYTHON, str(KIT / "run_lvs.py"), f"--layout={GDS}", f"--netlist={SCHEMATIC}",
                        f"--topcell={top}", f"--run_dir={RUN}", "--run_mode=flat"],
                       stdout=log, stderr=subprocess.STDOUT, check=False)
    lvsdb = RUN / f"{top}.lvsdb"
    if not lvsdb.exists():
        raise SystemExit(f"the kit's deck wrote no {lvsdb}; see {RUN / 'deck.log'}")
    return lvsdb


def layers_on(lvs, drawn):
    """The deck's layers that lie wholly on the drawn shapes of one GDS layer, largest first."""
    layout = db.Layout()
    layout.read(str(GDS))
    top = layout.top_cell()
    shapes = db.Region(top.begin_shapes_rec(layout.find_layer(*drawn))).merged()
    inside = [lvs.layer_by_index(index) for index in lvs.layer_indexes()]
    inside = [region for region in inside if not region.is_empty() and (region - shapes).is_empty()]
    if not inside:
        raise SystemExit(f"no layer of the deck's database lies on the drawn {drawn[0]}/{drawn[1]}")
    return sorted(inside, key=lambda region: -region.area())


def inner_point(region):
    for polygon in region.each():
        for piece in polygon.decompose_trapezoids():
            return piece.bbox().center()
    return None


def mend(lvs, circuit):
    """Join the nets across taps and isolbox rings; gives lines on what was joined."""
    notes = []
    buried = layers_on(lvs, NBULAY)
    contacts = layers_on(lvs, CONT)[0]
    # joined nets carry every name they took in, so notes give the names before any join
    names = {net.cluster_id: net.expanded_name() for net in circuit.each_net()}
    for device in list(circuit.each_device()):
        kind = device.device_class().name.lower()
        if kind in TAPS:
            first, second = (device.net_for_terminal(index) for index in (0, 1))
            circuit.remove_device(device)
            if first and second and first.cluster_id != second.cluster_id:
                circuit.join_nets(first, second)
        elif kind == "isolbox":
            # the ring is the smallest nBuLay piece of the I net, and its contacts are the ring's ties
            ring = device.net_for_terminal(1)
            pieces = [lvs.shapes_of_net(ring, region, True) for region in buried]
            pieces = [piece for piece in pieces if not piece.is_empty()]
            point = inner_point(contacts & min(pieces, key=lambda piece: piece.area())) if pieces else None
            tie = lvs.probe_net(contacts, point) if point else None
            target = circuit.net_by_name(tie.name) if tie and tie.name else None
            if target is None:
                notes.append(f"isolbox {device.expanded_name()}: no named net ties its ring")
                continue
            notes.append(f"isolbox {device.expanded_name()}: ring {ring.expanded_name()} tied to {names.get(target.cluster_id, target.expanded_name())}")
            circuit.join_nets(target, ring)
    return notes


def drop_dummies(circuit):
    dropped = 0
    for device in list(circuit.each_device()):
        nets = {device.net_for_terminal(terminal.id()).cluster_id for terminal in device.device_class().terminal_definitions()
                if device.net_for_terminal(terminal.id())}
        if len(nets) <= 1:
            circuit.remove_device(device)
            dropped += 1
    return dropped


def main():
    top = "scrib_core"
    lvs = db.LayoutVsSchematic()
    lvsdb = run_deck(top)
    lvs.read(str(lvsdb))
    layout, reference = lvs.netlist(), lvs.reference
    if not list(reference.each_circuit()):
        raise SystemExit("the kit's deck read no circuit from the schematic")
    circuit = layout.circuit_by_name(top)
    notes = mend(lvs, circuit)
    dummies = drop_dummies(circuit)

    # the flat layout against the flattened schematic
    for name in [c.name for c in reference.each_circuit() if c.name.lower() != top]:
        reference.flatten_circuit(reference.circuit_by_name(name))
    for netlist in (layout, reference):
        netlist.combine_devices()
        netlist.purge_nets()

    comparer = db.NetlistComparer()
    comparer.same_circuits(circuit, reference.circuit_by_name(top.upper()) or reference.circuit_by_name(top))
    for layout_class in layout.each_device_class():
        match = reference.device_class_by_name(layout_class.name.upper()) or reference.device_class_by_name(layout_class.name)
        if match:
            comparer.same_device_classes(layout_class, match)
    logger = Mismatches()
    comparer.on_mismatch = None
    matched = comparer.compare(layout, reference, logger)

    print("\n".join(notes))
    print(f"dummies dropped = {dummies}")
    devices = sum(1 for _ in circuit.each_device())
    print(f"devices compared = {devices}")
    for line in logger.lines[:40]:
        print(line)
    print(f"lvs {'matches' if matched else 'does not match'}")
    return 0 if matched else 1


class Mismatches(db.GenericNetlistCompareLogger):
    def __init__(self):
        self.lines = []

    def device_mismatch(self, first, second, message):
        self.lines.append(f"device {first and first.expanded_name()} against {second and second.expanded_name()} {message}")

    def net_mismatch(self, first, second, message):
        self.lines.append(f"net {first and first.expanded_name()} against {second and second.expanded_name()} {message}")

    def pin_mismatch(self, first, second, message):
        self.lines.append(f"pin {first and first.expanded_name()} against {second and second.expanded_name()} {message}")

    def circuit_mismatch(self, first, second, message):
        self.lines.append(f"circuit {first and first.name} against {second and second.name} {message}")


if __name__ == "__main__":
    sys.exit(main())
