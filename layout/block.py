"""Rows of kit devices around a channel of Metal3 tracks, one track a net.

NMOS devices sit below the channel and PMOS devices above it, mirrored, so that every
terminal reaches its track with one vertical Metal2 stub and every gate is strapped by a
poly bar on the channel side. Capacitors sit above the channel and come down on Metal4.
"""

import gdstk

from layout import kit
from scrib.netlist import si

GAP = 0.5           # between devices of one row
GROUP_GAP = 1.6     # between PMOS wells of different bodies
BAR = 0.30          # poly bar and gate pad
EDGE = 0.5          # from a row's poly bar to the channel


def um(value):
    return si(value) * 1e6


class Block:
    def __init__(self, name, nets):
        self.cell = gdstk.Cell(name)
        self.tracks = {net: 0.35 + kit.PITCH * index for index, net in enumerate(nets)}
        self.top = 0.35 + kit.PITCH * (len(nets) - 1) + 0.35
        self.stubs = {net: [] for net in nets}
        self.x = {"n": 0.0, "p": 0.0}
        self.wells = []
        self.drawn = []
        self.ports = {}

    # stubs and tracks

    def stub(self, net, x, y, layer="metal2"):
        if net not in self.tracks:
            raise KeyError(f"{self.cell.name}: net {net} has no track")
        track = self.tracks[net]
        if layer == "metal2":
            self.drawn.append((x, net, "n" if y < track else "p"))
        if layer == "metal3":
            # on the tracks' own metal, so only to the first track on its side
            nearest = min(self.tracks.values()) if y < track else max(self.tracks.values())
            if track != nearest:
                raise ValueError(f"{self.cell.name}: a Metal3 stub of {net} would cross other tracks")
            kit.via(self.cell, "metal2", x, y)
            # the Metal2 landing alone would miss the metal's area rule (M2.d)
            kit.rect(self.cell, "metal2", x - kit.WIRE / 2, y - 0.36, x + kit.WIRE / 2, y + 0.36)
            kit.wire(self.cell, layer, x, y, x, track)
        else:
            kit.wire(self.cell, layer, x, y, x, track)
            kit.via(self.cell, "metal2" if layer == "metal2" else "metal3", x, track, along="x")
        self.stubs[net].append(x)

    def opening(self, net, pitch=kit.PITCH + 0.1):
        """A port on Metal4 across both rows at the current end of the block, so that a net can
        leave beside its own devices rather than at the right end."""
        x = round(max(self.x.values()) + pitch, 3)
        self._port(net, x)
        self.x["n"] = self.x["p"] = round(x + pitch, 3)
        return x

    def _port(self, net, x):
        kit.via(self.cell, "metal3", x, self.tracks[net], along="y")
        kit.rect(self.cell, "metal4", x - 0.105, self.tracks[net] - 0.345, x + 0.105, self.tracks[net] + 0.345)
        self.stubs[net].append(x)
        self.ports[net] = (x, self.tracks[net])
        kit.label(self.cell, "metal3", net, x, self.tracks[net])

    def finish(self, ports, pitch=kit.PITCH + 0.1):
        """Draw the tracks and open each port on Metal4 at the right end of the channel."""
        right = max(self.x.values())
        for net in ports:
            right += pitch
            self._port(net, round(right, 3))
        for net, xs in self.stubs.items():
            if xs:
                kit.wire(self.cell, "metal3", min(xs), self.tracks[net], max(xs), self.tracks[net])

                # inner nets are named too, so that every extraction keeps the schematic's names
                if net not in self.ports:
                    kit.text(self.cell, "metal3", net, min(xs), self.tracks[net])
        for group in self.wells:
            x0, y0, x1, y1, _ = group
            kit.rect(self.cell, "nwell", x0, y0, x1, y1)
        return self

    # devices

    def mos(self, instance, body_ok=True, at=None, metal3=()):
        drain, gate, source, body = instance.nodes
        kind = "n" if "nmos" in instance.model else "p"
        ng = int(instance.params.get("ng", "1"))
        device = kit.pcell("nmos" if kind == "n" else "pmos", w=instance.params["w"], l=instance.params["l"], ng=str(ng))
        # narrow devices come as dogbones, so take the extents rather than one box
        active = kit.boxes(device, "activ")
        width, finger = max(b[2] for b in active), max(b[3] for b in active)
        strips = sorted({(b[0], b[2]) for b in kit.boxes(device, "metal1")})
        poly = kit.boxes(device, "gatpoly")
        gates = sorted({(b[0], b[2]) for b in poly})
        poly_end = max(b[3] for b in poly)
        if len(strips) != ng + 1 or len(gates) != ng:
            raise ValueError(f"{instance.name}: PCell gave {len(strips)} strips and {len(gates)} gates")
        pad_x0, pad_x1 = width + 0.22, width + 0.22 + BAR
        terminals = [((pad_x0 + pad_x1) / 2, gate)]
        terminals += [((a + b) / 2, source if index % 2 == 0 else drain) for index, (a, b) in enumerate(strips)]
        x0 = self._clear(kind, terminals) if at is None else at[0]
        sign = 1 if kind == "n" else -1
        y0 = (-EDGE - BAR - poly_end) if kind == "n" else (self.top + EDGE + BAR + poly_end)
        if at is not None:
            y0 = at[1]

        def place(x, y):
            return x0 + x, y0 + sign * y

        self.cell.add(gdstk.Reference(device, (x0, y0), x_reflection=(kind == "p")))
        bar_low, bar_high = poly_end, poly_end + BAR
        self._rect("gatpoly", place(gates[0][0], bar_low), place(pad_x1, bar_high))
        gate_x, gate_y = place((pad_x0 + pad_x1) / 2, (bar_low + bar_high) / 2)
        kit.rect(self.cell, "cont", gate_x - 0.08, gate_y - 0.08, gate_x + 0.08, gate_y + 0.08)
        kit.via(self.cell, "metal1", gate_x, gate_y)
        kit.rect(self.cell, "metal1", gate_x - 0.225, gate_y - 0.105, gate_x + 0.225, gate_y + 0.105)
        self.stub(gate, gate_x, gate_y)
        for index, (strip_x0, strip_x1) in enumerate(strips):
            x, y = place((strip_x0 + strip_x1) / 2, finger / 2)
            kit.via(self.cell, "metal1", x, y)
            kit.rect(self.cell, "metal1", x - 0.105, y - 0.225, x + 0.105, y + 0.225)
            net = source if index % 2 == 0 else drain
            self.stub(net, x, y, layer="metal3" if net in metal3 else "metal2")
        if at is None:
            self.x[kind] = round(x0 + pad_x1 + GAP, 2)
        if kind == "p" and body_ok:
            self._well(body, x0 - 0.31, y0 - sign * (finger + 0.31), x0 + width + 0.31)
        return x0 + pad_x1

    def _clear(self, kind, terminals, limit=4000):
        """First x from the row's end where no stub crosses a stub of the other row."""
        x0 = self.x[kind]
        if kind == "n":
            return x0
        order = list(self.tracks)
        below = [(x, order.index(net)) for x, net, side in self.drawn if side == "n"]
        for _ in range(limit):
            if all(abs(x0 + dx - x) >= 0.55 or order.index(net) > track for dx, net in terminals for x, track in below):
                return round(x0, 2)
            x0 += 0.05
        raise RuntimeError(f"{self.cell.name}: no room for a PMOS stub")

    def _rect(self, layer, corner0, corner1):
        kit.rect(self.cell, layer, corner0[0], corner0[1], corner1[0], corner1[1])

    def _well(self, body, x0, y_far, x1):
        y_near = self.top + EDGE
        if self.wells and self.wells[-1][4] == body and self.wells[-1][2] >= x0 - GAP - 1.0:
            old = self.wells[-1]
            self.wells[-1] = (min(old[0], x0), y_near, max(old[2], x1), max(old[3], y_far), body)
        else:
            self.wells.append((x0, y_near, x1, y_far, body))

    def ptap(self, net, x=None):
        tap = kit.pcell("ptap1")
        x0 = self.x["n"] if x is None else x
        y0 = -EDGE - 0.78 - 0.3
        self.cell.add(gdstk.Reference(tap, (x0, y0)))
        kit.via(self.cell, "metal1", x0 + 0.39, y0 + 0.39)
        self.stub(net, x0 + 0.39, y0 + 0.39)
        if x is None:
            self.x["n"] = round(x0 + 0.78 + GAP, 2)
        return x0 + 0.78

    def ntap(self, net):
        # Our own tap: the kit's ntap1 brings an nBuLay that leaves slivers beside the well's own.
        self.x["p"] += 0.3
        x0 = self._clear("p", [(0.39, net)])
        y0 = self.top + EDGE + 0.3
        kit.rect(self.cell, "activ", x0, y0, x0 + 0.78, y0 + 0.78)
        for cx in (x0 + 0.21, x0 + 0.57):
            kit.rect(self.cell, "cont", cx - 0.08, y0 + 0.31, cx + 0.08, y0 + 0.47)
        kit.rect(self.cell, "metal1", x0 + 0.08, y0 + 0.24, x0 + 0.70, y0 + 0.54)
        kit.via(self.cell, "metal1", x0 + 0.39, y0 + 0.39)
        self.stub(net, x0 + 0.39, y0 + 0.39)
        self._well(net, x0 - 0.31, y0 + 0.78 + 0.31, x0 + 0.78 + 0.31)
        self.x["p"] = round(x0 + 0.78 + 0.3 + GAP, 2)
        return x0 + 0.78

    def new_well(self):
        self.x["p"] += GROUP_GAP
        self.wells.append((0, 0, 0, 0, None))
        self.wells.pop()

    def isolated(self, mos, box):
        """An NMOS in the kit's isolbox, its body tied by a p+ strip to its source."""
        drain, gate, source, body = mos.nodes
        pwell, ring, _ = box.nodes
        if body != pwell or source != pwell:
            raise ValueError(f"{mos.name}: the isolated device's source and body must be the isolbox's p-well")
        iso = kit.pcell("isolbox", w=box.params["w"], l=box.params["l"], cont_ring="t")
        (bx0, by0), (bx1, by1) = iso.bounding_box()
        inner_w, inner_h = bx1 - 1.05, by1 - 1.05
        x0 = self.x["n"] + 1.05 + 0.3
        y0 = -EDGE - by1
        self.cell.add(gdstk.Reference(iso, (x0, y0)))

        # p+ strip of the inner well, then the device beside it
        finger = um(mos.params["w"])
        rim = 0.59
        kit.rect(self.cell, "activ", x0 + rim, y0 + rim, x0 + rim + 0.4, y0 + rim + finger)
        kit.rect(self.cell, "psd", x0 + rim - 0.03, y0 + rim - 0.03, x0 + rim + 0.43, y0 + rim + finger + 0.03)
        contacts = int((finger - 0.14 + 0.18) // 0.34)
        for index in range(contacts):
            cy = y0 + rim + 0.07 + 0.08 + index * 0.34
            kit.rect(self.cell, "cont", x0 + rim + 0.12, cy - 0.08, x0 + rim + 0.28, cy + 0.08)
        kit.rect(self.cell, "metal1", x0 + rim + 0.11, y0 + rim - 0.24, x0 + rim + 0.29, y0 + rim + finger - 0.02)
        device_x = x0 + rim + 0.4 + 0.21
        saved = dict(self.x)
        self.mos(mos, body_ok=False, at=(device_x, y0 + rim))
        self.x = saved
        kit.rect(self.cell, "metal1", x0 + rim + 0.11, y0 + rim - 0.24, device_x + 0.23, y0 + rim - 0.06)
        kit.rect(self.cell, "metal1", device_x + 0.07, y0 + rim - 0.24, device_x + 0.23, y0 + rim)

        # ring to its net, from the left Metal1 side of the ring
        ring_x, ring_y = x0 - 0.54, y0 + inner_h + 0.4
        kit.via(self.cell, "metal1", ring_x, ring_y)
        self.stub(ring, ring_x, ring_y)
        if inner_w < rim + 0.4 + 0.21 + 0.81 + 0.52:
            raise ValueError(f"{box.name}: inner p-well too narrow for {mos.name}")
        self.x["n"] = round(x0 + bx1 + 0.6 + GAP, 2)
        return self.x["n"]

    def cmim(self, instance, x0, plate_bottom):
        """A cap_cmim above the channel, both plates brought down to their tracks on Metal4."""
        top_net, bottom_net = instance.nodes[:2]
        # sides snapped to the 5 nm grid, well inside LVS's 1 % on size
        side_w, side_l = (round(um(instance.params[key]) / 0.005) * 0.005 for key in ("w", "l"))
        cap = kit.pcell("cmim", w=f"{side_w:.3f}u", l=f"{side_l:.3f}u")
        cx, cy = x0 + 0.6, plate_bottom + 0.6
        self.cell.add(gdstk.Reference(cap, (cx, cy)))
        plate = kit.boxes(cap, "topmetal1")[0]
        island_x = cx + plate[0] + 0.82
        kit.rect(self.cell, "metal5", island_x - 0.31, plate_bottom - 1.5, island_x + 0.31, plate_bottom - 0.3)
        kit.rect(self.cell, "topvia1", island_x - 0.21, plate_bottom - 0.82, island_x + 0.21, plate_bottom - 0.4)
        kit.rect(self.cell, "topmetal1", island_x - 0.82, plate_bottom - 1.24, island_x + 0.82, cy + plate[1] + 0.1)
        kit.via(self.cell, "metal4", island_x, plate_bottom - 1.3)
        self.stub(top_net, island_x, plate_bottom - 1.3, layer="metal4")
        bottom_x = round(cx + side_w - 0.3, 3)
        kit.via(self.cell, "metal4", bottom_x, plate_bottom + 0.3)
        self.stub(bottom_net, bottom_x, plate_bottom + 0.3, layer="metal4")
        return round(x0 + side_w + 1.2, 3), round(plate_bottom + side_l + 1.2, 3)
