# ----------------------------------------------------------------------------
# test_noise.py   known answers and bad inputs for the noise bench
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from gvs.post import noise

CASES = Path(__file__).parent / "cases"

# noise_devices_divider.txt was written by ngspice 45 from noise_devices_divider.sp ('print all' of the
# noise1 plot at 2.2 GHz and 27 C) for Rsource = 50 ohm driving one node with
# an rppd of about 100 ohm (XR1) and a 100 ohm resistor inside subcircuit
# Xload to ground. Each resistor's share goes as its conductance.
BOLTZMANN_T = 1.380649e-23 * 300.15


# ----------------------------------------------------------------------------
# Device noise
# ----------------------------------------------------------------------------

def test_device_names():
    assert noise.device_name("onoise_n.xdut.xhyb.xr1.nr1") == "xdut.xhyb.xr1.nr1"
    assert noise.device_name("onoise_r.xdut.xcin.r1") == "xdut.xcin.r1"
    assert noise.device_name("onoise_rsource") == "rsource"
    with pytest.raises(ValueError):
        noise.device_name("inoise_spectrum")


def test_divider_totals():
    totals, total = noise.read_device_noise(CASES / "noise_devices_divider.txt")
    assert set(totals) == {"xr1.nr1", "xload.r2", "rsource"}
    assert total == pytest.approx(6.4381928550e-10 ** 2, rel=1e-9)

    # 4kT/R into 25 ohm
    assert totals["rsource"] == pytest.approx(4 * BOLTZMANN_T / 50 * 25 ** 2, rel=2e-3)
    assert totals["xload.r2"] == pytest.approx(4 * BOLTZMANN_T / 100 * 25 ** 2, rel=2e-3)


def test_divider_shares():
    groups = [("source", "rsource"), ("poly", "xr1."), ("load", "xload.")]
    shares = noise.block_shares(CASES / "noise_devices_divider.txt", groups)
    assert shares["source"] == pytest.approx(50.0, abs=0.1)
    assert shares["poly"] == pytest.approx(25.0, abs=0.1)
    assert shares["load"] == pytest.approx(25.0, abs=0.1)
    assert shares["other"] == 0.0


def test_unlisted_device_is_other():
    shares = noise.block_shares(CASES / "noise_devices_divider.txt", [("source", "rsource")])
    assert shares["other"] == pytest.approx(50.0, abs=0.1)


def test_missing_device_fails():
    with pytest.raises(ValueError, match="adds up"):
        noise.read_device_noise(CASES / "noise_devices_missing.txt")


def test_garbled_value_fails():
    with pytest.raises(ValueError, match="non-numeric"):
        noise.read_device_noise(CASES / "noise_devices_garbled.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        noise.read_device_noise(tmp_path / "absent.txt")


def test_line_without_value_fails(tmp_path):
    path = tmp_path / "cut.txt"
    path.write_text("onoise_rsource = 1e-10\nonoise_spectrum\n")
    with pytest.raises(ValueError, match="not a 'name = value' line"):
        noise.read_device_noise(path)


# ----------------------------------------------------------------------------
# Lone rppd
# ----------------------------------------------------------------------------

def test_rppd_ratio_known():
    density = math.sqrt(4 * 1.380649e-23 * 300.15 * 100.0) * 0.5
    ratio, resistance = noise.rppd_noise_ratio(0.5, density, 27.0)
    assert resistance == pytest.approx(100.0)
    assert ratio == pytest.approx(1.0, rel=1e-9)


def test_rppd_ratio_catches_factor_two():
    density = math.sqrt(4 * 1.380649e-23 * 300.15 * 100.0) * 0.5
    ratio, _ = noise.rppd_noise_ratio(0.5, 2 * density, 27.0)
    assert ratio == pytest.approx(2.0, rel=1e-9)


def test_rppd_bad_inputs_fail():
    with pytest.raises(ValueError):
        noise.rppd_noise_ratio(1.5, 1e-9, 27.0)
    with pytest.raises(ValueError):
        noise.rppd_noise_ratio(0.5, float("nan"), 27.0)


# ----------------------------------------------------------------------------
# Noise figure of the states
# ----------------------------------------------------------------------------

def test_state_figures_known():
    records = np.array([[0, 2.0, 1.0], [1, math.sqrt(10.0), 1.0]])
    figures = noise.state_figures(records)
    assert figures[0] == pytest.approx(10 * math.log10(4.0))
    assert figures[1] == pytest.approx(10.0)


def test_state_figures_follow_state_numbers():
    records = np.array([[1, math.sqrt(10.0), 1.0], [0, 2.0, 1.0]])
    figures = noise.state_figures(records)
    assert figures[0] == pytest.approx(10 * math.log10(4.0))
    assert figures[1] == pytest.approx(10.0)


def test_state_figures_missing_state_fails():
    with pytest.raises(ValueError, match="once each"):
        noise.state_figures(np.array([[0, 2.0, 1.0], [2, 2.0, 1.0]]))


def test_state_figures_source_above_total_fails():
    with pytest.raises(ValueError):
        noise.state_figures(np.array([[0, 1.0, 2.0]]))


def test_worst_state_both_orders():
    assert noise.worst_state([14.1, 14.6, 14.3]) == (14.6, 1)
    assert noise.worst_state([14.3, 14.6, 14.1]) == (14.6, 1)
    assert noise.worst_state([14.6, 14.1]) == (14.6, 0)
    assert noise.worst_state([14.1, 14.6]) == (14.6, 1)


# ----------------------------------------------------------------------------
# Whole post-processing run
# ----------------------------------------------------------------------------

def write_run(folder, states=16, worst_total=3.0):
    density = math.sqrt(4 * 1.380649e-23 * 300.15 * 100.0) * 0.5
    lines = ["rppd_gain 0.5", f"rppd_noise {density!r}"]
    for state in range(states):
        total = worst_total if state == 5 else 2.0
        lines.append(f"noise_state {state} {total} 1.0")
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    (folder / "noise_devices.txt").write_text((CASES / "noise_devices_divider.txt").read_text())


DIVIDER_BLOCKS = [("source", "rsource"), ("poly", "xr1."), ("load", "xload.")]


def test_main_prints_worst(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setattr(noise, "BLOCKS", DIVIDER_BLOCKS)
    noise.main()
    printed = capsys.readouterr().out
    assert f"nf_db = {10 * math.log10(9.0):.3f}" in printed
    assert "noise_share_source_pct = 50." in printed


def test_main_unclaimed_devices_fail(tmp_path, monkeypatch):
    write_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setattr(noise, "BLOCKS", DIVIDER_BLOCKS[:2])
    with pytest.raises(SystemExit, match="no block claims"):
        noise.main()


def test_main_missing_state_fails(tmp_path, monkeypatch):
    write_run(tmp_path, states=15)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(SystemExit) as exit_info:
        noise.main()
    assert exit_info.value.code


def test_main_missing_devices_fails(tmp_path, monkeypatch):
    write_run(tmp_path)
    (tmp_path / "noise_devices.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(SystemExit) as exit_info:
        noise.main()
    assert exit_info.value.code
