#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# phase.py   phase bench figures from its log
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

from gvs.measure import read_records, rms_about_mean, rms_phase_error_deg, worst, wrap_deg

STATES     = 16
CENTRE_MHZ = 2200
BAND_MHZ   = (2000, 2100, 2200, 2300)

# The 2.2 GHz figures of the band records must repeat those of the s21 records.
AGREEMENT_DEG = 1e-4
AGREEMENT_DB  = 1e-4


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


def band_errors(records):
    """Figures of each band frequency, from 's21_band rsupply state mhz re im' records."""
    frequencies = np.round(records[:, 2]).astype(int)
    found = sorted(set(frequencies.tolist()))
    if found != list(BAND_MHZ):
        raise ValueError(f"band records at {found} MHz, expected {list(BAND_MHZ)} MHz")
    errors = {}
    for mhz in BAND_MHZ:
        try:
            errors[mhz] = figures(records[frequencies == mhz][:, [0, 1, 3, 4]])
        except ValueError as error:
            raise ValueError(f"{mhz} MHz: {error}") from None
    return errors


def band_figures(errors):
    """RMS errors away from 2.2 GHz, and the worst of the four frequencies with where it lies."""
    result = {}
    for mhz in BAND_MHZ:
        if mhz != CENTRE_MHZ:
            result[f"rms_phase_err_{mhz}mhz_deg"] = errors[mhz]["rms_phase_err_deg"]
            result[f"rms_gain_err_{mhz}mhz_db"] = errors[mhz]["rms_gain_err_db"]
    for name in ("rms_phase_err_deg", "rms_gain_err_db"):
        value, index = worst([errors[mhz][name] for mhz in BAND_MHZ], key="max")
        stem, unit = name.rsplit("_", 1)
        result[f"{stem}_worst_{unit}"] = value
        result[f"{stem}_worst_mhz"] = BAND_MHZ[index]
    return result


def phase_bench(log):
    """Row figures at 2.2 GHz from the s21 records, and the band figures beside them."""
    result = figures(read_records(log, "s21", 4))
    errors = band_errors(read_records(log, "s21_band", 5))
    centre = errors[CENTRE_MHZ]
    if (abs(centre["rms_phase_err_deg"] - result["rms_phase_err_deg"]) > AGREEMENT_DEG
            or abs(centre["rms_gain_err_db"] - result["rms_gain_err_db"]) > AGREEMENT_DB):
        raise ValueError("the 2.2 GHz band records disagree with the s21 records")
    return result | band_figures(errors)


def supply_bench(log):
    return supply_coupling(read_records(log, "s21", 4))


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


def main(measure=phase_bench, name="phase.py"):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit(f"{name}: SIGNOFF_DIR is not set")
    try:
        result = measure(Path(folder) / "run.log")
    except ValueError as error:
        sys.exit(f"{name}: {error}")
    for figure, value in result.items():
        print(f"{figure} = {value:.6g}")


if __name__ == "__main__":
    main()
