#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run.py   walk through 17 loaded states with the decoder
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parent / "lib"), str(HERE.parent / "post")]

import gvs_measure as gm  # noqa: E402
import tran_runs as tr  # noqa: E402
import walk  # noqa: E402

# Timing
RESET_RELEASE = 0.5e-9
FIRST_LOAD    = 1.5e-9
LOAD_PERIOD   = 7e-9
LOAD_HIGH     = 1e-9
CODE_DELAY    = 1.5e-9      # next codes change this long after a rising edge
SETTLE        = 3e-9        # window start after the rising edge
WINDOW        = 8 / tr.CARRIER_HZ

# Walk: 16 phase codes at gain code 7, then gain code 0 at phase 15
STATES      = [(phase, 7) for phase in range(16)] + [(15, 0)]
CHUNK_FIRST = [0, 4, 8, 12]
STEP_FROM   = 2
STEP_TO     = 10

CORE = "xdut.xrf.xcore"
TANK = ["v(xdut.xrf.t1p)", "v(xdut.xrf.t1n)"]


# ----------------------------------------------------------------------------
# Chunks
# ----------------------------------------------------------------------------

def chunks():
    """Loads of each run as (phase, gain, role).

    Every run starts from reset. A run after the first loads the state before
    its own first state, so each counted state is reached by a real load from
    its neighbour in the walk. The first run ends with the step of the tail
    check. Roles are a state index, 'preload', 'reference' or 'step'.
    """
    plans = {}
    bounds = CHUNK_FIRST + [len(STATES)]
    for number, (first, stop) in enumerate(zip(bounds[:-1], bounds[1:])):
        loads = []
        if first > 0:
            loads.append((*STATES[first - 1], "preload"))
        loads += [(*STATES[index], index) for index in range(first, stop)]
        if number == 0:
            loads += [(STEP_FROM, 7, "reference"), (STEP_TO, 7, "step")]
        plans[f"walk{number}"] = loads
    return plans


def load_times(count):
    return [FIRST_LOAD + index * LOAD_PERIOD for index in range(count)]


def chunk_deck(name, loads, header, netlist, vectors):
    rises = load_times(len(loads))
    changes = [(0.0, loads[0][0], loads[0][1])]
    changes += [(rise + CODE_DELAY, phase, gain) for rise, (phase, gain, _) in zip(rises, loads[1:])]
    sources = tr.input_sources(RESET_RELEASE, rises, LOAD_HIGH, changes)
    stop = rises[-1] + SETTLE + WINDOW + 0.1e-9
    return tr.transient_deck(f"walk {name}", header, netlist, sources, stop, f"{name}.txt", vectors)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    header, netlist, folder = tr.signoff_paths()
    missing = tr.missing_cells(netlist)
    if missing:
        raise RuntimeError(f"no subcircuit for {', '.join(missing)}; list them in the bench's cell")
    vdd_text = os.environ.get("SIGNOFF_VDD", "")
    try:
        vdd = float(vdd_text)
    except ValueError:
        raise RuntimeError(f"SIGNOFF_VDD is not a number ({vdd_text!r})") from None
    jobs = tr.parallel_jobs()

    # Decks
    step_tails = walk.changed_tails(STEP_FROM, STEP_TO)
    tail_vectors = [f"v({CORE}.{node})" for node in step_tails]
    plans = chunks()
    vectors = {}
    decks = {}
    for name, loads in plans.items():
        vectors[name] = ["time", "v(rf_out)", "i(vsupply)"]
        if any(role == "step" for *_, role in loads):
            vectors[name] += TANK + tail_vectors
        decks[name] = chunk_deck(name, loads, header, netlist, vectors[name])

    walls = tr.run_decks(decks, folder, jobs)

    # Phasor and power of every load
    phasors = [None] * len(STATES)
    powers = [None] * len(STATES)
    step = None
    for name, loads in plans.items():
        data = gm.read_wrdata(folder / f"{name}.txt", vectors[name])
        time = data["time"]
        for rise, (_, _, role) in zip(load_times(len(loads)), loads):
            start = rise + SETTLE
            if isinstance(role, int):
                phasors[role] = gm.dft_bin(time, data["v(rf_out)"], tr.CARRIER_HZ,
                                           start, start + WINDOW)
                powers[role] = walk.supply_power_mw(time, data["i(vsupply)"], vdd,
                                                    start, start + WINDOW)
            elif role == "reference":
                reference = (start, start + WINDOW)
            elif role == "step":
                common = 0.5 * (data[TANK[0]] + data[TANK[1]])
                tails = [data[vector] for vector in tail_vectors]
                step = walk.step_extremes(time, tails, common, reference,
                                          (rise, start + WINDOW))
    if None in phasors or step is None:
        raise RuntimeError("a state or the step was not simulated")

    # Report
    errors, gains, landed = walk.classify_walk(phasors, tr.RF_EMF)
    print("# state phase_error_deg gain_db power_mw landed")
    for index in range(len(STATES)):
        print(f"state {index} {errors[index]:.3f} {gains[index]:.3f} "
              f"{powers[index]:.3f} {int(landed[index])}")
    print(f"step_nodes {' '.join(step_tails)}")
    for name, seconds in walls.items():
        print(f"wall_s {name} {seconds:.1f}")
    largest, _ = gm.worst(powers, "max")
    print(f"states_ok = {int(landed.sum())}")
    print(f"supply_mw = {largest:.4g}")
    print(f"step_tail_min_v = {step[0]:.4g}")
    print(f"step_tank_cm_mv = {step[1]:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"walk: {error}", file=sys.stderr)
        sys.exit(1)
