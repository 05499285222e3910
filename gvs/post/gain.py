#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gain.py   gain range and phase drift over the gain codes
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

from gvs.measure import peak_to_peak_deg, read_records, worst

STATES = 16
CODES  = 8

# VGA units on at each gain code (3 always on, then nested groups)
UNITS = np.array([3, 4, 5, 7, 10, 13, 18, 24])


def table(records):
    """S21 as a states x codes complex array from 's21 state code re im' records."""
    s21 = np.full((STATES, CODES), np.nan, dtype=complex)
    for state, code, real, imag in records:
        if state != int(state) or code != int(code) or not (0 <= state < STATES and 0 <= code < CODES):
            raise ValueError(f"record for state {state}, code {code} is out of range")
        if not np.isnan(s21[int(state), int(code)]):
            raise ValueError(f"state {int(state)}, code {int(code)} recorded twice")
        s21[int(state), int(code)] = complex(real, imag)
    if np.any(np.isnan(s21)):
        missing = [(k, c) for k in range(STATES) for c in range(CODES) if np.isnan(s21[k, c])]
        raise ValueError(f"no record for (state, code) {missing[:5]}")
    if np.any(s21 == 0):
        raise ValueError("a code pair has zero S21")
    return s21


def figures(s21):
    """Least gain range and worst phase drift over the 16 phase states."""
    gain = 20 * np.log10(np.abs(s21))
    phase = np.degrees(np.angle(s21))
    ranges = gain[:, CODES - 1] - gain[:, 0]
    drifts = [peak_to_peak_deg(phase[state]) for state in range(STATES)]
    range_db, range_state = worst(ranges, key="min")
    drift_deg, drift_state = worst(drifts, key="max")

    # Each code's gain below code 7 against 20 log(n/24)
    steps = gain - gain[:, [CODES - 1]]
    ideal = 20 * np.log10(UNITS / UNITS[-1])
    step_errors = np.abs(steps - ideal).max(axis=1)
    step_error_db, step_error_state = worst(step_errors, key="max")
    return {
        "range_db":          float(range_db),
        "range_state":       range_state,
        "phase_drift_deg":   float(drift_deg),
        "phase_drift_state": drift_state,
        "gain_step_min_db":  float(np.diff(gain, axis=1).min()),
        "step_error_db":     float(step_error_db),
        "step_error_state":  step_error_state,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("gain.py: SIGNOFF_DIR is not set")
    try:
        result = figures(table(read_records(Path(folder) / "run.log", "s21", 4)))
    except ValueError as error:
        sys.exit(f"gain.py: {error}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
