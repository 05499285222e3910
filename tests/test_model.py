# ----------------------------------------------------------------------------
# test_model.py   behavioural model of the vector modulator
# ----------------------------------------------------------------------------

import json
import math

import numpy as np
import pytest

from gvs import model

CARRIER = model.CARRIER_HZ
R_HYBRID = 1000.0


def ideal(wrc=1.0, frequency=(2.0e9, CARRIER, 2.3e9)):
    """Parameters of an unloaded RC-CR hybrid with w R C = wrc at the carrier, ideal units."""
    frequency = np.array(frequency)
    points = len(frequency)
    capacitance = wrc / (2 * math.pi * CARRIER * R_HYBRID)
    hybrid_i, hybrid_q = model.rc_hybrid(frequency, R_HYBRID, capacitance)
    ones, zeros = np.ones(points, complex), np.zeros(points, complex)
    figures = {"hybrid_i": hybrid_i, "hybrid_q": hybrid_q,
               "chain_gain": np.array([ones, ones]),
               "chain_feedback": np.array([zeros, zeros]),
               "unit_current": np.array([ones, ones]),
               "segment_error": np.zeros((2, 4, points), complex),
               "segment_common": np.zeros((2, 4, points), complex),
               "feedthrough": np.array([zeros, zeros]),
               "tank_admittance": np.array([ones] * 8),
               "unit_admittance": zeros,
               "vga_gain": np.array([ones * units / 24 for units in model.VGA_UNITS])}
    return model.Parameters(frequency, figures)


def table_rms_deg(ratio):
    """RMS phase error of the weight table with Q scaled by ratio, in closed form."""
    errors = []
    for state in range(16):
        weight_i, weight_q = model.unit_weights(state)
        error = math.degrees(math.atan2(ratio * weight_q, weight_i)) - 22.5 * state
        errors.append((error + 180) % 360 - 180)
    mean = sum(errors) / 16
    return math.sqrt(sum((error - mean) ** 2 for error in errors) / 16)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_ideal_hybrid_and_units_add_no_error():
    shifter = model.VectorShifter(ideal())
    states = shifter.states(CARRIER, model.MAX_GAIN)
    for state, value in enumerate(states):
        weight_i, weight_q = model.unit_weights(state)
        expected = math.degrees(math.atan2(weight_q, weight_i))
        assert math.degrees(np.angle(value / states[0])) == pytest.approx(expected, abs=1e-9)

    # Only the weight table's own rounding is left, 0.085 deg
    assert shifter.rms_phase_error_deg(CARRIER, model.MAX_GAIN) == pytest.approx(0.08476,
                                                                                abs=1e-4)
    assert shifter.hybrid_phase_error_deg(CARRIER) == pytest.approx(0.08476, abs=1e-4)


def test_ten_percent_wrc_error():
    shifter = model.VectorShifter(ideal(wrc=1.1))
    rms = shifter.rms_phase_error_deg(CARRIER, model.MAX_GAIN)
    assert rms == pytest.approx(table_rms_deg(1.1), abs=1e-9)
    assert rms == pytest.approx(1.9377, abs=1e-3)

    # First order, a gain error e between I and Q gives e / (2 sqrt 2) rad
    assert rms == pytest.approx(math.degrees(0.1 / (2 * math.sqrt(2))), rel=0.1)

    figures = shifter.figures()
    assert figures["hybrid_ratio_db"] == pytest.approx(20 * math.log10(1.1), abs=1e-9)
    assert figures["hybrid_ratio_deg"] == pytest.approx(90, abs=1e-9)


def test_wrc_error_is_even_in_sign():
    low = model.VectorShifter(ideal(wrc=1 / 1.1)).rms_phase_error_deg(CARRIER, 7)
    assert low == pytest.approx(table_rms_deg(1 / 1.1), abs=1e-9)
    assert low > 1.5


def test_gain_codes_follow_units():
    shifter = model.VectorShifter(ideal())
    figures = shifter.figures()
    assert figures["vga_range_db"] == pytest.approx(20 * math.log10(24 / 3), abs=1e-9)
    magnitude = [abs(shifter.transfer(0, code, CARRIER)) for code in model.GAIN_CODES]
    assert magnitude[7] / magnitude[0] == pytest.approx(8, rel=1e-12)

    # 13 units of 1 S into 1 S, times 2 at the output
    assert magnitude[7] == pytest.approx(2 * 13 * abs(ideal().hybrid_i[1]), rel=1e-12)


def test_segment_error_moves_its_states_only():
    parameters = ideal()
    parameters.figures["segment_error"][0, 3, :] = 0.5
    shifter = model.VectorShifter(parameters)
    clean = model.VectorShifter(ideal())
    for state in range(16):
        weight_i, _ = model.unit_weights(state)
        moved = abs(shifter.transfer(state, 7, CARRIER) - clean.transfer(state, 7, CARRIER))
        # the last I segment (1 unit) is on only at |wI| = 13
        assert (moved > 1e-9) == (abs(weight_i) == 13)


def test_band_worst_is_largest_in_either_order():
    # 2.0 GHz is 1/1.1 of the carrier and lies further off than 2.3 GHz
    worst = table_rms_deg(2.0 / 2.2)
    assert worst > table_rms_deg(2.3 / 2.2) + 0.5
    forward = ideal(frequency=(2.0e9, CARRIER, 2.3e9))
    backward = ideal(frequency=(2.3e9, CARRIER, 2.0e9))
    for parameters in (forward, backward):
        phase, gain = model.VectorShifter(parameters).band_figures()
        assert phase == pytest.approx(worst, abs=1e-9)
        assert gain > 0


# ----------------------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------------------

def test_mismatch_deviations_known_answer():
    nominal = ideal()
    plus, minus = ideal(), ideal()
    for sample, sign in ((plus, 1), (minus, -1)):
        sample.figures["hybrid_q"] = sample.figures["hybrid_q"] * 10 ** (sign * 0.2 / 20)
        sample.figures["chain_gain"][1] = sample.figures["chain_gain"][1] \
            * np.exp(1j * math.radians(sign * 1.5))
        sample.figures["segment_error"][0, 0, :] = sign * 0.02
    sigma = model.mismatch_deviations(nominal, [plus, minus])
    assert sigma["hybrid_ratio_db"] == pytest.approx(0.2, abs=1e-9)
    assert sigma["hybrid_ratio_deg"] == pytest.approx(0, abs=1e-9)
    assert sigma["chain_ratio_deg"] == pytest.approx(1.5, abs=1e-9)
    assert sigma["chain_ratio_db"] == pytest.approx(0, abs=1e-9)
    assert sigma["unit_gain_pct"] > 0


def test_mismatch_needs_two_samples():
    with pytest.raises(ValueError, match="two samples"):
        model.mismatch_deviations(ideal(), [ideal()])


def test_spread_fixed_seed_and_needs_deviations(tmp_path):
    parameters = ideal()
    with pytest.raises(ValueError, match="no mismatch deviations"):
        model.VectorShifter(parameters).spread(4, 1)
    parameters.mismatch = {key: 0.0 for key in model.MISMATCH_KEYS}
    none = model.VectorShifter(parameters).spread(4, 1)
    assert none == pytest.approx([0.08476] * 4, abs=1e-4)
    parameters.mismatch["hybrid_ratio_db"] = 1.0
    first = model.VectorShifter(parameters).spread(20, 7)
    again = model.VectorShifter(parameters).spread(20, 7)
    assert np.array_equal(first, again)
    assert first.max() > 0.5


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    parameters = ideal(wrc=1.1)
    parameters.mismatch = {"unit_gain_pct": 1.5}
    model.write_parameters(parameters, path)
    again = model.VectorShifter.from_file(path)
    assert again.rms_phase_error_deg(CARRIER, 7) == pytest.approx(table_rms_deg(1.1), abs=1e-9)
    assert again.p.mismatch == {"unit_gain_pct": 1.5}


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no such parameter file"):
        model.read_parameters(tmp_path / "absent.json")


@pytest.mark.parametrize("edit, message", [
    (lambda text: text[: len(text) // 2], "not a parameter file"),
    (lambda text: text.replace('"vga_gain"', '"vga_gains"'), "no vga_gain"),
    (lambda text: json.dumps({**json.loads(text), "hybrid_i": [[1.0]]}), "shape"),
    (lambda text: json.dumps({**json.loads(text), "hybrid_q": "none"}), "other than numbers"),
    (lambda text: json.dumps({**json.loads(text), "mismatch": {"unit_gain_pct": -1}}),
     "finite number"),
])
def test_garbled_parameter_file_fails(tmp_path, edit, message):
    path = tmp_path / "parameters.json"
    model.write_parameters(ideal(), path)
    path.write_text(edit(path.read_text()))
    with pytest.raises(ValueError, match=message):
        model.read_parameters(path)


def test_unknown_frequency_fails():
    with pytest.raises(ValueError, match="no block data"):
        model.VectorShifter(ideal()).transfer(0, 7, 2.1e9)
