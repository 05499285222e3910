# ----------------------------------------------------------------------------
# noise.py   noise figure and block shares from .noise
# ----------------------------------------------------------------------------

import math
import os
import re
import sys
from pathlib import Path

from gvs import measure as gm

BOLTZMANN = 1.380649e-23
KELVIN    = 273.15

# Limits
RPPD_TOLERANCE    = 0.05     # lone rppd noise against 4kTR, as a ratio of densities
BALANCE_TOLERANCE = 0.01     # device totals against the simulator's own sum
OTHER_LIMIT_PCT   = 1.0      # share of devices that no block claims

# Blocks of gvs_top by instance path, first match wins. The vector modulator,
# its tails and the VGA share one block, because the extracted core names its
# devices by number.
BLOCKS = [
    ("input_match",      "xdut.xrf.xcin."),
    ("input_match",      "xdut.xrf.xlin."),
    ("hybrid",           "xdut.xrf.xhyb."),
    ("baluns",           "xdut.xrf.xbal"),
    ("couplers",         "xdut.xrf.xacc"),
    ("gain_stages",      "xdut.xrf.xgain"),
    ("core",             "xdut.xrf.xcore."),
    ("tanks",            "xdut.xrf.xtank"),
    ("output_buffer",    "xdut.xrf.xout."),
    ("bias",             "xdut.xrf.xbias."),
    ("decap",            "xdut.xrf.xdecap."),
    ("decoder",          "xdut.xdec."),
    ("source",           "rsource"),
    ("bench",            "rsupply"),
    ("bench",            "rref"),
    ("bench",            "xtie_"),
    ("bench",            "xrcheck."),
]

SUMMARY = {"frequency", "inoise_spectrum", "onoise_spectrum"}


# ----------------------------------------------------------------------------
# Device noise from 'print all' of a .noise spectral plot
# ----------------------------------------------------------------------------

def device_name(vector):
    """Instance path of an output-noise vector, without the element letter that ngspice puts first."""
    if not vector.startswith("onoise_"):
        raise ValueError(f"{vector!r} is not an output-noise vector")
    name = vector[len("onoise_"):]
    return re.sub(r"^[a-z]\.(?=x)", "", name)


def read_device_noise(path):
    """Output noise density of each device in V^2/Hz, by instance path, and the total.

    The file holds lines 'name = value' in V/sqrt(Hz). A device's components
    carry its name plus '_' and are left out, so each device counts once.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    values = {}
    for line_number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        if " = " not in line:
            raise ValueError(f"{path}:{line_number}: not a 'name = value' line: {line!r}")
        name, text = line.rsplit(" = ", 1)
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{path}:{line_number}: non-numeric value {text!r}") from None
        if not math.isfinite(value) or value < 0.0:
            raise ValueError(f"{path}:{line_number}: bad noise density {text!r}")
        values[name.strip()] = value
    if "onoise_spectrum" not in values:
        raise ValueError(f"{path}: no onoise_spectrum, so not a .noise spectral plot")

    # Totals only
    vectors = {name for name in values if name.startswith("onoise_") and name not in SUMMARY}
    totals = {}
    for name in vectors:
        cuts = [index for index, char in enumerate(name) if char == "_"]
        if not any(name[:index] in vectors for index in cuts):
            totals[device_name(name)] = values[name] ** 2
    if not totals:
        raise ValueError(f"{path}: no device noise (run .noise with a points-per-summary of 1)")

    total = values["onoise_spectrum"] ** 2
    if total <= 0.0:
        raise ValueError(f"{path}: total output noise is zero")
    balance = sum(totals.values()) / total
    if abs(balance - 1.0) > BALANCE_TOLERANCE:
        raise ValueError(f"{path}: device noise adds up to {balance:.4f} of the total, "
                         "so devices are missing or counted twice")
    return totals, total


def block_shares(path, blocks=None):
    """Percent of the output noise from each block (default BLOCKS), plus 'other'."""
    totals, _ = read_device_noise(path)
    return gm.noise_shares(totals, BLOCKS if blocks is None else blocks)


# ----------------------------------------------------------------------------
# Lone rppd against 4kTR
# ----------------------------------------------------------------------------

def rppd_noise_ratio(gain, noise, temp_c, load_ohms=100.0):
    """Ratio of a lone rppd's output noise density to 4kTR through a noiseless load.

    gain is the AC divider ratio load / (R + load), noise the output noise in
    V/sqrt(Hz). Both ratios are of amplitudes.
    """
    gain, noise, temp_c = float(gain), float(noise), float(temp_c)
    if not all(map(math.isfinite, (gain, noise, temp_c))):
        raise ValueError(f"rppd check: gain {gain!r}, noise {noise!r} and temperature {temp_c!r} must be finite")
    if not 0.0 < gain < 1.0:
        raise ValueError(f"divider gain must lie between 0 and 1, got {gain!r}")
    if noise < 0.0:
        raise ValueError(f"noise density must not be negative, got {noise!r}")
    resistance = load_ohms * (1.0 / gain - 1.0)
    kelvin = temp_c + KELVIN
    expected = math.sqrt(4.0 * BOLTZMANN * kelvin * resistance) * gain
    return noise / expected, resistance


# ----------------------------------------------------------------------------
# Noise figure of every state
# ----------------------------------------------------------------------------

def state_figures(records):
    """Noise figure in dB of each row 'state total source' (densities in V/sqrt(Hz))."""
    states = [int(round(row[0])) for row in records]
    if sorted(states) != list(range(len(states))):
        raise ValueError(f"states {states} are not 0 to {len(states) - 1} once each")
    figures = [0.0] * len(states)
    for state, row in zip(states, records):
        figures[state] = gm.noise_figure_db(row[1] ** 2, row[2] ** 2)
    return figures


def worst_state(figures):
    """Highest noise figure and its state."""
    return gm.worst(figures, key="max")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    temp_c = os.environ.get("SIGNOFF_TEMP")
    if not folder or temp_c is None:
        sys.exit("noise: SIGNOFF_DIR and SIGNOFF_TEMP must be set")
    folder = Path(folder)
    log = folder / "run.log"

    try:
        # rppd check
        gain = gm.read_records(log, "rppd_gain", 1)[-1][0]
        noise = gm.read_records(log, "rppd_noise", 1)[-1][0]
        ratio, resistance = rppd_noise_ratio(gain, noise, float(temp_c))
        print(f"rppd alone: {resistance:.2f} ohm, output noise {ratio:.4f} of 4kTR")
        if abs(ratio - 1.0) > RPPD_TOLERANCE:
            raise ValueError(f"a lone rppd gives {ratio:.3f} of its thermal noise, "
                             "so .noise misses the poly resistors")

        # states
        records = gm.read_records(log, "noise_state", 3)
        if len(records) != 16:
            raise ValueError(f"{log}: {len(records)} noise_state records, expected 16")
        figures = state_figures(records)
        for state, figure in enumerate(figures):
            print(f"state {state:2d}   noise figure {figure:6.2f} dB")
        worst, state = worst_state(figures)
        print(f"worst state {state}")
        print(f"nf_db = {worst:.3f}")

        # block shares, state 0
        shares = block_shares(folder / "noise_devices.txt")
        if shares["other"] > OTHER_LIMIT_PCT:
            raise ValueError(f"{shares['other']:.1f} % of the output noise comes from devices "
                             "that no block claims, so the block paths are out of date")
    except ValueError as error:
        sys.exit(f"noise: {error}")
    for label, share in shares.items():
        print(f"noise_share_{label}_pct = {share:.2f}")


if __name__ == "__main__":
    main()
