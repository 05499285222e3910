# ----------------------------------------------------------------------------
# p1db.py   input compression point from a stepped-level transient
# ----------------------------------------------------------------------------

import dataclasses
import math


from gvs import measure as gm

FREQUENCY_HZ  = 2.2e9
PORT_OHMS     = 50.0
REFERENCE_DBM = -40.0
LEVELS_DBM    = (-24.0, -20.0)
LEVEL_STEP_DB = 2.0
WINDOW_CYCLES = 2

# The reference settles from the operating point. The slowest state (8) needs
# 9 cycles after each step for its window to lie within 0.01 dB of the mean
# gain over the last 10 of 18 cycles at ss_cold.
SETTLE_CYCLES = (9, 9, 9)

# Limits
DRIFT_LIMIT_DB   = 0.05     # gain change between the cycles of one window
SOURCE_TOLERANCE = 0.01     # source amplitude against its level, as a ratio
EXTENSIONS       = 3        # ladder moves of LEVEL_STEP_DB each way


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


def moved_ladder(offset_db):
    """The standard ladder with its levels, not its reference, moved by offset_db."""
    levels = [level + offset_db for level in LEVELS_DBM]
    if levels[0] <= REFERENCE_DBM:
        raise ValueError(f"levels moved by {offset_db} dB reach the reference at "
                         f"{REFERENCE_DBM} dBm")
    return ladder((REFERENCE_DBM, *levels))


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


def bracket(segments, gains_db):
    """Where the gain first falls 1 dB: 'below', 'inside' or 'above' the levels."""
    if len(gains_db) != len(segments):
        raise ValueError(f"{len(gains_db)} gains for {len(segments)} segments")
    target = gains_db[0] - 1.0
    levels = gains_db[1:]
    if levels[0] <= target:
        return "below"
    if all(gain > target for gain in levels):
        return "above"
    return "inside"


def compression_point(segments, gains_db):
    """(input P1dB in dBm, whether the ladder reached it) from the gain of each segment."""
    if len(gains_db) != len(segments):
        raise ValueError(f"{len(gains_db)} gains for {len(segments)} segments")
    levels = [segment.level_dbm for segment in segments[1:]]
    return gm.p1db_dbm(levels, gains_db[1:], gains_db[0])


def next_offset(offset_db, where, step_db=LEVEL_STEP_DB, limit=EXTENSIONS):
    """Offset of the next ladder for a state, or None once its point is inside.

    The ladder moves one step towards the point and never turns back, so a
    point that lies beyond limit steps, or that changes side, fails.
    """
    if where == "inside":
        return None
    if where not in ("below", "above"):
        raise ValueError(f"unknown bracket {where!r}")
    direction = 1.0 if where == "above" else -1.0
    steps = round(offset_db / step_db)
    if abs(offset_db - steps * step_db) > 1e-9:
        raise ValueError(f"offset {offset_db} dB is not a whole number of {step_db} dB steps")
    if steps * direction < 0:
        raise ValueError(f"1 dB compression lies {where} the levels after the ladder moved "
                         f"{offset_db:+g} dB the other way")
    if abs(steps) >= limit:
        raise ValueError(f"1 dB compression lies {where} the levels moved {offset_db:+g} dB, "
                         f"beyond the {limit} moves allowed")
    return offset_db + direction * step_db


def measure_state(path, segments, freq=FREQUENCY_HZ):
    """Gains, drifts, bracket and compression point of one state's wrdata file.

    The point is None unless the bracket is 'inside'.
    """
    data = gm.read_wrdata(path, ["time", "v(rf_out)", "v(source)"])
    gains, drifts = level_gains(data["time"], data["v(rf_out)"], data["v(source)"], segments, freq)
    worst_drift, index = gm.worst(drifts, key="max")
    if worst_drift > DRIFT_LIMIT_DB:
        raise ValueError(f"{path}: gain moves {worst_drift:.3f} dB within the window at "
                         f"{segments[index].level_dbm} dBm, so the level has not settled")
    where = bracket(segments, gains)
    point = compression_point(segments, gains)[0] if where == "inside" else None
    return {"gains": gains, "drifts": drifts, "bracket": where, "p1db": point,
            "points": len(data["time"])}


def worst_state(points):
    """Lowest compression point and its state."""
    return gm.worst(points, key="min")
