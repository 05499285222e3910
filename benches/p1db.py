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
from gvs.tran import ROOT, parallel_jobs

TEMPLATE  = ROOT / "benches" / "p1db.sp"
STATES    = range(16)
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


def code_lines(phase, gain):
    """alter lines that set the held code pins, so the deck is parsed only once."""
    lines = []
    for name, value, width in (("ph", phase, 4), ("g", gain, 3)):
        if not 0 <= value < 2 ** width:
            raise ValueError(f"{name} code {value} does not fit in {width} bits")
        for bit in reversed(range(width)):
            lines.append(f"alter vbit_{name}{bit} dc = {(value >> bit) & 1}")
    return lines


def state_file(state):
    return f"state_{state:02d}.txt"


def deck(states, header, netlist, segments, corner):
    """One run of several phase states in turn, each with its own operating point."""
    stop = measure.stop_time(segments) + 2e-12
    control = []
    for index, state in enumerate(states):
        if index:
            control.append("destroy all")
        control += [*code_lines(state, GAIN_CODE),
                    f"tran {MAX_STEP} {stop:.12g} 0 {MAX_STEP}",
                    f"wrdata {state_file(state)} v(rf_out) v(source)"]
    levels = " ".join(f"{segment.level_dbm:g}" for segment in segments)
    return "\n".join([
        f"* p1db states {' '.join(str(state) for state in states)} at {corner}, "
        f"levels {levels} dBm",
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
        *control,
        ".endc",
        ".end",
        "",
    ])


def split(states, runs):
    """states dealt into at most runs groups of nearly equal size."""
    groups = [list(states[index::runs]) for index in range(runs)]
    return [group for group in groups if group]


def simulate(folder):
    """Problems found in the log, wall seconds and CPU seconds of one run."""
    began = time.monotonic()
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    wall = time.monotonic() - began
    text = (folder / "run.log").read_text(errors="replace")
    problems = [match.group(0).strip() for match in ERRORS.finditer(text)]
    code = os.waitstatus_to_exitcode(status)
    if code:
        problems.append(f"ngspice exit code {code}")
    return problems, wall, usage.ru_utime + usage.ru_stime


# ----------------------------------------------------------------------------
# Run and measure
# ----------------------------------------------------------------------------

def run_pass(number, offsets, header, netlist, folder, corner, jobs):
    """Simulate each state on the ladder moved by its offset, and measure it.

    Returns the CPU seconds of the pass and the result of every state.
    """
    runs = []
    for offset in sorted(set(offsets.values())):
        segments = measure.moved_ladder(offset)
        states = [state for state, moved in offsets.items() if moved == offset]
        for group in split(states, jobs):
            run_folder = folder / f"pass_{number}_run_{len(runs):02d}"
            run_folder.mkdir(parents=True, exist_ok=True)
            for stale in run_folder.glob("state_*.txt"):
                stale.unlink()
            (run_folder / "run.sp").write_text(deck(group, header, netlist, segments, corner))
            runs.append((run_folder, group, segments))

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        outcomes = list(pool.map(simulate, [run[0] for run in runs]))

    failed = []
    for (run_folder, group, segments), (problems, wall, cpu) in zip(runs, outcomes):
        levels = " ".join(f"{segment.level_dbm:g}" for segment in segments[1:])
        print(f"run_s {run_folder.name} states {','.join(map(str, group))} levels {levels} "
              f"wall {wall:.1f} cpu {cpu:.1f}")
        if problems:
            failed.append(f"{run_folder.name}: {'; '.join(problems[:3])} "
                          f"(see {run_folder / 'run.log'})")
    if failed:
        sys.exit("p1db: simulation failed: " + " | ".join(failed))

    results = {}
    for run_folder, group, segments in runs:
        for state in group:
            result = measure.measure_state(run_folder / state_file(state), segments)
            results[state] = result | {"segments": segments}
    return sum(outcome[2] for outcome in outcomes), results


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
    try:
        jobs = parallel_jobs()
    except RuntimeError as error:
        sys.exit(f"p1db: {error}")

    # standard ladder, then moved ladders for points outside it
    offsets = {state: 0.0 for state in STATES}
    final, total_cpu = {}, 0.0
    for number in range(measure.EXTENSIONS + 1):
        if not offsets:
            break
        try:
            cpu, results = run_pass(number, offsets, header, netlist, folder, corner, jobs)
            total_cpu += cpu
            moved = {}
            for state, result in results.items():
                offset = measure.next_offset(offsets[state], result["bracket"])
                if offset is None:
                    final[state] = result
                else:
                    print(f"state {state}: 1 dB compression lies {result['bracket']} "
                          f"the levels, moving them {offset - offsets[state]:+g} dB")
                    moved[state] = offset
        except ValueError as error:
            sys.exit(f"p1db: {error}")
        offsets = moved
    print(f"cpu_s = {total_cpu:.1f}")

    # compression of every state
    print("state  points  levels in dBm          gain in dB: reference and levels     P1dB")
    points = []
    for state in STATES:
        result = final[state]
        levels = " ".join(f"{segment.level_dbm:6.1f}" for segment in result["segments"][1:])
        gains = " ".join(f"{gain:7.3f}" for gain in result["gains"])
        print(f"{state:5d}  {result['points']:6d}  {levels}    {gains}  {result['p1db']:8.2f}")
        points.append(result["p1db"])
    try:
        worst, state = measure.worst_state(points)
    except ValueError as error:
        sys.exit(f"p1db: {error}")
    print(f"worst state {state}")
    print(f"ip1db_dbm = {worst:.3f}")


if __name__ == "__main__":
    main()
