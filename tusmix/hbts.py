"""Every npn13G2 of the macro, with its terminals named as a bench probes them."""

import re
from pathlib import Path

# how the benches connect the macro top: its port name to the bench's node
BENCH_NODES = {"VSS": "0", "CODE4": "c4", "CODE3": "c3", "CODE2": "c2", "CODE1": "c1", "CODE0": "c0"}


def subcircuits(text):
    """Ports and device lines of every .subckt in a netlist."""
    cells = {}
    name = None
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            name = fields[1]
            cells[name] = {"ports": [port for port in fields[2:] if "=" not in port], "lines": []}
        elif keyword == ".ends":
            name = None
        elif name is not None:
            cells[name]["lines"].append(fields)
    return cells


def hbts(top_file="spice/tusmix.spice", leaf_folder="build/spice", instance="x1"):
    """(device path, collector, base, emitter) for every npn13G2 below the top."""
    cells = subcircuits(Path(top_file).read_text())
    for netlist in sorted(Path(leaf_folder).glob("*.spice")):
        cells.update(subcircuits(netlist.read_text()))
    top = next(iter(subcircuits(Path(top_file).read_text())))

    found = []

    def walk(cell, prefix, nets):
        for fields in cells[cell]["lines"]:
            name = fields[0].lower()
            if not name.startswith("x"):
                continue
            pins = [field for field in fields[1:] if "=" not in field]
            model = pins[-1]
            if model == "npn13G2":
                terminal = [nets.get(net, f"{prefix}.{net.lower()}") for net in pins[:3]]
                found.append((f"{prefix}.{name}", *terminal))
            elif model in cells:
                inner = dict(zip(cells[model]["ports"], (nets.get(net, f"{prefix}.{net.lower()}") for net in pins[:-1])))
                walk(model, f"{prefix}.{name}", inner)

    ports = {port: BENCH_NODES.get(port, port.lower()) for port in cells[top]["ports"]}
    walk(top, instance, ports)
    return found


def probes_in(deck_text):
    """Node names that a deck probes with v(...)."""
    return set(re.findall(r"v\(([^)]+)\)", deck_text.lower()))
