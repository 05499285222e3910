# ----------------------------------------------------------------------------
# test_p1db.py   known answers and bad inputs for the compression bench
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np
import pytest

from gvs.post import p1db

CASES = Path(__file__).parent / "cases"
F     = p1db.FREQUENCY_HZ


def grid(t_stop, step, seed, segments):
    """Uneven time grid with steps between step/2 and step, and a point at each level change."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(step / 2, step, int(2 * t_stop / step) + 10)
    times = np.concatenate(([0.0], np.cumsum(steps)))
    edges = [segment.end_cycle / F for segment in segments if segment.end_cycle / F < t_stop]
    return np.unique(np.concatenate((times[times < t_stop], edges, [t_stop])))


def staircase(segments, time, voltage_gains, phase=0.7):
    """Source EMF of the ladder, and an output whose voltage gain is set per segment."""
    source = np.zeros_like(time)
    output = np.zeros_like(time)
    for segment, gain in zip(segments, voltage_gains):
        inside = (time > segment.first_cycle / F) & (time <= segment.end_cycle / F)
        amplitude = p1db.emf_peak(segment.level_dbm)
        source[inside] = amplitude * np.sin(2 * math.pi * F * time[inside])
        output[inside] = gain * amplitude * np.sin(2 * math.pi * F * time[inside] + phase)
    return source, output


def write_wrdata(path, time, output, source):
    rows = [" time v(rf_out) v(source)"]
    rows += [f" {t:.15e} {o:.15e} {s:.15e}" for t, o, s in zip(time, output, source)]
    path.write_text("\n".join(rows) + "\n")


# ----------------------------------------------------------------------------
# Ladder and source
# ----------------------------------------------------------------------------

def test_emf_known():
    assert p1db.emf_peak(-30.0) == pytest.approx(0.02, rel=1e-12)
    assert p1db.emf_peak(-40.0) == pytest.approx(0.02 / math.sqrt(10.0), rel=1e-12)


def test_ladder_cycles():
    segments = p1db.ladder((-40, -26, -20), (10, 9, 7), 2)
    assert [segment.first_cycle for segment in segments] == [0, 12, 23]
    assert segments[-1].end_cycle == 32
    assert segments[1].window() == pytest.approx((21 / F, 23 / F))


def test_ladder_bad_inputs():
    with pytest.raises(ValueError, match="rise"):
        p1db.ladder((-40, -20, -26), (10, 9, 7), 2)
    with pytest.raises(ValueError, match="settle counts"):
        p1db.ladder((-40, -26, -20), (10, 9), 2)


def test_stimulus_sums_to_each_level():
    segments = p1db.ladder((-40, -26, -20), (10, 9, 7), 2)
    steps, delays = [], []
    for line in p1db.stimulus(segments):
        match = re.search(r"sin\(0 (\S+) (\S+) (\S+)\)", line)
        steps.append(float(match[1]))
        assert float(match[2]) == pytest.approx(F)
        delays.append(float(match[3]))

    # every step lands on a zero crossing of the carrier
    assert [delay * F for delay in delays] == pytest.approx([0, 12, 23])
    assert np.cumsum(steps) == pytest.approx([p1db.emf_peak(level) for level in (-40, -26, -20)])


def test_stimulus_chain_ends_at_ground():
    lines = p1db.stimulus(p1db.ladder())
    nodes = [line.split()[1:3] for line in lines]
    assert nodes[0][0] == "source" and nodes[-1][1] == "0"
    assert all(later[0] == earlier[1] for earlier, later in zip(nodes, nodes[1:]))


# ----------------------------------------------------------------------------
# Gains and compression
# ----------------------------------------------------------------------------

def test_level_gains_known():
    segments = p1db.ladder((-40, -26, -20), (10, 9, 7), 2)
    time = grid(p1db.stop_time(segments), 15e-12, 3, segments)
    source, output = staircase(segments, time, [2.0, 1.0, 0.5])

    # voltage gain a into the port is 20 log10(2 a) of transducer gain
    gains, drifts = p1db.level_gains(time, output, source, segments)
    assert gains == pytest.approx([20 * math.log10(4.0), 20 * math.log10(2.0), 0.0], abs=5e-3)
    assert max(drifts) < 5e-3


def test_level_gains_ignore_sign():
    segments = p1db.ladder((-40, -26, -20), (10, 9, 7), 2)
    time = grid(p1db.stop_time(segments), 15e-12, 4, segments)
    source, output = staircase(segments, time, [2.0, 1.0, 0.5])
    gains, _ = p1db.level_gains(time, -output, source, segments)
    assert gains == pytest.approx([20 * math.log10(4.0), 20 * math.log10(2.0), 0.0], abs=5e-3)


def test_level_gains_wrong_source_fails():
    segments = p1db.ladder((-40, -26, -20), (10, 9, 7), 2)
    time = grid(p1db.stop_time(segments), 15e-12, 5, segments)
    source, output = staircase(segments, time, [2.0, 1.0, 0.5])
    with pytest.raises(ValueError, match="source amplitude"):
        p1db.level_gains(time, output, 2 * source, segments)


def test_level_gains_window_past_data_fails():
    segments = p1db.ladder((-40, -26, -20), (10, 9, 7), 2)
    time = grid(0.9 * p1db.stop_time(segments), 15e-12, 6, segments)
    source, output = staircase(segments, time, [2.0, 1.0, 0.5])
    with pytest.raises(ValueError, match="outside the data"):
        p1db.level_gains(time, output, source, segments)


def test_compression_point_known():
    segments = p1db.ladder((-40, -26, -23.6, -21.2, -18.8, -16.4, -14), (10, 9, 7, 7, 7, 7, 7), 2)

    # 1 dB down lies a third of the way from -21.2 to -18.8 dBm
    gains = [12.0, 11.9, 11.6, 11.2, 10.6, 9.9, 9.0]
    point, compressed = p1db.compression_point(segments, gains)
    assert compressed
    assert point == pytest.approx(-21.2 + 2.4 / 3)


def test_compression_not_reached():
    segments = p1db.ladder((-40, -26, -20), (10, 9, 7), 2)
    assert p1db.compression_point(segments, [12.0, 11.9, 11.5]) == (-20.0, False)


def test_compression_already_past_fails():
    segments = p1db.ladder((-40, -26, -20), (10, 9, 7), 2)
    with pytest.raises(ValueError):
        p1db.compression_point(segments, [12.0, 10.5, 10.0])


def test_worst_state_both_orders():
    assert p1db.worst_state([-18.0, -19.5, -18.7]) == (-19.5, 1)
    assert p1db.worst_state([-18.7, -19.5, -18.0]) == (-19.5, 1)
    assert p1db.worst_state([-19.5, -18.0]) == (-19.5, 0)
    assert p1db.worst_state([-18.0, -19.5]) == (-19.5, 1)


# ----------------------------------------------------------------------------
# One state's file
# ----------------------------------------------------------------------------

def test_measure_state_known(tmp_path):
    segments = p1db.ladder((-40, -26, -20), (10, 9, 7), 2)
    time = grid(p1db.stop_time(segments), 15e-12, 7, segments)
    source, output = staircase(segments, time, [2.0, 1.9, 1.0])
    write_wrdata(tmp_path / "state.txt", time, output, source)
    result = p1db.measure_state(tmp_path / "state.txt", segments)

    # 1 dB below 20 log10(4) lies between 20 log10(3.8) and 20 log10(2)
    reference, first, second = (20 * math.log10(value) for value in (4.0, 3.8, 2.0))
    fraction = (first - (reference - 1.0)) / (first - second)
    assert result["compressed"]
    assert result["p1db"] == pytest.approx(-26 + 6 * fraction, abs=0.01)


def test_measure_state_unsettled_fails(tmp_path):
    segments = p1db.ladder((-40, -26, -20), (10, 9, 7), 2)
    time = grid(p1db.stop_time(segments), 15e-12, 8, segments)
    source, output = staircase(segments, time, [2.0, 1.9, 1.0])

    # output still rising through the last window
    start, stop = segments[-1].window()
    ramp = (time >= start) & (time <= stop)
    output[ramp] *= 1.0 + 0.05 * (time[ramp] - start) / (stop - start)
    write_wrdata(tmp_path / "state.txt", time, output, source)
    with pytest.raises(ValueError, match="not settled"):
        p1db.measure_state(tmp_path / "state.txt", segments)


def test_measure_state_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        p1db.measure_state(tmp_path / "absent.txt", p1db.ladder())


def test_measure_state_garbled_file_fails():
    with pytest.raises(ValueError, match="non-numeric"):
        p1db.measure_state(CASES / "p1db_garbled.txt", p1db.ladder())
