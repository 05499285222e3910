#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# phase.py   phase bench figures from its log
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

from gvs.measure import read_records, rms_about_mean, rms_phase_error_deg, wrap_deg

STATES = 16


def states(records, supply_ohm):
    """S21 of the 16 phase states run with the given supply resistance, in state order."""
    rows = records[np.isclose(records[:, 0], supply_ohm, rtol=1e-6, atol=0.0)]
    codes = rows[:, 1]
    if sorted(codes.tolist()) != list(range(STATES)):
        raise ValueError(f"supply {supply_ohm} ohm: states {codes.tolist()}, "
                         f"expected each of 0 to {STATES - 1} once")
    rows = rows[np.argsort(codes)]
    return rows[:, 2] + 1j * rows[:, 3]


def supplies(records):
    return sorted(set(records[:, 0].tolist()), reverse=True)


def figures(records):
    """Figures of the phase bench from 's21 rsupply state re im' records of one supply."""
    found = supplies(records)
    if len(found) != 1:
        raise ValueError(f"expected one supply resistance, found {found}")
    bench = states(records, found[0])
    if np.any(bench == 0):
        raise ValueError("a state has zero S21")

    phase = np.degrees(np.angle(bench))
    gain = 20 * np.log10(np.abs(bench))
    return {
        "rms_phase_err_deg": rms_phase_error_deg(phase),
        "rms_gain_err_db":   rms_about_mean(gain),
        "s21_mean_db":       float(gain.mean()),
    }


def supply_coupling(records):
    """Largest phase shift of a state between the larger and the smaller supply resistance."""
    found = supplies(records)
    if len(found) != 2:
        raise ValueError(f"expected two supply resistances, found {found}")
    bench, stiff = (states(records, r) for r in found)
    if np.any(bench == 0) or np.any(stiff == 0):
        raise ValueError("a state has zero S21")
    coupling = wrap_deg(np.degrees(np.angle(bench)) - np.degrees(np.angle(stiff)))
    return {"supply_coupling_deg": float(np.max(np.abs(coupling)))}


def main(measure=figures, name="phase.py"):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit(f"{name}: SIGNOFF_DIR is not set")
    try:
        result = measure(read_records(Path(folder) / "run.log", "s21", 4))
    except ValueError as error:
        sys.exit(f"{name}: {error}")
    for figure, value in result.items():
        print(f"{figure} = {value:.6g}")


if __name__ == "__main__":
    main()
