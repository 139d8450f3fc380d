#!/usr/bin/env python3
"""Write the routed golds_ctrl as a SPICE subcircuit with its kit cells and wire loads."""

import argparse
import re
import sys
from collections import Counter
from pathlib import Path

from write_spice import PORTS, SUPPLY, check_ports, kit_closure, kit_section, read_kit

TOP = "golds_ctrl"
DEVICES = "XxMmDdRrCcQq"

# A kit pin that no routed net reaches is left open only if the cell drives it.
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "GCLK", "HI", "LO", "COUT", "SUM"}
INPUT_PORTS = ["CLK", "RST_N", "FIRE", "LOW"]

KINDS = [
    ("clock gate", ("dlclkp", "sdlclkp")),
    ("delay cell", ("dlygate", "dlymetal", "clkdlybuf")),
    ("flop", ("df", "edf", "sdf")),
    ("latch", ("dl",)),
    ("clock buffer", ("clkbuf", "clkinv")),
    ("buffer", ("buf",)),
    ("tie", ("conb",)),
    ("decap", ("decap",)),
    ("antenna diode", ("diode",)),
    ("tap", ("tap",)),
    ("fill", ("fill",)),
]


def kind_of(cell):
    """Group of a kit cell by what it does in the routed design."""
    base = cell.replace("sky130_fd_sc_hd__", "")
    for kind, prefixes in KINDS:
        if base.startswith(prefixes):
            return kind
    return "logic"


def unescape(name):
    return name.replace("\\", "")


def port_label(name):
    """Subcircuit port of a routed top-level pin, as in seg[1] to SEG1."""
    return re.sub(r"\[(\d+)\]$", r"\1", name).upper()


def statements(text, section):
    """The statements of one DEF section, each as its list of words."""
    match = re.search(rf"^\s*{section}\s+(\d+)\s*;(.*?)^\s*END\s+{section}\b", text, re.S | re.M)
    if match is None:
        raise SystemExit(f"no {section} section in the DEF")
    found = []
    for chunk in match.group(2).split(";"):
        words = chunk.split()
        if words:
            if words[0] != "-":
                raise SystemExit(f"unparsed {section} statement: {' '.join(words[:6])}")
            found.append(words[1:])
    if len(found) != int(match.group(1)):
        raise SystemExit(f"{section} declares {match.group(1)} entries and holds {len(found)}")
    return found


def read_def(path):
    """Components, ports and signal nets of a routed DEF."""
    text = Path(path).read_text()
    design = re.search(r"^\s*DESIGN\s+(\S+)\s*;", text, re.M)
    if design is None or design.group(1) != TOP:
        raise SystemExit(f"{path} is not the routed {TOP}")

    components = {}
    for words in statements(text, "COMPONENTS"):
        components[unescape(words[0])] = words[1]

    ports = {}
    for words in statements(text, "PINS"):
        if "NET" not in words or "USE" not in words:
            raise SystemExit(f"pin {words[0]} has no NET or USE")
        use = words[words.index("USE") + 1]
        if use in ("POWER", "GROUND"):
            continue
        ports[unescape(words[0])] = unescape(words[words.index("NET") + 1])

    nets = {}
    for words in statements(text, "NETS"):
        name = unescape(words[0])
        head = words[1:words.index("+")] if "+" in words else words[1:]
        if len(head) % 4:
            raise SystemExit(f"net {name} has an unparsed connection list")
        pins = []
        for index in range(0, len(head), 4):
            opening, owner, pin, closing = head[index:index + 4]
            if opening != "(" or closing != ")":
                raise SystemExit(f"net {name} has an unparsed connection list")
            pins.append((unescape(owner), unescape(pin)))
        nets[name] = pins
    return components, ports, nets


def read_spef(path):
    """Total capacitance of every net in the SPEF, in farads."""
    text = Path(path).read_text()
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)", text, re.M)
    scales = {"PF": 1e-12, "FF": 1e-15, "NF": 1e-9, "UF": 1e-6}
    if unit is None or unit.group(2).upper() not in scales:
        raise SystemExit(f"{path} has no *C_UNIT that this reader knows")
    scale = float(unit.group(1)) * scales[unit.group(2).upper()]

    names = {}
    for key, name in re.findall(r"^(\*\d+)\s+(\S+)\s*$", text, re.M):
        names[key] = unescape(name)

    caps = {}
    for key, value in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.M):
        name = names.get(key, unescape(key))
        if name in caps:
            raise SystemExit(f"net {name} has two *D_NET entries in {path}")
        caps[name] = float(value) * scale
    if not caps:
        raise SystemExit(f"no *D_NET in {path}")
    return caps


def node_name(net):
    return "w_" + re.sub(r"[^A-Za-z0-9_]", "_", net)


def write(def_path, spef_path, kit_path, output, inputs=None):
    components, ports, nets = read_def(def_path)
    caps = read_spef(spef_path)
    kit = read_kit(kit_path)

    # PORT NETS
    node = {}
    for pin, net in ports.items():
        label = port_label(pin)
        if net in node:
            raise SystemExit(f"ports {node[net]} and {label} share one net")
        node[net] = label
    check_ports(node.values())

    for net in nets:
        if net not in node:
            node[net] = node_name(net)
    if len(set(node.values())) != len(node):
        raise SystemExit("two routed nets map onto one SPICE node")

    connection = {}
    for net, pins in nets.items():
        for owner, pin in pins:
            if owner == "PIN":
                continue
            if owner not in components:
                raise SystemExit(f"net {net} reaches {owner}, which is not a component")
            connection[(owner, pin)] = net

    # INSTANCES
    instances = []
    counts = Counter()
    empty = set()
    for index, (name, cell) in enumerate(sorted(components.items())):
        if cell not in kit:
            raise SystemExit(f"cell {name} of type {cell} is not in the kit file")
        counts[kind_of(cell)] += 1
        if not any(line.split()[0][0] in DEVICES for line in kit[cell]["text"][1:-1]
                   if line.split() and not line.startswith("*")):
            empty.add(kind_of(cell))
            continue
        # The kit's diode_2 gives area and perim in units that the decks' scale=1e-6 reads as
        # square metres and metres (about 450 F of junction), so a diode stops the writer.
        if any(line.split()[0][0] in "Dd" or "__diode_" in line
               for line in kit[cell]["text"][1:-1] if line.split() and not line.startswith("*")):
            raise SystemExit(f"cell {name} ({cell}) holds a diode, whose kit geometry is unusable")
        pins = []
        for pin in kit[cell]["ports"]:
            if pin in SUPPLY:
                pins.append((pin, SUPPLY[pin]))
            elif (name, pin) in connection:
                pins.append((pin, node[connection[(name, pin)]]))
            elif pin in OUTPUT_PINS:
                pins.append((pin, f"open{index}_{pin}"))
            else:
                raise SystemExit(f"pin {pin} of {name} ({cell}) is unconnected")
        instances.append((index, cell, pins))

    # WIRE LOADS
    unknown = sorted(set(caps) - set(nets))
    if unknown:
        raise SystemExit(f"the SPEF has nets that the DEF does not: {unknown[:5]}")
    loads = []
    for index, net in enumerate(sorted(nets)):
        if net not in caps:
            raise SystemExit(f"net {net} has no capacitance in the SPEF")
        loads.append((index, node[net], caps[net]))

    write_subckt(output, kit, "golds_ctrl", PORTS, instances, loads,
                 "golds_ctrl as routed by the stock flow, with its extracted wire loads")

    # INPUT LOADS
    # Only the cells on the input ports and their wires; any other input pin of those cells
    # is tied low, and their outputs are left open.
    if inputs is not None:
        port_cells = []
        for index, cell, pins in instances:
            if any(net in INPUT_PORTS for _, net in pins):
                port_cells.append((index, cell, [
                    (pin, net if pin in SUPPLY or net in INPUT_PORTS or pin in OUTPUT_PINS
                     else "VSS") for pin, net in pins]))
        port_loads = [load for load in loads if load[1] in INPUT_PORTS]
        write_subckt(inputs, kit, "golds_ctrl_inputs", ["VDD", "VSS"] + INPUT_PORTS,
                     port_cells, port_loads, "input pins of the routed golds_ctrl and their wires")

    total = sum(cap for _, _, cap in loads)
    return counts, empty, len(instances), len(loads), total


def write_subckt(output, kit, name, ports, instances, loads, title):
    """One subcircuit of kit cell instances and wire capacitors, with the kit cells it uses."""
    copied = kit_closure({cell for _, cell, _ in instances}, kit)

    out = [f"* {title}", ""] + kit_section(copied, kit)
    out.append(f".subckt {name} " + " ".join(ports))
    for index, cell, pins in instances:
        label = re.sub(r"[^A-Za-z0-9_]", "_", cell.replace("sky130_fd_sc_hd__", ""))
        out.append(f"X{index}_{label} {' '.join(net for _, net in pins)} {cell}")
    out.append("")
    out.append("* WIRE LOADS")
    for index, net, cap in loads:
        out.append(f"CW{index} {net} VSS {cap * 1e15:.4f}f")
    out.append(f".ends {name}")
    Path(output).write_text("\n".join(out) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("def_file", help="6_final.def of the routed design")
    parser.add_argument("spef", help="6_final.spef of the routed design")
    parser.add_argument("kit", help="sky130_fd_sc_hd.spice of the PDK")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--inputs", help="SPICE file for the cells and wires on the input ports")
    args = parser.parse_args()

    counts, empty, written, wired, total = write(args.def_file, args.spef, args.kit, args.output,
                                                 args.inputs)
    print(f"{args.output}: {written} cells with devices")
    for kind, count in sorted(counts.items(), key=lambda item: (-item[1], item[0])):
        note = "  no devices, left out" if kind in empty else ""
        print(f"  {kind:14s} {count:5d}{note}")
    print(f"  wiring capacitance {total * 1e15:.1f} fF on {wired} nets")


if __name__ == "__main__":
    sys.exit(main())
