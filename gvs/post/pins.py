#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pins.py   pins bench figures: RMS phase error with pin inductance
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

from gvs.measure import read_records, worst
from gvs.post import phase

INDUCTANCES_NH = (0.1, 0.3, 1.0)


def label(henry_nh):
    return f"{henry_nh:g}".replace(".", "p")


def figures(records):
    """Figures from 's21 inductance_nh state re im' records: each inductance and the worst."""
    found = sorted(set(np.round(records[:, 0], 6).tolist()))
    if found != list(INDUCTANCES_NH):
        raise ValueError(f"records at {found} nH, expected {list(INDUCTANCES_NH)} nH")
    result, errors = {}, []
    for henry_nh in INDUCTANCES_NH:
        try:
            bench = phase.figures(records[np.isclose(records[:, 0], henry_nh, rtol=1e-6, atol=0.0)])
        except ValueError as error:
            raise ValueError(f"{henry_nh:g} nH: {error}") from None
        result[f"rms_phase_err_{label(henry_nh)}nh_deg"] = bench["rms_phase_err_deg"]
        result[f"rms_gain_err_{label(henry_nh)}nh_db"] = bench["rms_gain_err_db"]
        errors.append(bench["rms_phase_err_deg"])
    value, index = worst(errors, key="max")
    result["rms_phase_err_deg"] = value
    result["rms_phase_err_worst_nh"] = INDUCTANCES_NH[index]
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("pins.py: SIGNOFF_DIR is not set")
    try:
        result = figures(read_records(Path(folder) / "run.log", "s21", 4))
    except ValueError as error:
        sys.exit(f"pins.py: {error}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
