# ----------------------------------------------------------------------------
# test_ac_posts.py   figures of the phase, gain and sparam benches
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from gvs.post import gain, phase, sparam


def polar(db, deg):
    return 10 ** (np.asarray(db) / 20) * np.exp(1j * np.radians(deg))


# ----------------------------------------------------------------------------
# phase
# ----------------------------------------------------------------------------

def phase_records(bench, stiff=None, order=None):
    order = range(16) if order is None else order
    rows = [[0.5, k, bench[k].real, bench[k].imag] for k in order]
    if stiff is not None:
        rows += [[1e-6, k, stiff[k].real, stiff[k].imag] for k in order]
    return np.array(rows)


def test_phase_known_answer():
    states = np.arange(16)
    deviation = np.where(states % 2 == 0, 2.0, -2.0)
    gain_db = 12 + np.where(states % 2 == 0, 0.5, -0.5)
    bench = polar(gain_db, 175 + 22.5 * states + deviation)
    result = phase.figures(phase_records(bench, order=states[::-1]))
    assert result["rms_phase_err_deg"] == pytest.approx(2.0, abs=1e-9)
    assert result["rms_gain_err_db"] == pytest.approx(0.5, abs=1e-9)
    assert result["s21_mean_db"] == pytest.approx(12.0, abs=1e-9)


@pytest.mark.parametrize("shift", [-0.3, 0.3])
def test_supply_coupling_known_answer(shift):
    states = np.arange(16)
    bench = polar(12 * np.ones(16), 175 + 22.5 * states)
    stiff = bench * np.exp(1j * np.radians(np.where(states == 9, shift, 0.0)))
    stiff[3] *= np.exp(1j * np.radians(0.1))
    result = phase.supply_coupling(phase_records(bench, stiff, order=states[::-1]))
    assert result["supply_coupling_deg"] == pytest.approx(0.3, abs=1e-9)


def test_phase_reversed_steps_are_errors():
    states = np.arange(16)
    bench = polar(12 * np.ones(16), -22.5 * states)
    with pytest.raises(ValueError, match="no mean"):
        phase.figures(phase_records(bench))


@pytest.mark.parametrize("drop", [0, 15])
def test_phase_missing_state(drop):
    bench = polar(12 * np.ones(16), 22.5 * np.arange(16))
    records = phase_records(bench)
    records = np.delete(records, drop, axis=0)
    with pytest.raises(ValueError, match="expected each of 0 to 15"):
        phase.figures(records)


def test_phase_one_supply_only():
    bench = polar(12 * np.ones(16), 22.5 * np.arange(16))
    with pytest.raises(ValueError, match="two supply resistances"):
        phase.supply_coupling(phase_records(bench))
    with pytest.raises(ValueError, match="one supply resistance"):
        phase.figures(phase_records(bench, bench))


def band_records(phase_dev, gain_dev, order=None, frequencies=(2000, 2100, 2200, 2300)):
    """s21_band rows with alternating phase and gain deviations of the given size at each frequency."""
    states = np.arange(16)
    order = states if order is None else order
    sign = np.where(states % 2 == 0, 1.0, -1.0)
    rows = []
    for mhz, dphase, dgain in zip(frequencies, phase_dev, gain_dev):
        s21 = polar(10 + dgain * sign, 175 + 22.5 * states + dphase * sign)
        rows += [[0.5, k, mhz, s21[k].real, s21[k].imag] for k in order]
    return np.array(rows)


@pytest.mark.parametrize("reverse", [False, True])
def test_band_known_answer(reverse):
    phase_dev, gain_dev = [1.0, 2.0, 0.5, 3.0], [0.2, 0.6, 0.1, 0.3]
    if reverse:
        phase_dev[0], phase_dev[3] = phase_dev[3], phase_dev[0]
        gain_dev[0], gain_dev[3] = gain_dev[3], gain_dev[0]
    errors = phase.band_errors(band_records(phase_dev, gain_dev, order=np.arange(16)[::-1]))
    result = phase.band_figures(errors)
    low, high = ("2300", "2000") if reverse else ("2000", "2300")
    assert result[f"rms_phase_err_{low}mhz_deg"] == pytest.approx(1.0, abs=1e-9)
    assert result["rms_phase_err_2100mhz_deg"] == pytest.approx(2.0, abs=1e-9)
    assert result[f"rms_phase_err_{high}mhz_deg"] == pytest.approx(3.0, abs=1e-9)
    assert result["rms_gain_err_2100mhz_db"] == pytest.approx(0.6, abs=1e-9)
    assert result["rms_phase_err_worst_deg"] == pytest.approx(3.0, abs=1e-9)
    assert result["rms_phase_err_worst_mhz"] == int(high)
    assert result["rms_gain_err_worst_db"] == pytest.approx(0.6, abs=1e-9)
    assert result["rms_gain_err_worst_mhz"] == 2100
    assert "rms_phase_err_2200mhz_deg" not in result
    assert errors[2200]["rms_phase_err_deg"] == pytest.approx(0.5, abs=1e-9)


def test_band_worst_at_centre():
    result = phase.band_figures(phase.band_errors(band_records([1, 1, 4, 2], [0.1, 0.1, 0.5, 0.2])))
    assert result["rms_phase_err_worst_deg"] == pytest.approx(4.0, abs=1e-9)
    assert result["rms_phase_err_worst_mhz"] == 2200
    assert result["rms_gain_err_worst_mhz"] == 2200


@pytest.mark.parametrize("frequencies", [(2000, 2100, 2200, 2400), (2000, 2100, 2200, 2200)])
def test_band_wrong_frequencies(frequencies):
    with pytest.raises(ValueError, match="expected"):
        phase.band_errors(band_records([1] * 4, [0.1] * 4, frequencies=frequencies))


def test_band_missing_state():
    records = band_records([1] * 4, [0.1] * 4)
    records = np.delete(records, 20, axis=0)
    with pytest.raises(ValueError, match="2100 MHz"):
        phase.band_errors(records)


def write_log(path, centre, band):
    lines = ["Circuit: phase"]
    lines += [f"s21 {row[0]:g} {int(row[1])} {row[2]:.9g} {row[3]:.9g}" for row in centre]
    lines += [f"s21_band {row[0]:g} {int(row[1])} {row[2]:g} {row[3]:.9g} {row[4]:.9g}" for row in band]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_phase_bench_log(tmp_path):
    band = band_records([1.0, 2.0, 0.5, 3.0], [0.2, 0.6, 0.1, 0.3])
    centre = band[band[:, 2] == 2200][:, [0, 1, 3, 4]]
    result = phase.phase_bench(write_log(tmp_path / "run.log", centre, band))
    assert result["rms_phase_err_deg"] == pytest.approx(0.5, abs=1e-6)
    assert result["rms_gain_err_db"] == pytest.approx(0.1, abs=1e-6)
    assert result["rms_phase_err_worst_deg"] == pytest.approx(3.0, abs=1e-6)


def test_phase_bench_disagreement_and_missing_band(tmp_path):
    band = band_records([1.0, 2.0, 0.5, 3.0], [0.2, 0.6, 0.1, 0.3])
    centre = band[band[:, 2] == 2100][:, [0, 1, 3, 4]]
    with pytest.raises(ValueError, match="disagree"):
        phase.phase_bench(write_log(tmp_path / "run.log", centre, band))
    with pytest.raises(ValueError, match="no 's21_band' records"):
        phase.phase_bench(write_log(tmp_path / "run.log", centre, band[:0]))


# ----------------------------------------------------------------------------
# gain
# ----------------------------------------------------------------------------

def gain_records(s21):
    return np.array([[k, c, s21[k, c].real, s21[k, c].imag]
                     for k in range(16) for c in range(8)])


@pytest.mark.parametrize("worst_state", [0, 15])
def test_gain_known_answer(worst_state):
    codes = np.arange(8)
    gain_db = np.tile(-18.06 + 18.06 * codes / 7, (16, 1))
    phase_deg = np.tile(22.5 * np.arange(16)[:, None], (1, 8)).astype(float)
    gain_db[worst_state, 0] += 2.0
    phase_deg[15 - worst_state] += np.array([0, 1, 2, 3, 4, 3, 2, -1.5])
    result = gain.figures(gain.table(gain_records(polar(gain_db, phase_deg))))
    assert result["range_db"] == pytest.approx(16.06, abs=1e-9)
    assert result["range_state"] == worst_state
    assert result["phase_drift_deg"] == pytest.approx(5.5, abs=1e-9)
    assert result["phase_drift_state"] == 15 - worst_state


UNITS_DB = 20 * np.log10(np.array([3, 4, 5, 7, 10, 13, 18, 24]) / 24)


@pytest.mark.parametrize("worst_state", [0, 15])
def test_gain_step_error_known_answer(worst_state):
    gain_db = np.tile(10 + UNITS_DB, (16, 1))
    gain_db[worst_state, 2] += 0.7
    gain_db[15 - worst_state, 5] -= 0.4
    phase_deg = np.tile(22.5 * np.arange(16)[:, None], (1, 8)).astype(float)
    result = gain.figures(gain.table(gain_records(polar(gain_db, phase_deg))))
    assert result["step_error_db"] == pytest.approx(0.7, abs=1e-9)
    assert result["step_error_state"] == worst_state


def test_gain_step_error_swapped_pins():
    # g2 and g0 swapped exchange codes 1 and 4, and codes 3 and 6
    order = [0, 4, 2, 6, 1, 5, 3, 7]
    gain_db = np.tile(10 + UNITS_DB[order], (16, 1))
    phase_deg = np.zeros((16, 8))
    result = gain.figures(gain.table(gain_records(polar(gain_db, phase_deg))))
    expected = abs(UNITS_DB[6] - UNITS_DB[3])
    assert result["step_error_db"] == pytest.approx(expected, abs=1e-9)
    assert result["step_error_db"] > 7


def test_gain_missing_and_duplicate():
    s21 = polar(np.zeros((16, 8)), np.zeros((16, 8)))
    records = gain_records(s21)
    with pytest.raises(ValueError, match="no record"):
        gain.table(records[:-1])
    records[5, :2] = records[4, :2]
    with pytest.raises(ValueError, match="recorded twice"):
        gain.table(records)


def test_gain_out_of_range():
    records = gain_records(polar(np.zeros((16, 8)), np.zeros((16, 8))))
    records[0, 1] = 8
    with pytest.raises(ValueError, match="out of range"):
        gain.table(records)


# ----------------------------------------------------------------------------
# sparam
# ----------------------------------------------------------------------------

def sweep(frequency, s11, s12, s21, s22):
    ones = np.ones(len(frequency))
    return {"frequency": np.asarray(frequency, dtype=float),
            "S_1_1": s11 * ones, "S_1_2": s12 * ones, "S_2_1": s21 * ones, "S_2_2": s22 * ones}


def sweeps(edit=None):
    band = np.linspace(2.0e9, 2.3e9, 7)
    wide = np.geomspace(1e8, 2e10, 10)
    result = {}
    for code in (7, 0):
        s21 = 4.0 if code == 7 else 0.5
        for state in range(16):
            parts = {"s11": 0.1, "s12": 1e-3, "s21": s21, "s22": 0.2}
            if edit:
                edit(code, state, parts)
            result[(code, state)] = (sweep(band, **parts), sweep(wide, **parts))
    return result


def test_sparam_known_answer():
    result = sparam.figures(sweeps())
    assert result["s21_min_db"] == pytest.approx(20 * np.log10(4.0), abs=1e-9)
    assert result["s11_max_db"] == pytest.approx(-20.0, abs=1e-9)
    assert result["s22_max_db"] == pytest.approx(20 * np.log10(0.2), abs=1e-9)
    mu = (1 - 0.01) / (abs(0.2 - (0.02 - 4e-3) * 0.1) + 4e-3)
    assert result["mu_min"] == pytest.approx(mu, rel=1e-9)


@pytest.mark.parametrize("state", [0, 15])
def test_sparam_worst_in_either_order(state):
    def edit(code, k, parts):
        if k == state and code == 7:
            parts["s21"] = 2.0
        if k == 15 - state and code == 0:
            parts["s22"] = 0.5
            parts["s11"] = -0.3
    result = sparam.figures(sweeps(edit))
    assert result["s21_min_db"] == pytest.approx(20 * np.log10(2.0), abs=1e-9)
    assert result["s22_max_db"] == pytest.approx(20 * np.log10(0.5), abs=1e-9)
    assert result["s11_max_db"] == pytest.approx(20 * np.log10(0.3), abs=1e-9)


def test_sparam_minimum_gain_does_not_set_s21():
    result = sparam.figures(sweeps())
    assert result["s21_min_db"] > 0


def test_sparam_missing_state_and_short_band():
    data = sweeps()
    del data[(0, 3)]
    with pytest.raises(ValueError, match="missing"):
        sparam.figures(data)
    data = sweeps()
    band, wide = data[(7, 2)]
    band["frequency"] = band["frequency"] * 0.5
    with pytest.raises(ValueError, match="does not span"):
        sparam.figures(data)


def test_sparam_garbled_file(tmp_path):
    (tmp_path / "band_g7_p0.txt").write_text(" frequency S_1_1 S_1_1\n 2e9 0.1 abc\n")
    with pytest.raises(ValueError):
        sparam.read_sweep(tmp_path, "band", 7, 0)
    with pytest.raises(ValueError, match="no such file"):
        sparam.read_sweep(tmp_path, "band", 7, 1)
