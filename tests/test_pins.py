# ----------------------------------------------------------------------------
# test_pins.py   figures of the pins bench
# ----------------------------------------------------------------------------

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from gvs.measure import terminated_voltages
from gvs.post import pins

CASES = Path(__file__).parent / "cases"

# pins_network_sp.txt was written by ngspice 45 from pins_network.sp: a unilateral
# six-port at 2.2 GHz with the ports of the pins bench and every pin at z0 = 0.1 ohm, and
# pins_garbled.txt is that file with one field spoiled.
NETWORK   = CASES / "pins_network_sp.txt"
REFERENCE = [50.0, 50.0, 0.1, 0.1, 0.1, 0.1]
OMEGA     = 2 * math.pi * 2.2e9
GM        = 0.05
R_IN      = 100.0
R_36      = 20.0
R_OUT     = 200.0
C_5       = 2e-12


def network_s21(pin):
    """Closed-form 2 v(out) of pins_network.sp with every pin terminated in the impedance pin."""
    control = R_IN / (pins.RF_OHM + R_IN + pin)
    loop = GM * control * R_36 * 2 * pin / (R_36 + 2 * pin)
    sink = 0.0 if pin == 0 else 1.0 / (1.0 / pin + 1j * OMEGA * C_5)
    return -2 * GM * loop * pins.RF_OHM * R_OUT / (R_OUT + pins.RF_OHM + sink)


def log_text(ports=((1, 50), (2, 50), (3, 0.1), (4, 0.1), (5, 0.1), (6, 0.1))):
    return "".join(f"port_ohm {number} {ohm}\n" for number, ohm in ports)


# ----------------------------------------------------------------------------
# Terminated response
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("henry_nh", [0.1, 0.3, 1.0])
def test_network_closed_form(henry_nh):
    matrix = pins.read_matrix(NETWORK)
    s21 = pins.terminated_s21(matrix, REFERENCE, 2.2e9, 1e-9 * henry_nh)
    expected = network_s21(pins.PIN_OHM + 1j * OMEGA * 1e-9 * henry_nh)
    assert abs(s21) > 0.3
    assert s21 == pytest.approx(expected, rel=1e-9)


def test_zero_inductance_is_plain_s21():
    matrix = pins.read_matrix(NETWORK)
    s21 = pins.terminated_s21(matrix, REFERENCE, 2.2e9, 0.0)
    assert s21 == pytest.approx(matrix[1, 0], rel=1e-12)
    assert s21 == pytest.approx(network_s21(pins.PIN_OHM), rel=1e-9)


def test_zero_pin_impedance():
    matrix = pins.read_matrix(NETWORK)
    volts = terminated_voltages(matrix, REFERENCE, [50.0, 50.0, 0.0, 0.0, 0.0, 0.0],
                                [1.0, 0.0, 0.0, 0.0, 0.0, 0.0])
    assert 2 * volts[1] == pytest.approx(network_s21(0.0), abs=1e-12)
    assert abs(network_s21(0.0)) == 0.0


def test_transposed_or_swapped_ports_miss():
    matrix = pins.read_matrix(NETWORK)
    expected = network_s21(pins.PIN_OHM + 1j * OMEGA * 1e-9)
    assert abs(pins.terminated_s21(matrix.T, REFERENCE, 2.2e9, 1e-9)) < 1e-9 * abs(expected)
    swapped_reference = [50.0, 0.1, 50.0, 0.1, 0.1, 0.1]
    assert abs(pins.terminated_s21(matrix, swapped_reference, 2.2e9, 1e-9) - expected) > 0.1


def test_responses_need_every_state():
    matrix = pins.read_matrix(NETWORK)
    with pytest.raises(ValueError, match="expected each of 0 to 15"):
        pins.responses({state: matrix for state in range(15)}, REFERENCE, 2.2e9)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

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


def bench_folder(folder, deviation_deg, log=None, skip=None):
    """Run folder whose state k is the network case with its output turned by 22.5 k deg."""
    (folder / "run.log").write_text(log_text() if log is None else log)
    header, values = NETWORK.read_text().splitlines()
    fields = values.split()
    for state in range(16):
        if state == skip:
            continue
        turn = np.exp(1j * np.radians(22.5 * state + deviation_deg * (-1) ** state))
        row = list(fields)
        for column in range(6):
            index = 1 + 2 * (6 + column)
            entry = complex(float(fields[index]), float(fields[index + 1])) * turn
            row[index], row[index + 1] = f"{entry.real:.15e}", f"{entry.imag:.15e}"
        (folder / f"pins_p{state}.txt").write_text(header + "\n " + "  ".join(row) + "\n")
    return folder


def test_bench_known_answer(tmp_path):
    result = pins.bench(bench_folder(tmp_path, 0.75))
    for henry_nh in ("0p1", "0p3", "1"):
        assert result[f"rms_phase_err_{henry_nh}nh_deg"] == pytest.approx(0.75, abs=1e-9)
        assert result[f"rms_gain_err_{henry_nh}nh_db"] == pytest.approx(0.0, abs=1e-9)
    assert result["rms_phase_err_deg"] == pytest.approx(0.75, abs=1e-9)


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("log, message", [
    ("", "no 'port_ohm' records"),
    (log_text(((1, 50), (2, 50), (3, 0.1), (4, 0.1), (5, 0.1))), "expected each of 1 to 6"),
    (log_text(((1, 50), (2, 50), (3, 0.1), (3, 0.1), (5, 0.1), (6, 0.1))), "expected each"),
    (log_text() + "port_ohm 7\n", "has 1 values"),
    (log_text().replace("port_ohm 4 0.1", "port_ohm 4 0.1x"), "non-numeric"),
    (log_text().replace("port_ohm 5 0.1", "port_ohm 5 0"), "not all positive"),
])
def test_bad_port_records(tmp_path, log, message):
    with pytest.raises(ValueError, match=message):
        pins.bench(bench_folder(tmp_path, 0.0, log=log))


def test_missing_state_file(tmp_path):
    with pytest.raises(ValueError, match="pins_p9.txt: no such file"):
        pins.bench(bench_folder(tmp_path, 0.0, skip=9))


def test_garbled_matrix():
    with pytest.raises(ValueError, match="non-numeric field '2.979437678214244e-0x2'"):
        pins.read_matrix(CASES / "pins_garbled.txt")


def test_matrix_missing_vector_or_frequency(tmp_path):
    header, values = NETWORK.read_text().splitlines()
    short = tmp_path / "short.txt"
    short.write_text(" ".join(header.split()[:-2]) + "\n" + " ".join(values.split()[:-2]) + "\n")
    with pytest.raises(ValueError, match="no vector 'S_6_6'"):
        pins.read_matrix(short)
    moved = tmp_path / "moved.txt"
    moved.write_text(header + "\n" + values.replace("2.200000000000000e+09", "2.100000000000000e+09"))
    with pytest.raises(ValueError, match="expected 2.2e"):
        pins.read_matrix(moved)
    twice = tmp_path / "twice.txt"
    twice.write_text(header + "\n" + values + "\n" + values + "\n")
    with pytest.raises(ValueError, match="2 frequency points"):
        pins.read_matrix(twice)
    shutil.copy(NETWORK, tmp_path / "copy.txt")
    assert pins.read_matrix(tmp_path / "copy.txt").shape == (6, 6)
