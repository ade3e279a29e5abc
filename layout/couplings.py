"""Wiring couplings among the core's signal nets in its extracted netlist."""

import itertools
import sys
from collections import defaultdict
from pathlib import Path

from scrib import netlist

EXTRACTED = Path("build/extracted/scrib_core.spice")
NETS = ["in", "r1", "r2", "a", "b", "out"]
LIMIT = 0.5e-15

# IN to B or A bypasses the filter, and R1 is one switch from IN, so these four carry a limit
LIMITED = [("in", "a"), ("in", "b"), ("r1", "a"), ("r1", "b")]


def couplings(path):
    """Capacitance between each pair of core nets, with each block's own capacitors taken to
    the core nets on its ports."""
    subckts = netlist.read(path)
    core = subckts.get("scrib_core")
    if core is None:
        raise SystemExit(f"{path} holds no scrib_core")
    found = defaultdict(float)

    def add(first, second, value):
        if first != second:
            found[frozenset((first, second))] += value

    for instance in core.instances:
        if instance.model == "C":
            add(*instance.nodes, netlist.si(instance.params["value"]))
        elif instance.model in subckts:
            block = subckts[instance.model]
            outer = dict(zip(block.ports, instance.nodes))
            for inner in block.instances:
                if inner.model == "C":
                    ends = [outer.get(node, f"{instance.name}.{node}") for node in inner.nodes]
                    add(*ends, netlist.si(inner.params["value"]))
    return found


def main(path=EXTRACTED):
    path = Path(path)
    if not path.exists():
        print(f"no extracted netlist at {path}; run make extract")
        return 1
    found = couplings(path)
    failed = False
    for first, second in itertools.combinations(NETS, 2):
        value = found.get(frozenset((first, second)), 0.0)
        limited = (first, second) in LIMITED or (second, first) in LIMITED
        verdict = ""
        if limited:
            ok = value < LIMIT
            failed |= not ok
            verdict = f"  (below {LIMIT * 1e15:.1f} fF){'' if ok else '  FAILS'}"
        print(f"{first}-{second} = {value * 1e15:.4f} fF{verdict}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
