# ----------------------------------------------------------------------------
# test_merge_fingers.py   tests of the finger merge of the extracted core
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
_spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(merge_fingers)


def devices(text):
    return [merge_fingers.parse_device(line) for line in text.splitlines()
            if line.startswith("XM")]


def test_two_fingers_merge_and_dummy_drops():
    text, counts = merge_fingers.merge((CASES / "extracted_fingers.spice").read_text())
    assert counts == (4, 2, 1)
    merged = {tuple(nodes): parameters for _, nodes, _, parameters in devices(text)}
    pair = merged[("a", "b", "mid", "vss")]
    assert merge_fingers.value(pair["w"]) == pytest.approx(10e-6)
    assert pair["ng"] == "2"
    assert merge_fingers.value(pair["ad"]) == pytest.approx(2e-12)
    assert merge_fingers.value(pair["as"]) == pytest.approx(1e-12)
    assert merge_fingers.value(pair["pd"]) == pytest.approx(8e-6)
    assert merge_fingers.value(pair["ps"]) == pytest.approx(4e-6)
    other = merged[("c", "b", "mid", "vss")]
    assert other["l"] == "0.5u" and other["ng"] == "1"
    capacitors = {tuple(line.split()[1:3]): merge_fingers.value(line.split()[3])
                  for line in text.splitlines() if line.startswith("C")}
    assert capacitors[("a", "c")] == pytest.approx(3e-15)
    assert capacitors[("a", "vss")] == pytest.approx(0.1e-15)
    assert capacitors[("b", "vss")] == pytest.approx(0.4e-15)
    assert ("a", "b") not in capacitors and len(capacitors) == 3
    assert text.index(".subckt") < text.index("XM0") < text.index(".ends")


def test_values_and_garbled_lines():
    assert merge_fingers.value("2.5u") == pytest.approx(2.5e-6)
    assert merge_fingers.value("3meg") == pytest.approx(3e6)
    with pytest.raises(ValueError):
        merge_fingers.value("two")
    with pytest.raises(ValueError):
        merge_fingers.merge(".subckt x a\nX0 a b sg13_lv_nmos w=1u l=1u\n.ends\n")
    with pytest.raises(ValueError):
        merge_fingers.merge(".subckt x a\nX0 a b c d sg13_lv_nmos l=1u\n.ends\n")
    with pytest.raises(ValueError):
        merge_fingers.merge(".subckt x a\nC1 a 0 1f\n.ends\n")
