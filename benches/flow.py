#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow.py   decoder through the stock OpenROAD flow
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

from gvs import flow
from gvs.usage import cpu_seconds

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "run.sh"
TAIL   = 30     # log lines shown when the flow fails


def run_folder(argv):
    value = os.environ.get("SIGNOFF_DIR")
    if value:
        folder = Path(value)
        if not folder.is_dir():
            raise RuntimeError(f"SIGNOFF_DIR: no such folder {folder}")
        return folder
    if len(argv) != 2:
        raise RuntimeError("usage: python3 -m benches.flow RUN_FOLDER (or set SIGNOFF_DIR)")
    folder = Path(argv[1]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def main(argv):
    folder = run_folder(argv)
    log = folder / "flow.log"
    with open(log, "w") as output:
        result = subprocess.run(["sh", str(SCRIPT), str(folder)], cwd=ROOT,
                                stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        lines = log.read_text(errors="replace").splitlines()[-TAIL:]
        raise RuntimeError(f"flow/run.sh exited with {result.returncode}, end of {log}:\n"
                           + "\n".join(lines))

    figures = flow.read_run(folder)
    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
