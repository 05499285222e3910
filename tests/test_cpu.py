# ----------------------------------------------------------------------------
# test_cpu.py   CPU seconds of the calling ngspice from /proc
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from gvs import cpu

CASES = Path(__file__).parent / "cases"

# proc_stat_chain.txt holds made-up stat lines of python3 under sh under
# ngspice under a wrapper, each prefixed by its pid. ngspice has 12345 user
# and 655 system ticks.
STATS = {int(line.split()[0]): line.split(" ", 1)[1]
         for line in (CASES / "proc_stat_chain.txt").read_text().splitlines()}


def test_ancestor_known_answer():
    assert cpu.simulator_seconds(4711, 100, STATS.get) == pytest.approx(130.0, abs=1e-9)
    assert cpu.simulator_seconds(4700, 250, STATS.get) == pytest.approx(52.0, abs=1e-9)


def test_name_with_spaces_and_parens():
    name, parent, ticks = cpu.read_stat(STATS[4600])
    assert (name, parent, ticks) == ("stdbuf (wrapped)", 1, 9)


def test_no_ngspice_above():
    stats = dict(STATS)
    stats[4700] = stats[4700].replace("(ngspice)", "(bash)")
    with pytest.raises(ValueError, match="no ngspice"):
        cpu.simulator_seconds(4711, 100, stats.get)


@pytest.mark.parametrize("line", ["", "4700 ngspice R 4600", "(ngspice) R 4600 4700 x",
                                  STATS[4700].replace(" 12345 ", " many ")])
def test_garbled_stat(line):
    with pytest.raises(ValueError):
        cpu.read_stat(line)


def test_raw_file_holds_one_vector():
    lines = cpu.raw_text(130.04).splitlines()
    assert "No. Variables: 1" in lines and "No. Points: 1" in lines
    assert lines[lines.index("Variables:") + 1].split() == ["0", "cpu_s", "time"]
    assert lines[lines.index("Values:") + 1].split() == ["0", "130.0"]
