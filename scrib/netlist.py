"""A small reader for the project's hand-written SPICE subcircuits."""

import re
from dataclasses import dataclass, field
from pathlib import Path

CMIM_AREA = 1.5e-15      # F/um^2, cap_carea of the kit at typical
CMIM_FRINGE = 40e-18     # F/um of perimeter


@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    params: dict = field(default_factory=dict)


@dataclass
class Subckt:
    name: str
    ports: list
    instances: list = field(default_factory=list)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[;$]", " " + raw)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def read(path):
    """Subcircuits of a file, by name."""
    subckts = {}
    current = None
    for line in logical_lines(Path(path).read_text()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = Subckt(words[1], [word for word in words[2:] if "=" not in word])
            subckts[current.name] = current
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[0] in "xc":
            params = dict(re.findall(r"(\w+)\s*=\s*(\S+)", line))
            plain = [word for word in words[1:] if "=" not in word]
            if keyword[0] == "x":
                current.instances.append(Instance(words[0], plain[:-1], plain[-1], params))
            else:
                current.instances.append(Instance(words[0], plain[:2], "C", {"value": plain[2]} if len(plain) > 2 else params))
    return subckts


def si(value):
    """Value of a SPICE number with an optional scale suffix (um, f, p, ...)."""
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", value.strip())
    if not match:
        raise ValueError(f"not a number: {value}")
    number, suffix = float(match.group(1)), match.group(2).lower()
    scales = {"": 1, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
    for key in sorted(scales, key=len, reverse=True):
        if suffix.startswith(key) and key:
            return number * scales[key]
    return number


def cmim_capacitance(width_um, length_um):
    return CMIM_AREA * width_um * length_um + CMIM_FRINGE * 2 * (width_um + length_um)


def cmim_side(capacitance):
    """Side in um of a square cap_cmim of the given capacitance."""
    a, b, c = CMIM_AREA, 4 * CMIM_FRINGE, -capacitance
    return (-b + (b * b - 4 * a * c) ** 0.5) / (2 * a)


def cmim_units(capacitance, unit_side):
    """Sides of the unit cap_cmims that make up a capacitance: whole units and one trimmed unit.

    The kit's PCell draws the top plate of a cap_cmim under 2.4 um narrower than TopMetal1's
    1.64 um, so a rest that small goes into one trimmed unit a little larger than the others.
    Sides are on the 5 nm drawing grid.
    """
    unit = cmim_capacitance(unit_side, unit_side)
    whole = int(capacitance / unit + 1e-6)
    rest = capacitance - whole * unit
    if rest < 1e-3 * unit:
        return [unit_side] * whole
    if cmim_side(rest) < 2.4 and whole:
        whole, rest = whole - 1, rest + unit
    return [unit_side] * whole + [round(cmim_side(rest) / 0.005) * 0.005]


def array_units(subckt):
    """Unit cap_cmims of a core subcircuit by capacitor, as (nets, sides in um), and the unit
    side, which is the side most units have: a capacitor may end in one trimmed unit, and CR1,
    CR2 and C2 may each be one trimmed unit of their own."""
    parts = {}
    for instance in subckt.instances:
        if instance.model == "cap_cmim":
            nets, sides = parts.setdefault(base_name(instance.name), (instance.nodes[:2], []))
            sides.append(round(si(instance.params["w"]) * 1e6, 3))
    every = [side for _, sides in parts.values() for side in sides]
    return max(set(every), key=every.count), parts


def base_name(instance_name):
    """xcb for xcb_3: the capacitor that a unit instance belongs to."""
    return re.sub(r"_\d+$", "", instance_name)
