# ----------------------------------------------------------------------------
# test_flow.py   tests of the flow report reader
# ----------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from gvs import flow

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def relabel(text, old, new):
    return text.replace(f"corner {old}\n", f"corner {new}\n", 1)


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

def test_read_timing_known_answer():
    slow = flow.read_timing(case("flow_timing_slow.rpt"), "slow")
    assert slow == {"setup_slack_ns": 5.9149, "hold_slack_ns": 1.0450}
    fast = flow.read_timing(case("flow_timing_fast.rpt"), "fast")
    assert fast == {"setup_slack_ns": 8.2375, "hold_slack_ns": 0.4674}


def test_worst_timing_over_corners_in_both_orders():
    slow, fast = case("flow_timing_slow.rpt"), case("flow_timing_fast.rpt")
    worst, slacks = flow.worst_timing({"slow": slow, "fast": fast})
    assert worst == {"setup_slack_ns": 5.9149, "hold_slack_ns": 0.4674}
    assert slacks["fast"]["hold_slack_ns"] == 0.4674

    swapped = {"fast": relabel(slow, "slow", "fast"), "slow": relabel(fast, "fast", "slow")}
    worst, slacks = flow.worst_timing(swapped)
    assert worst == {"setup_slack_ns": 5.9149, "hold_slack_ns": 0.4674}
    assert slacks["fast"]["setup_slack_ns"] == 5.9149
    assert slacks["slow"]["hold_slack_ns"] == 0.4674


def test_negative_slack_is_kept():
    text = case("flow_timing_fast.rpt").replace("hold_slack_ns 0.4674", "hold_slack_ns -0.0312")
    worst, _ = flow.worst_timing({"slow": case("flow_timing_slow.rpt"), "fast": text})
    assert worst["hold_slack_ns"] == -0.0312


def test_garbled_or_missing_timing_fails():
    with pytest.raises(ValueError, match="setup_slack_ns"):
        flow.read_timing(case("flow_timing_garbled.rpt"), "slow")
    slow = case("flow_timing_slow.rpt")
    with pytest.raises(ValueError, match="hold_slack_ns"):
        flow.read_timing(slow.replace("hold_slack_ns 1.0450\n", ""), "slow")
    with pytest.raises(ValueError, match="twice"):
        flow.read_timing(slow + "setup_slack_ns 9.0\n", "slow")
    with pytest.raises(ValueError, match="of corner slow"):
        flow.read_timing(slow, "fast")
    with pytest.raises(ValueError, match="44 of 45"):
        flow.read_timing(slow.replace("timed_endpoints 45", "timed_endpoints 44"), "slow")
    with pytest.raises(ValueError, match="fast"):
        flow.worst_timing({"slow": slow})


# ----------------------------------------------------------------------------
# Routing and netlist
# ----------------------------------------------------------------------------

def test_route_violations():
    metrics = case("flow_route_metrics.json")
    assert flow.read_route_violations(metrics, "") == 0
    three = metrics.replace('"detailedroute__route__drc_errors": 0', '"detailedroute__route__drc_errors": 3')
    assert flow.read_route_violations(three, case("flow_drc_short.rpt")) == 3
    with pytest.raises(ValueError, match="lists violations"):
        flow.read_route_violations(metrics, case("flow_drc_short.rpt"))
    with pytest.raises(ValueError, match="is empty"):
        flow.read_route_violations(three, "")
    with pytest.raises(ValueError, match="no detailedroute"):
        flow.read_route_violations('{"detailedroute__route__wirelength": 3516}', "")
    with pytest.raises(ValueError, match="not JSON"):
        flow.read_route_violations(metrics[:-10], "")
    with pytest.raises(ValueError):
        flow.read_route_violations(metrics.replace(": 0\n}", ": -1\n}"), "")


def test_count_cells_known_answer():
    cells = flow.count_cells(case("flow_netlist.v"))
    assert cells["sg13g2_dlygate4sd3_1"] == 3
    assert cells["sg13g2_inv_8"] == 1
    assert cells["sg13g2_nor2_1"] == 1
    assert cells["sg13g2_dfrbpq_1"] == 1
    assert sum(cells.values()) == 7


def test_count_cells_garbled_fails():
    text = case("flow_netlist.v")
    with pytest.raises(ValueError, match="endmodule"):
        flow.count_cells(text.replace("endmodule", ""))
    with pytest.raises(ValueError, match="module gvs_decoder"):
        flow.count_cells(text.replace("module gvs_decoder", "module other"))


# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------

def full_netlist(delay_cells):
    extra = "".join(f" sg13g2_dlygate4sd3_1 \\extra[{index}].delay_cell  (.A(a{index}),\n"
                    f"    .X(x{index}));\n" for index in range(delay_cells - 3))
    return case("flow_netlist.v").replace("endmodule", extra + "endmodule")


def run_folder(root, delay_cells):
    root.mkdir(parents=True, exist_ok=True)
    for corner in flow.CORNERS:
        shutil.copy(CASES / f"flow_timing_{corner}.rpt", root / f"timing_{corner}.rpt")
    for part, name, source in (("logs", "5_2_route.json", case("flow_route_metrics.json")),
                               ("reports", "5_route_drc.rpt", ""),
                               ("results", "6_final.v", full_netlist(delay_cells))):
        folder = root / part / flow.STAGE
        folder.mkdir(parents=True, exist_ok=True)
        (folder / name).write_text(source)
    return root


def test_read_run_known_answer(tmp_path):
    figures = flow.read_run(run_folder(tmp_path, 21))
    assert figures["route_violations"] == 0
    assert figures["setup_slack_ns"] == 5.9149
    assert figures["hold_slack_ns"] == 0.4674
    assert figures["slow_hold_slack_ns"] == 1.0450
    assert figures["delay_cells"] == 21
    assert figures["line_drivers"] == 1


def test_read_run_fails_on_a_lost_delay_cell_or_a_missing_report(tmp_path):
    with pytest.raises(ValueError, match="20 sg13g2_dlygate4sd3_1"):
        flow.read_run(run_folder(tmp_path / "short", 20))
    folder = run_folder(tmp_path / "missing", 21)
    (folder / "timing_fast.rpt").unlink()
    with pytest.raises(ValueError, match="timing_fast.rpt"):
        flow.read_run(folder)
    folder = run_folder(tmp_path / "no_drc", 21)
    (folder / "reports" / flow.STAGE / "5_route_drc.rpt").unlink()
    with pytest.raises(ValueError, match="5_route_drc.rpt"):
        flow.read_run(folder)
