#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sparam.py   S-parameter and stability figures
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

from gvs.measure import edwards_sinsky_mu, read_wrdata

STATES    = range(16)
CODES     = (7, 0)
MAX_GAIN  = 7
VECTORS   = ["S_1_1", "S_1_2", "S_2_1", "S_2_2"]
BAND_HZ   = (2.0e9, 2.3e9)


def db(x):
    return 20 * np.log10(np.abs(x))


def read_sweep(folder, sweep, code, state):
    data = read_wrdata(Path(folder) / f"{sweep}_g{code}_p{state}.txt",
                       ["frequency"] + VECTORS, complex_names=VECTORS)
    if not np.all(np.isfinite(np.concatenate([data[name] for name in VECTORS]))):
        raise ValueError(f"{sweep} sweep at gain {code}, state {state}: non-finite S-parameters")
    return data


def figures(sweeps):
    """Band and stability figures from {(code, state): (band, wide)} sweeps."""
    expected = {(code, state) for code in CODES for state in STATES}
    if set(sweeps) != expected:
        missing = sorted(expected - set(sweeps))
        raise ValueError(f"sweeps missing for (gain, state) {missing}")

    s21_min = s11_max = s22_max = mu_least = None
    for (code, state), (band, wide) in sorted(sweeps.items()):
        frequency = np.real(band["frequency"])
        if frequency.min() > BAND_HZ[0] * (1 + 1e-9) or frequency.max() < BAND_HZ[1] * (1 - 1e-9):
            raise ValueError(f"gain {code}, state {state}: band sweep does not span 2.0 to 2.3 GHz")

        s11 = db(band["S_1_1"]).max()
        s22 = db(band["S_2_2"]).max()
        s11_max = s11 if s11_max is None else max(s11_max, s11)
        s22_max = s22 if s22_max is None else max(s22_max, s22)
        if code == MAX_GAIN:
            s21 = db(band["S_2_1"]).min()
            s21_min = s21 if s21_min is None else min(s21_min, s21)

        for sweep in (band, wide):
            mu = edwards_sinsky_mu(*(sweep[name] for name in VECTORS)).min()
            mu_least = mu if mu_least is None else min(mu_least, mu)

    return {
        "s21_min_db": float(s21_min),
        "s11_max_db": float(s11_max),
        "s22_max_db": float(s22_max),
        "mu_min":     float(mu_least),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("sparam.py: SIGNOFF_DIR is not set")
    try:
        sweeps = {(code, state): (read_sweep(folder, "band", code, state),
                                  read_sweep(folder, "wide", code, state))
                  for code in CODES for state in STATES}
        result = figures(sweeps)
    except ValueError as error:
        sys.exit(f"sparam.py: {error}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
