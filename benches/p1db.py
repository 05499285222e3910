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

# The operating point is found by gmin stepping, and whether that converges
# turns on the step ratio: at tt, state 2 failed at code_pins' ratio of 3 and
# converged at 2, while at ss_cold state 15 failed at 2 (one-off operating
# points of the 64 states and corners). The ratio moves only the path of the
# stepping, not the solution, so a state whose operating point fails is run
# again at the next ratio, and fails the bench only when every ratio has.
# Each state has a run of its own for that: four states to a run cost 426 s
# of CPU at tt against 399 s for one state a run.
GMIN_FACTORS = (3, 2, 5)
OP_FAILED = re.compile(r"operating point could not be simulated|Transient op|"
                       r"initial timepoint", re.M)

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


def deck(states, header, netlist, segments, corner, gmin_factor=GMIN_FACTORS[0]):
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
        f".options gminfactor={gmin_factor:g}",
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


def run_ngspice(folder):
    """Problems found in the log, whether its operating point failed, and the wall
    and CPU seconds of one ngspice run of run.sp."""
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
    return problems, bool(OP_FAILED.search(text)), wall, usage.ru_utime + usage.ru_stime


def simulate(folder, write_deck):
    """Run the deck that write_deck(gmin_factor) gives, at each gmin ratio in turn
    while its operating point fails.

    Returns the problems of the last run, the gmin ratio that it used, and the
    wall and CPU seconds of all of them. The log of a failed operating point is
    kept as run_gminfactorN.log.
    """
    wall = cpu = 0.0
    for factor in GMIN_FACTORS:
        for stale in folder.glob("state_*.txt"):
            stale.unlink()
        (folder / "run.sp").write_text(write_deck(factor))
        problems, op_failed, run_wall, run_cpu = run_ngspice(folder)
        wall, cpu = wall + run_wall, cpu + run_cpu
        if not (problems and op_failed) or factor == GMIN_FACTORS[-1]:
            break
        (folder / "run.log").rename(folder / f"run_gminfactor{factor:g}.log")
    return problems, factor, wall, cpu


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
        for state in [state for state, moved in offsets.items() if moved == offset]:
            run_folder = folder / f"pass_{number}_state_{state:02d}"
            run_folder.mkdir(parents=True, exist_ok=True)
            runs.append((run_folder, state, segments))

    def one_run(run):
        run_folder, state, segments = run
        return simulate(run_folder, lambda factor: deck([state], header, netlist, segments,
                                                        corner, factor))

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        outcomes = list(pool.map(one_run, runs))

    failed, results = [], {}
    for (run_folder, state, segments), (problems, factor, wall, cpu) in zip(runs, outcomes):
        levels = " ".join(f"{segment.level_dbm:g}" for segment in segments[1:])
        print(f"run_s {run_folder.name} levels {levels} gminfactor {factor:g} "
              f"wall {wall:.1f} cpu {cpu:.1f}")
        if problems:
            failed.append(f"{run_folder.name}: {'; '.join(problems[:3])} "
                          f"(see {run_folder / 'run.log'})")
        else:
            result = measure.measure_state(run_folder / state_file(state), segments)
            results[state] = result | {"segments": segments}
    if failed:
        sys.exit("p1db: simulation failed: " + " | ".join(failed))
    return sum(outcome[3] for outcome in outcomes), results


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
