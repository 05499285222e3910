# ----------------------------------------------------------------------------
# test_margins.py   tests of the stack margin bench
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from benches import margins


def log_text(values):
    return "\n".join(["Circuit: * margins", *(f"margin {name} {value}" for name, value in values),
                      "Note: Simulation executed from .control section"])


def test_read_margins_known_answer():
    values = [(name, 40.0 + index) for index, (name, _) in enumerate(margins.STACKS)]
    read = margins.read_margins(log_text(values))
    assert read == {name: value for name, value in values}
    assert min(read, key=read.get) == margins.STACKS[0][0]
    reversed_values = [(name, 80.0 - index) for index, (name, _) in enumerate(margins.STACKS)]
    read = margins.read_margins(log_text(reversed_values))
    assert min(read, key=read.get) == margins.STACKS[-1][0]


def test_read_margins_missing_or_garbled_fails():
    values = [(name, 50.0) for name, _ in margins.STACKS[1:]]
    with pytest.raises(ValueError, match=margins.STACKS[0][0]):
        margins.read_margins(log_text(values))
    for text in ("nan_text", "nan"):
        garbled = [(name, text) for name, _ in margins.STACKS]
        with pytest.raises(ValueError):
            margins.read_margins(log_text(garbled))


def test_deck_probes_every_stack():
    text = margins.deck(Path("header.spice"), Path("cells.spice"))
    for _, path in margins.STACKS:
        assert f"@n.xdut.xrf.{path}.nsg13_lv_nmos[vdss]" in text
    assert text.index("gvs_core.spice") < text.index("cells.spice")
