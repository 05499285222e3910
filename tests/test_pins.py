# ----------------------------------------------------------------------------
# test_pins.py   figures of the pins bench
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from gvs.post import pins


def records(deviations, inductances=(0.1, 0.3, 1.0), drop=None):
    """s21 rows with alternating phase deviations of the given size at each inductance."""
    states = np.arange(16)
    sign = np.where(states % 2 == 0, 1.0, -1.0)
    rows = []
    for henry_nh, deviation in zip(inductances, deviations):
        s21 = 3.3 * np.exp(1j * np.radians(170 + 22.5 * states + deviation * sign))
        rows += [[henry_nh, k, s21[k].real, s21[k].imag] for k in states[::-1]]
    rows = np.array(rows)
    return rows if drop is None else np.delete(rows, drop, axis=0)


@pytest.mark.parametrize("deviations, worst_nh", [((1.0, 4.0, 2.5), 0.3), ((6.0, 4.0, 2.5), 0.1),
                                                  ((1.0, 2.0, 7.5), 1.0)])
def test_known_answer_and_worst(deviations, worst_nh):
    result = pins.figures(records(deviations))
    assert result["rms_phase_err_0p1nh_deg"] == pytest.approx(deviations[0], abs=1e-9)
    assert result["rms_phase_err_0p3nh_deg"] == pytest.approx(deviations[1], abs=1e-9)
    assert result["rms_phase_err_1nh_deg"] == pytest.approx(deviations[2], abs=1e-9)
    assert result["rms_phase_err_deg"] == pytest.approx(max(deviations), abs=1e-9)
    assert result["rms_phase_err_worst_nh"] == worst_nh
    assert result["rms_gain_err_1nh_db"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("inductances", [(0.1, 0.3), (0.1, 0.3, 3.0), (0.1, 0.3, 1.0, 2.0)])
def test_wrong_inductances(inductances):
    with pytest.raises(ValueError, match="expected"):
        pins.figures(records((1.0,) * len(inductances), inductances))


def test_missing_state():
    with pytest.raises(ValueError, match="0.3 nH"):
        pins.figures(records((1.0, 1.0, 1.0), drop=20))
