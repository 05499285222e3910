#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pins.py   pins bench figures: RMS phase error with pin inductance
# ----------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

import numpy as np

from gvs.measure import read_records, read_wrdata, terminated_voltages, worst
from gvs.post import phase

INDUCTANCES_NH = (0.1, 0.3, 1.0)
STATES         = 16
FREQUENCY_HZ   = 2.2e9

# Ports in the order of gvs_top's pins: rf_in, rf_out, vdd, vss, vss_out, vdd_out
PORTS    = 6
SOURCE   = 0
LOAD     = 1
RF_OHM   = 50.0
PIN_OHM  = 0.1
VECTORS  = [f"S_{i}_{j}" for i in range(1, PORTS + 1) for j in range(1, PORTS + 1)]


def label(henry_nh):
    return f"{henry_nh:g}".replace(".", "p")


# ----------------------------------------------------------------------------
# Deck output
# ----------------------------------------------------------------------------

def read_ports(log):
    """Reference impedance of each port, from the log's 'port_ohm number z0' records."""
    rows = read_records(log, "port_ohm", 2)
    numbers = rows[:, 0].tolist()
    if sorted(numbers) != list(range(1, PORTS + 1)):
        raise ValueError(f"port_ohm records for ports {numbers}, expected each of 1 to {PORTS} once")
    reference = rows[np.argsort(rows[:, 0]), 1]
    if np.any(reference <= 0.0):
        raise ValueError(f"port reference impedances {reference.tolist()} are not all positive")
    return reference


def read_matrix(path):
    """S-matrix of one state's wrdata file, checked to be at 2.2 GHz."""
    data = read_wrdata(path, ["frequency"] + VECTORS, complex_names=VECTORS)
    frequency = np.real(data["frequency"])
    if frequency.size != 1:
        raise ValueError(f"{path}: {frequency.size} frequency points, expected 1")
    if not math.isclose(frequency[0], FREQUENCY_HZ, rel_tol=1e-9):
        raise ValueError(f"{path}: frequency {frequency[0]:g} Hz, expected {FREQUENCY_HZ:g} Hz")
    return np.array([data[name][0] for name in VECTORS]).reshape(PORTS, PORTS)


# ----------------------------------------------------------------------------
# Terminated response
# ----------------------------------------------------------------------------

def terminated_s21(matrix, reference, frequency, henry):
    """2 v(rf_out) for 1 V behind 50 ohm at rf_in, rf_out in 50 ohm, every pin in 0.1 ohm + jwL."""
    pin = PIN_OHM + 2j * math.pi * frequency * henry
    impedances = [RF_OHM, RF_OHM] + [pin] * (PORTS - 2)
    emf = np.zeros(PORTS)
    emf[SOURCE] = 1.0
    return complex(2.0 * terminated_voltages(matrix, reference, impedances, emf)[LOAD])


def responses(matrices, reference, frequency):
    """'inductance_nh state re im' rows of the terminated S21, from {state: S-matrix}."""
    if sorted(matrices) != list(range(STATES)):
        raise ValueError(f"S-matrices for states {sorted(matrices)}, "
                         f"expected each of 0 to {STATES - 1}")
    rows = []
    for henry_nh in INDUCTANCES_NH:
        for state in range(STATES):
            try:
                s21 = terminated_s21(matrices[state], reference, frequency, 1e-9 * henry_nh)
            except ValueError as error:
                raise ValueError(f"state {state}, {henry_nh:g} nH: {error}") from None
            rows.append([henry_nh, state, s21.real, s21.imag])
    return np.array(rows)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(records):
    """Figures from 'inductance_nh state re im' rows: each inductance and the worst."""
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


def bench(folder):
    folder = Path(folder)
    reference = read_ports(folder / "run.log")
    matrices = {state: read_matrix(folder / f"pins_p{state}.txt") for state in range(STATES)}
    return figures(responses(matrices, reference, FREQUENCY_HZ))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("pins.py: SIGNOFF_DIR is not set")
    try:
        result = bench(folder)
    except ValueError as error:
        sys.exit(f"pins.py: {error}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
