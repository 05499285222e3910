# ----------------------------------------------------------------------------
# test_core_phase.py   tests of the phase bench of the drawn core
# ----------------------------------------------------------------------------

import cmath
import math
from pathlib import Path

import pytest

from benches import core_phase


def test_line_levels_of_states_0_and_8():
    zero = core_phase.line_levels(0)
    assert all(zero[f"i_plus_{segment}"] == 1 for segment in range(4))
    assert all(zero[f"q_dump_{segment}"] == 1 for segment in range(4))
    assert sum(zero.values()) == 8
    eight = core_phase.line_levels(8)
    assert all(eight[f"i_minus_{segment}"] == 1 and eight[f"i_plus_{segment}"] == 0
               for segment in range(4))
    two = core_phase.line_levels(2)
    assert two["i_plus_0"] == two["i_plus_1"] == 1 and two["i_dump_2"] == two["i_dump_3"] == 1


def log_text(count=16):
    lines = ["Circuit: * gvs_core phase states", "vm_tail 0.0052 nbias 0.365"]
    for code in range(count):
        value = cmath.rect(2.0, math.radians(22.5 * code))
        lines.append(f"state {code} {value.real:.9g} {value.imag:.9g}")
    return "\n".join(lines)


def test_read_states_known_answer():
    outputs = core_phase.read_states(log_text())
    assert abs(outputs[4]) == pytest.approx(2.0)
    assert math.degrees(cmath.phase(outputs[4])) == pytest.approx(90.0)


def test_read_states_missing_or_garbled_fails():
    with pytest.raises(ValueError):
        core_phase.read_states(log_text(15))
    with pytest.raises(ValueError):
        core_phase.read_states(log_text().replace("state 3 ", "state 3 x"))
    with pytest.raises(ValueError):
        core_phase.read_states(log_text() + "\nstate 5 0 0")
