# ----------------------------------------------------------------------------
# settle.py   carrier settling and bias steps after a load edge
# ----------------------------------------------------------------------------

import math

import numpy as np

from gvs import measure as gm

CARRIER_HZ     = 2.2e9
WINDOW_CYCLES  = 11         # 5 ns at 2.2 GHz
HOP_CYCLES     = 1
PHASE_BAND_DEG = 1.0
GAIN_BAND_DB   = 0.1


# ----------------------------------------------------------------------------
# Trapezoidal integration against AC
# ----------------------------------------------------------------------------

def bilinear_hz(freq, step):
    """Frequency at which the continuous response equals a trapezoidal transient's.

    A transient integrated with the trapezoidal rule at a fixed step reaches,
    at freq, the steady state that the circuit itself has at this frequency.
    """
    freq = gm._positive("freq", freq)
    step = gm._positive("step", step)
    angle = math.pi * freq * step
    if angle >= 0.5 * math.pi:
        raise ValueError(f"step {step!r} s is at or beyond half a period of {freq!r} Hz")
    return math.tan(angle) / (math.pi * step)


def prewarped_hz(freq, step):
    """Drive frequency at which a trapezoidal transient reads the circuit at freq.

    This is the inverse of bilinear_hz, so a source at this frequency gives,
    once settled, the continuous response at freq.
    """
    freq = gm._positive("freq", freq)
    step = gm._positive("step", step)
    return math.atan(math.pi * freq * step) / (math.pi * step)


# ----------------------------------------------------------------------------
# Carrier over windows of whole periods
# ----------------------------------------------------------------------------

def carrier_track(t, v, freq, start, stop, cycles=WINDOW_CYCLES, hop_cycles=HOP_CYCLES):
    """Window start times and carrier phasors from start to stop.

    Each window holds cycles whole periods of freq, and windows follow every
    hop_cycles periods. Every window is read by gm.resampled_bin.
    """
    freq = gm._positive("freq", freq)
    start = gm._finite("start", start)
    stop = gm._finite("stop", stop)
    if int(cycles) != cycles or cycles < 1 or int(hop_cycles) != hop_cycles or hop_cycles < 1:
        raise ValueError(f"cycles and hop_cycles must be whole and positive, got "
                         f"{cycles!r} and {hop_cycles!r}")
    window = cycles / freq
    hop = hop_cycles / freq
    count = int(math.floor((stop - start - window) / hop * (1.0 + 1e-12))) + 1
    if count < 1:
        raise ValueError(f"[{start!r}, {stop!r}] is shorter than one window of {window!r} s")
    starts = start + hop * np.arange(count)
    phasors = np.array([gm.resampled_bin(t, v, freq, begin, int(cycles)) for begin in starts])
    return starts, phasors


def deviations(phasors, reference):
    """Gain in dB and phase in degrees of each phasor against the reference."""
    values = gm._complex_vector("phasors", phasors)
    reference = complex(reference)
    if reference == 0.0 or not math.isfinite(abs(reference)):
        raise ValueError(f"reference {reference!r} is zero or not finite")
    if np.any(values == 0.0):
        raise ValueError("a window holds no carrier")
    ratio = values / reference
    return 20.0 * np.log10(np.abs(ratio)), np.degrees(np.angle(ratio))


def settle_time(offsets, phasors, reference, window, gain_band_db=GAIN_BAND_DB,
                phase_band_deg=PHASE_BAND_DEG):
    """Time after the edge from which every window stays within both bands.

    offsets are the window starts after the edge, in rising order. A window
    outside a band counts until its end, so the result is the end of the last
    such window, or 0 where none is outside. A carrier whose last window is
    still outside has not settled, and raises ValueError.
    """
    starts = gm._real_vector("offsets", offsets)
    window = gm._positive("window", window)
    gain_band = gm._positive("gain_band_db", gain_band_db)
    phase_band = gm._positive("phase_band_deg", phase_band_deg)
    if not np.all(np.diff(starts) > 0.0):
        raise ValueError("offsets must rise")
    gains, phases = deviations(phasors, reference)
    if gains.size != starts.size:
        raise ValueError(f"{starts.size} offsets for {gains.size} phasors")

    outside = (np.abs(gains) > gain_band) | (np.abs(phases) > phase_band)
    if outside[-1]:
        raise ValueError(f"the carrier has not settled: the last window, at "
                         f"{1e9 * starts[-1]:.2f} ns, reads {gains[-1]:+.3f} dB and "
                         f"{phases[-1]:+.2f} deg from the reference")
    if not outside.any():
        return 0.0
    return float(starts[np.flatnonzero(outside)[-1]] + window)


# ----------------------------------------------------------------------------
# Bias nodes
# ----------------------------------------------------------------------------

def lasting_step(t, v, dc, start, stop, freq=CARRIER_HZ, cycles=WINDOW_CYCLES):
    """Largest deviation of a node from its DC level, in the node's units.

    The node is averaged over consecutive windows of whole carrier periods
    from start to stop, and the window mean furthest from dc is returned with
    its sign.
    """
    dc = gm._finite("dc", dc)
    freq = gm._positive("freq", freq)
    window = cycles / freq
    start = gm._finite("start", start)
    stop = gm._finite("stop", stop)
    count = int(math.floor((stop - start) / window * (1.0 + 1e-12)))
    if count < 1:
        raise ValueError(f"[{start!r}, {stop!r}] is shorter than one window of {window!r} s")
    points = int(cycles) * gm.RESAMPLE_POINTS
    means = np.array([gm.resampled_mean(t, v, begin, begin + window, points)
                      for begin in start + window * np.arange(count)])
    index = int(np.argmax(np.abs(means - dc)))
    return float(means[index] - dc)


def worst_magnitude(values):
    """Entry of values with the largest magnitude, with its sign, and its index."""
    array = gm._real_vector("values", values)
    index = int(np.argmax(np.abs(array)))
    return float(array[index]), index


# ----------------------------------------------------------------------------
# Time points and the reference run
# ----------------------------------------------------------------------------

def uniform_fraction(t, start, stop, step):
    """Share of the time steps inside [start, stop] that equal step within 1e-6."""
    time = gm._real_vector("t", t, min_size=2)
    step = gm._positive("step", step)
    inside = time[(time >= start) & (time <= stop)]
    if inside.size < 2:
        raise ValueError(f"no time steps inside [{start!r}, {stop!r}]")
    return float(np.mean(np.abs(np.diff(inside) / step - 1.0) <= 1e-6))


def read_references(path, codes, nodes):
    """AC phasors and DC bias levels of each code, from the reference run's log.

    The log holds 'reference PH G RE IM' and 'bias PH G V1 V2 ...' lines, one
    of each for every code, the bias values in the order of nodes. Returns
    {code: (phasor, {node: volts})}.
    """
    phasors = _by_code(gm.read_records(path, "reference", 4), "reference", path)
    levels = _by_code(gm.read_records(path, "bias", 2 + len(nodes)), "bias", path)
    result = {}
    for code in codes:
        code = tuple(code)
        if code not in phasors or code not in levels:
            raise ValueError(f"{path}: no reference or bias record for code {code}")
        phasor = complex(*phasors[code])
        if phasor == 0.0:
            raise ValueError(f"{path}: code {code} has no carrier in its AC run")
        result[code] = (phasor, dict(zip(nodes, levels[code])))
    return result


def _by_code(rows, tag, path):
    table = {}
    for row in rows:
        if not all(float(value).is_integer() for value in row[:2]):
            raise ValueError(f"{path}: '{tag}' record with a code that is not whole: {row[:2]}")
        code = (int(row[0]), int(row[1]))
        if code in table:
            raise ValueError(f"{path}: two '{tag}' records for code {code}")
        table[code] = [float(value) for value in row[2:]]
    return table
