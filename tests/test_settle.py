# ----------------------------------------------------------------------------
# test_settle.py   settling, bias steps and the settle bench's references
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from benches import settle as settle_run
from gvs import measure as gm
from gvs import settle
from gvs import tran as tr

CASES = Path(__file__).parent / "cases"

CARRIER = 2.2e9
WINDOW  = 11 / CARRIER
BAND    = 10 ** (0.1 / 20) - 1      # amplitude ratio of 0.1 dB


def uneven_grid(stop, shortest=12e-12, longest=40e-12, seed=5):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(shortest, longest, int(stop / shortest) + 2)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def carrier(t, amplitude, phase_deg):
    return amplitude * np.cos(2 * math.pi * CARRIER * t + np.radians(phase_deg))


def track(t, v, edge, stop, reference):
    starts, phasors = settle.carrier_track(t, v, CARRIER, edge, stop)
    return settle.settle_time(starts - edge, phasors, reference, WINDOW)


# ----------------------------------------------------------------------------
# Resampling and the single-bin DFT
# ----------------------------------------------------------------------------

def test_resampled_bin_reads_uneven_points_exactly():
    t = uneven_grid(20e-9)
    v = carrier(t, 0.3, 40.0) + 0.05
    phasor = gm.resampled_bin(t, v, CARRIER, 7e-9, 11)
    assert abs(phasor) == pytest.approx(0.3, rel=2e-4)
    assert math.degrees(np.angle(phasor)) == pytest.approx(40.0, abs=0.02)


def test_linear_segments_lose_a_40_ps_tone_that_resampling_keeps():
    t = np.arange(0.0, 20e-9, 40e-12)
    v = carrier(t, 1.0, -25.0)
    linear = abs(gm.dft_bin(t, v, CARRIER, 7e-9, 7e-9 + WINDOW))
    resampled = abs(gm.resampled_bin(t, v, CARRIER, 7e-9, 11))
    assert 20 * math.log10(linear) < -0.2
    assert 20 * math.log10(resampled) == pytest.approx(0.0, abs=0.005)


def test_resampled_mean_ignores_the_carrier():
    t = uneven_grid(20e-9)
    v = 0.8 + carrier(t, 0.1, 10.0)
    assert gm.resampled_mean(t, v, 5e-9, 5e-9 + WINDOW, 352) == pytest.approx(0.8, abs=2e-6)


def test_resampling_rejects_bad_input():
    t = uneven_grid(20e-9)
    v = carrier(t, 1.0, 0.0)
    with pytest.raises(ValueError, match="outside"):
        gm.resampled_bin(t, v, CARRIER, 18e-9, 11)
    with pytest.raises(ValueError, match="increasing"):
        gm.resample_uniform(t[::-1], v, 5e-9, 6e-9, 10)
    with pytest.raises(ValueError, match="NaN"):
        gm.resample_uniform(t, np.where(t > 5e-9, np.nan, v), 5e-9, 6e-9, 10)
    with pytest.raises(ValueError, match="differ in length"):
        gm.resample_uniform(t, v[:-1], 5e-9, 6e-9, 10)
    with pytest.raises(ValueError, match="whole"):
        gm.resampled_bin(t, v, CARRIER, 5e-9, 2.5)


# ----------------------------------------------------------------------------
# Trapezoidal integration against AC
# ----------------------------------------------------------------------------

def test_bilinear_hz_known_answers():
    assert settle.bilinear_hz(2.2e9, 20e-12) == pytest.approx(2.214120e9, rel=1e-6)
    assert settle.bilinear_hz(2.2e9, 40e-12) == pytest.approx(2.257817e9, rel=1e-6)
    assert settle.bilinear_hz(2.2e9, 1e-15) == pytest.approx(2.2e9, rel=1e-9)
    with pytest.raises(ValueError, match="half a period"):
        settle.bilinear_hz(2.2e9, 1 / 4.4e9)
    with pytest.raises(ValueError, match="positive"):
        settle.bilinear_hz(2.2e9, -20e-12)


def test_prewarped_hz_inverts_the_bilinear_map():
    assert settle.prewarped_hz(2.2e9, 40e-12) == pytest.approx(2.146389e9, rel=1e-6)
    assert settle.prewarped_hz(2.2e9, 20e-12) == pytest.approx(2.186146e9, rel=1e-6)
    for step in (5e-12, 30e-12, 50e-12):
        drive = settle.prewarped_hz(2.2e9, step)
        assert drive < 2.2e9
        assert settle.bilinear_hz(drive, step) == pytest.approx(2.2e9, rel=1e-12)
    with pytest.raises(ValueError, match="positive"):
        settle.prewarped_hz(2.2e9, 0.0)
    with pytest.raises(ValueError, match="positive"):
        settle.prewarped_hz(-2.2e9, 20e-12)


def trapezoidal_tank(step, stop, freq=CARRIER):
    """Voltage of a parallel RLC driven by a cosine current, integrated as ngspice's trap does."""
    resistance, inductance = 300.0, 1e-9
    capacitance = 1 / ((2 * math.pi * 2.25e9) ** 2 * inductance)
    # states: capacitor voltage, inductor current
    a = np.array([[-1 / (resistance * capacitance), -1 / capacitance], [1 / inductance, 0.0]])
    b = np.array([1 / capacitance, 0.0])
    left = np.linalg.inv(np.eye(2) - 0.5 * step * a)
    right = np.eye(2) + 0.5 * step * a
    t = np.arange(0.0, stop, step)
    u = 1e-3 * np.cos(2 * math.pi * freq * t)
    x = np.zeros(2)
    v = np.empty(t.size)
    for n in range(t.size):
        if n:
            x = left @ (right @ x + 0.5 * step * b * (u[n - 1] + u[n]))
        v[n] = x[0]

    def response(f):
        s = 2j * math.pi * f
        return 1e-3 / (1 / resistance + s * capacitance + 1 / (s * inductance))
    return t, v, response


def test_trapezoidal_transient_lands_on_the_warped_frequency():
    step = 40e-12
    t, v, response = trapezoidal_tank(step, 30e-9)
    phasor = gm.resampled_bin(t, v, CARRIER, 24e-9, 11)
    warped = response(settle.bilinear_hz(CARRIER, step))
    plain = response(CARRIER)
    gain, phase = settle.deviations([phasor], warped)
    assert abs(gain[0]) < 0.003 and abs(phase[0]) < 0.05
    gain, phase = settle.deviations([phasor], plain)
    assert abs(gain[0]) > 0.3 and abs(phase[0]) > 5.0


def test_prewarped_drive_lands_on_the_carrier():
    step = 40e-12
    drive = settle.prewarped_hz(CARRIER, step)
    t, v, response = trapezoidal_tank(step, 30e-9, freq=drive)
    phasor = gm.resampled_bin(t, v, drive, 24e-9, 11)
    gain, phase = settle.deviations([phasor], response(CARRIER))
    assert abs(gain[0]) < 0.003 and abs(phase[0]) < 0.05
    gain, phase = settle.deviations([phasor], response(drive))
    assert abs(gain[0]) > 0.3 and abs(phase[0]) > 5.0


# ----------------------------------------------------------------------------
# Settling time
# ----------------------------------------------------------------------------

def test_gain_step_settles_at_its_known_time():
    edge, tau, excess = 5e-9, 20e-9, 0.5
    t = uneven_grid(160e-9)
    after = np.clip(t - edge, 0.0, None)
    amplitude = np.where(t < edge, 0.2, 1.0 + excess * np.exp(-after / tau))
    v = carrier(t, amplitude, 30.0)
    reference = np.exp(1j * math.radians(30.0))

    # last window outside starts where its mean excess falls to 0.1 dB
    mean = tau / WINDOW * (1 - math.exp(-WINDOW / tau))
    expected = tau * math.log(excess * mean / BAND) + WINDOW
    assert track(t, v, edge, 155e-9, reference) == pytest.approx(expected, abs=0.6e-9)


def test_phase_settling_counts_when_it_is_the_later():
    edge, tau = 5e-9, 10e-9
    t = uneven_grid(160e-9)
    after = np.clip(t - edge, 0.0, None)
    phase = np.where(t < edge, 0.0, 20.0 * np.exp(-after / tau))
    amplitude = np.where(t < edge, 0.5, 1.0 + 0.3 * np.exp(-after / 4e-9))
    v = carrier(t, amplitude, phase)
    mean = tau / WINDOW * (1 - math.exp(-WINDOW / tau))
    expected = tau * math.log(20.0 * mean / 1.0) + WINDOW
    assert track(t, v, edge, 155e-9, 1.0) == pytest.approx(expected, abs=0.6e-9)


def test_carrier_that_leaves_the_band_counts_its_later_time():
    edge = 5e-9
    t = uneven_grid(160e-9)
    bump = (t > edge + 100e-9) & (t < edge + 110e-9)
    amplitude = np.where(t < edge + 10e-9, 0.5, 1.0) * np.where(bump, 1.05, 1.0)
    v = carrier(t, amplitude, 0.0)
    settled = track(t, v, edge, 155e-9, 1.0)
    assert 110e-9 <= settled <= 110e-9 + WINDOW + 0.5e-9


def test_carrier_in_band_throughout_settles_at_zero():
    t = uneven_grid(60e-9)
    v = carrier(t, 1.005, 0.3)
    assert track(t, v, 5e-9, 55e-9, 1.0) == 0.0


def test_carrier_that_never_settles_fails():
    t = uneven_grid(60e-9)
    v = carrier(t, 1.0, 0.0) * (1 + 0.2 * (t > 40e-9))
    with pytest.raises(ValueError, match="has not settled"):
        track(t, v, 5e-9, 55e-9, 1.0)


def test_settle_time_rejects_bad_input():
    offsets = np.array([0.0, 1e-9, 2e-9])
    with pytest.raises(ValueError, match="rise"):
        settle.settle_time(offsets[::-1], [1, 1, 1], 1.0, WINDOW)
    with pytest.raises(ValueError, match="offsets for"):
        settle.settle_time(offsets, [1, 1], 1.0, WINDOW)
    with pytest.raises(ValueError, match="zero"):
        settle.settle_time(offsets, [1, 1, 1], 0.0, WINDOW)
    with pytest.raises(ValueError, match="no carrier"):
        settle.settle_time(offsets, [1, 0, 1], 1.0, WINDOW)
    with pytest.raises(ValueError, match="NaN"):
        settle.settle_time(offsets, [1, np.nan, 1], 1.0, WINDOW)
    with pytest.raises(ValueError, match="shorter"):
        settle.carrier_track(uneven_grid(10e-9), np.ones(10), CARRIER, 5e-9, 8e-9)


# ----------------------------------------------------------------------------
# Bias steps
# ----------------------------------------------------------------------------

def test_lasting_step_of_a_slow_decay():
    t = uneven_grid(160e-9)
    v = 0.4 - 0.2e-3 * np.exp(-t / 2e-6) + carrier(t, 2e-3, 0.0)
    step = settle.lasting_step(t, v, 0.4, 10e-9, 150e-9)
    assert step == pytest.approx(-0.2e-3 * math.exp(-12.5e-9 / 2e-6), rel=0.01)


def test_lasting_step_finds_a_late_dip():
    t = uneven_grid(160e-9)
    dip = -0.5e-3 * (np.exp(-t / 60e-9) - np.exp(-t / 10e-9))
    v = 0.8 + dip + carrier(t, 1e-3, 45.0)
    peak = 60e-9 * 10e-9 / 50e-9 * math.log(6.0)
    expected = -0.5e-3 * (math.exp(-peak / 60e-9) - math.exp(-peak / 10e-9))
    assert settle.lasting_step(t, v, 0.8, 10e-9, 150e-9) == pytest.approx(expected, rel=0.01)


def test_worst_picks_in_both_orders():
    assert gm.worst([40e-9, 80e-9, 20e-9], "max") == (80e-9, 1)
    assert gm.worst([80e-9, 40e-9, 20e-9], "max") == (80e-9, 0)
    assert settle.worst_magnitude([0.1e-3, -0.25e-3]) == (-0.25e-3, 1)
    assert settle.worst_magnitude([-0.25e-3, 0.1e-3]) == (-0.25e-3, 0)
    assert settle.worst_magnitude([0.25e-3, -0.1e-3]) == (0.25e-3, 0)
    with pytest.raises(ValueError, match="NaN"):
        settle.worst_magnitude([0.1, np.nan])


def test_uniform_fraction():
    t = np.arange(0.0, 10e-9, 40e-12)
    assert settle.uniform_fraction(t, 2e-9, 8e-9, 40e-12) == 1.0
    shortened = np.sort(np.append(t, 5.01e-9))
    assert settle.uniform_fraction(shortened, 2e-9, 8e-9, 40e-12) < 1.0
    with pytest.raises(ValueError, match="no time steps"):
        settle.uniform_fraction(t, 20e-9, 30e-9, 40e-12)


# ----------------------------------------------------------------------------
# Reference run
# ----------------------------------------------------------------------------

REFERENCE_LOG = """Circuit: settle references
bias 0 7 0.424918 0.827864 0.903672
reference 0 7 0.150986 1.55086
plain 0 7 0.0194802 1.61286
bias 5 0 0.424918 0.827858 0.903664
reference 5 0 -0.211978 -0.0473655
"""


def test_read_references(tmp_path):
    path = tmp_path / "reference.log"
    path.write_text(REFERENCE_LOG)
    found = settle.read_references(path, [(5, 0), (0, 7)], ["nbias", "vbv", "vbg"])
    assert found[(0, 7)][0] == complex(0.150986, 1.55086)
    assert found[(5, 0)][1] == {"nbias": 0.424918, "vbv": 0.827858, "vbg": 0.903664}


def test_read_references_rejects_bad_logs(tmp_path):
    nodes = ["nbias", "vbv", "vbg"]
    path = tmp_path / "reference.log"
    path.write_text(REFERENCE_LOG)
    with pytest.raises(ValueError, match=r"code \(8, 7\)"):
        settle.read_references(path, [(8, 7)], nodes)
    with pytest.raises(ValueError, match="expected 6"):
        settle.read_references(path, [(0, 7)], nodes + ["vb"])
    path.write_text(REFERENCE_LOG + "reference 5 0 0.1 0.2\n")
    with pytest.raises(ValueError, match="two"):
        settle.read_references(path, [(5, 0)], nodes)
    with pytest.raises(ValueError, match="malformed|non-numeric"):
        settle.read_references(CASES / "settle_reference_garbled.log", [(0, 7)], nodes)
    with pytest.raises(ValueError, match="no such file"):
        settle.read_references(tmp_path / "absent.log", [(0, 7)], nodes)


# ----------------------------------------------------------------------------
# Bench decks and checks
# ----------------------------------------------------------------------------

def test_bench_drive_and_decks():
    assert settle_run.emf_peak(-50.0) == pytest.approx(2e-3, rel=1e-9)
    assert settle_run.emf_peak(-30.0) == pytest.approx(tr.RF_EMF, rel=1e-9)
    deck = settle_run.settle_deck(Path("/h.spice"), Path("/n.spice"))
    assert "rf_emf=0.002" in deck and "tran 10p 4.515e-07 0 5e-11" in deck
    assert "v(xdut.xrf.vbv)" in deck
    held = settle_run.reference_deck(Path("/h.spice"), Path("/n.spice"))
    assert "ac lin 1 2291972211" in held
    assert held.index("code_pins.spice") < held.index(tr.NO_SHUNT)
    assert "Xbuf_" not in held and "dc 0 ac 1 sin(" in held


def test_bench_ports_rejects_a_bench_without_its_source(tmp_path):
    path = tmp_path / "bench.spice"
    path.write_text("Rload rf_out 0 50\nXDUT rf_in rf_out gvs_top\n")
    with pytest.raises(RuntimeError, match="one Vsource"):
        tr.bench_ports(path)
    with pytest.raises(RuntimeError, match="no such file"):
        tr.bench_ports(tmp_path / "absent.spice")


def test_code_alters():
    assert tr.code_alters(5, 0) == [
        "alter vbit_ph3 dc = 0", "alter vbit_ph2 dc = 1", "alter vbit_ph1 dc = 0",
        "alter vbit_ph0 dc = 1", "alter vbit_g2 dc = 0", "alter vbit_g1 dc = 0",
        "alter vbit_g0 dc = 0"]
    with pytest.raises(ValueError, match="out of range"):
        tr.code_alters(16, 0)


def write_held(folder, index, level_dbm, reference, gain_db=0.0, phase_deg=0.0):
    t = np.arange(0.0, 15.2e-9, 40e-12)
    response = reference * 10 ** (gain_db / 20) * np.exp(1j * math.radians(phase_deg))
    emf = settle_run.source_phasor(level_dbm) * response
    v = abs(emf) * np.cos(2 * math.pi * CARRIER * t + np.angle(emf))
    rows = "\n".join(f" {when:.15e}  {value:.15e}" for when, value in zip(t, v))
    (folder / f"held{index}.txt").write_text(" time  v(rf_out)\n" + rows + "\n")


def test_held_checks_pass_and_fail(tmp_path):
    reference = complex(-0.21, -0.047)
    write_held(tmp_path, 0, settle_run.DRIVE_DBM, reference, gain_db=0.003)
    write_held(tmp_path, 1, settle_run.CHECK_DBM, reference, phase_deg=-0.03)
    results = settle_run.held_checks(tmp_path, reference)

    # the spline reads a 40 ps grid 0.0012 dB low
    assert results[0][1] == pytest.approx(0.003 - 0.0012, abs=2e-4)
    assert results[1][2] == pytest.approx(-0.03, abs=2e-3)
    write_held(tmp_path, 1, settle_run.CHECK_DBM, reference, gain_db=-0.1)
    with pytest.raises(RuntimeError, match="cannot be judged"):
        settle_run.held_checks(tmp_path, reference)

    # compression: each drive near AC, but the two apart
    write_held(tmp_path, 0, settle_run.DRIVE_DBM, reference, gain_db=-0.004)
    write_held(tmp_path, 1, settle_run.CHECK_DBM, reference, gain_db=0.004)
    with pytest.raises(RuntimeError, match="not small"):
        settle_run.held_checks(tmp_path, reference)
    write_held(tmp_path, 1, settle_run.CHECK_DBM, reference, gain_db=-0.004)
    assert len(settle_run.held_checks(tmp_path, reference)) == 2
    (tmp_path / "held1.txt").unlink()
    with pytest.raises(ValueError, match="no such file"):
        settle_run.held_checks(tmp_path, reference)
