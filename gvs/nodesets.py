#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# nodesets.py   nodeset include for the nets below a bench instance
# ----------------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

GROUNDS   = {"0", "gnd"}
TWO_NODES = {"r", "c", "l"}
PER_LINE  = 6


@dataclass
class Subckt:
    ports: list
    nets: list = field(default_factory=list)
    instances: list = field(default_factory=list)


def _cards(text):
    """Lines of a netlist with continuations joined and comments dropped."""
    cards = []
    for raw in text.splitlines():
        line = raw.split(" $ ")[0].split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise ValueError(f"continuation with nothing before it: {raw!r}")
            cards[-1] += " " + line[1:].strip()
        else:
            cards.append(line)
    return cards


def read_subckts(texts):
    """Subcircuits by lower-case name. The first definition of a name wins, as in ngspice."""
    found, current = {}, None
    for text in texts:
        for card in _cards(text):
            words = card.lower().split()
            if words[0] == ".subckt":
                if current is not None:
                    raise ValueError(f".subckt {words[1]} opens inside {current[0]}")
                ports = [word for word in words[2:] if "=" not in word and word != "params:"]
                current = (words[1], Subckt(ports))
            elif words[0] == ".ends":
                if current is None:
                    raise ValueError(".ends without .subckt")
                found.setdefault(*current)
                current = None
            elif words[0].startswith(".") or current is None:
                continue
            else:
                _element(current[0], current[1], words)
    if current is not None:
        raise ValueError(f".subckt {current[0]} has no .ends")
    return found


def _element(owner, subckt, words):
    kind = words[0][0]
    if kind == "x":
        nodes = [word for word in words[1:] if "=" not in word]
        if len(nodes) < 2:
            raise ValueError(f"{owner}: instance {words[0]} names no subcircuit")
        subckt.instances.append((words[0], nodes[-1]))
        nodes = nodes[:-1]
    elif kind in TWO_NODES:
        if len(words) < 3:
            raise ValueError(f"{owner}: element {words[0]} has fewer than two nodes")
        nodes = words[1:3]
    else:
        raise ValueError(f"{owner}: element {words[0]} is of a kind this reader does not know")
    for node in nodes:
        if node not in GROUNDS and node not in subckt.ports and node not in subckt.nets:
            subckt.nets.append(node)


def nets_below(subckts, cell, prefix, devices):
    """ngspice names of every net inside cell and the cells under it, kit devices aside."""
    if cell not in subckts:
        raise ValueError(f"no file defines the subcircuit {cell}")
    names = [f"{prefix}.{net}" for net in subckts[cell].nets]
    for instance, child in subckts[cell].instances:
        if child in devices:
            continue
        if child not in subckts:
            raise ValueError(f"{cell}: instance {instance} is of {child}, which no file defines")
        names += nets_below(subckts, child, f"{prefix}.{instance}", devices)
    return names


def outer_nets(words):
    """Nets of the including deck around the instance, in the order given."""
    names = []
    for word in words:
        name = word.lower()
        if not name or "." in name or name in GROUNDS:
            raise ValueError(f"outer net {word!r} is not a net name of the including deck")
        if name in names:
            raise ValueError(f"outer net {name} is named twice")
        names.append(name)
    return names


def include_text(names, source):
    """Parameters ws_N, a nodeset on each net, and the net list for the control section."""
    params = [f"ws_{number}=0" for number in range(1, len(names) + 1)]
    nodesets = [f"v({name})={{ws_{number}}}" for number, name in enumerate(names, 1)]
    lines = [
        "* " + "-" * 76,
        "* gvs_top_nodesets.spice   nodesets of the nets in and around XDUT",
        "* " + "-" * 76,
        "",
        f"* Written by gvs/nodesets.py from {source}. Do not edit.",
        "",
    ]
    for keyword, items in ((".param", params), (".nodeset", nodesets)):
        for start in range(0, len(items), PER_LINE):
            lead = keyword if start == 0 else "+"
            lines.append(f"{lead} " + " ".join(items[start:start + PER_LINE]))
    lines += ["", ".control", "set warm_nodes = ("]
    lines += [f"+ {' '.join(names[start:start + PER_LINE])}" for start in range(0, len(names), PER_LINE)]
    lines += ["+ )", ".endc", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlists", nargs="+", type=Path)
    parser.add_argument("--top", required=True)
    parser.add_argument("--instance", required=True)
    parser.add_argument("--devices", required=True, help="kit device subcircuits")
    parser.add_argument("--outer", default="", help="nets of the including deck around the instance")
    parser.add_argument("--output", required=True, type=Path)
    args = parser.parse_args(argv)
    try:
        subckts = read_subckts(path.read_text() for path in args.netlists)
        names = nets_below(subckts, args.top.lower(), args.instance.lower(),
                           set(args.devices.lower().split(",")))
        if not names:
            raise ValueError(f"{args.top} has no nets below it")
        names += outer_nets(args.outer.split())
    except (OSError, ValueError) as error:
        sys.exit(f"nodesets.py: {error}")
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(include_text(names, f"the netlists of {args.top}"))


if __name__ == "__main__":
    main()
