#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# walk.py   walk through 17 loaded states with the decoder
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

from gvs import measure as gm
from gvs import settle as st
from gvs import tran as tr
from gvs.post import walk
from gvs.usage import cpu_seconds

# Timing
RESET_RELEASE = 0.5e-9
FIRST_LOAD    = 1.5e-9
LOAD_PERIOD   = 7e-9
LOAD_HIGH     = 1e-9
CODE_DELAY    = 1.5e-9      # next codes change this long after a rising edge
SETTLE        = 3e-9        # window start after the rising edge

# Step. One-off runs at ss_cold (gvs_core extracted, drive moved as below) read
# the least tail voltage of the step at 0.2049, 0.2051, 0.2050 and 0.2048 V,
# the release ratio at 1.633, 1.631, 1.630 and 1.629, and all 17 states landed,
# at 5, 20, 30 and 40 ps, in 1094, 345, 248 and 276 s of CPU; 40 ps cut more
# steps at the edges. 30 ps is taken.
MAX_STEP = 30e-12

# Trapezoidal integration at a fixed step reads the circuit at the bilinear
# image of the drive frequency, so the source is moved to the frequency whose
# image is 2.2 GHz. The states' phasors then stand for the circuit at 2.2 GHz
# whatever the step.
DRIVE_HZ       = st.prewarped_hz(tr.CARRIER_HZ, MAX_STEP)
WINDOW_CYCLES  = 8
WINDOW         = WINDOW_CYCLES / DRIVE_HZ

# Walk: 16 phase codes at gain code 7, then gain code 0 at phase 15
STATES      = [(phase, 7) for phase in range(16)] + [(15, 0)]
CHUNK_FIRST = [0, 4, 8, 12]
STEP_FROM   = 2
STEP_TO     = 10

# A sign change with load left high, checked well before load falls. The
# check waits for the output tanks to ring down after the 180 deg change.
HOLD_FROM   = 0
HOLD_TO     = 8
HOLD_HIGH   = 50e-9
HOLD_SETTLE = 10e-9

CORE = "xdut.xrf.xcore"
TANK = ["v(xdut.xrf.t1p)", "v(xdut.xrf.t1n)"]
LINE = "xdut"


# ----------------------------------------------------------------------------
# Chunks
# ----------------------------------------------------------------------------

def chunks():
    """Loads of each run as (phase, gain, role).

    Every run starts from reset. A run after the first loads the state before
    its own first state, so each counted state is reached by a real load from
    its neighbour in the walk. The first run ends with the step of the tail
    check, and a run of its own holds load high through a sign change. Roles
    are a state index, 'preload', 'reference', 'step' or 'hold'.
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
    plans["hold"] = [(HOLD_FROM, 7, "reference"), (HOLD_TO, 7, "hold")]
    return plans


def load_times(count):
    return [FIRST_LOAD + index * LOAD_PERIOD for index in range(count)]


def chunk_deck(name, loads, header, netlist, vectors):
    rises = load_times(len(loads))
    highs = [HOLD_HIGH if role == "hold" else LOAD_HIGH for *_, role in loads]
    changes = [(0.0, loads[0][0], loads[0][1])]
    changes += [(rise + CODE_DELAY, phase, gain) for rise, (phase, gain, _) in zip(rises, loads[1:])]
    sources = tr.input_sources(RESET_RELEASE, rises, highs, changes)
    stop = rises[-1] + settle_time(loads[-1][2]) + WINDOW + 0.1e-9
    return tr.transient_deck(f"walk {name}", header, netlist, sources, stop, f"{name}.txt", vectors,
                             max_step=MAX_STEP, carrier_hz=DRIVE_HZ)


def settle_time(role):
    return HOLD_SETTLE if role == "hold" else SETTLE


def window_phasor(time, values, start):
    """Output phasor over the window from start, and the share of it taken at MAX_STEP.

    The window is resampled onto a uniform grid, because a single-bin DFT of
    the simulator's own points moves with their spacing.
    """
    phasor = gm.resampled_bin(time, values, DRIVE_HZ, start, WINDOW_CYCLES)
    return phasor, st.uniform_fraction(time, start, start + WINDOW, MAX_STEP)


def step_codes(loads):
    """Phase codes of the change that a chunk checks, or None."""
    roles = [role for *_, role in loads]
    for role in ("step", "hold"):
        if role in roles:
            return loads[roles.index(role) - 1][0], loads[roles.index(role)][0]
    return None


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
    plans = chunks()
    probes = {}
    vectors = {}
    decks = {}
    for name, loads in plans.items():
        vectors[name] = ["time", "v(rf_out)", "i(vsupply)"]
        codes = step_codes(loads)
        if codes:
            incoming, outgoing = walk.changed_lines(*codes)
            probes[name] = {
                "tails": [f"v({CORE}.{node})" for node in walk.changed_tails(*codes)],
                "incoming": [f"v({LINE}.{line})" for line in incoming],
                "outgoing": [f"v({LINE}.{line})" for line in outgoing]}
            vectors[name] += TANK + [vector for group in probes[name].values()
                                     for vector in group]
        decks[name] = chunk_deck(name, loads, header, netlist, vectors[name])

    times = tr.run_decks(decks, folder, jobs)

    # Phasor and power of every load, extremes and timing of the two changes
    phasors = [None] * len(STATES)
    powers = [None] * len(STATES)
    uniform = {}
    changes = {}
    hold_phasor = None
    for name, loads in plans.items():
        data = gm.read_wrdata(folder / f"{name}.txt", vectors[name])
        time = data["time"]
        for rise, (_, _, role) in zip(load_times(len(loads)), loads):
            start = rise + settle_time(role)
            if isinstance(role, int):
                phasors[role], uniform[role] = window_phasor(time, data["v(rf_out)"], start)
                powers[role] = walk.supply_power_mw(time, data["i(vsupply)"], vdd,
                                                    start, start + WINDOW)
            elif role == "reference":
                reference = (start, start + WINDOW)
            elif role in ("step", "hold"):
                common = 0.5 * (data[TANK[0]] + data[TANK[1]])
                tails = [data[vector] for vector in probes[name]["tails"]]
                extremes = walk.step_extremes(time, tails, common, reference,
                                              (rise, start + WINDOW))
                edge = rise + 0.5 * tr.EDGE
                timing = walk.release_timing(
                    time, [data[vector] for vector in probes[name]["incoming"]],
                    [data[vector] for vector in probes[name]["outgoing"]], vdd, edge)
                changes[role] = (*extremes, *timing)
                if role == "hold":
                    hold_phasor, uniform[role] = window_phasor(time, data["v(rf_out)"], start)
    if None in phasors or hold_phasor is None or set(changes) != {"step", "hold"}:
        raise RuntimeError("a state or a change was not simulated")
    hold_phase, hold_gain = walk.phasor_offset(hold_phasor, phasors[HOLD_TO])
    hold_landed = (abs(hold_phase) <= walk.PHASE_WINDOW_DEG
                   and abs(hold_gain) <= walk.GAIN_WINDOW_DB)

    # Report
    errors, gains, landed = walk.classify_walk(phasors, tr.RF_EMF)
    print(f"# step {1e12 * MAX_STEP:g} ps, drive {DRIVE_HZ / 1e9:.6f} GHz read as "
          f"{st.bilinear_hz(DRIVE_HZ, MAX_STEP) / 1e9:.6f} GHz")
    print("# state phase_error_deg gain_db power_mw landed uniform")
    for index in range(len(STATES)):
        print(f"state {index} {errors[index]:.3f} {gains[index]:.4f} "
              f"{powers[index]:.3f} {int(landed[index])} {uniform[index]:.3f}")
    print("# change tail_min_v tank_cm_mv arrive_ns release_ns release_ratio")
    for role, label in (("step", f"{STEP_FROM}_to_{STEP_TO}"),
                        ("hold", f"{HOLD_FROM}_to_{HOLD_TO}_load_high")):
        tail, common, arrive, release, ratio = changes[role]
        print(f"change {label} {tail:.4f} {common:.2f} {1e9 * arrive:.3f} "
              f"{1e9 * release:.3f} {ratio:.2f}")
    print(f"hold_offset {hold_phase:.3f} deg {hold_gain:.4f} dB from state {HOLD_TO}, "
          f"uniform {uniform['hold']:.3f}")
    for name, (wall, cpu) in times.items():
        print(f"run_s {name} wall {wall:.1f} cpu {cpu:.1f}")
    largest, _ = gm.worst(powers, "max")
    tail_min, _ = gm.worst([changes[role][0] for role in ("step", "hold")], "min")
    common_max, _ = gm.worst([changes[role][1] for role in ("step", "hold")], "max")
    ratio_min, _ = gm.worst([changes[role][4] for role in ("step", "hold")], "min")
    print(f"cpu_s = {cpu_seconds():.1f}")
    print(f"states_ok = {int(landed.sum())}")
    print(f"supply_mw = {largest:.4g}")
    print(f"step_tail_min_v = {tail_min:.4g}")
    print(f"step_tank_cm_mv = {common_max:.4g}")
    print(f"release_ratio = {ratio_min:.4g}")
    print(f"hold_landed = {int(hold_landed)}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"walk: {error}", file=sys.stderr)
        sys.exit(1)
