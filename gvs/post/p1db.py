# ----------------------------------------------------------------------------
# p1db.py   input compression point from a stepped-level transient
# ----------------------------------------------------------------------------

import dataclasses
import math


from gvs import measure as gm

FREQUENCY_HZ  = 2.2e9
PORT_OHMS     = 50.0
REFERENCE_DBM = -40.0
LEVELS_DBM    = (-26.0, -23.6, -21.2, -18.8)
WINDOW_CYCLES = 2

# The reference settles from the operating point and -26 dBm follows a 5x step.
SETTLE_CYCLES = (10, 9, 7, 7, 7)

# Limits
DRIFT_LIMIT_DB   = 0.05     # gain change between the cycles of one window
SOURCE_TOLERANCE = 0.01     # source amplitude against its level, as a ratio


# ----------------------------------------------------------------------------
# Level ladder and its source
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Segment:
    level_dbm: float
    first_cycle: int
    cycles: int
    window_cycles: int

    @property
    def end_cycle(self):
        return self.first_cycle + self.cycles

    def window(self, freq=FREQUENCY_HZ):
        return ((self.end_cycle - self.window_cycles) / freq, self.end_cycle / freq)


def emf_peak(level_dbm, ohms=PORT_OHMS):
    """Peak EMF in volts whose available power into ohms is level_dbm."""
    return math.sqrt(8.0 * ohms * 1e-3 * 10.0 ** (level_dbm / 10.0))


def ladder(levels_dbm=(REFERENCE_DBM, *LEVELS_DBM), settle_cycles=SETTLE_CYCLES,
           window_cycles=WINDOW_CYCLES):
    """Segments of whole cycles, the first holding the small-signal reference."""
    levels = [float(level) for level in levels_dbm]
    settle = [int(cycles) for cycles in settle_cycles]
    if len(levels) < 3:
        raise ValueError("a ladder needs a reference and at least two levels")
    if len(settle) != len(levels):
        raise ValueError(f"{len(levels)} levels but {len(settle)} settle counts")
    if not all(later > earlier for earlier, later in zip(levels, levels[1:])):
        raise ValueError(f"levels {levels} must rise")
    if window_cycles < 1 or min(settle) < 0:
        raise ValueError("window and settle counts must be whole cycles")
    segments, first = [], 0
    for level, cycles in zip(levels, settle):
        segments.append(Segment(level, first, cycles + window_cycles, window_cycles))
        first += cycles + window_cycles
    return tuple(segments)


def stimulus(segments, freq=FREQUENCY_HZ, node="source"):
    """SPICE lines of the source EMF: sine sources in series, each adding one step at a zero crossing."""
    lines, previous = [], 0.0
    nodes = [node] + [f"{node}_{index}" for index in range(1, len(segments))] + ["0"]
    for index, segment in enumerate(segments):
        amplitude = emf_peak(segment.level_dbm)
        step = amplitude - previous
        if step <= 0.0:
            raise ValueError(f"level {segment.level_dbm} dBm does not rise")
        delay = segment.first_cycle / freq
        lines.append(f"Vlevel{index} {nodes[index]} {nodes[index + 1]} dc 0 "
                     f"sin(0 {step:.12g} {freq:.12g} {delay:.15g})")
        previous = amplitude
    return lines


def stop_time(segments, freq=FREQUENCY_HZ):
    return segments[-1].end_cycle / freq


# ----------------------------------------------------------------------------
# Gain of each level
# ----------------------------------------------------------------------------

def level_gains(time, v_out, v_source, segments, freq=FREQUENCY_HZ):
    """Transducer gain in dB and window drift in dB of each segment.

    Output power into the port over the source's available power, both
    phasors taken on the same grid so that its interpolation loss cancels.
    """
    gains, drifts = [], []
    for segment in segments:
        start, stop = segment.window(freq)
        source = abs(gm.dft_bin(time, v_source, freq, start, stop))
        expected = emf_peak(segment.level_dbm)
        if abs(source / expected - 1.0) > SOURCE_TOLERANCE:
            raise ValueError(f"source amplitude {source:.6g} V at {segment.level_dbm} dBm, "
                             f"expected {expected:.6g} V")
        output = abs(gm.dft_bin(time, v_out, freq, start, stop))
        if output == 0.0:
            raise ValueError(f"no output at {segment.level_dbm} dBm")
        gains.append(20.0 * math.log10(2.0 * output / source))

        # cycle by cycle across the window
        cycle_gains = []
        for cycle in range(segment.window_cycles):
            begin = start + cycle / freq
            part_out = abs(gm.dft_bin(time, v_out, freq, begin, begin + 1.0 / freq))
            part_source = abs(gm.dft_bin(time, v_source, freq, begin, begin + 1.0 / freq))
            cycle_gains.append(20.0 * math.log10(2.0 * part_out / part_source))
        drifts.append(max(cycle_gains) - min(cycle_gains))
    return gains, drifts


def compression_point(segments, gains_db):
    """(input P1dB in dBm, whether the ladder reached it) from the gain of each segment."""
    if len(gains_db) != len(segments):
        raise ValueError(f"{len(gains_db)} gains for {len(segments)} segments")
    levels = [segment.level_dbm for segment in segments[1:]]
    return gm.p1db_dbm(levels, gains_db[1:], gains_db[0])


def measure_state(path, segments, freq=FREQUENCY_HZ):
    """Gains, drifts and compression point of one state's wrdata file."""
    data = gm.read_wrdata(path, ["time", "v(rf_out)", "v(source)"])
    gains, drifts = level_gains(data["time"], data["v(rf_out)"], data["v(source)"], segments, freq)
    worst_drift, index = gm.worst(drifts, key="max")
    if worst_drift > DRIFT_LIMIT_DB:
        raise ValueError(f"{path}: gain moves {worst_drift:.3f} dB within the window at "
                         f"{segments[index].level_dbm} dBm, so the level has not settled")
    point, compressed = compression_point(segments, gains)
    return {"gains": gains, "drifts": drifts, "p1db": point, "compressed": compressed}


def worst_state(points):
    """Lowest compression point and its state."""
    return gm.worst(points, key="min")
