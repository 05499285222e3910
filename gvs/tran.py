# ----------------------------------------------------------------------------
# tran.py   decks and parallel ngspice runs for the transient benches
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Bench conditions
CARRIER_HZ = 2.2e9
RF_EMF     = 0.02       # peak source EMF, -30 dBm available into 50 ohm
EDGE       = 100e-12    # digital input edges
MAX_STEP   = 20e-12

# Parallel single-thread runs, at most this many at once unless set in the environment
JOBS_VARIABLE = "GVS_PARALLEL_RUNS"
DEFAULT_JOBS  = 4

# Levels above the leaf cells, included by every deck
INCLUDES = ["spice/gvs_top.spice", "build/spice/gvs_decoder.spice",
            "benches/lib/top_bench.spice"]

LOG_FAULT = re.compile(r"error|timestep too small|aborted|interrupted|no simulations run",
                       re.IGNORECASE)


# ----------------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------------

def signoff_paths():
    """Header, netlist and run folder from the sign-off environment."""
    paths = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        value = os.environ.get(name)
        if not value:
            raise RuntimeError(f"{name} is not set; run this bench through signoff")
        paths[name] = Path(value)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not paths[name].is_file():
            raise RuntimeError(f"{name}: no such file {paths[name]}")
    if not paths["SIGNOFF_DIR"].is_dir():
        raise RuntimeError(f"SIGNOFF_DIR: no such folder {paths['SIGNOFF_DIR']}")
    return paths["SIGNOFF_HEADER"], paths["SIGNOFF_NETLIST"], paths["SIGNOFF_DIR"]


def parallel_jobs(environ=None):
    environ = os.environ if environ is None else environ
    text = environ.get(JOBS_VARIABLE, str(DEFAULT_JOBS))
    if not text.isdigit() or int(text) < 1:
        raise RuntimeError(f"{JOBS_VARIABLE} must be a positive whole number, got {text!r}")
    return int(text)


def _subckts(path, pattern):
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    names = set()
    for line in text.splitlines():
        match = pattern.match(line)
        if match:
            names.add(match.group(1).lower())
    return names


def missing_cells(netlist):
    """Cells that the included levels instantiate but nobody defines.

    Kit devices (sg13_lv_nmos, cap_cmim, rppd) come from the model header and
    are not checked.
    """
    definition = re.compile(r"\s*\.subckt\s+(\S+)", re.IGNORECASE)
    instance = re.compile(r"^\s*x\S*\s.*?\s((?:gvs|sg13g2|ind)_\w+)(\s+\w+=\S+)*\s*$",
                          re.IGNORECASE)
    defined = _subckts(netlist, definition)
    used = set()
    for relative in INCLUDES:
        path = ROOT / relative
        if not path.is_file():
            raise RuntimeError(f"{path}: no such file (run make first)")
        defined |= _subckts(path, definition)
        used |= _subckts(path, instance)
    return sorted(used - defined)


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

def transitions(initial, changes, edge=EDGE):
    """The changes of a logic input that start at initial (0 or 1) which really
    change its level, as (time, new level), each at least an edge after the one
    before."""
    if initial not in (0, 1):
        raise ValueError(f"logic level must be 0 or 1, got {initial!r}")
    edge = float(edge)
    if not edge > 0.0:
        raise ValueError(f"edge must be positive, got {edge!r}")
    result = []
    level = initial
    last = -math.inf
    for when, new in sorted(changes):
        if new not in (0, 1):
            raise ValueError(f"logic level must be 0 or 1, got {new!r}")
        if new == level:
            continue
        if when < last + edge:
            raise ValueError(f"change at {when!r} s comes within an edge of the one before")
        result.append((when, new))
        level = new
        last = when + edge
    return result


def pwl(initial, changes, edge=EDGE):
    """PWL text of a logic input at 0 or {vdd}, with a ramp of edge at each change time."""
    levels = {0: "0", 1: "{vdd}"}
    steps = transitions(initial, changes, edge)
    if not steps:
        return levels[initial]
    points = [(0.0, levels[initial])]
    for when, new in steps:
        points += [(when, levels[1 - new]), (when + edge, levels[new])]
    return "pwl(" + " ".join(f"{when:.12g} {value}" for when, value in points) + ")"


def smooth(initial, changes, edge=EDGE):
    """B-source expression of a logic input at 0 or {vdd} with tanh edges.

    Each edge rises or falls from 10 to 90 % in edge and is centred half an
    edge after its change time, as the ramp of pwl() is. A smooth source sets
    no breakpoints, so the step control does not cut the step and drop to
    first order at every corner of the input.
    """
    steps = transitions(initial, changes, edge)
    if not steps:
        return "V = {vdd}" if initial else "V = 0"
    tau = float(edge) / (2.0 * math.atanh(0.8))
    terms = "".join(f"{'+' if new else '-'}(1+tanh((time-{when + edge / 2:.12g})/{tau:.6g}))"
                    for when, new in steps)
    return f"V = {{vdd}}*({initial}+0.5*({terms}))"


def code_bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def input_sources(reset_release, loads, load_high, code_changes, shape="pwl",
                  phase_bits=False):
    """Sources for rst_n, load, ph3..ph0 and g2..g0.

    loads are rising-edge times and load_high the high time of every load, or
    a list with one high time per load. code_changes is a list of (time,
    phase, gain), the first at time 0 giving the starting codes. shape is
    "pwl" for V sources with ramps or "tanh" for B sources with smooth edges.
    With phase_bits, the phase code is held throughout, and each phase pin
    follows a source vphN_bit at 0 or 1 that a deck sets with alter, so one
    session can run one phase state after another; the phase of code_changes
    is then not used.
    """
    if shape not in ("pwl", "tanh"):
        raise ValueError(f"shape must be 'pwl' or 'tanh', got {shape!r}")
    if phase_bits and any(entry[1] != code_changes[0][1] for entry in code_changes[1:]):
        raise ValueError("phase_bits holds the phase code, but code_changes changes it")
    level = pwl if shape == "pwl" else smooth
    if not code_changes or code_changes[0][0] != 0.0:
        raise ValueError("the first code change must be at time 0")
    highs = list(load_high) if isinstance(load_high, (list, tuple)) else [load_high] * len(loads)
    if len(highs) != len(loads):
        raise ValueError(f"{len(highs)} high times for {len(loads)} loads")
    sources = {"rst_n": level(0, [(reset_release, 1)]),
               "load": level(0, [edge for rise, high in zip(loads, highs)
                                 for edge in ((rise, 1), (rise + high, 0))])}
    first = code_changes[0]
    for name, width, field in (("ph", 4, 1), ("g", 3, 2)):
        start = code_bits(first[field], width)
        for position in range(width):
            bit = width - 1 - position
            changes = [(entry[0], code_bits(entry[field], width)[position])
                       for entry in code_changes[1:]]
            sources[f"{name}{bit}"] = level(start[position], changes)
    kind = "V" if shape == "pwl" else "B"
    lines = [f"{kind}{name}_drive {name}_drive 0 {text}" for name, text in sources.items()]
    if phase_bits:
        for bit in range(4):
            index = [line.split()[0] for line in lines].index(f"{kind}ph{bit}_drive")
            lines[index] = (f"Bph{bit}_drive ph{bit}_drive 0 V = {{vdd}}*v(ph{bit}_bit)\n"
                            f"Vph{bit}_bit ph{bit}_bit 0 dc 0")
    return "\n".join(lines)


def phase_alters(phase):
    """Control lines that set the phase bit sources of input_sources(phase_bits=True)."""
    if not 0 <= phase < 16:
        raise ValueError(f"phase state {phase} is out of range")
    return [f"alter vph{bit}_bit dc = {(phase >> bit) & 1}" for bit in reversed(range(4))]


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def transient_deck(title, header, netlist, sources, stop, output, vectors, ripple=0.0,
                   max_step=MAX_STEP, rf_emf=RF_EMF, options="", carrier_hz=CARRIER_HZ):
    """Deck of the whole circuit that writes vectors to output with wrdata.

    options are added to the deck's own .options line, and carrier_hz moves
    the RF source off the bench's 2.2 GHz. output may also be a list of
    (control lines, file): the deck then runs the transient once for each,
    after its control lines, from an operating point of its own.
    """
    if not carrier_hz > 0.0:
        raise ValueError(f"carrier_hz must be positive, got {carrier_hz!r}")
    runs = [([], output)] if isinstance(output, str) else list(output)
    if not runs:
        raise ValueError("no run for the transient deck")
    includes = "\n".join(f".include {ROOT / relative}" for relative in INCLUDES[:-1])
    saves = " ".join(vectors[1:] if vectors[0] == "time" else vectors)
    control = []
    for index, (lines, path) in enumerate(runs):
        control += (["destroy all"] if index else []) + list(lines)
        control += [f"tran 10p {stop:.12g} 0 {max_step:.6g}", f"wrdata {path} {saves}"]
    body = "\n".join(control)
    extra = f" {options.strip()}" if options.strip() else ""
    return f"""* {title}
.include {header}
.include {netlist}
{includes}
.param ripple={ripple:.6g} rf_emf={rf_emf:.6g} rf_hz={carrier_hz:.12g}
.include {ROOT / INCLUDES[-1]}

* codes, strobe and reset
{sources}

* Trapezoidal integration is used because gear damps the tanks at a 20 ps step,
* costing 0.8 dB and 18 deg at the output against a 5 ps reference (trap 0.1 dB
* and 5 deg). KLU and reltol=1e-3 shorten the runs by a quarter to a half.
.options klu method=trap reltol=1e-3{extra}

.save {saves}

.control
set noaskquit
set num_threads=1
set numdgt=15
set wr_singlescale
set wr_vecnames
{body}
.endc
.end
"""


# ----------------------------------------------------------------------------
# Decks with the codes held
# ----------------------------------------------------------------------------

# The decoder with its flops held as buffers, and gvs_top's own code pins tied
HELD_INCLUDES = ["spice/gvs_top.spice", "build/spice/gvs_decoder_held.spice",
                 "benches/lib/code_pins.spice"]

# code_pins.spice puts 1 nS from every node to ground for its operating points.
# At ss_cold that moved vbv by 2.9 mV and S21 of state 0 at gain code 7 by
# 0.22 dB, so a held deck that stands for a transient takes the shunts out
# again: 1e30 ohm leaves them without effect.
NO_SHUNT = ".options rshunt=1e30"


def bench_ports(path=None):
    """Supply, reference, RF ports and gvs_top of the transient bench, without its input buffers.

    The source EMF also carries ac 1, so that an AC analysis reads v(rf_out)
    per volt of EMF.
    """
    path = ROOT / INCLUDES[-1] if path is None else Path(path)
    if not path.is_file():
        raise RuntimeError(f"{path}: no such file")
    lines = []
    sources = 0
    devices = 0
    for line in path.read_text().splitlines():
        fields = line.split()
        name = fields[0].lower() if fields else ""
        if not fields or name.startswith(("*", "xbuf_", "vdigital")):
            continue
        if name == "vsource":
            line = re.sub(r"^(\s*\S+\s+\S+\s+\S+\s+)", r"\1dc 0 ac 1 ", line)
            sources += 1
        if name == "xdut":
            devices += 1
        lines.append(line)
    if sources != 1 or devices != 1:
        raise RuntimeError(f"{path}: expected one Vsource and one XDUT, found {sources} and {devices}")
    return "\n".join(lines)


def code_alters(phase, gain):
    """Control lines that set the tied code pins of code_pins.spice."""
    if not 0 <= phase < 16 or not 0 <= gain < 8:
        raise ValueError(f"code ({phase}, {gain}) is out of range")
    lines = []
    for name, value, width in (("ph", phase, 4), ("g", gain, 3)):
        for bit in reversed(range(width)):
            lines.append(f"alter vbit_{name}{bit} dc = {(value >> bit) & 1}")
    return lines


def held_deck(title, header, netlist, control, rf_emf=RF_EMF):
    """Deck of the whole circuit with its codes held as the AC benches hold them.

    It has the supply, reference and ports of the transient bench, and runs the
    control lines given.
    """
    includes = "\n".join(f".include {ROOT / relative}" for relative in HELD_INCLUDES)
    body = "\n".join(control)
    return f"""* {title}
.include {header}
.include {netlist}
{includes}
{NO_SHUNT}
.param ripple=0 rf_emf={rf_emf:.6g} rf_hz={CARRIER_HZ:.12g}

{bench_ports()}

.control
set noaskquit
set num_threads=1
set numdgt=15
set wr_singlescale
set wr_vecnames
{body}
.endc
.end
"""

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def log_faults(log_path):
    path = Path(log_path)
    if not path.is_file():
        return [f"{path}: no log"]
    return [line.strip() for line in path.read_text(errors="replace").splitlines()
            if LOG_FAULT.search(line)]


def _run_one(deck_path):
    """Exit code, wall seconds and CPU seconds of one ngspice run."""
    log_path = deck_path.with_suffix(".log")
    start = time.monotonic()
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                                   stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, time.monotonic() - start, usage.ru_utime + usage.ru_stime


def run_decks(decks, folder, jobs):
    """Write and run each deck (name to text) in folder, at most jobs at once.

    Returns the wall and CPU time of each run in seconds, as (wall, cpu).
    Raises RuntimeError naming every run that returned non-zero or logged an
    error.
    """
    folder = Path(folder)
    paths = {}
    for name, text in decks.items():
        paths[name] = folder / f"{name}.sp"
        paths[name].write_text(text)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = dict(zip(paths, pool.map(_run_one, paths.values())))

    failures = []
    for name, (code, _, _) in results.items():
        faults = log_faults(paths[name].with_suffix(".log"))
        if code != 0 or faults:
            shown = "; ".join(faults[:3]) or "no message"
            failures.append(f"{name}: ngspice exit {code}, {shown}")
    if failures:
        raise RuntimeError("simulation failed: " + " | ".join(failures))
    return {name: (wall, cpu) for name, (_, wall, cpu) in results.items()}
