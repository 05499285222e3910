#!/usr/bin/env python3
# ============================================================================
# spice_netlist.py   Yosys JSON to a kit-cell SPICE subcircuit
# ============================================================================

import argparse
import json
import re
import sys
from pathlib import Path

SUPPLY_PINS = ("VDD", "VSS")
EXCLUDED_CELLS = re.compile(r"^sg13g2_(fill|decap|tap|antenna|sighold)")
TRANSISTOR_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

# Held netlist: each flop becomes a buffer from D to Q, so the decode logic
# has an operating point and follows the code pins directly.
HELD_FLOPS  = re.compile(r"^sg13g2_dfrbpq_\d+$")
HELD_BUFFER = ("sg13g2_buf_1", {"A": "D", "X": "Q"})


class NetlistError(Exception):
    pass


# ----------------------------------------------------------------------------
# Kit cell library
# ----------------------------------------------------------------------------

def read_kit_cells(path):
    """Return {cell: (pins, transistor count)} from the kit stdcell SPICE."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    cells = {}
    current = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{path}: .subckt without a name")
            current = words[1]
            pins = [word for word in words[2:] if "=" not in word]
            cells[current] = [pins, 0]
        elif keyword == ".ends":
            current = None
        elif current and keyword.startswith("x"):
            model = [word for word in words[1:] if "=" not in word][-1]
            if model in TRANSISTOR_MODELS:
                multiplier = 1
                for word in words:
                    if word.lower().startswith("m="):
                        multiplier = int(float(word[2:]))
                cells[current][1] += multiplier

    if not cells:
        raise NetlistError(f"{path}: no .subckt found")
    return {name: (pins, count) for name, (pins, count) in cells.items()}


# ----------------------------------------------------------------------------
# Net naming
# ----------------------------------------------------------------------------

def plain_name(name):
    name = re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))
    name = re.sub(r"_+", "_", name).strip("_")
    if not name or not re.match(r"[A-Za-z]", name):
        name = "n_" + name
    return name.lower()


def port_nets(module):
    """Port bits in subckt order, MSB first within each vector."""
    order = []
    for port, info in module["ports"].items():
        bits = info["bits"]
        if len(bits) == 1:
            order.append((plain_name(port), bits[0], info["direction"]))
            continue
        offset = module["netnames"].get(port, {}).get("offset", 0)
        for index in reversed(range(len(bits))):
            order.append((f"{plain_name(port)}_{index + offset}", bits[index], info["direction"]))
    return order


def name_nets(module, ports):
    names = {}
    used = {"vdd", "vss", "0"}

    for name, bit, direction in ports:
        if isinstance(bit, str):
            raise NetlistError(f"port bit {name} is the constant '{bit}', which needs a tie cell")
        if bit in names:
            raise NetlistError(f"ports {names[bit]} and {name} share one net, which a subckt cannot express")
        if name in used:
            raise NetlistError(f"port name {name} is used twice")
        names[bit] = name
        used.add(name)

    # Public wire names where Yosys kept them, numbered nets otherwise
    for netname, info in sorted(module["netnames"].items()):
        if info.get("hide_name", 1):
            continue
        for index, bit in enumerate(info["bits"]):
            if isinstance(bit, str) or bit in names:
                continue
            base = plain_name(netname)
            if len(info["bits"]) > 1:
                base = f"{base}_{index + info.get('offset', 0)}"
            candidate, suffix = base, 1
            while candidate in used:
                candidate, suffix = f"{base}_{suffix}", suffix + 1
            names[bit] = candidate
            used.add(candidate)
    return names, used


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def hold_flops(module):
    """Replace every flop of the module by a buffer from D to Q, in place."""
    buffer_type, pins = HELD_BUFFER
    replaced = 0
    for cell in module["cells"].values():
        if not HELD_FLOPS.match(cell["type"]):
            continue
        connections = cell["connections"]
        missing = [pin for pin in pins.values() if pin not in connections]
        if missing:
            raise NetlistError(f"flop {cell['type']} has no pin {', '.join(missing)}")
        cell["type"] = buffer_type
        cell["connections"] = {pin: connections[source] for pin, source in pins.items()}
        replaced += 1
    if replaced == 0:
        raise NetlistError("no flop to replace in the held netlist")
    return replaced


def build_netlist(design, top, kit_cells, source):
    if top not in design.get("modules", {}):
        raise NetlistError(f"module {top} is not in the JSON")
    module = design["modules"][top]

    ports = port_nets(module)
    names, used = name_nets(module, ports)

    def net(bit, where):
        if isinstance(bit, str):
            raise NetlistError(f"{where} is tied to the constant '{bit}', which needs a tie cell")
        if bit not in names:
            candidate = f"net{bit}"
            while candidate in used:
                candidate += "_"
            names[bit] = candidate
            used.add(candidate)
        return names[bit]

    instances = []
    transistors = 0
    counts = {}
    for number, (cell_name, cell) in enumerate(module["cells"].items(), start=1):
        cell_type = cell["type"]
        where = f"cell {cell_name} ({cell_type})"
        if cell_type not in kit_cells:
            raise NetlistError(f"{where} is not in the kit stdcell SPICE")
        if EXCLUDED_CELLS.match(cell_type):
            raise NetlistError(f"{where} is a fill, tap or decap cell")
        kit_pins, cell_transistors = kit_cells[cell_type]

        connections = cell["connections"]
        for pin in connections:
            if pin not in kit_pins or pin in SUPPLY_PINS:
                raise NetlistError(f"{where} has pin {pin}, which the kit subckt does not have")

        # Unused outputs get their own floating net
        directions = design["modules"].get(cell_type, {}).get("ports", {})
        nodes = []
        for pin in kit_pins:
            if pin in SUPPLY_PINS:
                nodes.append(pin.lower())
            elif pin in connections:
                bits = connections[pin]
                if len(bits) != 1:
                    raise NetlistError(f"{where} pin {pin} is {len(bits)} bits wide")
                nodes.append(net(bits[0], f"{where} pin {pin}"))
            elif directions.get(pin, {}).get("direction") == "output":
                floating = f"nc_{number}_{pin.lower()}"
                used.add(floating)
                nodes.append(floating)
            else:
                raise NetlistError(f"{where} leaves pin {pin} unconnected")

        short = cell_type.removeprefix("sg13g2_")
        instances.append(f"X{number}_{short} {' '.join(nodes)} {cell_type}")
        transistors += cell_transistors
        counts[cell_type] = counts.get(cell_type, 0) + 1

    if not instances:
        raise NetlistError(f"module {top} has no cells")

    # Outputs must be driven by a cell
    driven = set()
    for cell in module["cells"].values():
        directions = design["modules"][cell["type"]]["ports"]
        for pin, bits in cell["connections"].items():
            if directions.get(pin, {}).get("direction") == "output":
                driven.update(bit for bit in bits if not isinstance(bit, str))
    for name, bit, direction in ports:
        if direction == "output" and bit not in driven:
            raise NetlistError(f"output {name} is not driven by a cell")

    port_line = " ".join(["vdd", "vss"] + [name for name, _, _ in ports])
    text = [
        f"* {top}.spice",
        f"* Generated by rtl/spice_netlist.py from {source}. Do not edit.",
        f"* {len(instances)} kit cells, {transistors} transistors",
        "",
        f".subckt {top} {port_line}",
        *instances,
        f".ends {top}",
        "",
    ]
    return "\n".join(text), len(instances), transistors, counts


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Write a kit-cell SPICE subcircuit from Yosys JSON.")
    parser.add_argument("json", help="Yosys write_json output")
    parser.add_argument("--top", default="gvs_decoder")
    parser.add_argument("--cells", required=True, help="kit stdcell SPICE file")
    parser.add_argument("--output", required=True)
    parser.add_argument("--hold-flops", action="store_true",
                        help="replace each flop by a buffer from D to Q (operating-point benches)")
    arguments = parser.parse_args()

    try:
        kit_cells = read_kit_cells(arguments.cells)
        design = json.loads(Path(arguments.json).read_text())
        if arguments.hold_flops:
            if arguments.top not in design.get("modules", {}):
                raise NetlistError(f"module {arguments.top} is not in the JSON")
            hold_flops(design["modules"][arguments.top])
        text, cells, transistors, counts = build_netlist(design, arguments.top, kit_cells, arguments.json)
        if arguments.hold_flops:
            text = text.replace("\n\n.subckt", "\n* Flops held as buffers from D to Q.\n\n.subckt", 1)
    except (OSError, ValueError, KeyError, IndexError, TypeError, NetlistError) as error:
        print(f"spice_netlist.py: error: {error}", file=sys.stderr)
        return 1

    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)

    print(f"{output}: {cells} cells, {transistors} transistors")
    for cell_type, count in sorted(counts.items()):
        print(f"  {cell_type:24s} {count:4d}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
