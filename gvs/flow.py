# ----------------------------------------------------------------------------
# flow.py   reports of the decoder's OpenROAD flow run
# ----------------------------------------------------------------------------

import json
import math
import re
from collections import Counter
from pathlib import Path

DESIGN  = "gvs_decoder"
STAGE   = "ihp-sg13g2/gvs_decoder/base"
CORNERS = ("slow", "fast")

# Kept kit cells
DELAY_CELL  = "sg13g2_dlygate4sd3_1"
LINE_DRIVER = "sg13g2_inv_8"
DELAY_CELLS = 21            # 3 stages on each of the 7 code bits

# Detailed-route violations after the last iteration
ROUTE_METRIC = "detailedroute__route__drc_errors"

TIMING_KEYS = ("corner", "liberty", "endpoints", "timed_endpoints",
               "setup_slack_ns", "hold_slack_ns")
INSTANCE    = re.compile(r"^\s*(sg13g2_\w+)\s+(\\\S+|\w+)\s*\(")


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

def _number(key, text):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{key}: not a number ({text!r})") from None
    if not math.isfinite(value):
        raise ValueError(f"{key}: {text}")
    return value


def _count(key, text):
    if not text.isdigit():
        raise ValueError(f"{key}: not a count ({text!r})")
    return int(text)


def read_timing(text, corner):
    """Worst setup and hold slack in ns from one corner's timing report."""
    summary = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] not in TIMING_KEYS:
            continue
        if len(fields) != 2:
            raise ValueError(f"garbled summary line {line.strip()!r}")
        if fields[0] in summary:
            raise ValueError(f"{fields[0]} is given twice")
        summary[fields[0]] = fields[1]

    missing = [key for key in TIMING_KEYS if key not in summary]
    if missing:
        raise ValueError(f"no {', '.join(missing)} in the {corner} timing report")
    if summary["corner"] != corner:
        raise ValueError(f"the {corner} timing report is of corner {summary['corner']}")

    endpoints = _count("endpoints", summary["endpoints"])
    timed = _count("timed_endpoints", summary["timed_endpoints"])
    if endpoints == 0 or timed != endpoints:
        raise ValueError(f"{corner}: {timed} of {endpoints} endpoints are timed")

    return {"setup_slack_ns": _number("setup_slack_ns", summary["setup_slack_ns"]),
            "hold_slack_ns":  _number("hold_slack_ns", summary["hold_slack_ns"])}


def worst_timing(reports):
    """Worst setup and hold slack over the corners, from {corner: report text}."""
    missing = [corner for corner in CORNERS if corner not in reports]
    if missing:
        raise ValueError(f"no timing report for corner {', '.join(missing)}")
    slacks = {corner: read_timing(reports[corner], corner) for corner in CORNERS}
    worst = {key: min(slacks[corner][key] for corner in CORNERS)
             for key in ("setup_slack_ns", "hold_slack_ns")}
    return worst, slacks


# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

def read_route_violations(metrics_text, drc_text):
    """Violations left by detailed routing, checked against its DRC report."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise ValueError(f"route metrics are not JSON ({error})") from None
    if not isinstance(metrics, dict) or ROUTE_METRIC not in metrics:
        raise ValueError(f"route metrics hold no {ROUTE_METRIC}")
    violations = metrics[ROUTE_METRIC]
    if isinstance(violations, bool) or not isinstance(violations, int) or violations < 0:
        raise ValueError(f"{ROUTE_METRIC} is {violations!r}")

    # The router leaves its DRC report empty exactly when no violation is left.
    if (violations == 0) != (drc_text.strip() == ""):
        raise ValueError(f"{ROUTE_METRIC} is {violations} but the DRC report "
                         f"{'lists violations' if violations == 0 else 'is empty'}")
    return violations


# ----------------------------------------------------------------------------
# Routed netlist
# ----------------------------------------------------------------------------

def count_cells(text):
    """Kit-cell instances by cell name in the routed Verilog netlist."""
    if not re.search(rf"^\s*module\s+{DESIGN}\b", text, re.MULTILINE):
        raise ValueError(f"the netlist has no module {DESIGN}")
    if not re.search(r"^\s*endmodule\b", text, re.MULTILINE):
        raise ValueError("the netlist has no endmodule")
    cells = Counter()
    for line in text.splitlines():
        match = INSTANCE.match(line)
        if match:
            cells[match[1]] += 1
    if not cells:
        raise ValueError("the netlist has no kit-cell instance")
    return cells


# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------

def _read(path):
    if not path.is_file():
        raise ValueError(f"missing {path}")
    return path.read_text(errors="replace")


def read_run(folder):
    """Figures of one flow run, from the files that flow/run.sh leaves."""
    folder = Path(folder)
    reports = {corner: _read(folder / f"timing_{corner}.rpt") for corner in CORNERS}
    worst, slacks = worst_timing(reports)

    violations = read_route_violations(_read(folder / "logs" / STAGE / "5_2_route.json"),
                                       _read(folder / "reports" / STAGE / "5_route_drc.rpt"))

    cells = count_cells(_read(folder / "results" / STAGE / "6_final.v"))
    if cells[DELAY_CELL] != DELAY_CELLS:
        raise ValueError(f"the routed netlist holds {cells[DELAY_CELL]} {DELAY_CELL}, "
                         f"expected {DELAY_CELLS}")

    figures = {"route_violations": violations, **worst}
    for corner in CORNERS:
        for key, value in slacks[corner].items():
            figures[f"{corner}_{key}"] = value
    figures["delay_cells"] = cells[DELAY_CELL]
    figures["line_drivers"] = cells[LINE_DRIVER]
    return figures
