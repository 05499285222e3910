# ----------------------------------------------------------------------------
# logic.py   Icarus runs and log counts of the decoder benches
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

RTL          = ROOT / "rtl" / "gvs_decoder.sv"
NETLIST      = ROOT / "build" / "rtl" / "gvs_decoder_syn.v"
DECODER_TB   = ROOT / "tests" / "decoder" / "gvs_decoder_tb.sv"
RESET_TB     = ROOT / "tests" / "decoder" / "gvs_decoder_reset_tb.sv"
STAND_INS    = ROOT / "tests" / "decoder" / "kit_cells_delayed.v"
KIT_VERILOG  = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "verilog"
KIT_FILES    = ("sg13g2_stdcell.v", "sg13g2_udp.v")

FAILURES       = "LOGIC FAILURES"
VECTORS        = "LOGIC VECTORS"
UNKNOWN        = "RESET UNKNOWN OUTPUTS"


class LogicError(Exception):
    """A tool, file or count line that keeps a bench from giving a figure."""


# ----------------------------------------------------------------------------
# Log counts
# ----------------------------------------------------------------------------

def count(log, label):
    """The N of the one line 'LABEL = N' in a log."""
    lines = [line.strip() for line in log.splitlines() if line.strip().startswith(label)]
    if not lines:
        raise LogicError(f"no '{label} = N' line")
    if len(lines) > 1:
        raise LogicError(f"{len(lines)} '{label}' lines")
    match = re.fullmatch(rf"{re.escape(label)} = (\d+)", lines[0])
    if not match:
        raise LogicError(f"garbled count line {lines[0]!r}")
    return int(match[1])


def decoder_figures(logs):
    """Failures summed and code pairs checked, the least of the runs, from the decoder bench logs."""
    if not logs:
        raise LogicError("no decoder bench run")
    failures = sum(count(log, FAILURES) for log in logs)
    vectors = min(count(log, VECTORS) for log in logs)
    return failures, vectors


def unknown_outputs(logs):
    """Unknown output bits at the sample points, summed over the reset test logs."""
    if not logs:
        raise LogicError("no reset test run")
    return sum(count(log, UNKNOWN) for log in logs)


# ----------------------------------------------------------------------------
# Cell models
# ----------------------------------------------------------------------------

def module_names(text):
    return re.findall(r"^\s*module\s+(\w+)", text, re.M)


def without_modules(text, names):
    """Verilog text with the named modules taken out, each found exactly once."""
    for name in names:
        text, found = re.subn(rf"^[ \t]*module\s+{re.escape(name)}\b.*?^[ \t]*endmodule\b[^\n]*\n?",
                              "", text, flags=re.M | re.S)
        if found != 1:
            raise LogicError(f"module {name} found {found} times in the cell models")
    return text


def kit_models():
    """The kit's Verilog cell models and primitives."""
    if not os.environ.get("PDK_ROOT"):
        raise LogicError("PDK_ROOT is not set")
    folder = Path(os.environ["PDK_ROOT"]) / KIT_VERILOG
    paths = [folder / name for name in KIT_FILES]
    for path in paths:
        if not path.is_file():
            raise LogicError(f"{path} not found")
    return paths


def kit_models_without_stand_ins(folder):
    """A copy of the kit's cell models, less the cells that the stand-ins replace."""
    models, primitives = kit_models()
    names = module_names(STAND_INS.read_text())
    copy = folder / "kit_cells_rest.v"
    copy.write_text(without_modules(models.read_text(), names))
    return [copy, primitives]


# ----------------------------------------------------------------------------
# Icarus
# ----------------------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not on PATH")
    return path


def version():
    """The first line of iverilog -V."""
    done = subprocess.run([tool("iverilog"), "-V"], capture_output=True, text=True, check=False)
    lines = (done.stdout + done.stderr).splitlines()
    if done.returncode or not lines:
        raise LogicError(f"iverilog -V failed (exit {done.returncode})")
    return lines[0].strip()


def simulate(folder, name, sources, plusargs=()):
    """Compile and run one testbench, the testbench first. Returns the vvp output."""
    iverilog, vvp = tool("iverilog"), tool("vvp")
    for source in sources:
        if not Path(source).is_file():
            raise LogicError(f"{source} not found")
    image = folder / f"{name}.vvp"

    # The testbench goes first so that its timescale covers the RTL, which has none
    build = subprocess.run([iverilog, "-g2012", "-o", str(image), *map(str, sources)],
                           capture_output=True, text=True, check=False)
    (folder / f"{name}.compile.log").write_text(build.stdout + build.stderr)
    if build.returncode:
        raise LogicError(f"iverilog failed on {name} (exit {build.returncode}), "
                         f"see {folder / f'{name}.compile.log'}")

    run = subprocess.run([vvp, "-n", str(image), *plusargs], capture_output=True, text=True,
                         cwd=folder, check=False)
    log = folder / f"{name}.log"
    log.write_text(run.stdout + run.stderr)
    if run.returncode:
        raise LogicError(f"vvp failed on {name} (exit {run.returncode}), see {log}")
    if run.stderr.strip():
        raise LogicError(f"vvp wrote to stderr on {name}, see {log}")
    return run.stdout


def run_folder(bench, arguments):
    """$SIGNOFF_DIR, else the one folder named on the command line."""
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    elif len(arguments) == 1:
        folder = Path(arguments[0])
    else:
        raise LogicError(f"usage: python3 -m benches.{bench} FOLDER, or set SIGNOFF_DIR")
    folder.mkdir(parents=True, exist_ok=True)
    return folder.resolve()
