# ----------------------------------------------------------------------------
# test_plots.py   known answers and bad inputs for the datasheet plots
# ----------------------------------------------------------------------------

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).parent.parent / "doc" / "plots" / "plots.py"
SPEC = importlib.util.spec_from_file_location("plots", SCRIPT)
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)

CARRIER = 2.2e9


# ----------------------------------------------------------------------------
# Phase against state 0
# ----------------------------------------------------------------------------

def band_s21(step_deg=22.5, drift_deg_per_ghz=0.0):
    frequency = np.linspace(2.0e9, 2.3e9, 7)
    ghz = (frequency - CARRIER) / 1e9

    # A steep common delay, which the division by state 0 must remove
    common = -2500.0 * ghz
    states = np.arange(16)[:, None]
    phase = common + step_deg * states + drift_deg_per_ghz * states * ghz
    return frequency, 3.0 * np.exp(1j * np.radians(phase))


def test_relative_phase_known_answer():
    frequency, s21 = band_s21(drift_deg_per_ghz=4.0)
    relative = plots.relative_phase_deg(frequency, s21)
    ghz = (frequency - CARRIER) / 1e9
    expected = 22.5 * np.arange(16)[:, None] + 4.0 * np.arange(16)[:, None] * ghz
    assert np.allclose(relative, expected, atol=1e-9)
    assert relative[15, 4] == pytest.approx(337.5)


def test_relative_phase_follows_the_sign():
    frequency, s21 = band_s21(step_deg=-22.5)
    relative = plots.relative_phase_deg(frequency, s21)
    assert relative[1, 4] == pytest.approx(-22.5)
    assert relative[2, 4] == pytest.approx(-45.0)


def test_relative_phase_bad_input():
    frequency, s21 = band_s21()
    with pytest.raises(plots.PlotError, match="does not match"):
        plots.relative_phase_deg(frequency[:-1], s21)
    s21[3, 2] = 0
    with pytest.raises(plots.PlotError, match="zero"):
        plots.relative_phase_deg(frequency, s21)


# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------

def tones(components, t_stop=110e-9, step=5e-12):
    time = np.arange(0.0, t_stop, step)
    voltage = sum(amplitude * np.cos(2 * math.pi * (CARRIER + offset) * time + phase)
                  for offset, amplitude, phase in components)
    return time, voltage


def test_spectrum_known_answer():
    time, voltage = tones([(0.0, 0.5, 0.3), (-20e6, 0.005, 1.1), (10e6, 0.0005, -0.7)])
    offsets, levels = plots.spectrum_dbc(time, voltage, CARRIER, 8e-9, 100e-9, 60e6)
    assert offsets.tolist() == pytest.approx(np.arange(-60e6, 61e6, 10e6).tolist())
    level = dict(zip(np.round(offsets / 1e6).astype(int).tolist(), levels))
    assert level[0] == pytest.approx(0.0, abs=1e-9)
    assert level[-20] == pytest.approx(-40.0, abs=0.05)
    assert level[10] == pytest.approx(-60.0, abs=0.05)
    assert level[20] < -90.0
    assert level[-10] < -90.0


def test_spectrum_bad_window():
    time, voltage = tones([(0.0, 0.5, 0.0)])
    with pytest.raises(plots.PlotError, match="outside the data"):
        plots.spectrum_dbc(time, voltage, CARRIER, 20e-9, 100e-9, 60e6)
    with pytest.raises(plots.PlotError, match="no carrier"):
        plots.spectrum_dbc(time, 0 * voltage, CARRIER, 8e-9, 100e-9, 60e6)


# ----------------------------------------------------------------------------
# Value files and logs
# ----------------------------------------------------------------------------

def test_read_values(tmp_path):
    path = tmp_path / "model_spread.txt"
    path.write_text("# RMS phase error in deg\n0.98\n0.73\n\n1.25\n")
    assert plots.read_values(path).tolist() == [0.98, 0.73, 1.25]
    path.write_text("# RMS phase error in deg\n0.98\n0.7x3\n")
    with pytest.raises(plots.PlotError, match=":3: not a number"):
        plots.read_values(path)
    path.write_text("# RMS phase error in deg\n")
    with pytest.raises(plots.PlotError, match="no values"):
        plots.read_values(path)
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.read_values(tmp_path / "absent.txt")


def test_read_figure(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("rms_phase_err_deg = 0.684273\nrms_gain_err_db = 0.124317\n")
    assert plots.read_figure(path) == pytest.approx(0.684273)
    path.write_text("rms_phase_err_deg = nan\n")
    with pytest.raises(plots.PlotError, match="non-finite"):
        plots.read_figure(path)
    path.write_text("rms_gain_err_db = 0.124317\n")
    with pytest.raises(plots.PlotError, match="0 lines"):
        plots.read_figure(path)


def test_sample_folders_in_seed_order(tmp_path):
    for name in ("tt", "tt_sample_10", "tt_sample_2", "tt_sample_1", "ss_cold_sample_3"):
        (tmp_path / "spec" / "phase" / name).mkdir(parents=True)
    found = plots.sample_folders(tmp_path, "phase")
    assert [path.name for path in found] == ["tt_sample_1", "tt_sample_2", "tt_sample_10"]


def test_missing_run_writes_nothing(tmp_path):
    (tmp_path / "run" / "spec" / "sparam").mkdir(parents=True)
    out = tmp_path / "out"
    out.mkdir()
    with pytest.raises(plots.PlotError, match="no run folder of the sparam bench"):
        plots.main([str(tmp_path / "run"), str(out), "--run", "test", "--core", "schematic"])
    with pytest.raises(plots.PlotError, match="no spec folder"):
        plots.main([str(tmp_path / "absent"), str(out), "--run", "test", "--core", "schematic"])
    assert list(out.iterdir()) == []
