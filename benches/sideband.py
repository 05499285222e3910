#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sideband.py   supply sideband of the 16 phase states with the decoder
# ----------------------------------------------------------------------------

import sys

from gvs import tran as tr
from gvs.post import sideband
from gvs.usage import cpu_seconds

# Timing
RIPPLE        = 10e-3
RESET_RELEASE = 0.5e-9
FIRST_LOAD    = 1.5e-9
LOAD_HIGH     = 1e-9
STROBE_PERIOD = 100e-9      # 10 MHz reload of the held code

# The first load is a real change from the reset code, so the window opens
# only once the carrier has settled after it: 10.45 ns at most, at ss_hot, in
# the settle bench (CI run of commit 19e76d8), and the window opens 12 ns after
# the load. In 220 ns runs at 60 ps (xmu=0.45, gvs_core extracted) of states
# 6, 0 and 7 at ss_cold and 6 at ff_cold, windows opened at 10, 12, 14, 16 and
# 20 ns read within 0.25 dB of each other, first and second window alike.
LEAD_IN       = 12e-9
WINDOW_START  = FIRST_LOAD + LEAD_IN
STOP          = WINDOW_START + sideband.PERIOD + 0.1e-9
SECOND_STOP   = WINDOW_START + 2 * sideband.PERIOD + 0.1e-9

PHASE_STATES = 16
GAIN_CODE    = 7

# The load and reset inputs have tanh edges, because the corners of a PWL
# source are breakpoints, at each of which ngspice cuts the step and takes a
# first-order step, and that disturbance, repeated by the 10 MHz strobe, read
# as sideband. State 6 at ss_cold (one-off runs, gvs_core extracted, window at
# 20 ns) read -40.28 dBc at a 5 ps step with either edge, and -38.83 at 50 ps
# with PWL edges against -39.94 at 50 ps and -39.74 at 60 ps with tanh edges.
# At 60 ps plain trapezoidal integration left state 3 at ss_cold 1.90 dB apart
# in its two windows, so the step mixes in a little backward Euler (xmu=0.45):
# states 3, 6, 7 and 0 at ss_cold and 6 at ff_cold then read 0.5 to 1.0 dB
# above their 5 ps runs, on the safe side, with the windows within 0.16 dB.
# At 70 ps the windows of state 7 were 0.43 dB apart (doc/failures, note on
# the sideband windows at a 60 ps step).
MAX_STEP = 60e-12
OPTIONS  = "xmu=0.45"


def output_name(phase, stop):
    return f"sideband{phase}.txt" if stop == STOP else f"sideband{phase}_second.txt"


def session_deck(phases, header, netlist, stop=STOP):
    """One ngspice session that runs the given phase states in turn, each from its own
    operating point, and writes each state's output to output_name()."""
    rises = [FIRST_LOAD + index * STROBE_PERIOD
             for index in range(int((stop - FIRST_LOAD) // STROBE_PERIOD) + 1)]
    sources = tr.input_sources(RESET_RELEASE, rises, LOAD_HIGH, [(0.0, 0, GAIN_CODE)],
                               shape="tanh", phase_bits=True)
    runs = [(tr.phase_alters(phase), output_name(phase, stop)) for phase in phases]
    return tr.transient_deck(f"sideband phases {' '.join(map(str, phases))}", header, netlist,
                             sources, stop, runs, ["time", "v(rf_out)"], ripple=RIPPLE,
                             max_step=MAX_STEP, options=OPTIONS)


def sessions(phases, jobs):
    """phases dealt into at most jobs sessions of nearly equal size."""
    groups = [list(phases[index::jobs]) for index in range(jobs)]
    return [group for group in groups if group]


def main():
    header, netlist, folder = tr.signoff_paths()
    missing = tr.missing_cells(netlist)
    if missing:
        raise RuntimeError(f"no subcircuit for {', '.join(missing)}; list them in the bench's cell")
    jobs = tr.parallel_jobs()

    # 16 states, one window each, in sessions of several states
    decks = {f"sideband_session{index}": session_deck(group, header, netlist)
             for index, group in enumerate(sessions(list(range(PHASE_STATES)), jobs))}
    times = tr.run_decks(decks, folder, jobs)

    values = []
    print("# state sideband_dbc side")
    for phase in range(PHASE_STATES):
        dbc, side = sideband.state_sideband(folder / output_name(phase, STOP), WINDOW_START)
        values.append(dbc)
        print(f"state {phase} {dbc:.2f} {side:+d}")
    worst, worst_phase = sideband.worst_state(values)

    # Worst state again, over two windows
    deck = session_deck([worst_phase], header, netlist, SECOND_STOP)
    times.update(tr.run_decks({f"sideband{worst_phase}_second": deck}, folder, 1))
    first, second, change = sideband.window_change(
        folder / output_name(worst_phase, SECOND_STOP), WINDOW_START)
    print(f"# state {worst_phase}: first window {first:.2f} dBc, second {second:.2f} dBc")

    for run, (wall, cpu) in times.items():
        print(f"run_s {run} wall {wall:.1f} cpu {cpu:.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    print(f"window_change_db = {abs(change):.4g}")
    print(f"sideband_dbc = {worst:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"sideband: {error}", file=sys.stderr)
        sys.exit(1)
