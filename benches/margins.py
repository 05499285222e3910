#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# margins.py   operating point and Vds margin of every stack
# ----------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

from gvs import tran as tr
from gvs.usage import cpu_seconds

ROOT = tr.ROOT

# The core is taken from its schematic, because the margin probes name devices
# inside it that the extracted netlist renumbers. The extraction adds
# capacitance only, so the operating point is the same.
INCLUDES = ["spice/gvs_core.spice", "spice/gvs_top.spice",
            "build/spice/gvs_decoder_held.spice", "benches/lib/code_pins.spice"]

# Stacks: figure name and device path below xdut.xrf. Both devices of a pair
# and both halves are probed, because a fault on one side leaves the other
# side's margin as it was.
STACKS = [
    ("balun_cs",        "xbali.xm1"),
    ("balun_sf",        "xbali.xm2"),
    ("balun_sink",      "xbali.xm3"),
    ("balun_cs_q",      "xbalq.xm1"),
    ("balun_sf_q",      "xbalq.xm2"),
    ("balun_sink_q",    "xbalq.xm3"),
    ("gain_pair",       "xgaini.xm1"),
    ("gain_pair_m2",    "xgaini.xm2"),
    ("gain_tail",       "xgaini.xm3"),
    ("gain_pair_q",     "xgainq.xm1"),
    ("gain_pair_q_m2",  "xgainq.xm2"),
    ("gain_tail_q",     "xgainq.xm3"),
    ("vm_pair",         "xcore.xi0.xm1"),
    ("vm_pair_m2",      "xcore.xi0.xm2"),
    ("vm_switch",       "xcore.xi0.xs1"),
    ("vm_dump",         "xcore.xq0.xs5"),
    ("vm_tail",         "xcore.xdac.xmi0"),
    ("vga_pair",        "xcore.xv0.xm1"),
    ("vga_pair_m2",     "xcore.xv0.xm2"),
    ("vga_tail",        "xcore.xv0.xm3"),
    ("vga_switch",      "xcore.xv0.xs1"),
    ("output_sf",       "xout.xm1"),
    ("output_sink",     "xout.xm3"),
]

RECORD = re.compile(r"^margin (\w+) (\S+)$")


def deck(header, netlist):
    includes = "\n".join(f".include {ROOT / path}" for path in INCLUDES)
    probes = []
    for name, path in STACKS:
        device = f"@n.xdut.xrf.{path}.nsg13_lv_nmos"
        probes += [f"let m_{name} = 1000*({device}[vds]-{device}[vdss])",
                   f'echo "margin {name} $&m_{name}"']
    probes = "\n".join(probes)
    return f"""* margins
.include {header}
{includes}
.include {netlist}

* supply, reference and ports, state 0 at maximum gain
Vsupply vsupply 0 {{vdd}}
Rsupply vsupply vdd 0.5
Iref    vdd ibias 100u
Rref    vdd ibias 1meg
Rsource rf_in 0 50
Rload   rf_out 0 50

XDUT rf_in rf_out ph3 ph2 ph1 ph0 g2 g1 g0 load rst_n ibias vdd 0 0 vdd gvs_top

.options noopiter

.control
set noaskquit
set num_threads=1
op
{probes}
.endc
.end
"""


def read_margins(text):
    """Margin of each stack in mV from the run's 'margin NAME VALUE' lines."""
    margins = {}
    for line in text.splitlines():
        match = RECORD.match(line.strip())
        if match:
            value = float(match[2])
            if not math.isfinite(value):
                raise ValueError(f"margin {match[1]} is {match[2]}")
            margins[match[1]] = value
    missing = [name for name, _ in STACKS if name not in margins]
    if missing:
        raise ValueError(f"no margin for {', '.join(missing)}")
    return margins


def main():
    header, netlist, folder = tr.signoff_paths()
    tr.run_decks({"margins": deck(header, netlist)}, folder, 1)
    log = folder / "margins.log"
    margins = read_margins(log.read_text(errors="replace"))
    for name, _ in STACKS:
        print(f"margin_{name}_mv = {margins[name]:.4g}")
    least = min(margins, key=margins.get)
    print(f"least_stack {least}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    print(f"least_vds_margin_mv = {margins[least]:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"margins: {error}", file=sys.stderr)
        sys.exit(1)
