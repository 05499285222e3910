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
# only once the carrier has settled after it, which took under 10 ns at
# ss_cold in the settle bench.
LEAD_IN       = 18.5e-9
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
# State 0 at ss_cold read -40.99 at 5 ps, -40.68 at 50 ps and -40.43 at 60 ps,
# and state 6 at ff_cold -42.67, -42.32 and -42.12, so 60 ps errs on the safe
# side by 0.54 to 0.56 dB. At 70 ps the two windows of state 6 differed by
# 0.93 dB.
MAX_STEP = 60e-12


def state_deck(phase, header, netlist, stop=STOP):
    rises = [FIRST_LOAD + index * STROBE_PERIOD
             for index in range(int((stop - FIRST_LOAD) // STROBE_PERIOD) + 1)]
    sources = tr.input_sources(RESET_RELEASE, rises, LOAD_HIGH, [(0.0, phase, GAIN_CODE)],
                               shape="tanh")
    return tr.transient_deck(f"sideband phase {phase}", header, netlist, sources, stop,
                             f"sideband{phase}.txt", ["time", "v(rf_out)"], ripple=RIPPLE,
                             max_step=MAX_STEP)


def main():
    header, netlist, folder = tr.signoff_paths()
    missing = tr.missing_cells(netlist)
    if missing:
        raise RuntimeError(f"no subcircuit for {', '.join(missing)}; list them in the bench's cell")
    jobs = tr.parallel_jobs()

    # 16 states, one window each
    decks = {f"sideband{phase}": state_deck(phase, header, netlist)
             for phase in range(PHASE_STATES)}
    times = tr.run_decks(decks, folder, jobs)

    values = []
    print("# state sideband_dbc side")
    for phase in range(PHASE_STATES):
        dbc, side = sideband.state_sideband(folder / f"sideband{phase}.txt", WINDOW_START)
        values.append(dbc)
        print(f"state {phase} {dbc:.2f} {side:+d}")
    worst, worst_phase = sideband.worst_state(values)

    # Worst state again, over two windows
    name = f"sideband{worst_phase}_second"
    deck = state_deck(worst_phase, header, netlist, SECOND_STOP)
    deck = deck.replace(f"sideband{worst_phase}.txt", f"{name}.txt")
    times.update(tr.run_decks({name: deck}, folder, 1))
    first, second, change = sideband.window_change(folder / f"{name}.txt", WINDOW_START)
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
