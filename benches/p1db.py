# ----------------------------------------------------------------------------
# p1db.py   compression bench, 16 phase states in parallel runs
# ----------------------------------------------------------------------------

import concurrent.futures
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from gvs.post import p1db as measure
from gvs.tran import ROOT

TEMPLATE  = ROOT / "benches" / "p1db.sp"
STATES    = range(16)
PARALLEL  = 3
MAX_STEP  = "20p"
GAIN_CODE = 7

# A transient operating point leaves the bias nodes unsettled, so it fails the run too.
ERRORS = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|"
                    r"interrupted due to error|Timestep too small|no such command|"
                    r"Unable to open|^Undefined parameter|^Too (few|many) parameters|"
                    r"Transient op", re.M)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def circuit_lines():
    """The template without its title, with its own includes made absolute."""
    lines = TEMPLATE.read_text().splitlines()[1:]
    result = []
    for line in lines:
        match = re.match(r"\.include\s+(\S+)", line, re.I)
        if match and not Path(match[1]).is_absolute():
            line = f".include {ROOT / match[1]}"
        result.append(line)
    return result


def deck(state, header, netlist, segments, corner):
    stop = measure.stop_time(segments) + 2e-12
    return "\n".join([
        f"* p1db state {state} at {corner}",
        f".include {header}",
        f".include {netlist}",
        *circuit_lines(),
        "",
        *measure.stimulus(segments),
        "",
        ".control",
        "set noaskquit",
        "set num_threads=1",
        "set numdgt=15",
        "set wr_singlescale",
        "set wr_vecnames",
        f"alterparam ph={state}",
        f"alterparam g={GAIN_CODE}",
        "reset",
        f"tran {MAX_STEP} {stop:.12g} 0 {MAX_STEP}",
        "wrdata p1db_state.txt v(rf_out) v(source)",
        ".endc",
        ".end",
        "",
    ])


def simulate(folder):
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT, check=False)
    text = (folder / "run.log").read_text(errors="replace")
    problems = [match.group(0).strip() for match in ERRORS.finditer(text)]
    if done.returncode:
        problems.append(f"ngspice exit code {done.returncode}")
    return problems


# ----------------------------------------------------------------------------
# Run and measure
# ----------------------------------------------------------------------------

def main():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"p1db: {', '.join(missing)} not set")
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    folder, corner = Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_CORNER"]
    for path in (header, netlist, TEMPLATE):
        if not path.is_file():
            sys.exit(f"p1db: {path} not found")

    # decks
    segments = measure.ladder()
    folders = {}
    for state in STATES:
        folders[state] = folder / f"state_{state:02d}"
        folders[state].mkdir(parents=True, exist_ok=True)
        (folders[state] / "run.sp").write_text(deck(state, header, netlist, segments, corner))

    # single-thread runs, PARALLEL at once
    began = time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        problems = dict(zip(STATES, pool.map(simulate, folders.values())))
    elapsed = time.monotonic() - began
    failed = {state: found for state, found in problems.items() if found}
    if failed:
        for state, found in failed.items():
            print(f"state {state}: {'; '.join(found[:3])} (see {folders[state] / 'run.log'})")
        sys.exit(f"p1db: {len(failed)} of {len(folders)} simulations failed")
    print(f"{len(folders)} runs of {measure.stop_time(segments) * 1e9:.2f} ns took "
          f"{elapsed:.0f} s wall, {PARALLEL} at once")

    # compression of every state
    levels = " ".join(f"{segment.level_dbm:7.1f}" for segment in segments)
    print(f"state  gain in dB at {levels} dBm        P1dB")
    points = []
    try:
        for state in STATES:
            result = measure.measure_state(folders[state] / "p1db_state.txt", segments)
            gains = " ".join(f"{gain:7.3f}" for gain in result["gains"])
            verdict = "" if result["compressed"] else "  not compressed, better than this"
            print(f"{state:5d}  {' ' * 15}{gains}  {result['p1db']:8.2f}{verdict}")
            points.append(result["p1db"])
        worst, state = measure.worst_state(points)
    except ValueError as error:
        sys.exit(f"p1db: {error}")
    print(f"worst state {state}")
    print(f"ip1db_dbm = {worst:.3f}")


if __name__ == "__main__":
    main()
