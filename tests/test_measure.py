# ----------------------------------------------------------------------------
# test_measure.py   known answers and bad inputs for gvs.measure
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from gvs import measure as gm

CASES = Path(__file__).parent / "cases"

# wrdata_rc_*.txt were written by ngspice 45 from an RC low-pass (R1 = 1k, C1 = 159p)
# driven by sin(0 1 1meg), with wr_singlescale and wr_vecnames set.
R1        = 1e3
C1        = 159e-12
F_SOURCE  = 1e6

F_CARRIER = 2.2e9
F_OFFSET  = 20e6


def random_grid(t_stop, count, seed):
    rng = np.random.default_rng(seed)
    inner = np.sort(rng.uniform(0.0, t_stop, count - 2))
    return np.concatenate(([0.0], inner, [t_stop]))


# ----------------------------------------------------------------------------
# read_wrdata
# ----------------------------------------------------------------------------

def test_read_transient_case():
    data = gm.read_wrdata(CASES / "wrdata_rc_tran.txt", ["time", "v(out)", "v(in)"])
    assert set(data) == {"time", "v(out)", "v(in)"}
    assert data["time"].size == 6
    assert data["time"][0] == 0.0
    assert data["time"][-1] == pytest.approx(2.79155879e-09, rel=1e-12)
    assert np.all(np.diff(data["time"]) > 0.0)
    expected = np.sin(2.0 * math.pi * F_SOURCE * data["time"])
    assert np.allclose(data["v(in)"], expected, rtol=1e-7, atol=1e-12)
    assert data["v(out)"][1] == pytest.approx(1.57868936e-06, rel=1e-12)


def test_read_complex_case():
    data = gm.read_wrdata(CASES / "wrdata_rc_ac.txt", ["frequency", "v(out)", "v(in)"],
                          complex_names=["v(out)", "v(in)"])
    frequency = data["frequency"]
    assert np.isrealobj(frequency)
    assert frequency[0] == pytest.approx(1e3)
    expected = 1.0 / (1.0 + 2j * math.pi * frequency * R1 * C1)
    assert np.iscomplexobj(data["v(out)"])
    assert np.allclose(data["v(out)"], expected, rtol=1e-7, atol=0.0)
    assert data["v(out)"].imag[0] < 0.0
    assert np.allclose(data["v(in)"], 1.0)


def test_read_names_ignore_case():
    data = gm.read_wrdata(CASES / "wrdata_rc_tran.txt", ["TIME", "V(OUT)"])
    assert data["V(OUT)"][1] == pytest.approx(1.57868936e-06, rel=1e-12)


def test_read_complex_vector_must_be_declared():
    with pytest.raises(ValueError, match="complex_names"):
        gm.read_wrdata(CASES / "wrdata_rc_ac.txt", ["v(out)"])
    with pytest.raises(ValueError, match="imaginary"):
        gm.read_wrdata(CASES / "wrdata_rc_ac.txt", ["frequency"], complex_names=["frequency"])
    with pytest.raises(ValueError, match="not among"):
        gm.read_wrdata(CASES / "wrdata_rc_ac.txt", ["frequency"], complex_names=["v(out)"])


# Garbled copies of the transient case
def garble(tmp_path, edit):
    lines = (CASES / "wrdata_rc_tran.txt").read_text().splitlines()
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


def replace_field(line, column, text):
    fields = line.split()
    fields[column] = text
    return " " + "  ".join(fields)


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:3] + [lines[3].rsplit(None, 1)[0]] + lines[4:], "2 fields"),
    (lambda lines: lines[:3] + [lines[3] + " 1.0"] + lines[4:], "4 fields"),
    (lambda lines: lines[:2] + [replace_field(lines[2], 1, "nan")] + lines[3:], "non-finite"),
    (lambda lines: lines[:2] + [replace_field(lines[2], 2, "-inf")] + lines[3:], "non-finite"),
    (lambda lines: lines[:2] + [replace_field(lines[2], 1, "1.0x")] + lines[3:], "non-numeric"),
    (lambda lines: lines[:1], "no data rows"),
    (lambda lines: lines[1:], "vector names"),
    (lambda lines: [], "empty file"),
    (lambda lines: ["   ", ""], "empty file"),
])
def test_read_garbled(tmp_path, edit, message):
    path = garble(tmp_path, edit)
    with pytest.raises(ValueError, match=message):
        gm.read_wrdata(path, ["time", "v(out)", "v(in)"])


def test_read_missing_file_and_name(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        gm.read_wrdata(tmp_path / "absent.txt", ["time"])
    with pytest.raises(ValueError, match="no vector 'v\\(mid\\)'"):
        gm.read_wrdata(CASES / "wrdata_rc_tran.txt", ["time", "v(mid)"])
    with pytest.raises(ValueError, match="no vector names"):
        gm.read_wrdata(CASES / "wrdata_rc_tran.txt", [])
    with pytest.raises(ValueError, match="not a string"):
        gm.read_wrdata(CASES / "wrdata_rc_tran.txt", "time")


# ----------------------------------------------------------------------------
# Angles and spreads
# ----------------------------------------------------------------------------

def test_wrap_deg():
    assert gm.wrap_deg(180.0) == 180.0
    assert gm.wrap_deg(-180.0) == 180.0
    assert gm.wrap_deg(190.0) == pytest.approx(-170.0)
    assert gm.wrap_deg(-190.0) == pytest.approx(170.0)
    assert gm.wrap_deg(540.0) == 180.0
    assert gm.wrap_deg(-45.0) == -45.0
    assert gm.wrap_deg(-180.0 - 1e-13) == pytest.approx(180.0)
    assert gm.wrap_deg(-1e-20) == pytest.approx(0.0, abs=1e-15)

    angles = np.random.default_rng(7).uniform(-2000.0, 2000.0, 1000)
    wrapped = gm.wrap_deg(angles)
    assert wrapped.shape == angles.shape
    assert np.all((wrapped > -180.0) & (wrapped <= 180.0))
    assert np.allclose(np.cos(np.radians(wrapped)), np.cos(np.radians(angles)))

    with pytest.raises(ValueError):
        gm.wrap_deg([0.0, float("nan")])


# Pairs of opposite errors keep the circular mean at exactly the offset.
ERRORS = np.array([0.5, -0.5, 1.0, -1.0, 2.0, -2.0, 0.25, -0.25,
                   3.0, -3.0, 0.0, 0.0, 1.5, -1.5, 0.75, -0.75])
ERRORS_RMS = math.sqrt(2.0 * (0.25 + 1.0 + 4.0 + 0.0625 + 9.0 + 0.0 + 2.25 + 0.5625) / 16.0)


@pytest.mark.parametrize("offset", [0.0, 37.0, 170.0, -178.0, 180.0])
def test_rms_phase_error_known(offset):
    phases = gm.wrap_deg(offset + 22.5 * np.arange(16) + ERRORS)
    assert gm.rms_phase_error_deg(phases) == pytest.approx(ERRORS_RMS, rel=1e-9)
    assert np.allclose(gm.phase_errors_deg(phases), ERRORS, atol=1e-9)


def test_rms_phase_error_crosses_180():
    phases = gm.wrap_deg(178.0 + 22.5 * np.arange(16) + ERRORS)
    deviations = gm.wrap_deg(phases - 22.5 * np.arange(16))
    assert deviations.max() > 170.0 and deviations.min() < -170.0
    assert gm.rms_phase_error_deg(phases) == pytest.approx(1.4630875, abs=1e-6)


def test_phase_error_sign_and_step():
    phases = 22.5 * np.arange(16)
    phases[3] += 4.0
    errors = gm.phase_errors_deg(phases)

    # The circular mean of these errors lies 1.7e-4 deg above the arithmetic one.
    assert errors[3] == pytest.approx(4.0 * 15.0 / 16.0, abs=1e-3)
    assert errors[0] == pytest.approx(-4.0 / 16.0, abs=1e-3)
    assert gm.rms_phase_error_deg(phases) == pytest.approx(math.sqrt(15.0 / 16.0), abs=1e-3)

    falling = -22.5 * np.arange(16) + ERRORS
    assert gm.rms_phase_error_deg(falling, step_deg=-22.5) == pytest.approx(ERRORS_RMS, rel=1e-9)


def test_phase_error_bad_input():
    with pytest.raises(ValueError):
        gm.rms_phase_error_deg([])
    with pytest.raises(ValueError):
        gm.rms_phase_error_deg([0.0, float("nan")])
    with pytest.raises(ValueError, match="no mean"):
        gm.phase_errors_deg([0.0, 90.0, 180.0, 270.0], step_deg=0.0)


def test_rms_about_mean():
    assert gm.rms_about_mean([1.0, 2.0, 3.0, 4.0]) == pytest.approx(math.sqrt(1.25))
    assert gm.rms_about_mean([-3.0, -3.0]) == 0.0
    assert gm.rms_about_mean([5.0]) == 0.0
    with pytest.raises(ValueError):
        gm.rms_about_mean([])
    with pytest.raises(ValueError):
        gm.rms_about_mean([1.0, float("inf")])


@pytest.mark.parametrize("phases, spread", [
    ([179.0, -179.0, 178.0], 3.0),
    ([178.0, -179.0, 179.0], 3.0),
    ([10.0, -20.0, 5.0], 30.0),
    ([-20.0, 5.0, 10.0], 30.0),
])
def test_peak_to_peak(phases, spread):
    assert gm.peak_to_peak_deg(phases) == pytest.approx(spread)


def test_peak_to_peak_bad_input():
    with pytest.raises(ValueError):
        gm.peak_to_peak_deg([])


@pytest.mark.parametrize("values, key, expected", [
    ([5.0, 1.0, 3.0], "max", (5.0, 0)),
    ([1.0, 3.0, 5.0], "max", (5.0, 2)),
    ([1.0, 5.0, 3.0], "min", (1.0, 0)),
    ([3.0, 5.0, 1.0], "min", (1.0, 2)),
])
def test_worst_both_orders(values, key, expected):
    assert gm.worst(values, key) == expected


def test_worst_bad_input():
    with pytest.raises(ValueError):
        gm.worst([1.0], key="mean")
    with pytest.raises(ValueError):
        gm.worst([])


# ----------------------------------------------------------------------------
# dft_bin
# ----------------------------------------------------------------------------

def tone_case(phase_deg, freq=F_CARRIER, amplitude=0.3, offset=0.0):
    t = random_grid(25.0 / F_CARRIER, 25 * 400, seed=11)
    v = offset + amplitude * np.cos(2.0 * math.pi * freq * t + math.radians(phase_deg))
    return t, v


@pytest.mark.parametrize("phase_deg", [40.0, -40.0, 170.0])
def test_dft_bin_known_phasor(phase_deg):
    t, v = tone_case(phase_deg)
    start = 2.37 / F_CARRIER
    phasor = gm.dft_bin(t, v, F_CARRIER, start, start + 20.0 / F_CARRIER)
    assert abs(phasor) == pytest.approx(0.3, rel=1e-3)
    assert math.degrees(np.angle(phasor)) == pytest.approx(phase_deg, rel=1e-3)
    assert abs(phasor - 0.3 * np.exp(1j * math.radians(phase_deg))) < 0.3e-3


def test_dft_bin_rejects_neighbour_and_dc():
    t, v = tone_case(40.0, freq=F_CARRIER * 21.0 / 20.0, offset=0.8)
    start = 2.37 / F_CARRIER
    phasor = gm.dft_bin(t, v, F_CARRIER, start, start + 20.0 / F_CARRIER)
    assert abs(phasor) < 1e-4


def test_dft_bin_exact_on_piecewise_linear():
    # A triangle wave sampled at its corners is exactly piecewise linear.
    # Its fundamental has amplitude 8/pi^2.
    period = 1.0 / F_CARRIER
    corners = np.arange(0, 13) * period / 2.0
    extra = np.random.default_rng(3).uniform(0.0, corners[-1], 500)
    t = np.union1d(corners, extra)
    phase = np.mod(t / period, 1.0)
    v = np.where(phase < 0.5, 1.0 - 4.0 * phase, 4.0 * phase - 3.0)
    phasor = gm.dft_bin(t, v, F_CARRIER, 0.0, 6.0 * period)
    assert phasor == pytest.approx(8.0 / math.pi ** 2, rel=1e-9, abs=1e-9)


def test_dft_bin_bad_input():
    t, v = tone_case(40.0)
    period = 1.0 / F_CARRIER
    with pytest.raises(ValueError, match="outside"):
        gm.dft_bin(t, v, F_CARRIER, -period, 5.0 * period)
    with pytest.raises(ValueError, match="outside"):
        gm.dft_bin(t, v, F_CARRIER, 20.0 * period, 26.0 * period)
    with pytest.raises(ValueError, match="shorter than one period"):
        gm.dft_bin(t, v, F_CARRIER, period, 1.9 * period)
    with pytest.raises(ValueError, match="empty or reversed"):
        gm.dft_bin(t, v, F_CARRIER, 3.0 * period, 2.0 * period)
    with pytest.raises(ValueError):
        gm.dft_bin(t, v, 0.0, period, 3.0 * period)
    with pytest.raises(ValueError, match="differ in length"):
        gm.dft_bin(t, v[:-1], F_CARRIER, period, 3.0 * period)
    with pytest.raises(ValueError):
        gm.dft_bin([], [], F_CARRIER, period, 3.0 * period)

    repeated = t.copy()
    repeated[100] = repeated[99]
    with pytest.raises(ValueError, match="strictly increasing"):
        gm.dft_bin(repeated, v, F_CARRIER, period, 3.0 * period)
    with pytest.raises(ValueError, match="strictly increasing"):
        gm.dft_bin(t[::-1], v, F_CARRIER, period, 3.0 * period)

    garbled = v.copy()
    garbled[50] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        gm.dft_bin(t, garbled, F_CARRIER, period, 3.0 * period)


# ----------------------------------------------------------------------------
# sideband_dbc
# ----------------------------------------------------------------------------

def modulated(lower, upper):
    t = random_grid(60e-9, int(60e-9 * F_CARRIER) * 200, seed=5)
    carrier = 2.0 * math.pi * F_CARRIER * t
    offset = 2.0 * math.pi * F_OFFSET * t
    v = (np.cos(carrier + 0.3)
         + lower * np.cos(carrier - offset + 1.1)
         + upper * np.cos(carrier + offset - 0.7))
    return t, v


def test_sideband_am_one_percent():
    t = random_grid(60e-9, int(60e-9 * F_CARRIER) * 200, seed=9)
    v = 0.7 * np.cos(2.0 * math.pi * F_CARRIER * t) * (1.0 + 0.01 * np.cos(2.0 * math.pi * F_OFFSET * t))
    dbc, side = gm.sideband_dbc(t, v, F_CARRIER, F_OFFSET, 5e-9, 1.0 / F_OFFSET)
    assert dbc == pytest.approx(20.0 * math.log10(0.005), abs=0.05)
    assert side in ("lower", "upper")


@pytest.mark.parametrize("lower, upper, side", [
    (0.006, 0.004, "lower"),
    (0.004, 0.006, "upper"),
])
def test_sideband_worse_side(lower, upper, side):
    t, v = modulated(lower, upper)
    dbc, found = gm.sideband_dbc(t, v, F_CARRIER, F_OFFSET, 5e-9, 1.0 / F_OFFSET)
    assert found == side
    assert dbc == pytest.approx(20.0 * math.log10(0.006), abs=0.05)


def test_sideband_bad_input():
    t, v = modulated(0.006, 0.004)
    with pytest.raises(ValueError, match="whole number"):
        gm.sideband_dbc(t, v, F_CARRIER, F_OFFSET, 5e-9, 0.9 / F_OFFSET)
    with pytest.raises(ValueError, match="below the carrier"):
        gm.sideband_dbc(t, v, F_OFFSET, F_CARRIER, 5e-9, 1.0 / F_OFFSET)
    with pytest.raises(ValueError, match="outside"):
        gm.sideband_dbc(t, v, F_CARRIER, F_OFFSET, 15e-9, 1.0 / F_OFFSET)
    with pytest.raises(ValueError, match="no carrier"):
        gm.sideband_dbc(t, np.zeros_like(t), F_CARRIER, F_OFFSET, 5e-9, 1.0 / F_OFFSET)


# ----------------------------------------------------------------------------
# Stability
# ----------------------------------------------------------------------------

# Hand values:
#   real    S11 0.5, S12 0.1, S21 2, S22 0.3: delta -0.05, mu 0.75 / (0.325 + 0.2)
#   complex S11 0.3j, S12 0.05, S21 2j, S22 0.2: delta -0.04j, mu 0.91 / (0.212 + 0.1)
MU_REAL = 0.75 / 0.525
MU_COMPLEX = 0.91 / 0.312


def test_mu_known_values():
    mu = gm.edwards_sinsky_mu([0.5, 0.3j], [0.1, 0.05], [2.0, 2.0j], [0.3, 0.2])
    assert mu == pytest.approx([MU_REAL, MU_COMPLEX], rel=1e-12)


def test_mu_matched_isolator():
    mu = gm.edwards_sinsky_mu([0.0], [0.0], [1.0 + 1.0j], [0.0])
    assert mu[0] == math.inf
    assert gm.edwards_sinsky_mu([1e-6], [0.0], [1.0], [1e-6])[0] > 1e5


S_POINTS = {
    "s11": [0.3j, 0.5, 0.0],
    "s12": [0.05, 0.1, 0.0],
    "s21": [2.0j, 2.0, 1.0],
    "s22": [0.2, 0.3, 0.0],
}


@pytest.mark.parametrize("order, index", [([1, 0, 2], 0), ([2, 0, 1], 2)])
def test_mu_min_both_orders(order, index):
    points = {name: [values[i] for i in order] for name, values in S_POINTS.items()}
    assert gm.mu_min(**points) == (pytest.approx(MU_REAL, rel=1e-12), index)


def test_mu_bad_input():
    with pytest.raises(ValueError, match="lengths differ"):
        gm.edwards_sinsky_mu([0.1, 0.2], [0.0], [1.0], [0.0])
    with pytest.raises(ValueError):
        gm.edwards_sinsky_mu([], [], [], [])
    with pytest.raises(ValueError, match="NaN"):
        gm.edwards_sinsky_mu([complex("nan")], [0.0], [1.0], [0.0])
    with pytest.raises(ValueError, match="undefined"):
        gm.edwards_sinsky_mu([1.0], [0.0], [1.0], [0.4])


# ----------------------------------------------------------------------------
# Terminated multiports
# ----------------------------------------------------------------------------

def series_resistor(ohm, z1, z2):
    """S-matrix in power waves of a series resistor between ports of reference z1 and z2."""
    total = ohm + z1 + z2
    through = 2.0 * math.sqrt(z1 * z2) / total
    return np.array([[(ohm + z2 - z1) / total, through], [through, (ohm + z1 - z2) / total]])


@pytest.mark.parametrize("z1, z2", [(50.0, 50.0), (50.0, 0.1), (0.1, 2.0)])
@pytest.mark.parametrize("source, load", [(50.0, 50.0), (50.0, 3.0 + 4.0j), (0.5, 0.0)])
def test_terminated_series_resistor(z1, z2, source, load):
    volts = gm.terminated_voltages(series_resistor(20.0, z1, z2), [z1, z2], [source, load],
                                   [1.0, 0.0])
    current = 1.0 / (source + 20.0 + load)
    assert volts[0] == pytest.approx((20.0 + load) * current, rel=1e-12, abs=1e-15)
    assert volts[1] == pytest.approx(load * current, rel=1e-12, abs=1e-15)


def test_terminated_in_reference_is_plain_s():
    s = np.array([[0.2 + 0.1j, 0.01], [1.5 - 2.0j, -0.3j]])
    volts = gm.terminated_voltages(s, [50.0, 50.0], [50.0, 50.0], [1.0, 0.0])
    assert 2.0 * volts[1] == pytest.approx(1.5 - 2.0j, rel=1e-12)
    assert 2.0 * volts[0] == pytest.approx(1.2 + 0.1j, rel=1e-12)


def test_terminated_drive_at_second_port():
    volts = gm.terminated_voltages(series_resistor(20.0, 50.0, 0.1), [50.0, 0.1], [50.0, 10.0],
                                   [0.0, 2.0])
    assert volts[0] == pytest.approx(2.0 * 50.0 / 80.0, rel=1e-12)


def test_terminated_bad_input():
    good = series_resistor(20.0, 50.0, 50.0)
    with pytest.raises(ValueError, match="square"):
        gm.terminated_voltages(good[:1], [50.0, 50.0], [50.0, 50.0], [1.0, 0.0])
    with pytest.raises(ValueError, match="NaN"):
        gm.terminated_voltages([[math.nan, 0.0], [0.0, 0.0]], [50.0, 50.0], [50.0, 50.0],
                               [1.0, 0.0])
    with pytest.raises(ValueError, match="3 values for 2 ports"):
        gm.terminated_voltages(good, [50.0, 50.0, 50.0], [50.0, 50.0], [1.0, 0.0])
    with pytest.raises(ValueError, match="positive"):
        gm.terminated_voltages(good, [50.0, 0.0], [50.0, 50.0], [1.0, 0.0])
    with pytest.raises(ValueError, match="-z0"):
        gm.terminated_voltages(good, [50.0, 50.0], [50.0, -50.0], [1.0, 0.0])
    with pytest.raises(ValueError, match="singular"):
        gm.terminated_voltages([[1.0, 0.0], [0.0, 0.0]], [50.0, 50.0], [1e300, 50.0],
                               [1.0, 0.0])


# ----------------------------------------------------------------------------
# Compression
# ----------------------------------------------------------------------------

LEVELS = [-20.0, -18.0, -16.0, -14.0, -12.0, -10.0, -8.0, -6.0]


def between(low_dbm, high_dbm, fraction):
    """Level a fraction of the way from low to high on the input power in mW."""
    low, high = 10 ** (low_dbm / 10), 10 ** (high_dbm / 10)
    return 10 * math.log10(low + fraction * (high - low))


@pytest.mark.parametrize("gains, expected", [
    # expansion to 10.3 dB, then 9.5 and 8.6 dB around the 9 dB target
    ([10.0, 10.0, 10.2, 10.3, 10.1, 9.5, 8.6, 7.5], between(-10.0, -8.0, 0.5 / 0.9)),
    ([10.0, 9.6, 8.0, 7.0, 6.0, 5.0, 4.0, 3.0], between(-18.0, -16.0, 0.6 / 1.6)),
    ([10.0, 10.0, 10.0, 10.0, 10.0, 10.0, 9.4, 8.8], between(-8.0, -6.0, 0.4 / 0.6)),
    ([10.0, 10.0, 10.0, 9.0, 8.0, 7.0, 6.0, 5.0], -14.0),
    # the first fall counts, not a later recovery
    ([10.0, 9.8, 8.9, 9.5, 8.0, 7.0, 6.0, 5.0], between(-18.0, -16.0, 0.8 / 0.9)),
])
def test_p1db_interpolates(gains, expected):
    level, found = gm.p1db_dbm(LEVELS, gains, 10.0)
    assert found is True
    assert level == pytest.approx(expected, abs=1e-12)


def test_p1db_halfway_on_power():
    # halfway from 1 to 2 uW is 1.5 uW, not the -28.5 dBm halfway in dB
    level, found = gm.p1db_dbm([-30.0, -30.0 + 10 * math.log10(2.0)], [10.0, 8.0], 10.0)
    assert found is True
    assert level == pytest.approx(10 * math.log10(1.5e-3), abs=1e-12)


@pytest.mark.parametrize("spacing_db", [2.4, 3.0, 4.0])
def test_p1db_third_order_known(spacing_db):
    # gain of a1*(1 - k*P) with 1 dB down at -22 dBm, levels astride it
    point = -22.0
    k = (1 - 10 ** (-1 / 20)) / 10 ** (point / 10)
    levels = [point - 0.4 * spacing_db - 2 * spacing_db + spacing_db * i for i in range(4)]
    gains = [12.0 + 20 * math.log10(1 - k * 10 ** (level / 10)) for level in levels]
    level, found = gm.p1db_dbm(levels, gains, 12.0)
    assert found is True
    assert level == pytest.approx(point, abs=0.07)


def test_p1db_not_reached():
    assert gm.p1db_dbm(LEVELS, [10.0, 10.0, 9.9, 9.8, 9.6, 9.4, 9.2, 9.01], 10.0) == (-6.0, False)


def test_p1db_bad_input():
    with pytest.raises(ValueError, match="ascending"):
        gm.p1db_dbm([-10.0, -12.0, -8.0], [10.0, 10.0, 8.0], 10.0)
    with pytest.raises(ValueError, match="lowest level"):
        gm.p1db_dbm([-10.0, -8.0], [8.5, 8.0], 10.0)
    with pytest.raises(ValueError, match="differ in length"):
        gm.p1db_dbm([-10.0, -8.0, -6.0], [10.0, 9.0], 10.0)
    with pytest.raises(ValueError):
        gm.p1db_dbm([-10.0, -8.0], [10.0, float("nan")], 10.0)
    with pytest.raises(ValueError):
        gm.p1db_dbm([], [], 10.0)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def test_noise_figure():
    assert gm.noise_figure_db(2e-17, 1e-17) == pytest.approx(10.0 * math.log10(2.0))
    assert gm.noise_figure_db(1e-17, 1e-17) == 0.0
    figures = gm.noise_figure_db([4e-17, 1e-16], [1e-17, 1e-17])
    assert figures == pytest.approx([10.0 * math.log10(4.0), 10.0])


def test_noise_figure_bad_input():
    with pytest.raises(ValueError, match="below the source"):
        gm.noise_figure_db(0.5e-17, 1e-17)
    with pytest.raises(ValueError, match="positive"):
        gm.noise_figure_db(1e-17, 0.0)
    with pytest.raises(ValueError):
        gm.noise_figure_db([], [])
    with pytest.raises(ValueError):
        gm.noise_figure_db(float("nan"), 1e-17)


def test_noise_shares():
    contributions = {"xm1.a": 3.0e-18, "XM2.b": 1.0e-18, "rload": 4.0e-18, "xq1": 2.0e-18}
    shares = gm.noise_shares(contributions, [("input pair", "xm"), ("load", "r")])
    assert shares == pytest.approx({"input pair": 40.0, "load": 40.0, "other": 20.0})
    assert list(shares) == ["input pair", "load", "other"]


def test_noise_shares_first_group_wins():
    contributions = {"xm1": 1.0, "xm12": 3.0}
    first = gm.noise_shares(contributions, [("xm1 group", "xm1"), ("all", "xm")])
    assert first == pytest.approx({"xm1 group": 100.0, "all": 0.0, "other": 0.0})
    second = gm.noise_shares(contributions, [("all", "xm"), ("xm1 group", "xm1")])
    assert second == pytest.approx({"all": 100.0, "xm1 group": 0.0, "other": 0.0})


def test_noise_shares_bad_input():
    groups = [("input", "xm")]
    with pytest.raises(ValueError, match="non-negative"):
        gm.noise_shares({"xm1": -1.0, "xm2": 2.0}, groups)
    with pytest.raises(ValueError, match="non-negative"):
        gm.noise_shares({"xm1": float("nan")}, groups)
    with pytest.raises(ValueError, match="non-negative"):
        gm.noise_shares({"xm1": float("inf")}, groups)
    with pytest.raises(ValueError, match="non-empty"):
        gm.noise_shares({}, groups)
    with pytest.raises(ValueError, match="zero"):
        gm.noise_shares({"xm1": 0.0}, groups)
    with pytest.raises(ValueError, match="pair"):
        gm.noise_shares({"xm1": 1.0}, [("input",)])


# ----------------------------------------------------------------------------
# Log records
# ----------------------------------------------------------------------------

def test_read_records_known(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Note: ignored\ns21 0.5 3 -1.5 2e-3\nother 1 2\ns21 0.5 4 2.5 -1E+1\n")
    rows = gm.read_records(log, "s21", 4)
    assert rows.shape == (2, 4)
    assert rows[0].tolist() == [0.5, 3, -1.5, 0.002]
    assert rows[1].tolist() == [0.5, 4, 2.5, -10.0]


@pytest.mark.parametrize("text, message", [
    ("s21 0.5 3 -1.5\n", "has 3 values"),
    ("s21 0.5 3 -1.5 nan?\n", "nan"),
    ("s21 0.5 3 -1.5 2 7\n", "has 5 values"),
    ("no records here\n", "no 's21' records"),
])
def test_read_records_garbled(tmp_path, text, message):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(ValueError, match=message):
        gm.read_records(log, "s21", 4)


def test_read_records_missing(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        gm.read_records(tmp_path / "absent.log", "s21", 4)
