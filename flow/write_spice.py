#!/usr/bin/env python3
"""Write the synthesised golds_ctrl as a SPICE subcircuit with its kit cells."""

import argparse
from collections import Counter
import json
import re
import sys
from pathlib import Path

TOP = "golds_ctrl"
PORTS = ["VDD", "VSS", "CLK", "RST_N", "FIRE", "LOW",
         "SEG1", "SEG2", "SEG3", "SEG4", "SEG5", "PSM", "CODE0", "CODE1", "CODE2", "WEND"]
SUPPLY = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}


def spice_port(name, index, width, offset):
    """Name of one bit of an RTL port on the subcircuit line."""
    base = name.upper()
    if width == 1:
        return base
    return f"{base}{index + offset}"


def check_ports(labels):
    """Every port of golds_top's instance but the supplies, and no other."""
    missing = sorted(set(PORTS) - set(labels) - {"VDD", "VSS"})
    extra = sorted(set(labels) - set(PORTS))
    if missing or extra:
        raise SystemExit(f"port mismatch: missing {missing}, unexpected {extra}")


def kit_closure(cells, kit):
    """The kit cells named and every kit cell that their subcircuits instantiate."""
    pending = sorted(cells)
    copied = []
    while pending:
        cell = pending.pop(0)
        if cell in copied:
            continue
        copied.append(cell)
        pending.extend(sorted(referenced(kit[cell]["text"], kit) - set(copied)))
    return copied


def merge_parallel(text):
    """A kit cell's lines with its parallel fingers merged: devices that share gate, body, model
    and sizes and join the same two nets become the first of them with m= their count. ngspice
    scales the instance by m, so this is the same circuit; only a mismatch draw, which the
    controller's cells never take, would be shared (a clkbuf_16 drops from 40 devices to 4)."""
    out = []
    first = {}
    count = Counter()
    for line in text:
        words = line.split()
        if (len(words) > 5 and words[0][0] in "Xx" and words[5].startswith("sky130_fd_pr__")
                and "fet" in words[5] and not any(w.lower().startswith("m=") for w in words[6:])):
            key = (frozenset((words[1], words[3])), words[2], words[4], words[5], tuple(words[6:]))
            count[key] += 1
            if key in first:
                continue
            first[key] = len(out)
        out.append(line)
    for key, index in first.items():
        if count[key] > 1:
            out[index] += f" m={count[key]}"
    return out


# JUNCTIONS
# The kit's cell netlists give w and l alone, so ngspice would take zero drain and source
# junctions. Each diffusion gets the contacted extension of the project's own cells, 0.29 um
# beyond the gate: ad = as = 0.29 w and pd = ps = 2 (w + 0.29), in um with the models' scale
# of 1e-6. A diffusion shared between stacked or folded gates is drawn shorter than that, so
# the rule errs towards more junction charge.
DIFFUSION = 0.29
SIZE = re.compile(r"^([wl])=([0-9.eE+-]+)(u?)$", re.I)


def with_junctions(line):
    """A kit transistor line with ad, as, pd and ps from its width; other lines unchanged."""
    words = line.split()
    if (len(words) < 6 or words[0][0] not in "Xx" or not words[5].startswith("sky130_fd_pr__")
            or "fet" not in words[5]):
        return line
    if any(w.lower().startswith(("ad=", "as=", "pd=", "ps=")) for w in words[6:]):
        raise SystemExit(f"kit device already carries junctions: {line}")
    sizes = {}
    for word in words[6:]:
        found = SIZE.match(word)
        if found:
            sizes[found.group(1).lower()] = float(found.group(2)) * (1e-6 if found.group(3) else 1.0)
    if "w" not in sizes:
        raise SystemExit(f"kit device without a width: {line}")
    w = sizes["w"]
    area = DIFFUSION * w
    perimeter = 2 * (w + DIFFUSION)
    return (f"{line} ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}")


def kit_section(copied, kit):
    """The subcircuits of the kit cells of a closure (kit_closure), in name order, fingers
    merged and junctions added, each followed by a blank line."""
    out = []
    for cell in sorted(copied):
        out.extend(with_junctions(line) for line in merge_parallel(kit[cell]["text"]))
        out.append("")
    return out


def read_kit(path):
    """Every subcircuit of the kit file, as its port list and its text."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)

    cells = {}
    name = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1]
            cells[name] = {"ports": [w for w in words[2:] if "=" not in w], "text": [line]}
        elif name is not None:
            cells[name]["text"].append(line)
            if keyword == ".ends":
                name = None
    if not cells:
        raise SystemExit(f"no subcircuit found in {path}")
    return cells


def referenced(text, cells):
    """Kit subcircuits that a cell instantiates in turn."""
    found = set()
    for line in text:
        words = line.split()
        if words and words[0][0] in "Xx":
            model = [w for w in words[1:] if "=" not in w][-1]
            if model in cells:
                found.add(model)
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", help="netlist written by Yosys write_json")
    parser.add_argument("kit", help="sky130_fd_sc_hd.spice of the PDK")
    parser.add_argument("output", help="SPICE file to write")
    args = parser.parse_args()

    design = json.loads(Path(args.json).read_text())
    module = design["modules"].get(TOP)
    if module is None:
        raise SystemExit(f"{TOP} is missing from {args.json}")
    kit = read_kit(args.kit)

    # PORT NETS
    nets = {}
    for name, port in module["ports"].items():
        width = len(port["bits"])
        offset = port.get("offset", 0)
        for index, bit in enumerate(port["bits"]):
            if not isinstance(bit, int):
                raise SystemExit(f"port {name}[{index}] is tied to constant {bit}")
            label = spice_port(name, index, width, offset)
            if bit in nets:
                raise SystemExit(f"ports {nets[bit]} and {label} share one net")
            nets[bit] = label

    check_ports(nets.values())

    def net(bit):
        if not isinstance(bit, int):
            raise SystemExit(f"constant {bit} left on a cell pin; run hilomap")
        return nets.setdefault(bit, f"n{bit}")

    # INSTANCES
    instances = []
    used = set()
    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in kit:
            raise SystemExit(f"cell {name} of type {kind} is not in the kit file")
        used.add(kind)
        words = []
        for pin in kit[kind]["ports"]:
            if pin in SUPPLY:
                words.append(SUPPLY[pin])
                continue
            bits = cell["connections"].get(pin)
            if bits is None:
                library = design["modules"].get(kind, {}).get("ports", {})
                if library.get(pin, {}).get("direction") != "output":
                    raise SystemExit(f"pin {pin} of {name} ({kind}) is unconnected")
                words.append(f"open{index}_{pin}")
                continue
            if len(bits) != 1:
                raise SystemExit(f"pin {pin} of {name} is {len(bits)} bits wide")
            words.append(net(bits[0]))
        label = re.sub(r"[^A-Za-z0-9_]", "_", kind.replace("sky130_fd_sc_hd__", ""))
        instances.append(f"X{index}_{label} {' '.join(words)} {kind}")

    # KIT CELLS
    copied = kit_closure(used, kit)

    out = ["* golds_ctrl synthesised onto sky130_fd_sc_hd", ""] + kit_section(copied, kit)
    out.append(".subckt golds_ctrl " + " ".join(PORTS))
    out.extend(instances)
    out.append(".ends golds_ctrl")
    Path(args.output).write_text("\n".join(out) + "\n")

    flops = sum(1 for cell in module["cells"].values() if "__df" in cell["type"])
    print(f"{args.output}: {len(instances)} cells, {flops} flops, {len(copied)} kit cell types")


if __name__ == "__main__":
    sys.exit(main())
