# ----------------------------------------------------------------------------
# measure.py   measurements on ngspice results for the benches
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")

# Limits
MIN_RESULTANT   = 1e-9     # phases whose unit vectors cancel below this have no mean
WINDOW_SLACK    = 1e-12    # window overshoot allowed, as a fraction of the data span
CYCLE_TOLERANCE = 1e-6     # cycles by which a sideband window may miss a whole number
SPLINE_MARGIN   = 4        # simulator points beyond each end of a resampled span
RESAMPLE_POINTS = 32       # uniform points per carrier period


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _real_vector(name, values, min_size=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: not a real numeric array ({error})") from None
    if array.ndim == 0:
        array = array.reshape(1)
    if array.ndim != 1:
        raise ValueError(f"{name}: expected a 1-D array, got shape {array.shape}")
    if array.size < min_size:
        raise ValueError(f"{name}: needs at least {min_size} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: contains NaN or infinite values")
    return array


def _complex_vector(name, values):
    try:
        array = np.asarray(values, dtype=complex)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: not a numeric array ({error})") from None
    if array.ndim == 0:
        array = array.reshape(1)
    if array.ndim != 1:
        raise ValueError(f"{name}: expected a 1-D array, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name}: empty array")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: contains NaN or infinite values")
    return array


def _positive(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a number ({value!r})") from None
    if not math.isfinite(number) or number <= 0.0:
        raise ValueError(f"{name}: must be finite and positive, got {value!r}")
    return number


def _finite(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a number ({value!r})") from None
    if not math.isfinite(number):
        raise ValueError(f"{name}: must be finite, got {value!r}")
    return number


# ----------------------------------------------------------------------------
# ngspice wrdata files
# ----------------------------------------------------------------------------

def _parse_field(text, path, line_number):
    if NUMBER.match(text):
        return float(text)
    try:
        number = float(text)
    except ValueError:
        raise ValueError(f"{path}:{line_number}: non-numeric field {text!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{path}:{line_number}: non-finite field {text!r}")
    raise ValueError(f"{path}:{line_number}: malformed number {text!r}")


def read_wrdata(path, names, complex_names=()):
    """Read vectors from a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict from each requested name to a numpy array. Names in
    complex_names come back complex. Names match case-insensitively, as in
    ngspice.
    """
    path = Path(path)
    if isinstance(names, str) or isinstance(complex_names, str):
        raise ValueError("names and complex_names must be lists of names, not a string")
    names = list(names)
    complex_names = list(complex_names)
    if not names:
        raise ValueError("no vector names requested")
    unknown = [name for name in complex_names if name not in names]
    if unknown:
        raise ValueError(f"complex_names {unknown} are not among the requested names")

    # Read and split
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    rows = [(number, line.split()) for number, line in enumerate(lines, start=1) if line.strip()]
    if not rows:
        raise ValueError(f"{path}: empty file")

    header_line, header = rows[0]
    if NUMBER.match(header[0]):
        raise ValueError(f"{path}: first line holds numbers, not vector names "
                         "(write it with 'set wr_vecnames')")
    data_rows = rows[1:]
    if not data_rows:
        raise ValueError(f"{path}: no data rows")

    # Parse every row
    table = np.empty((len(data_rows), len(header)))
    for row_index, (line_number, fields) in enumerate(data_rows):
        if len(fields) != len(header):
            raise ValueError(f"{path}:{line_number}: {len(fields)} fields, "
                             f"header has {len(header)}")
        for column, text in enumerate(fields):
            table[row_index, column] = _parse_field(text, path, line_number)

    # Columns by name
    columns = {}
    for column, label in enumerate(header):
        columns.setdefault(label.lower(), []).append(column)

    # ngspice writes a complex vector as a real and an imaginary column under one name.
    result = {}
    for name in names:
        found = columns.get(name.lower())
        if found is None:
            raise ValueError(f"{path}: no vector {name!r} in header {header}")
        if name in complex_names:
            if len(found) != 2 or found[1] != found[0] + 1:
                raise ValueError(f"{path}: vector {name!r} is not written as one "
                                 f"real and imaginary column pair (columns {found})")
            result[name] = table[:, found[0]] + 1j * table[:, found[1]]
        else:
            if len(found) == 2 and found[1] == found[0] + 1:
                raise ValueError(f"{path}: vector {name!r} is complex, "
                                 "list it in complex_names")
            if len(found) != 1:
                raise ValueError(f"{path}: vector {name!r} appears in columns {found} "
                                 "(write the file with 'set wr_singlescale')")
            result[name] = table[:, found[0]].copy()
    return result


# ----------------------------------------------------------------------------
# Angles and spreads
# ----------------------------------------------------------------------------

def wrap_deg(x):
    """Wrap angles in degrees to (-180, 180]."""
    array = np.asarray(x, dtype=float)
    if not np.all(np.isfinite(array)):
        raise ValueError("wrap_deg: NaN or infinite angle")
    wrapped = 180.0 - np.mod(180.0 - array, 360.0)

    # np.mod can round a tiny negative remainder up to 360, giving -180
    wrapped = np.where(wrapped <= -180.0, wrapped + 360.0, wrapped)
    if wrapped.ndim == 0:
        return float(wrapped)
    return wrapped


def _circular_mean_deg(angles_deg, name):
    resultant = np.mean(np.exp(1j * np.radians(angles_deg)))
    if abs(resultant) < MIN_RESULTANT:
        raise ValueError(f"{name}: phases are spread evenly round the circle "
                         "and have no mean")
    return float(np.degrees(np.angle(resultant)))


def phase_errors_deg(phases_deg, step_deg=22.5):
    """Deviation of each state's phase error from the circular mean error, in degrees.

    State k is the k-th entry and its ideal phase is k * step_deg.
    """
    phases = _real_vector("phases_deg", phases_deg)
    step = _finite("step_deg", step_deg)
    errors = wrap_deg(phases - step * np.arange(phases.size))
    mean = _circular_mean_deg(errors, "phases_deg")
    return wrap_deg(errors - mean)


def rms_phase_error_deg(phases_deg, step_deg=22.5):
    """Population RMS of phase_errors_deg, in degrees."""
    deviations = phase_errors_deg(phases_deg, step_deg)
    return float(np.sqrt(np.mean(deviations ** 2)))


def rms_about_mean(values):
    """Population RMS of values about their mean (gain error in dB, for example)."""
    array = _real_vector("values", values)
    return float(np.sqrt(np.mean((array - array.mean()) ** 2)))


def peak_to_peak_deg(phases_deg):
    """Peak-to-peak spread of phases about their circular mean, in degrees."""
    phases = _real_vector("phases_deg", phases_deg)
    mean = _circular_mean_deg(phases, "phases_deg")
    deviations = wrap_deg(phases - mean)
    return float(deviations.max() - deviations.min())


def worst(values, key="max"):
    """Worst entry of values and its index, key 'max' or 'min' (first on ties).

    Infinite values are allowed, for mu of a perfectly isolating point.
    """
    array = np.asarray(values, dtype=float).reshape(-1)
    if array.size == 0:
        raise ValueError("worst: no values")
    if np.any(np.isnan(array)):
        raise ValueError("worst: values contain NaN")
    if key == "max":
        index = int(np.argmax(array))
    elif key == "min":
        index = int(np.argmin(array))
    else:
        raise ValueError(f"worst: key must be 'max' or 'min', got {key!r}")
    return float(array[index]), index


# ----------------------------------------------------------------------------
# Tones in transient data
# ----------------------------------------------------------------------------

def dft_bin(t, v, freq, t_start, t_stop):
    """Peak phasor A*exp(j*phi) of A*cos(2*pi*freq*t + phi) in v over [t_start, t_stop].

    The samples may lie on any increasing grid. v is taken as linear between
    samples and each segment is integrated exactly, with the phase referred
    to t = 0.
    """
    time = _real_vector("t", t, min_size=2)
    value = _real_vector("v", v, min_size=2)
    if time.size != value.size:
        raise ValueError(f"t and v differ in length ({time.size} and {value.size})")
    if not np.all(np.diff(time) > 0.0):
        index = int(np.argmax(np.diff(time) <= 0.0))
        raise ValueError(f"t is not strictly increasing at sample {index + 1} "
                         f"(t = {time[index + 1]!r}); raise ngspice's numdgt if "
                         "wrdata rounded two time points together")
    freq = _positive("freq", freq)
    t_start = _finite("t_start", t_start)
    t_stop = _finite("t_stop", t_stop)

    # Window checks
    if t_stop <= t_start:
        raise ValueError(f"window [{t_start!r}, {t_stop!r}] is empty or reversed")
    slack = WINDOW_SLACK * (time[-1] - time[0])
    if t_start < time[0] - slack or t_stop > time[-1] + slack:
        raise ValueError(f"window [{t_start!r}, {t_stop!r}] lies outside the data "
                         f"[{time[0]!r}, {time[-1]!r}]")
    t_start = max(t_start, time[0])
    t_stop = min(t_stop, time[-1])
    span = t_stop - t_start
    if span * freq < 1.0 - 1e-9:
        raise ValueError(f"window of {span!r} s is shorter than one period of {freq!r} Hz")

    # Samples in the window, ends interpolated
    inside = (time > t_start) & (time < t_stop)
    grid = np.concatenate(([t_start], time[inside], [t_stop]))
    samples = np.concatenate(([np.interp(t_start, time, value)], value[inside],
                              [np.interp(t_stop, time, value)]))

    # Exact integral of a linear segment times exp(-j*w*t)
    omega = 2.0 * math.pi * freq
    phasor = np.exp(-1j * omega * grid)
    phasor_step = phasor[:-1] * np.expm1(-1j * omega * np.diff(grid))
    slope = np.diff(samples) / np.diff(grid)
    integral = (1j * (samples[-1] * phasor[-1] - samples[0] * phasor[0]) / omega
                + np.sum(slope * phasor_step) / omega ** 2)
    return complex(2.0 * integral / span)


def sideband_dbc(t, v, carrier_hz, offset_hz, t_start, period):
    """Higher of the sidebands at carrier -/+ offset, in dBc, and its side.

    Returns (dbc, side) with side 'lower' or 'upper' ('lower' on a tie).
    period must hold whole cycles of the carrier and of the offset.
    """
    carrier_hz = _positive("carrier_hz", carrier_hz)
    offset_hz = _positive("offset_hz", offset_hz)
    period = _positive("period", period)
    t_start = _finite("t_start", t_start)
    if offset_hz >= carrier_hz:
        raise ValueError(f"offset {offset_hz!r} Hz must be below the carrier {carrier_hz!r} Hz")

    # Leakage from a partial cycle would pass for a sideband
    for label, freq in (("carrier", carrier_hz), ("offset", offset_hz)):
        cycles = period * freq
        if abs(cycles - round(cycles)) > CYCLE_TOLERANCE:
            raise ValueError(f"period {period!r} s holds {cycles!r} cycles of the "
                             f"{label}, not a whole number")

    t_stop = t_start + period
    carrier = abs(dft_bin(t, v, carrier_hz, t_start, t_stop))
    lower = abs(dft_bin(t, v, carrier_hz - offset_hz, t_start, t_stop))
    upper = abs(dft_bin(t, v, carrier_hz + offset_hz, t_start, t_stop))
    if carrier == 0.0:
        raise ValueError(f"no carrier at {carrier_hz!r} Hz in the window")

    side, sideband = ("lower", lower) if lower >= upper else ("upper", upper)
    if sideband == 0.0:
        return -math.inf, side
    return 20.0 * math.log10(sideband / carrier), side



# ----------------------------------------------------------------------------
# Uniform resampling
# ----------------------------------------------------------------------------

def resample_uniform(t, v, t_start, t_stop, count):
    """v on count uniform points from t_start, spaced (t_stop - t_start) / count.

    A cubic spline through the simulator's own points, fitted on a few points
    either side of the span, gives the values between them. Linear
    interpolation would lose 0.06 dB of a 2.2 GHz tone sampled every 20 ps,
    and more where the points fall unevenly. The spline itself reads such a
    tone 0.00007 dB low on a 20 ps grid and 0.0012 dB low on a 40 ps grid.
    """
    time = _real_vector("t", t, min_size=4)
    value = _real_vector("v", v, min_size=4)
    if time.size != value.size:
        raise ValueError(f"t and v differ in length ({time.size} and {value.size})")
    if not np.all(np.diff(time) > 0.0):
        index = int(np.argmax(np.diff(time) <= 0.0))
        raise ValueError(f"t is not strictly increasing at sample {index + 1} "
                         f"(t = {time[index + 1]!r})")
    t_start = _finite("t_start", t_start)
    t_stop = _finite("t_stop", t_stop)
    if int(count) != count or count < 2:
        raise ValueError(f"count must be a whole number of at least 2, got {count!r}")
    if t_stop <= t_start:
        raise ValueError(f"span [{t_start!r}, {t_stop!r}] is empty or reversed")
    slack = WINDOW_SLACK * (time[-1] - time[0])
    if t_start < time[0] - slack or t_stop > time[-1] + slack:
        raise ValueError(f"span [{t_start!r}, {t_stop!r}] lies outside the data "
                         f"[{time[0]!r}, {time[-1]!r}]")

    # local spline
    first = max(int(np.searchsorted(time, t_start, side="right")) - 1 - SPLINE_MARGIN, 0)
    last = min(int(np.searchsorted(time, t_stop, side="left")) + 1 + SPLINE_MARGIN, time.size)
    spline = CubicSpline(time[first:last], value[first:last])
    grid = t_start + (t_stop - t_start) * np.arange(int(count)) / int(count)
    return grid, spline(np.clip(grid, time[0], time[-1]))


def resampled_bin(t, v, freq, t_start, cycles, points_per_cycle=RESAMPLE_POINTS):
    """Peak phasor of freq in v over cycles whole periods from t_start, as dft_bin.

    The window is resampled onto a uniform grid first, so that its single-bin
    DFT sees neither the uneven time points nor the window's edges.
    """
    freq = _positive("freq", freq)
    if int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles must be a whole number of at least 1, got {cycles!r}")
    if int(points_per_cycle) != points_per_cycle or points_per_cycle < 4:
        raise ValueError(f"points_per_cycle must be whole and at least 4, got {points_per_cycle!r}")
    count = int(cycles) * int(points_per_cycle)
    t_start = _finite("t_start", t_start)
    grid, samples = resample_uniform(t, v, t_start, t_start + cycles / freq, count)
    return complex(2.0 * np.mean(samples * np.exp(-2j * math.pi * freq * grid)))


def resampled_mean(t, v, t_start, t_stop, count=None):
    """Mean of v over [t_start, t_stop] on a uniform grid."""
    count = RESAMPLE_POINTS * 16 if count is None else count
    _, samples = resample_uniform(t, v, t_start, t_stop, count)
    return float(np.mean(samples))

# ----------------------------------------------------------------------------
# Stability
# ----------------------------------------------------------------------------

def edwards_sinsky_mu(s11, s12, s21, s22):
    """Edwards-Sinsky mu per frequency point (inf where the denominator is zero)."""
    s11 = _complex_vector("s11", s11)
    s12 = _complex_vector("s12", s12)
    s21 = _complex_vector("s21", s21)
    s22 = _complex_vector("s22", s22)
    if not s11.size == s12.size == s21.size == s22.size:
        raise ValueError(f"S-parameter lengths differ "
                         f"({s11.size}, {s12.size}, {s21.size}, {s22.size})")

    delta = s11 * s22 - s12 * s21
    numerator = 1.0 - np.abs(s11) ** 2
    denominator = np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21)

    # A matched, isolating two-port zeroes the denominator
    undefined = (denominator == 0.0) & (numerator <= 0.0)
    if np.any(undefined):
        index = int(np.argmax(undefined))
        raise ValueError(f"mu is undefined at point {index} (|S11| >= 1 with a zero denominator)")
    mu = np.full(s11.size, np.inf)
    defined = denominator > 0.0
    mu[defined] = numerator[defined] / denominator[defined]
    return mu


def mu_min(s11, s12, s21, s22):
    """Least Edwards-Sinsky mu and its index (first on ties)."""
    return worst(edwards_sinsky_mu(s11, s12, s21, s22), key="min")


# ----------------------------------------------------------------------------
# Terminated multiports
# ----------------------------------------------------------------------------

def terminated_voltages(s, z0, impedances, emf):
    """Port voltages of a multiport whose port k is driven by emf[k] behind impedances[k].

    s is the S-matrix with s[i, j] = S_(i+1)_(j+1) as ngspice prints it, in power
    waves on the real reference impedances z0. A termination may be a short.
    """
    try:
        matrix = np.asarray(s, dtype=complex)
    except (TypeError, ValueError) as error:
        raise ValueError(f"s: not a numeric matrix ({error})") from None
    if matrix.ndim != 2 or matrix.shape[0] != matrix.shape[1] or matrix.shape[0] == 0:
        raise ValueError(f"s: expected a square matrix, got shape {matrix.shape}")
    if not np.all(np.isfinite(matrix)):
        raise ValueError("s: contains NaN or infinite values")
    ports = matrix.shape[0]
    reference = _real_vector("z0", z0)
    loads = _complex_vector("impedances", impedances)
    drive = _complex_vector("emf", emf)
    for name, vector in (("z0", reference), ("impedances", loads), ("emf", drive)):
        if vector.size != ports:
            raise ValueError(f"{name}: {vector.size} values for {ports} ports")
    if np.any(reference <= 0.0):
        raise ValueError(f"z0: reference impedances must be positive, got {reference.tolist()}")
    if np.any(loads + reference == 0.0):
        raise ValueError("impedances: a termination of -z0 has no wave form")

    # Waves leaving each termination: a = gamma b + a_source
    root = np.sqrt(reference)
    gamma = (loads - reference) / (loads + reference)
    source = root * drive / (loads + reference)

    # b = S a, hence (1 - S gamma) b = S a_source
    system = np.eye(ports) - matrix * gamma[None, :]
    if np.linalg.cond(system) > 1e12:
        raise ValueError("the terminated network is singular")
    outgoing = np.linalg.solve(system, matrix @ source)
    incoming = gamma * outgoing + source
    return root * (incoming + outgoing)


# ----------------------------------------------------------------------------
# Compression
# ----------------------------------------------------------------------------

def gain_db(output, drive):
    """Voltage gain in dB from output and drive amplitudes."""
    output = _positive("output", output)
    drive = _positive("drive", drive)
    return 20.0 * math.log10(output / drive)


def compression_db(small_drive, small_output, large_drive, large_output):
    """Fall of the gain at the large drive below the gain at the small one, in dB.

    Amplitudes are peak values of the same tone. The large drive must exceed
    the small one, so swapped files are caught rather than read as expansion.
    """
    if _positive("large_drive", large_drive) <= _positive("small_drive", small_drive):
        raise ValueError(f"large drive {large_drive!r} is not above the small drive "
                         f"{small_drive!r}")
    return gain_db(small_output, small_drive) - gain_db(large_output, large_drive)


def p1db_dbm(pin_dbm, gain_db, small_signal_gain_db):
    """Input 1-dB compression point in dBm, as (level, found).

    The first fall of the gain to 1 dB below small_signal_gain_db is
    interpolated between the two levels around it, with the gain in dB taken
    as linear in the input power in mW. Where the gain never falls that far,
    (highest level, False) is returned, meaning better than that level.
    """
    levels = _real_vector("pin_dbm", pin_dbm, min_size=2)
    gains = _real_vector("gain_db", gain_db, min_size=2)
    small_signal = _finite("small_signal_gain_db", small_signal_gain_db)
    if levels.size != gains.size:
        raise ValueError(f"pin_dbm and gain_db differ in length ({levels.size} and {gains.size})")
    if not np.all(np.diff(levels) > 0.0):
        raise ValueError("pin_dbm must be strictly ascending")

    target = small_signal - 1.0
    compressed = np.flatnonzero(gains <= target)
    if compressed.size == 0:
        return float(levels[-1]), False
    index = int(compressed[0])
    if index == 0:
        raise ValueError(f"gain is already {small_signal - gains[0]:.3g} dB below the "
                         f"small-signal gain at the lowest level {levels[0]!r} dBm")

    # Third-order compression in dB grows nearly in proportion to input power,
    # so a line in dB against dBm would read the point low by up to 0.2 dB
    # between levels 2.5 to 3 dB apart.
    low, high = index - 1, index
    fraction = (gains[low] - target) / (gains[low] - gains[high])
    power_low, power_high = 10.0 ** (levels[low] / 10.0), 10.0 ** (levels[high] / 10.0)
    return float(10.0 * math.log10(power_low + fraction * (power_high - power_low))), True


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def noise_figure_db(total_output_psd, source_output_psd):
    """Noise figure in dB from total output noise and the source resistor's share (V^2/Hz)."""
    total = _real_vector("total_output_psd", total_output_psd)
    source = _real_vector("source_output_psd", source_output_psd)
    if total.size != source.size:
        raise ValueError(f"PSD lengths differ ({total.size} and {source.size})")
    if np.any(source <= 0.0):
        raise ValueError("source_output_psd must be positive")

    # Allow for rounding in the simulator's printout only
    if np.any(total < source * (1.0 - 1e-9)):
        raise ValueError("total output noise is below the source's own share "
                         "(noise figure under 0 dB), so the source term is wrong")
    figure = 10.0 * np.log10(np.maximum(total, source) / source)
    if np.ndim(total_output_psd) == 0:
        return float(figure[0])
    return figure


def noise_shares(contributions, groups):
    """Percent of total output noise per group label, plus 'other'.

    A device joins the first group whose prefix starts its lower-cased name.
    Labels may repeat to gather several prefixes.
    """
    if not isinstance(contributions, dict) or not contributions:
        raise ValueError("contributions must be a non-empty dict of device name to PSD")
    groups = list(groups)
    for entry in groups:
        if (not isinstance(entry, tuple) or len(entry) != 2
                or not all(isinstance(part, str) for part in entry) or not entry[1]):
            raise ValueError(f"each group must be a (label, prefix) pair of strings, got {entry!r}")

    shares = {label: 0.0 for label, _ in groups}
    shares["other"] = 0.0
    for device, psd in contributions.items():
        try:
            power = float(psd)
        except (TypeError, ValueError):
            raise ValueError(f"noise of {device!r} is not a number ({psd!r})") from None
        if not math.isfinite(power) or power < 0.0:
            raise ValueError(f"noise of {device!r} must be finite and non-negative, got {psd!r}")
        label = next((label for label, prefix in groups
                      if device.lower().startswith(prefix.lower())), "other")
        shares[label] += power

    total = sum(shares.values())
    if total == 0.0:
        raise ValueError("total noise is zero")
    return {label: 100.0 * power / total for label, power in shares.items()}


# ----------------------------------------------------------------------------
# Tagged records in a simulator log
# ----------------------------------------------------------------------------

def read_records(path, tag, width):
    """Rows of numbers from log lines 'tag v1 v2 ...', each with exactly width values."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    if width < 1:
        raise ValueError(f"width must be at least 1, got {width}")
    rows = []
    for line_number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0] != tag:
            continue
        if len(fields) != width + 1:
            raise ValueError(f"{path}:{line_number}: '{tag}' record has {len(fields) - 1} "
                             f"values, expected {width}")
        rows.append([_parse_field(text, path, line_number) for text in fields[1:]])
    if not rows:
        raise ValueError(f"{path}: no '{tag}' records")
    return np.array(rows)
