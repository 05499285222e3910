#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cpu.py   CPU seconds of the ngspice run that calls it
# ----------------------------------------------------------------------------

# A deck calls this through its shell command as the last step of its control
# section, so that the run's user plus system time lands in its log as cpu_s.
# The ngspice that runs the deck is the nearest ancestor of this process with
# that name; the shell that ngspice starts for the command stands in between.

import os
import sys
from pathlib import Path

SIMULATOR = "ngspice"
MAX_LEVELS = 4


def read_stat(text):
    """Name, parent pid and user plus system clock ticks from one /proc/PID/stat line."""
    head, paren, tail = text.rpartition(")")
    if not paren or "(" not in head:
        raise ValueError(f"not a stat line: {text[:60]!r}")
    name = head.split("(", 1)[1]
    fields = tail.split()
    if len(fields) < 13:
        raise ValueError(f"stat line of {name} has {len(fields)} fields after its name")
    try:
        parent, user, system = int(fields[1]), int(fields[11]), int(fields[12])
    except ValueError:
        raise ValueError(f"stat line of {name} holds no numbers where expected") from None
    return name, parent, user + system


def simulator_seconds(pid, ticks_per_second, stat=None):
    """CPU seconds of the nearest ancestor of pid (or pid itself) named ngspice."""
    stat = stat or (lambda number: Path(f"/proc/{number}/stat").read_text())
    for _ in range(MAX_LEVELS):
        name, parent, ticks = read_stat(stat(pid))
        if name == SIMULATOR:
            return ticks / ticks_per_second
        if parent <= 1:
            break
        pid = parent
    raise ValueError(f"no {SIMULATOR} among the {MAX_LEVELS} nearest ancestors")


def main():
    try:
        seconds = simulator_seconds(os.getppid(), os.sysconf("SC_CLK_TCK"))
    except (OSError, ValueError) as error:
        sys.exit(f"cpu.py: {error}")
    print(f"cpu_s = {seconds:.1f}", flush=True)


if __name__ == "__main__":
    main()
