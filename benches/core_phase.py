#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# core_phase.py   phase error of the 16 states on gvs_core alone
# ----------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

from gvs import measure as gm
from gvs import tran as tr
from gvs.post import walk
from gvs.usage import cpu_seconds

# Bench conditions
FREQUENCY    = 2.2e9
GATE_DROP    = 0.25      # VM and VGA gates sit this far below vdd, as the gain stages set them
VM_CURRENT   = 26 * 0.2e-3
BIAS_STEPS   = 10
BIAS_START   = (0.35, 0.45)
BIAS_TOLERANCE = 0.01
LOAD_L       = 5e-9
LOAD_R       = 300.0

RECORD = re.compile(r"^state (\d+) (\S+) (\S+)$")


def line_levels(code):
    """Level (0 or 1) of each VM control line for a phase code."""
    levels = {}
    for half, weight in zip("iq", walk.weights(code)):
        lines = walk.unit_lines(weight)
        for segment, first in enumerate([0, 5, 9, 12]):
            for kind in ("plus", "minus", "dump"):
                levels[f"{half}_{kind}_{segment}"] = int(lines[first] == kind)
    return levels


def deck(header, netlist):
    names = sorted(line_levels(0))
    start = line_levels(0)
    sources = "\n".join(f"V{name} {name} 0 {{vdd*{start[name]}}}" for name in names)
    states = []
    for code in range(16):
        levels = line_levels(code)
        states += [f"alter v{name} dc = {'$vdd_tie' if levels[name] else 0}" for name in names]
        states += [f"ac lin 1 {FREQUENCY:.6g} {FREQUENCY:.6g}",
                   "let out_re = real(v(t1p)-v(t1n))",
                   "let out_im = imag(v(t1p)-v(t1n))",
                   f'echo "state {code} $&out_re $&out_im"',
                   "destroy all"]
    states = "\n".join(states)
    gains = " ".join(f"g_on_{group}" for group in range(6, -1, -1))
    offs = " ".join(f"g_off_{group}" for group in range(6, -1, -1))
    return f"""* gvs_core phase states
.include {header}
.include {netlist}

* supply and gate bias
Vdd     vdd     0 {{vdd}}
Vgate   gate    0 {{vdd-{GATE_DROP}}}

* I and Q in quadrature, 1 V peak differential each
Vip vip gate dc 0 ac 0.5 0
Vin vin gate dc 0 ac 0.5 180
Vqp vqp gate dc 0 ac 0.5 90
Vqn vqn gate dc 0 ac 0.5 270
Vgp vgp gate 0
Vgn vgn gate 0

* VM load, each side L in parallel with R, and current sensors
Vsense_p vdd tank_p 0
Vsense_n vdd tank_n 0
Lp tank_p t1p {LOAD_L:.6g}
Ln tank_n t1n {LOAD_L:.6g}
Rp tank_p t1p {LOAD_R:.6g}
Rn tank_n t1n {LOAD_R:.6g}
Vsense_dump vdd core_vdd 0

* The tail bias is a source that the control section sets by secant steps,
* so that the 26 VM units draw their 5.2 mA. The 1 pA in the divisor keeps a
* converged step finite. The VGA takes its current from
* vdd through t2.
Vnbias nbias 0 0.4
Vt2p t2p vdd 0
Vt2n t2n vdd 0

* control lines, maximum gain
{sources}
Von  g_on  0 {{vdd}}
Voff g_off 0 0

XCORE vip vin vqp vqn t1p t1n vgp vgn t2p t2n nbias
+ i_plus_3 i_plus_2 i_plus_1 i_plus_0 i_minus_3 i_minus_2 i_minus_1 i_minus_0 i_dump_3 i_dump_2
+ i_dump_1 i_dump_0 q_plus_3 q_plus_2 q_plus_1 q_plus_0 q_minus_3 q_minus_2 q_minus_1 q_minus_0
+ q_dump_3 q_dump_2 q_dump_1 q_dump_0
+ {" ".join(["g_on"] * 7)} {" ".join(["g_off"] * 7)}
+ core_vdd 0 gvs_core

.control
set noaskquit
set num_threads=1

* tail bias by secant steps
set bias_0 = {BIAS_START[0]}
set bias_1 = {BIAS_START[1]}
alter vnbias dc = $bias_0
op
let current = i(vsense_p) + i(vsense_n) + i(vsense_dump)
set current_0 = $&current
alter vnbias dc = $bias_1
op
let current = i(vsense_p) + i(vsense_n) + i(vsense_dump)
set current_1 = $&current
repeat {BIAS_STEPS}
  let step_bias = $bias_1 + ({VM_CURRENT:.6g} - $current_1)*($bias_1 - $bias_0)/($current_1 - $current_0 + 1e-12)
  set bias_0 = $bias_1
  set current_0 = $current_1
  set bias_1 = $&step_bias
  alter vnbias dc = $bias_1
  op
  let current = i(vsense_p) + i(vsense_n) + i(vsense_dump)
  set current_1 = $&current
end
let vdd_level = v(vdd)
set vdd_tie = $&vdd_level
echo "vm_tail $current_1 nbias $bias_1"
{states}
.endc
.end
"""


def read_states(text):
    """Complex VM output of states 0 to 15 from the run's 'state K RE,IM' lines."""
    values = {}
    for line in text.splitlines():
        match = RECORD.match(line.strip())
        if match:
            values[int(match[1])] = complex(float(match[2]), float(match[3]))
    if sorted(values) != list(range(16)):
        raise ValueError(f"states {sorted(values)} are not 0 to 15")
    result = [values[code] for code in range(16)]
    if not all(math.isfinite(abs(value)) and value != 0 for value in result):
        raise ValueError("a state has no finite output")
    return result


def main():
    header, netlist, folder = tr.signoff_paths()
    tr.run_decks({"core_phase": deck(header, netlist)}, folder, 1)
    log = folder / "core_phase.log"
    text = log.read_text(errors="replace")
    match = re.search(r"^vm_tail (\S+) nbias (\S+)$", text, re.M)
    if not match:
        raise ValueError("no tail bias record")
    current, bias = float(match[1]), float(match[2])
    if abs(current / VM_CURRENT - 1.0) > BIAS_TOLERANCE:
        raise ValueError(f"the VM tails draw {1e3 * current:.3f} mA after {BIAS_STEPS} steps, "
                         f"against {1e3 * VM_CURRENT:.1f} mA")
    print(f"tail bias {bias:.4f} V for {1e3 * current:.3f} mA")
    outputs = read_states(text)
    phases = [math.degrees(math.atan2(value.imag, value.real)) for value in outputs]
    gains = [20 * math.log10(abs(value)) for value in outputs]
    errors = gm.phase_errors_deg(phases)
    for code in range(16):
        print(f"state {code} phase_error_deg {errors[code]:.3f} gain_db {gains[code]:.3f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    print(f"rms_phase_err_deg = {gm.rms_phase_error_deg(phases):.4g}")
    print(f"rms_gain_err_db = {gm.rms_about_mean(gains):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"core_phase: {error}", file=sys.stderr)
        sys.exit(1)
