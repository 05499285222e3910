#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# vmcomp.py   VM compression from the vmcomp transients
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

from gvs import measure as gm

CARRIER_HZ = 2.2e9
CYCLES     = 10
SMALL      = "vmcomp_0.01.txt"
LARGE      = "vmcomp_0.1.txt"


def tone_gain(path):
    """Drive and output amplitudes over the last whole cycles of one transient."""
    data = gm.read_wrdata(path, ["time", "drive", "output"])
    t_stop = data["time"][-1]
    t_start = t_stop - CYCLES / CARRIER_HZ
    drive = abs(gm.dft_bin(data["time"], data["drive"], CARRIER_HZ, t_start, t_stop))
    output = abs(gm.dft_bin(data["time"], data["output"], CARRIER_HZ, t_start, t_stop))
    return drive, output


def figures(small_path, large_path):
    """Drive levels and the compression at the large level against the small one."""
    small_drive, small_output = tone_gain(small_path)
    large_drive, large_output = tone_gain(large_path)
    return {
        "drive_small_mv":  1000 * small_drive,
        "drive_large_mv":  1000 * large_drive,
        "gain_small_db":   gm.gain_db(small_output, small_drive),
        "compression_db":  gm.compression_db(small_drive, small_output,
                                             large_drive, large_output),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("vmcomp.py: SIGNOFF_DIR is not set")
    try:
        result = figures(Path(folder) / SMALL, Path(folder) / LARGE)
    except ValueError as error:
        sys.exit(f"vmcomp.py: {error}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
