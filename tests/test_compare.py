# ----------------------------------------------------------------------------
# test_compare.py   S-parameter change between two runs
# ----------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from gvs import compare

CASES  = Path(__file__).parent / "cases"
BEFORE = CASES / "compare_before.log"
AFTER  = CASES / "compare_after.log"


def reversed_copy(path, folder):
    lines = path.read_text().splitlines()
    copy = folder / path.name
    copy.write_text("\n".join(reversed(lines)) + "\n")
    return copy


def result(before=BEFORE, after=AFTER):
    return compare.changes(compare.log_values(before, "s21", 2), compare.log_values(after, "s21", 2))


def test_known_answer():
    changes = result()
    assert changes[(0.0, 7.0)] == pytest.approx((0.02, -0.25), abs=1e-6)
    assert changes[(1.0, 7.0)] == pytest.approx((0.0, 0.1), abs=1e-6)
    assert changes[(2.0, 6.0)] == pytest.approx((-0.03, 0.2), abs=1e-6)


def test_largest_keeps_sign_and_place():
    changes = result()
    db, db_key = compare.largest(changes, 0)
    deg, deg_key = compare.largest(changes, 1)
    assert db == pytest.approx(-0.03, abs=1e-6) and db_key == (2.0, 6.0)
    assert deg == pytest.approx(-0.25, abs=1e-6) and deg_key == (0.0, 7.0)


def test_largest_in_either_record_order(tmp_path):
    changes = result(reversed_copy(BEFORE, tmp_path), reversed_copy(AFTER, tmp_path))
    assert compare.largest(changes, 0)[1] == (2.0, 6.0)
    assert compare.largest(changes, 1)[1] == (0.0, 7.0)


def test_runs_swapped_change_sign():
    db, _ = compare.largest(result(AFTER, BEFORE), 0)
    assert db == pytest.approx(0.03, abs=1e-6)


def test_missing_record(tmp_path):
    short = tmp_path / "short.log"
    short.write_text("\n".join(AFTER.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(ValueError, match="different records"):
        result(after=short)


def test_duplicate_record(tmp_path):
    doubled = tmp_path / "doubled.log"
    doubled.write_text(AFTER.read_text() + AFTER.read_text().splitlines()[1] + "\n")
    with pytest.raises(ValueError, match="two 's21' records"):
        compare.log_values(doubled, "s21", 2)


def test_garbled_record(tmp_path):
    garbled = tmp_path / "garbled.log"
    garbled.write_text(AFTER.read_text().replace("1.999996953827e+00", "1.99999x", 1))
    with pytest.raises(ValueError):
        compare.log_values(garbled, "s21", 2)


def test_zero_record(tmp_path):
    zero = tmp_path / "zero.log"
    zero.write_text("s21 0 7 0 0\ns21 1 7 0 2\ns21 2 6 -0.5 0.5\n")
    with pytest.raises(ValueError, match="zero or not finite"):
        result(before=zero)


def test_missing_file(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        compare.log_values(tmp_path / "none.log", "s21", 2)


def test_wrdata_folders(tmp_path):
    before, after = tmp_path / "before", tmp_path / "after"
    before.mkdir()
    after.mkdir()
    shutil.copy(CASES / "wrdata_rc_ac.txt", before / "sweep.txt")
    text = (CASES / "wrdata_rc_ac.txt").read_text()
    (after / "sweep.txt").write_text(text.replace("9.99990020e-01", "9.98839574e-01", 1))
    changes = compare.changes(compare.wrdata_values(before, ["v(out)"]),
                              compare.wrdata_values(after, ["v(out)"]))
    db, key = compare.largest(changes, 0)
    assert key[0] == "sweep.txt" and key[2] == pytest.approx(3.16227766e3)
    assert db == pytest.approx(-0.01, abs=1e-4)


def test_empty_wrdata_folder(tmp_path):
    with pytest.raises(ValueError, match="no wrdata files"):
        compare.wrdata_values(tmp_path, ["S_2_1"])


def test_wrdata_pattern_leaves_other_files_out(tmp_path):
    shutil.copy(CASES / "wrdata_rc_ac.txt", tmp_path / "band_g7_p0.txt")
    (tmp_path / "warm_nets.txt").write_text("vdd ibias\n")
    values = compare.wrdata_values(tmp_path, ["v(out)"], "band_*.txt")
    assert {key[0] for key in values} == {"band_g7_p0.txt"}
    with pytest.raises(ValueError):
        compare.wrdata_values(tmp_path, ["v(out)"])


def test_command_line(capsys):
    compare.main(["log", str(BEFORE), str(AFTER)])
    out = capsys.readouterr().out
    assert "records = 3" in out
    assert "largest_db = -0.030000 at (2.0, 6.0)" in out
    assert "largest_deg = -0.250000 at (0.0, 7.0)" in out


def test_command_line_fails_on_a_bad_run(tmp_path):
    with pytest.raises(SystemExit, match="compare.py"):
        compare.main(["log", str(BEFORE), str(tmp_path / "none.log")])
