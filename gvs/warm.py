#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# warm.py   nodeset script from an operating point printout
# ----------------------------------------------------------------------------

# An AC deck prints its operating point with 'print all' and its list of
# nodeset nets with 'echo $warm_nodes', then calls this through its shell
# command and sources the script that it writes. The script sets ws_N, the
# parameter of the Nth net's nodeset, to that net's voltage. Every name must
# be found exactly once, or no script is written and the one that the deck
# left in its place stops the run.

import re
import sys
from pathlib import Path

NETS_FILE   = "warm_nets.txt"
VALUES_FILE = "warm_op.txt"
SCRIPT_FILE = "warm_nodesets.script"

PRINTED = re.compile(r"^(\S+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")


def read_values(text):
    """Voltages by lower-case name from 'name = value' lines."""
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line:
            continue
        match = PRINTED.match(line)
        if not match:
            raise ValueError(f"{VALUES_FILE}:{number}: not a 'name = value' line: {line[:60]!r}")
        name = match[1].lower()
        if name in values:
            raise ValueError(f"{VALUES_FILE}:{number}: {name} printed twice")
        values[name] = float(match[2])
    if not values:
        raise ValueError(f"{VALUES_FILE}: no values")
    return values


def read_nets(text):
    """Nodeset nets in the order of their ws_N parameters."""
    nets = [word.lower() for word in text.split()]
    if not nets:
        raise ValueError(f"{NETS_FILE}: no nets")
    if len(set(nets)) != len(nets):
        raise ValueError(f"{NETS_FILE}: a net is listed twice")
    return nets


def script_text(nets, values):
    """ngspice command script that sets ws_1 to ws_N."""
    missing = [net for net in nets if net not in values]
    if missing:
        raise ValueError(f"{len(missing)} nets have no value, the first {missing[0]}")
    lines = ["*ng_script"]
    lines += [f"alterparam ws_{number} = {values[net]:.10g}" for number, net in enumerate(nets, 1)]
    return "\n".join(lines) + "\n"


def main(folder=None):
    folder = Path.cwd() if folder is None else Path(folder)
    try:
        nets = read_nets((folder / NETS_FILE).read_text())
        values = read_values((folder / VALUES_FILE).read_text())
        text = script_text(nets, values)
    except (OSError, ValueError) as error:
        sys.exit(f"warm.py: {error}")
    (folder / SCRIPT_FILE).write_text(text)


if __name__ == "__main__":
    main()
