# ----------------------------------------------------------------------------
# test_nodesets.py   nets below a bench instance for the nodeset include
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from gvs import nodesets

CASES = Path(__file__).parent / "cases"
HIERARCHY = (CASES / "nodesets_hierarchy.spice").read_text()
DEVICES = {"nmos_dev", "cap_dev"}


def nets(text=HIERARCHY):
    return nodesets.nets_below(nodesets.read_subckts([text]), "top", "xdut", DEVICES)


def test_known_answer():
    assert nets() == ["xdut.mid", "xdut.tap", "xdut.xa.inner", "xdut.xa.xi1.deep", "xdut.xb.hidden"]


def test_device_inner_nets_left_out():
    text = HIERARCHY.replace("cell_c\n", "nmos_dev\n", 1)
    assert nets(text) == ["xdut.mid", "xdut.tap", "xdut.xa.inner", "xdut.xb.hidden"]


def test_include_numbers_every_net_once():
    names = ["xdut.a", "xdut.x1.b", "xdut.c"]
    text = nodesets.include_text(names, "a test")
    assert ".param ws_1=0 ws_2=0 ws_3=0" in text
    assert ".nodeset v(xdut.a)={ws_1} v(xdut.x1.b)={ws_2} v(xdut.c)={ws_3}" in text
    assert "set warm_nodes = (\n+ xdut.a xdut.x1.b xdut.c\n+ )" in text


def test_undefined_cell():
    text = HIERARCHY.replace("cell_c\n", "cell_missing\n", 1)
    with pytest.raises(ValueError, match="cell_missing, which no file defines"):
        nets(text)


@pytest.mark.parametrize("bad, message", [
    ("R1 out tap 1k", "Q1 out tap 0 npn_dev"),
    (".ends top", ""),
])
def test_garbled_netlist(bad, message):
    text = HIERARCHY.replace(bad, message, 1)
    with pytest.raises(ValueError):
        nets(text)
