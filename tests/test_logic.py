# ----------------------------------------------------------------------------
# test_logic.py   log counts and cell-model handling of the decoder benches
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from gvs import logic

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def decoder_log(failures, vectors):
    return f"Loads: 16386\nLOGIC VECTORS = {vectors}\nLOGIC FAILURES = {failures}\n"


# ----------------------------------------------------------------------------
# Decoder bench
# ----------------------------------------------------------------------------

def test_known_counts():
    log = case("logic_decoder_fault.log")
    assert logic.count(log, logic.FAILURES) == 107528
    assert logic.count(log, logic.VECTORS) == 128


def test_clean_log():
    assert logic.decoder_figures([case("logic_decoder_clean.log")]) == (0, 128)


def test_failures_summed_vectors_least():
    clean, faulty = decoder_log(0, 128), decoder_log(6, 120)
    assert logic.decoder_figures([clean, faulty]) == (6, 120)
    assert logic.decoder_figures([faulty, clean]) == (6, 120)
    assert logic.decoder_figures([decoder_log(3, 128), decoder_log(5, 127)]) == (8, 127)
    assert logic.decoder_figures([decoder_log(5, 127), decoder_log(3, 128)]) == (8, 127)


def test_garbled_log_fails():
    with pytest.raises(logic.LogicError, match="garbled"):
        logic.decoder_figures([case("logic_decoder_garbled.log")])


def test_missing_count_fails():
    with pytest.raises(logic.LogicError, match="no 'LOGIC FAILURES = N' line"):
        logic.decoder_figures([case("logic_decoder_clean.log"), case("logic_decoder_missing.log")])


def test_repeated_count_fails():
    log = case("logic_decoder_clean.log") + "LOGIC FAILURES = 0\n"
    with pytest.raises(logic.LogicError, match="2 'LOGIC FAILURES' lines"):
        logic.count(log, logic.FAILURES)


def test_no_run_fails():
    with pytest.raises(logic.LogicError):
        logic.decoder_figures([])


# ----------------------------------------------------------------------------
# Reset test
# ----------------------------------------------------------------------------

def test_unknown_outputs_summed():
    unknown, clean = case("logic_reset_unknown.log"), case("logic_reset_clean.log")
    assert logic.unknown_outputs([unknown]) == 76
    assert logic.unknown_outputs([clean, unknown]) == 76
    assert logic.unknown_outputs([unknown, clean]) == 76
    half = "RESET UNKNOWN OUTPUTS = 38\n"
    assert logic.unknown_outputs([unknown, half]) == 114
    assert logic.unknown_outputs([half, unknown]) == 114


def test_reset_log_without_count_fails():
    log = case("logic_reset_clean.log").replace("RESET UNKNOWN OUTPUTS = 0", "")
    with pytest.raises(logic.LogicError, match="no 'RESET UNKNOWN OUTPUTS"):
        logic.unknown_outputs([log])


# ----------------------------------------------------------------------------
# Cell models
# ----------------------------------------------------------------------------

MODELS = """`celldefine
module cell_a (output Y, input A);
  assign Y = A;
endmodule
`endcelldefine
`celldefine
module cell_b (output Y, input A);
  not (Y, A);
endmodule
`endcelldefine
"""


def test_module_taken_out():
    rest = logic.without_modules(MODELS, ["cell_a"])
    assert logic.module_names(rest) == ["cell_b"]
    assert rest.count("`celldefine") == 2
    assert "not (Y, A);" in rest


def test_absent_module_fails():
    with pytest.raises(logic.LogicError, match="cell_c found 0 times"):
        logic.without_modules(MODELS, ["cell_a", "cell_c"])


def test_stand_ins_named():
    assert logic.module_names(logic.STAND_INS.read_text()) == [
        "sg13g2_dlygate4sd3_1", "sg13g2_nor2_1", "sg13g2_inv_8"]
