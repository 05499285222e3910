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


def test_outer_nets_follow_the_instance_nets():
    names = nodesets.outer_nets(["VDD", "ibias", "rf_in"])
    assert names == ["vdd", "ibias", "rf_in"]
    text = nodesets.include_text(["xdut.a"] + names, "a test")
    assert ".nodeset v(xdut.a)={ws_1} v(vdd)={ws_2} v(ibias)={ws_3} v(rf_in)={ws_4}" in text
    assert "+ xdut.a vdd ibias rf_in\n" in text


@pytest.mark.parametrize("words, message", [
    (["vdd", "ibias", "vdd"], "named twice"),
    (["xdut.a"], "not a net name"),
    (["0"], "not a net name"),
    (["gnd"], "not a net name"),
])
def test_bad_outer_nets(words, message):
    with pytest.raises(ValueError, match=message):
        nodesets.outer_nets(words)


def test_outer_net_named_twice_in_another_case():
    with pytest.raises(ValueError, match="vdd is named twice"):
        nodesets.outer_nets(["vdd", "ibias", "VDD"])


def test_command_line_writes_outer_nets(tmp_path):
    output = tmp_path / "nodesets.spice"
    nodesets.main([str(CASES / "nodesets_hierarchy.spice"), "--top", "top", "--instance", "xdut",
                   "--devices", "nmos_dev,cap_dev", "--outer", "vdd ibias", "--output", str(output)])
    text = output.read_text()
    assert "v(xdut.xb.hidden)={ws_5} v(vdd)={ws_6}" in text
    assert "v(ibias)={ws_7}" in text


def test_command_line_refuses_a_bad_outer_net(tmp_path):
    output = tmp_path / "nodesets.spice"
    with pytest.raises(SystemExit, match="outer net 'xdut.mid'"):
        nodesets.main([str(CASES / "nodesets_hierarchy.spice"), "--top", "top", "--instance", "xdut",
                       "--devices", "nmos_dev,cap_dev", "--outer", "xdut.mid", "--output", str(output)])
    assert not output.exists()
