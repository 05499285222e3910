# ----------------------------------------------------------------------------
# test_p1db.py   known answers and bad inputs for the compression bench
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np
import pytest

from benches import p1db as p1db_run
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


def between(low_dbm, high_dbm, fraction):
    """Level a fraction of the way from low to high on the input power in mW."""
    low, high = 10 ** (low_dbm / 10), 10 ** (high_dbm / 10)
    return 10 * math.log10(low + fraction * (high - low))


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


def test_moved_ladder_keeps_reference():
    segments = p1db.moved_ladder(4.0)
    assert [segment.level_dbm for segment in segments] == [-40.0, -20.0, -16.0]
    assert [segment.first_cycle for segment in segments] == \
        [segment.first_cycle for segment in p1db.ladder()]


def test_moved_ladder_onto_reference_fails():
    with pytest.raises(ValueError, match="reference"):
        p1db.moved_ladder(-16.0)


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

    # 1 dB down lies a third of the way from -21.2 to -18.8 dBm on the power axis
    gains = [12.0, 11.9, 11.6, 11.2, 10.6, 9.9, 9.0]
    point, compressed = p1db.compression_point(segments, gains)
    assert compressed
    assert point == pytest.approx(between(-21.2, -18.8, 1 / 3), abs=1e-9)
    assert point == pytest.approx(-20.245, abs=0.001)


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


def test_bracket_sides():
    segments = p1db.ladder((-40, -24, -20), (9, 9, 9), 2)
    assert p1db.bracket(segments, [12.0, 11.5, 10.9]) == "inside"
    assert p1db.bracket(segments, [12.0, 11.0, 10.5]) == "below"
    assert p1db.bracket(segments, [12.0, 11.5, 11.1]) == "above"

    # exactly 1 dB down counts as reached
    assert p1db.bracket(segments, [12.0, 11.5, 11.0]) == "inside"


def test_bracket_wrong_count_fails():
    segments = p1db.ladder((-40, -24, -20), (9, 9, 9), 2)
    with pytest.raises(ValueError, match="2 gains for 3 segments"):
        p1db.bracket(segments, [12.0, 11.5])


def test_next_offset_moves_towards_point():
    assert p1db.next_offset(0.0, "inside") is None
    assert p1db.next_offset(0.0, "above") == 2.0
    assert p1db.next_offset(0.0, "below") == -2.0
    assert p1db.next_offset(2.0, "above") == 4.0
    assert p1db.next_offset(-4.0, "below") == -6.0
    assert p1db.next_offset(4.0, "inside") is None


def test_next_offset_limit_fails():
    with pytest.raises(ValueError, match="beyond the 3 moves"):
        p1db.next_offset(6.0, "above")
    with pytest.raises(ValueError, match="beyond the 3 moves"):
        p1db.next_offset(-6.0, "below")


def test_next_offset_turning_back_fails():
    with pytest.raises(ValueError, match="other way"):
        p1db.next_offset(2.0, "below")
    with pytest.raises(ValueError, match="other way"):
        p1db.next_offset(-2.0, "above")


def test_next_offset_bad_inputs_fail():
    with pytest.raises(ValueError, match="unknown bracket"):
        p1db.next_offset(0.0, "outside")
    with pytest.raises(ValueError, match="whole number"):
        p1db.next_offset(1.0, "above")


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
    assert result["bracket"] == "inside"
    assert result["p1db"] == pytest.approx(between(-26, -20, fraction), abs=0.01)
    assert result["points"] == time.size


def test_measure_state_above_gives_no_point(tmp_path):
    segments = p1db.ladder((-40, -26, -20), (10, 9, 7), 2)
    time = grid(p1db.stop_time(segments), 15e-12, 9, segments)
    source, output = staircase(segments, time, [2.0, 1.95, 1.9])
    write_wrdata(tmp_path / "state.txt", time, output, source)
    result = p1db.measure_state(tmp_path / "state.txt", segments)
    assert result["bracket"] == "above"
    assert result["p1db"] is None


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


# ----------------------------------------------------------------------------
# Decks of the bench
# ----------------------------------------------------------------------------

def test_code_lines_known():
    lines = p1db_run.code_lines(5, 7)
    assert lines == ["alter vbit_ph3 dc = 0", "alter vbit_ph2 dc = 1", "alter vbit_ph1 dc = 0",
                     "alter vbit_ph0 dc = 1", "alter vbit_g2 dc = 1", "alter vbit_g1 dc = 1",
                     "alter vbit_g0 dc = 1"]
    assert p1db_run.code_lines(10, 2)[:4] == ["alter vbit_ph3 dc = 1", "alter vbit_ph2 dc = 0",
                                              "alter vbit_ph1 dc = 1", "alter vbit_ph0 dc = 0"]


def test_code_lines_out_of_range_fails():
    with pytest.raises(ValueError, match="ph code 16"):
        p1db_run.code_lines(16, 7)
    with pytest.raises(ValueError, match="g code 8"):
        p1db_run.code_lines(0, 8)


def test_deck_runs_each_state_in_turn():
    text = p1db_run.deck([2, 7], Path("header.spice"), Path("cells.spice"), p1db.ladder(), "tt")
    control = text[text.index(".control"):]
    assert control.count("tran 20p") == 2
    assert control.count("destroy all") == 1
    first, second = control.index("state_02.txt"), control.index("state_07.txt")
    assert first < control.index("destroy all") < second
    assert control.index("alter vbit_ph0 dc = 1", first) < second


def test_deck_sets_gmin_factor():
    text = p1db_run.deck([2], Path("header.spice"), Path("cells.spice"), p1db.ladder(), "tt", 2)
    assert ".options gminfactor=2\n" in text
    assert ".options gminfactor=3\n" in p1db_run.deck([2], Path("h"), Path("c"), p1db.ladder(), "tt")


def fake_runs(monkeypatch, outcomes):
    """run_ngspice replaced by the given (problems, op_failed) in turn; returns the decks run."""
    decks = []

    def run(folder):
        decks.append((folder / "run.sp").read_text())
        (folder / "run.log").write_text("log\n")
        problems, op_failed = outcomes[len(decks) - 1]
        return problems, op_failed, 1.0, 2.0

    monkeypatch.setattr(p1db_run, "run_ngspice", run)
    return decks


def test_simulate_reruns_failed_operating_point(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, [(["Transient op"], True), ([], False)])
    problems, factor, wall, cpu = p1db_run.simulate(tmp_path, lambda f: f"factor {f}")
    assert (problems, factor, wall, cpu) == ([], 2, 2.0, 4.0)
    assert decks == ["factor 3", "factor 2"]
    assert (tmp_path / "run_gminfactor3.log").is_file()


def test_simulate_other_failure_is_not_rerun(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, [(["Timestep too small"], False)])
    problems, factor, _, _ = p1db_run.simulate(tmp_path, lambda f: f"factor {f}")
    assert problems == ["Timestep too small"] and factor == 3 and len(decks) == 1


def test_simulate_every_factor_failing_fails(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, [(["Transient op"], True)] * 3)
    problems, factor, _, cpu = p1db_run.simulate(tmp_path, lambda f: f"factor {f}")
    assert problems == ["Transient op"] and factor == 5 and cpu == 6.0
    assert decks == ["factor 3", "factor 2", "factor 5"]
    assert (tmp_path / "run.log").is_file()
