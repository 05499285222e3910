# ============================================================================
# test_decoder_rtl.py   Icarus run of the decoder mapping testbench
# ============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "gvs_decoder.sv"
TESTBENCH = ROOT / "tests" / "decoder" / "gvs_decoder_map_tb.sv"
KIT_CELLS = ROOT / "tests" / "decoder" / "kit_cells_delayed.v"
RUN_LIMIT = 120


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def test_decoder_map(tmp_path):
    iverilog = tool("iverilog")
    vvp = tool("vvp")
    image = tmp_path / "gvs_decoder_map_tb.vvp"

    # The testbench goes first so that its timescale also covers the RTL
    build = subprocess.run(
        [iverilog, "-g2012", "-o", str(image), str(TESTBENCH), str(KIT_CELLS), str(RTL)],
        capture_output=True, text=True, timeout=RUN_LIMIT,
    )
    assert build.returncode == 0, f"iverilog failed:\n{build.stdout}{build.stderr}"

    run = subprocess.run(
        [vvp, "-n", str(image)],
        capture_output=True, text=True, timeout=RUN_LIMIT, cwd=tmp_path,
    )
    assert run.returncode == 0, f"vvp failed:\n{run.stdout}{run.stderr}"

    match = re.search(r"^DECODER MAP FAILURES = (\d+)\s*$", run.stdout, re.MULTILINE)
    assert match, f"no failure count in the vvp output:\n{run.stdout}{run.stderr}"
    assert int(match.group(1)) == 0, run.stdout
