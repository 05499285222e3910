# ----------------------------------------------------------------------------
# test_sideband.py   known answers and bad inputs for the sideband bench
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np
import pytest

from benches import sideband as sideband_run
from gvs.post import sideband

CASES = Path(__file__).parent / "cases"

CARRIER = 2.2e9
OFFSET  = 20e6


def write_tones(path, lower, upper, t_stop=110e-9, seed=3):
    """wrdata file of a 1 V carrier with sidebands of the given amplitudes.

    The grid is uneven with steps of at most 20 ps, as a transient writes.
    Interpolation between its samples costs the sidebands about 0.03 dB.
    """
    rng = np.random.default_rng(seed)
    steps = rng.uniform(12e-12, 20e-12, int(t_stop / 12e-12) + 2)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < t_stop]
    v = (np.cos(2 * math.pi * CARRIER * t + 0.4)
         + lower * np.cos(2 * math.pi * (CARRIER - OFFSET) * t + 1.1)
         + upper * np.cos(2 * math.pi * (CARRIER + OFFSET) * t - 0.3))
    rows = "\n".join(f" {when:.15e}  {value:.15e}" for when, value in zip(t, v))
    path.write_text(" time                   v(rf_out)\n" + rows + "\n")
    return path


# ----------------------------------------------------------------------------
# One state
# ----------------------------------------------------------------------------

def test_state_sideband_known_answer(tmp_path):
    path = write_tones(tmp_path / "tones.txt", lower=0.01, upper=0.02)
    dbc, side = sideband.state_sideband(path, 8e-9)
    assert dbc == pytest.approx(20.0 * math.log10(0.02), abs=0.1)
    assert side == 1


def test_state_sideband_picks_lower_side(tmp_path):
    path = write_tones(tmp_path / "tones.txt", lower=0.005, upper=0.0025)
    dbc, side = sideband.state_sideband(path, 8e-9)
    assert dbc == pytest.approx(20.0 * math.log10(0.005), abs=0.1)
    assert side == -1


def test_state_sideband_of_pure_carrier_is_low(tmp_path):
    path = write_tones(tmp_path / "tones.txt", lower=0.0, upper=0.0)
    dbc, _ = sideband.state_sideband(path, 8e-9)
    assert dbc < -80.0


def test_state_sideband_rejects_bad_files(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        sideband.state_sideband(tmp_path / "absent.txt", 8e-9)
    with pytest.raises(ValueError, match="non-numeric"):
        sideband.state_sideband(CASES / "sideband_garbled.txt", 0.0)
    path = write_tones(tmp_path / "tones.txt", lower=0.01, upper=0.01)
    with pytest.raises(ValueError, match="no vector"):
        sideband.state_sideband(path, 8e-9, node="v(out)")


def test_state_sideband_rejects_short_data(tmp_path):
    path = write_tones(tmp_path / "tones.txt", lower=0.01, upper=0.01, t_stop=60e-9)
    with pytest.raises(ValueError, match="outside"):
        sideband.state_sideband(path, 8e-9)


# ----------------------------------------------------------------------------
# Two successive windows
# ----------------------------------------------------------------------------

def write_stepped_tone(path, before, after, step_at, t_stop=215e-9):
    """wrdata file of a 1 V carrier whose upper sideband changes amplitude at step_at."""
    t = np.arange(0.0, t_stop, 15e-12)
    upper = np.where(t < step_at, before, after)
    v = (np.cos(2 * math.pi * CARRIER * t)
         + upper * np.cos(2 * math.pi * (CARRIER + OFFSET) * t + 0.7))
    rows = "\n".join(f" {when:.15e}  {value:.15e}" for when, value in zip(t, v))
    path.write_text(" time                   v(rf_out)\n" + rows + "\n")
    return path


def test_window_change_known_answer(tmp_path):
    path = write_stepped_tone(tmp_path / "rising.txt", 0.01, 0.02, step_at=110e-9)
    first, second, change = sideband.window_change(path, 10e-9)
    assert first == pytest.approx(-40.0, abs=0.05)
    assert second == pytest.approx(20.0 * math.log10(0.02), abs=0.05)
    assert change == pytest.approx(20.0 * math.log10(2.0), abs=0.05)


def test_window_change_keeps_its_sign(tmp_path):
    path = write_stepped_tone(tmp_path / "falling.txt", 0.02, 0.01, step_at=110e-9)
    _, _, change = sideband.window_change(path, 10e-9)
    assert change == pytest.approx(-20.0 * math.log10(2.0), abs=0.05)


def test_window_change_of_a_steady_tone_is_small(tmp_path):
    path = write_stepped_tone(tmp_path / "steady.txt", 0.01, 0.01, step_at=110e-9)
    _, _, change = sideband.window_change(path, 10e-9)
    assert abs(change) < 0.01


def test_window_change_needs_two_windows(tmp_path):
    path = write_stepped_tone(tmp_path / "short.txt", 0.01, 0.01, step_at=110e-9,
                              t_stop=150e-9)
    with pytest.raises(ValueError, match="outside"):
        sideband.window_change(path, 10e-9)
    with pytest.raises(ValueError, match="non-numeric"):
        sideband.window_change(CASES / "sideband_garbled.txt", 0.0)


# ----------------------------------------------------------------------------
# Worst state
# ----------------------------------------------------------------------------

def test_worst_state_both_orders():
    assert sideband.worst_state([-52.0, -41.5, -47.0]) == (-41.5, 1)
    assert sideband.worst_state([-41.5, -52.0, -47.0]) == (-41.5, 0)
    assert sideband.worst_state([-47.0, -52.0, -41.5]) == (-41.5, 2)


def test_worst_state_rejects_bad_values():
    with pytest.raises(ValueError):
        sideband.worst_state([])
    with pytest.raises(ValueError):
        sideband.worst_state([-50.0, math.nan])


# ----------------------------------------------------------------------------
# Deck timing
# ----------------------------------------------------------------------------

def test_window_holds_one_strobe_period():
    start = sideband_run.WINDOW_START
    stop = start + sideband.PERIOD
    assert sideband.PERIOD * CARRIER == pytest.approx(220.0)
    assert sideband.PERIOD * OFFSET == pytest.approx(2.0)
    assert sideband_run.STROBE_PERIOD == pytest.approx(sideband.PERIOD)
    assert sideband_run.FIRST_LOAD + sideband_run.LOAD_HIGH < start
    assert stop < sideband_run.STOP


def load_edges(deck):
    """Centre times of the load's rising and falling edges in a sideband deck."""
    load = [line for line in deck.splitlines() if line.startswith("Bload_drive")][0]
    edges = re.findall(r"([+-])\(1\+tanh\(\(time-(\S+?)\)/", load)
    return [(sign, float(when)) for sign, when in edges]


def test_second_window_deck_reloads_through_both_windows():
    deck = sideband_run.session_deck([3], "/header.spice", "/cells.spice", sideband_run.SECOND_STOP)
    rises = [when for sign, when in load_edges(deck) if sign == "+"]
    assert rises == pytest.approx([1.55e-9, 101.55e-9, 201.55e-9])
    assert sideband_run.WINDOW_START + 2 * sideband.PERIOD < sideband_run.SECOND_STOP
    assert "wrdata sideband3_second.txt v(rf_out)" in deck


def test_session_deck_reloads_held_code():
    deck = sideband_run.session_deck([6], "/header.spice", "/cells.spice")
    edges = load_edges(deck)
    assert [sign for sign, _ in edges] == ["+", "-", "+", "-"]
    assert [when for _, when in edges] == pytest.approx([1.55e-9, 2.55e-9, 101.55e-9, 102.55e-9])
    lines = {line.split()[0]: line for line in deck.splitlines() if line[:1] in ("B", "V")}
    for bit in range(4):
        assert lines[f"Bph{bit}_drive"].endswith(f"V = {{vdd}}*v(ph{bit}_bit)")
        assert lines[f"Vph{bit}_bit"] == f"Vph{bit}_bit ph{bit}_bit 0 dc 0"
    assert lines["Bg2_drive"].endswith("{vdd}")
    control = deck[deck.index(".control"):]
    assert control.index("alter vph3_bit dc = 0") < control.index("tran ")
    for bit, value in ((2, 1), (1, 1), (0, 0)):
        assert f"alter vph{bit}_bit dc = {value}" in control
    assert ".param ripple=0.01 rf_emf=0.02" in deck
    assert ".options klu method=trap reltol=1e-3 xmu=0.45\n" in deck


def test_session_deck_runs_states_in_turn():
    deck = sideband_run.session_deck([2, 13], "/header.spice", "/cells.spice")
    control = deck[deck.index(".control"):]
    assert control.count("tran 10p ") == 2 and control.count("destroy all") == 1
    first, second = control.index("sideband2.txt"), control.index("sideband13.txt")
    assert first < control.index("destroy all") < second
    tail = control[control.index("destroy all"):second]
    assert [line for line in tail.splitlines() if line.startswith("alter")] == [
        "alter vph3_bit dc = 1", "alter vph2_bit dc = 1", "alter vph1_bit dc = 0",
        "alter vph0_bit dc = 1"]
    with pytest.raises(ValueError, match="out of range"):
        sideband_run.session_deck([16], "/header.spice", "/cells.spice")


def test_sessions_deal_every_state_once():
    groups = sideband_run.sessions(list(range(16)), 4)
    assert groups[1] == [1, 5, 9, 13]
    assert sorted(state for group in groups for state in group) == list(range(16))
    assert sideband_run.sessions([4], 3) == [[4]]
