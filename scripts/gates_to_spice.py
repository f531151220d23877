"""Turn Yosys's gate-level Verilog into a SPICE subcircuit of kit cells.

The pin order of each cell is read from the kit's own SPICE netlist, so the
netlist needs no hand editing. Usage:
    python3 scripts/gates_to_spice.py GATES.v OUT.spice
"""

import os
import re
import sys
from pathlib import Path

KIT_SPICE = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref"
             / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice")
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}


def kit_pins(path):
    pins = {}
    for line in path.read_text().splitlines():
        if line.lower().startswith(".subckt "):
            name, *ports = line.split()[1:]
            pins[name] = ports
    return pins


def net(name):
    name = name.strip()
    if name.startswith("\\"):
        name = name[1:].strip()
    return re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")


def parse(text):
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    module = re.search(r"module\s+(\w+)\s*\(([^)]*)\)\s*;(.*?)endmodule", text, re.S)
    if not module:
        raise ValueError("no module found in the gate netlist")
    top, ports, body = module.group(1), module.group(2), module.group(3)
    ports = [net(p) for p in ports.split(",")]
    aliases = {}
    for left, right in re.findall(r"assign\s+(\S+)\s*=\s*([^;]+);", body):
        right = right.strip()
        if not re.fullmatch(r"\\?[\w\[\]. ]+", right):
            raise ValueError(f"assign with logic is not handled: {left} = {right}")
        aliases[net(left)] = net(right)
    instances = []
    for cell, name, pins in re.findall(r"(sg13g2_\w+)\s+(\S+)\s*\((.*?)\);", body, re.S):
        connections = {pin: net(value) for pin, value in
                       re.findall(r"\.(\w+)\(\s*([^)]*?)\s*\)", pins)}
        instances.append((cell, net(name), connections))
    leftover = re.sub(r"(sg13g2_\w+)\s+(\S+)\s*\((.*?)\);", "", body, flags=re.S)
    leftover = re.sub(r"assign[^;]*;|(input|output|wire)[^;]*;", "", leftover)
    if leftover.strip():
        raise ValueError(f"unparsed statement in the gate netlist: {leftover.strip()[:80]}")
    return top, ports, aliases, instances


def write(top, ports, aliases, instances, pins):
    def resolve(name):
        seen = set()
        while name in aliases and name not in seen:
            seen.add(name)
            name = aliases[name]
        return name

    lines = [f"* Generated from rtl/rocco_seq.sv by scripts/synth_seq.ys and scripts/gates_to_spice.py; do not edit",
             f".subckt {top}_gates {' '.join(ports)} vdd vss"]
    for port in ports:
        if port in aliases:
            raise ValueError(f"port {port} is the same net as {resolve(port)}; "
                             "buffer it in synthesis (insbuf) rather than joining ports")
    for cell, name, connections in instances:
        if cell not in pins:
            raise ValueError(f"cell {cell} is not in the kit's SPICE netlist")
        nodes = []
        for pin in pins[cell]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in connections:
                value = resolve(connections[pin])
                nodes.append(value if value else f"{name}_{pin}_open")
            else:
                raise ValueError(f"{name}: pin {pin} of {cell} is not connected")
        lines.append(f"X{name} {' '.join(nodes)} {cell}")
    lines.append(f".ends {top}_gates")
    return "\n".join(lines) + "\n"


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    top, ports, aliases, instances = parse(source.read_text())
    target.write_text(write(top, ports, aliases, instances, kit_pins(KIT_SPICE)))
    print(f"{target}: {len(instances)} cells")


if __name__ == "__main__":
    main()
