# ----------------------------------------------------------------------------
# walk.py   state classifier and window measures for the walk
# ----------------------------------------------------------------------------

import math

import numpy as np

from gvs.measure import wrap_deg

# Phase states and gain step
PHASE_STEP_DEG   = 22.5
PHASE_WINDOW_DEG = 11.25
GAIN_WINDOW_DB   = 1.5
GAIN_CODE_0_DROP = 18.1     # 3 of 24 VGA units on, 20 log(24/3)
DROP_WINDOW_DB   = 3.0
PHASE_STATES     = 16

# Signed unit weights of phase codes 0 to 7 (codes 8 to 15 invert both)
WEIGHT_I   = [13, 12, 9, 5, 0, -5, -9, -12]
WEIGHT_Q   = [0, 5, 9, 12, 13, 12, 9, 5]
SEGMENTS   = [5, 4, 3, 1]
THRESHOLDS = [5, 9, 12, 13]


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _samples(name, values):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 2:
        raise ValueError(f"{name}: expected a 1-D array of at least 2 values")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: contains NaN or infinite values")
    return array


def _grid(t, *series):
    time = _samples("t", t)
    if not np.all(np.diff(time) > 0.0):
        raise ValueError("t is not strictly increasing")
    arrays = []
    for index, values in enumerate(series):
        array = _samples(f"series {index}", values)
        if array.size != time.size:
            raise ValueError(f"series {index} has {array.size} samples, t has {time.size}")
        arrays.append(array)
    return time, arrays


def _window(time, t_start, t_stop):
    if not (math.isfinite(t_start) and math.isfinite(t_stop)) or t_stop <= t_start:
        raise ValueError(f"window [{t_start!r}, {t_stop!r}] is empty, reversed or not finite")
    if t_start < time[0] or t_stop > time[-1]:
        raise ValueError(f"window [{t_start!r}, {t_stop!r}] lies outside the data "
                         f"[{time[0]!r}, {time[-1]!r}]")


# ----------------------------------------------------------------------------
# Control mapping
# ----------------------------------------------------------------------------

def weights(code):
    """Signed unit weights (wI, wQ) of phase code 0 to 15."""
    if not isinstance(code, int) or not 0 <= code < PHASE_STATES:
        raise ValueError(f"phase code must be 0 to 15, got {code!r}")
    sign = -1 if code >= 8 else 1
    return sign * WEIGHT_I[code % 8], sign * WEIGHT_Q[code % 8]


def unit_lines(weight):
    """Line of each of a half's 13 units ('plus', 'minus' or 'dump')."""
    lines = []
    for size, threshold in zip(SEGMENTS, THRESHOLDS):
        if abs(weight) < threshold:
            line = "dump"
        else:
            line = "plus" if weight > 0 else "minus"
        lines += [line] * size
    return lines


def changed_tails(code_from, code_to):
    """Tail nodes (ti0..ti12, tq0..tq12) of the units whose line changes."""
    nodes = []
    for half, before, after in zip("iq", weights(code_from), weights(code_to)):
        for unit, (old, new) in enumerate(zip(unit_lines(before), unit_lines(after))):
            if old != new:
                nodes.append(f"t{half}{unit}")
    return nodes


def changed_lines(code_from, code_to):
    """Control lines that a phase step asserts and releases, as (incoming, outgoing)."""
    incoming, outgoing = set(), set()
    for half, before, after in zip("iq", weights(code_from), weights(code_to)):
        pairs = zip(unit_lines(before), unit_lines(after), range(13))
        for old, new, unit in pairs:
            if old != new:
                segment = next(number for number, threshold in enumerate(THRESHOLDS)
                               if unit < threshold)
                incoming.add(f"{half}_{new}_{segment}")
                outgoing.add(f"{half}_{old}_{segment}")
    return sorted(incoming), sorted(outgoing)


# ----------------------------------------------------------------------------
# Window measures
# ----------------------------------------------------------------------------

def window_mean(t, x, t_start, t_stop):
    """Time average of x over [t_start, t_stop], linear between samples."""
    time, (values,) = _grid(t, x)
    _window(time, t_start, t_stop)
    inside = (time > t_start) & (time < t_stop)
    grid = np.concatenate(([t_start], time[inside], [t_stop]))
    samples = np.interp(grid, time, values)
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid)) / (t_stop - t_start))


def supply_power_mw(t, supply_current, vdd, t_start, t_stop):
    """IP supply power in mW, vdd times the mean current drawn over the window.

    supply_current is the ngspice branch current of the supply source, which
    is negative while the source delivers power.
    """
    if not math.isfinite(vdd) or vdd <= 0.0:
        raise ValueError(f"vdd must be finite and positive, got {vdd!r}")
    return 1e3 * vdd * -window_mean(t, supply_current, t_start, t_stop)


def step_extremes(t, tails, common_mode, reference, step):
    """Lowest tail voltage and peak common-mode deviation (mV) during a code step.

    reference and step are (start, stop) windows. The deviation is taken
    from the mean common mode over the reference window.
    """
    time, arrays = _grid(t, common_mode, *tails)
    if not tails:
        raise ValueError("no tail nodes given")
    common, tail_arrays = arrays[0], arrays[1:]
    _window(time, *reference)
    _window(time, *step)
    baseline = window_mean(time, common, *reference)
    during = (time >= step[0]) & (time <= step[1])
    if not np.any(during):
        raise ValueError(f"no samples in the step window {step!r}")
    tail_min = min(float(np.min(array[during])) for array in tail_arrays)
    deviation = 1e3 * float(np.max(np.abs(common[during] - baseline)))
    return tail_min, deviation


def crossing_time(t, x, level, after, rising):
    """First time after 'after' at which x crosses level in the given direction."""
    time, (values,) = _grid(t, x)
    if not math.isfinite(level) or not math.isfinite(after):
        raise ValueError("level and start time must be finite")
    index = np.nonzero(time >= after)[0]
    if index.size < 2:
        raise ValueError(f"no samples after {after!r}")
    time, values = time[index], values[index]
    side = values >= level if rising else values <= level
    if side[0]:
        raise ValueError(f"the signal is already past {level!r} at {after!r}")
    first = int(np.argmax(side))
    if not side[first]:
        raise ValueError(f"the signal never crosses {level!r} after {after!r}")
    t0, t1 = time[first - 1], time[first]
    v0, v1 = values[first - 1], values[first]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def release_timing(t, incoming, outgoing, vdd, edge):
    """Make-before-break timing of a code step, all times from the load edge.

    incoming and outgoing are the voltages of the lines that the step
    asserts and releases. Returns (arrive, release, ratio): the time by which
    the last incoming line reaches 93 % of vdd, the time at which the first
    outgoing line falls below 93 % of vdd (infinite if none falls in the
    data), and release over arrive.
    """
    if not incoming or not outgoing:
        raise ValueError("a step needs incoming and outgoing lines")
    if not math.isfinite(vdd) or vdd <= 0.0:
        raise ValueError(f"vdd must be finite and positive, got {vdd!r}")
    level = 0.93 * vdd
    arrive = max(crossing_time(t, line, level, edge, True) for line in incoming) - edge
    releases = []
    for line in outgoing:
        try:
            releases.append(crossing_time(t, line, level, edge, False) - edge)
        except ValueError as error:
            if "never crosses" not in str(error):
                raise
            releases.append(math.inf)
    release = min(releases)
    if arrive <= 0.0:
        raise ValueError("an incoming line arrived before the load edge")
    return arrive, release, release / arrive


def phasor_offset(phasor, reference):
    """Phase (deg) and gain (dB) of a phasor against a reference phasor."""
    values = np.asarray([phasor, reference], dtype=complex)
    if not np.all(np.isfinite(values)) or np.any(values == 0.0):
        raise ValueError("phasors must be finite and non-zero")
    ratio = values[0] / values[1]
    return float(np.degrees(np.angle(ratio))), float(20.0 * np.log10(np.abs(ratio)))


# ----------------------------------------------------------------------------
# Classifier
# ----------------------------------------------------------------------------

def classify_walk(phasors, source_emf):
    """Phase error, gain and verdict of each of the 17 loaded states.

    phasors holds the output phasors of phase codes 0 to 15 at maximum gain,
    then of gain code 0 at phase 15. Phase errors of the phase states are
    against k times 22.5 deg from state 0, and that of the last state is its
    phase against state 15. Gains are S21 in dB for a source of peak EMF
    source_emf into 50 ohm. Returns (phase_error_deg, gain_db, landed).
    """
    values = np.asarray(phasors, dtype=complex).reshape(-1)
    if values.size != PHASE_STATES + 1:
        raise ValueError(f"expected {PHASE_STATES + 1} phasors, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise ValueError("phasors contain NaN or infinite values")
    if np.any(values == 0.0):
        raise ValueError(f"state {int(np.argmax(values == 0.0))} has no output")
    if not math.isfinite(source_emf) or source_emf <= 0.0:
        raise ValueError(f"source_emf must be finite and positive, got {source_emf!r}")

    gain_db = 20.0 * np.log10(2.0 * np.abs(values) / source_emf)
    relative = np.degrees(np.angle(values / values[0]))
    phase_error = np.empty(values.size)
    phase_error[:PHASE_STATES] = wrap_deg(relative[:PHASE_STATES]
                                          - PHASE_STEP_DEG * np.arange(PHASE_STATES))
    phase_error[PHASE_STATES] = wrap_deg(np.degrees(np.angle(values[-1] / values[-2])))

    mean_gain = float(np.mean(gain_db[:PHASE_STATES]))
    landed = np.abs(phase_error) <= PHASE_WINDOW_DEG
    landed[:PHASE_STATES] &= np.abs(gain_db[:PHASE_STATES] - mean_gain) <= GAIN_WINDOW_DB
    drop = gain_db[PHASE_STATES - 1] - gain_db[PHASE_STATES]
    landed[PHASE_STATES] &= abs(drop - GAIN_CODE_0_DROP) <= DROP_WINDOW_DB
    return phase_error, gain_db, landed
