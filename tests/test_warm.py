# ----------------------------------------------------------------------------
# test_warm.py   nodeset script from an operating point printout
# ----------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from gvs import warm

CASES  = Path(__file__).parent / "cases"
NETS   = (CASES / "warm_nets.txt").read_text()
VALUES = (CASES / "warm_op.txt").read_text()


def script(nets=NETS, values=VALUES):
    return warm.script_text(warm.read_nets(nets), warm.read_values(values))


def test_known_answer():
    lines = script().splitlines()
    assert lines == ["*ng_script",
                     "alterparam ws_1 = 1.067192414",
                     "alterparam ws_2 = -2.375181623e-09",
                     "alterparam ws_3 = 0.424912",
                     "alterparam ws_4 = 1.067192414",
                     "alterparam ws_5 = 7.726575345e-08"]


def test_numbers_follow_the_net_list_not_the_printout():
    reordered = " ".join(reversed(NETS.split()))
    lines = script(nets=reordered).splitlines()
    assert lines[1] == "alterparam ws_1 = 7.726575345e-08"
    assert lines[5] == "alterparam ws_5 = 1.067192414"


def test_printout_order_does_not_matter():
    shuffled = "\n".join(reversed(VALUES.splitlines()))
    assert script(values=shuffled) == script()


def test_names_match_in_any_case():
    assert script(nets=NETS.upper()) == script()


def test_missing_net():
    with pytest.raises(ValueError, match="1 nets have no value, the first xdut.xrf.vbg"):
        script(nets=NETS + " xdut.xrf.vbg")


def test_net_listed_twice():
    with pytest.raises(ValueError, match="listed twice"):
        script(nets=NETS + " vdd")


def test_value_printed_twice():
    with pytest.raises(ValueError, match="vdd printed twice"):
        script(values=VALUES + "VDD = 1.2\n")


@pytest.mark.parametrize("line", ["vdd = 1.2x", "vdd 1.2", "vdd = ", "Index   v(vdd)"])
def test_garbled_printout(line):
    with pytest.raises(ValueError, match="not a 'name = value' line"):
        script(values=VALUES + line + "\n")


def test_empty_inputs():
    with pytest.raises(ValueError, match="no nets"):
        script(nets=" \n")
    with pytest.raises(ValueError, match="no values"):
        script(values="\n")


def test_main_writes_the_script(tmp_path):
    shutil.copy(CASES / "warm_nets.txt", tmp_path / warm.NETS_FILE)
    shutil.copy(CASES / "warm_op.txt", tmp_path / warm.VALUES_FILE)
    warm.main(tmp_path)
    assert (tmp_path / warm.SCRIPT_FILE).read_text() == script()


def test_main_leaves_no_script_on_a_missing_file(tmp_path):
    shutil.copy(CASES / "warm_nets.txt", tmp_path / warm.NETS_FILE)
    (tmp_path / warm.SCRIPT_FILE).write_text("*ng_script\nquit 1\n")
    with pytest.raises(SystemExit, match="warm.py"):
        warm.main(tmp_path)
    assert (tmp_path / warm.SCRIPT_FILE).read_text() == "*ng_script\nquit 1\n"
