# ----------------------------------------------------------------------------
# test_smooth_edges.py   tanh-edged logic sources of the transient decks
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from gvs import tran as tr

VDD = 1.2


def level(expression, when):
    """Value of a smooth() expression at the given times, with vdd = 1.2 V."""
    assert expression.startswith("V = ")
    text = expression[4:].replace("{vdd}", repr(VDD))
    return eval(text, {"tanh": np.tanh, "time": np.asarray(when, dtype=float)})


def test_rising_edge_known_answer():
    expression = tr.smooth(0, [(1e-9, 1)], edge=100e-12)
    assert level(expression, 1.05e-9) == pytest.approx(0.5 * VDD, abs=1e-9)
    assert level(expression, 1.0e-9) == pytest.approx(0.1 * VDD, abs=1e-6)
    assert level(expression, 1.1e-9) == pytest.approx(0.9 * VDD, abs=1e-6)
    assert level(expression, 0.0) == 0.0
    assert level(expression, 5e-9) == pytest.approx(VDD, abs=1e-12)


def test_falling_edge_and_pulse():
    expression = tr.smooth(1, [(2e-9, 0)], edge=100e-12)
    assert level(expression, 0.0) == pytest.approx(VDD, abs=1e-12)
    assert level(expression, 2.0e-9) == pytest.approx(0.9 * VDD, abs=1e-6)
    assert level(expression, 2.1e-9) == pytest.approx(0.1 * VDD, abs=1e-6)
    pulse = tr.smooth(0, [(1e-9, 1), (3e-9, 0)], edge=100e-12)
    assert level(pulse, 2e-9) == pytest.approx(VDD, abs=1e-12)
    assert abs(level(pulse, 6e-9)) < 1e-12


def test_changes_in_either_order_give_one_waveform():
    forward = tr.smooth(0, [(1e-9, 1), (3e-9, 0)])
    backward = tr.smooth(0, [(3e-9, 0), (1e-9, 1)])
    assert forward == backward


def test_steady_inputs_and_repeated_levels():
    assert tr.smooth(0, []) == "V = 0"
    assert tr.smooth(1, [(1e-9, 1)]) == "V = {vdd}"


def test_bad_inputs_fail():
    with pytest.raises(ValueError, match="logic level"):
        tr.smooth(2, [])
    with pytest.raises(ValueError, match="logic level"):
        tr.smooth(0, [(1e-9, 0.5)])
    with pytest.raises(ValueError, match="within an edge"):
        tr.smooth(0, [(1e-9, 1), (1.05e-9, 0)])
    with pytest.raises(ValueError, match="positive"):
        tr.smooth(0, [(1e-9, 1)], edge=0.0)


def test_input_sources_shapes():
    ramps = tr.input_sources(0.5e-9, [1.5e-9], 1e-9, [(0.0, 6, 7)])
    assert ramps.splitlines()[0].startswith("Vrst_n_drive rst_n_drive 0 pwl(")
    edges = tr.input_sources(0.5e-9, [1.5e-9], 1e-9, [(0.0, 6, 7)], shape="tanh")
    lines = {line.split()[0]: line for line in edges.splitlines()}
    assert lines["Bload_drive"].count("tanh") == 2
    assert lines["Bph2_drive"].endswith("V = {vdd}")
    assert lines["Bph3_drive"].endswith("V = 0")
    with pytest.raises(ValueError, match="shape"):
        tr.input_sources(0.5e-9, [1.5e-9], 1e-9, [(0.0, 6, 7)], shape="step")
