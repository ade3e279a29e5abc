"""SG13G2 layers, a few drawing rules and the kit's PCells as gdstk cells."""

import os
import sys
import tempfile

import gdstk

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nsd": (7, 0), "metal1": (8, 0),
    "metal2": (10, 0), "psd": (14, 0), "via1": (19, 0), "via2": (29, 0), "metal3": (30, 0),
    "nwell": (31, 0), "nbulay": (32, 0), "mim": (36, 0), "substrate": (40, 0), "via3": (49, 0),
    "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
    "text": (63, 0), "vmim": (129, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5"]
VIAS = ["via1", "via2", "via3", "via4"]

# wire width and via pads, chosen to meet both enclosure rules of every via we stack
WIRE = 0.21
VIA = 0.19
PAD = 0.29
PITCH = 0.5

_cache = {}


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 3)


def rect(cell, layer, x0, y0, x1, y1):
    layer_number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=layer_number, datatype=datatype))


def via(cell, lower, x, y, along="y"):
    """One via from metal `lower` to the next, with pads long in the direction of the wire."""
    index = METALS.index(lower)
    half_via = VIA / 2
    across, length = WIRE / 2, PAD / 2
    dx, dy = (across, length) if along == "y" else (length, across)
    rect(cell, VIAS[index], x - half_via, y - half_via, x + half_via, y + half_via)
    rect(cell, METALS[index], x - dx, y - dy, x + dx, y + dy)
    rect(cell, METALS[index + 1], x - dx, y - dy, x + dx, y + dy)


def wire(cell, layer, x0, y0, x1, y1, width=WIRE):
    """Straight wire, vertical or horizontal, with square ends on its points."""
    half = width / 2
    if x0 == x1:
        rect(cell, layer, x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)
    else:
        rect(cell, layer, min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)


def label(cell, layer, text, x, y):
    """A port label with its pin shape, as the kit's LVS deck reads them."""
    layer_number = LAYERS[layer][0]
    cell.add(gdstk.Label(text, (x, y), layer=layer_number, texttype=25))
    cell.add(gdstk.rectangle((x - 0.1, y - 0.1), (x + 0.1, y + 0.1), layer=layer_number, datatype=2))


def text(cell, layer, text, x, y):
    """A net name on a wire, with no pin."""
    cell.add(gdstk.Label(text, (x, y), layer=LAYERS[layer][0], texttype=25))


def pcell(name, **params):
    """A kit PCell, flattened into a gdstk cell named after its parameters."""
    key = (name, tuple(sorted(params.items())))
    if key in _cache:
        return _cache[key]
    import klayout.db as db
    klayout_root = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
    for folder in ("python", "python/pycell4klayout-api/source/python"):
        path = os.path.join(klayout_root, folder)
        if path not in sys.path:
            sys.path.append(path)
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    layout = db.Layout()
    layout.dbu = 0.001
    variant = layout.create_cell(name, "SG13_dev", {key: value for key, value in params.items()})
    if variant is None:
        raise RuntimeError(f"no PCell {name} in SG13_dev")
    top = layout.create_cell("top")
    top.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
    top.flatten(True)
    suffix = "_".join(f"{k}{v}" for k, v in sorted(params.items())).replace(".", "p")
    cell_name = f"{name}_{suffix}" if suffix else name
    top.name = cell_name
    with tempfile.NamedTemporaryFile(suffix=".gds") as handle:
        layout.write(handle.name, db.SaveLayoutOptions())
        library = gdstk.read_gds(handle.name)
    cell = [c for c in library.cells if c.name == cell_name][0]
    _cache[key] = cell
    return cell


def boxes(cell, layer):
    """Bounding boxes of a cell's polygons on one layer, sorted by x."""
    layer_number, datatype = LAYERS[layer]
    found = []
    for polygon in cell.polygons:
        if polygon.layer == layer_number and polygon.datatype == datatype:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return sorted(set(found))
