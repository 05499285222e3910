# ----------------------------------------------------------------------------
# test_vmcomp.py   known answers and bad inputs for the vmcomp bench
# ----------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from gvs import measure as gm
from gvs.post import vmcomp

CASES  = Path(__file__).parent / "cases"
ROOT   = Path(__file__).resolve().parents[1]
CARRIER = 2.2e9


def write_tone(path, drive, gain, phase=0.7, t_stop=8e-9, seed=5):
    """wrdata file of a drive tone and its output, on an uneven grid of 5 to 10 ps."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(5e-12, 10e-12, int(t_stop / 5e-12) + 2)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = np.append(t[t < t_stop], t_stop)
    omega = 2 * math.pi * CARRIER
    v_drive = drive * np.cos(omega * t)
    v_output = gain * drive * np.cos(omega * t + phase)
    rows = "\n".join(f" {a:.15e}  {b:.15e}  {c:.15e}" for a, b, c in zip(t, v_drive, v_output))
    path.write_text(" time                   drive                  output\n" + rows + "\n")
    return path


# ----------------------------------------------------------------------------
# Gain and compression
# ----------------------------------------------------------------------------

def test_compression_known_answer():
    assert gm.gain_db(0.2, 0.1) == pytest.approx(6.0206, abs=1e-4)
    assert gm.compression_db(0.01, 0.03, 0.1, 0.3 * 10 ** (-0.5 / 20)) == pytest.approx(0.5, abs=1e-12)
    assert gm.compression_db(0.01, 0.03, 0.1, 0.15) == pytest.approx(6.0206, abs=1e-4)


def test_expansion_is_negative():
    assert gm.compression_db(0.01, 0.03, 0.1, 0.33) == pytest.approx(-0.8279, abs=1e-4)


@pytest.mark.parametrize("args", [(0.1, 0.3, 0.01, 0.03), (0.1, 0.3, 0.1, 0.3),
                                  (0.0, 0.3, 0.1, 0.3), (0.01, -0.03, 0.1, 0.3),
                                  (0.01, float("nan"), 0.1, 0.3), (0.01, "x", 0.1, 0.3)])
def test_compression_bad_input(args):
    with pytest.raises(ValueError):
        gm.compression_db(*args)


# ----------------------------------------------------------------------------
# Bench figures from wrdata files
# ----------------------------------------------------------------------------

def test_figures_known_answer(tmp_path):
    small = write_tone(tmp_path / "small.txt", 0.01, 3.0)
    large = write_tone(tmp_path / "large.txt", 0.1, 3.0 * 10 ** (-0.3 / 20), phase=-1.2, seed=6)
    result = vmcomp.figures(small, large)
    assert result["drive_small_mv"] == pytest.approx(10.0, rel=2e-3)
    assert result["drive_large_mv"] == pytest.approx(100.0, rel=2e-3)
    assert result["gain_small_db"] == pytest.approx(20 * math.log10(3.0), abs=1e-3)
    assert result["compression_db"] == pytest.approx(0.3, abs=1e-3)


def test_figures_swapped_files(tmp_path):
    small = write_tone(tmp_path / "small.txt", 0.01, 3.0)
    large = write_tone(tmp_path / "large.txt", 0.1, 2.9)
    with pytest.raises(ValueError):
        vmcomp.figures(large, small)


def test_figures_missing_file(tmp_path):
    small = write_tone(tmp_path / "small.txt", 0.01, 3.0)
    with pytest.raises(ValueError):
        vmcomp.figures(small, tmp_path / "absent.txt")


def test_figures_garbled_file(tmp_path):
    small = write_tone(tmp_path / "small.txt", 0.01, 3.0)
    with pytest.raises(ValueError):
        vmcomp.figures(small, CASES / "vmcomp_garbled.txt")


def test_figures_short_run(tmp_path):
    small = write_tone(tmp_path / "small.txt", 0.01, 3.0, t_stop=3e-9)
    large = write_tone(tmp_path / "large.txt", 0.1, 2.9)
    with pytest.raises(ValueError):
        vmcomp.figures(small, large)


# ----------------------------------------------------------------------------
# Script
# ----------------------------------------------------------------------------

def test_script_prints_figures(tmp_path):
    write_tone(tmp_path / vmcomp.SMALL, 0.01, 3.0)
    write_tone(tmp_path / vmcomp.LARGE, 0.1, 3.0 * 10 ** (-0.5 / 20))
    run = subprocess.run([sys.executable, "-m", "gvs.post.vmcomp"], cwd=ROOT, capture_output=True, text=True,
                         env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(figures["compression_db"]) == pytest.approx(0.5, abs=1e-3)


def test_script_fails_without_files(tmp_path):
    run = subprocess.run([sys.executable, "-m", "gvs.post.vmcomp"], cwd=ROOT, capture_output=True, text=True,
                         env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert run.returncode != 0
    assert "compression_db" not in run.stdout


def test_script_fails_without_folder():
    run = subprocess.run([sys.executable, "-m", "gvs.post.vmcomp"], cwd=ROOT, capture_output=True, text=True,
                         env={"PATH": "/usr/bin:/bin"})
    assert run.returncode != 0
