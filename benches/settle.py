#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# settle.py   carrier settling and bias steps after code changes
# ----------------------------------------------------------------------------

import math
import sys

from gvs import measure as gm
from gvs import settle
from gvs import tran as tr

# Timing
RESET_RELEASE  = 0.5e-9
FIRST_LOAD     = 1.5e-9
LOAD_HIGH      = 1e-9
CODE_DELAY     = 1.5e-9     # next codes change this long after a rising edge
HOLD           = 150e-9
END_MARGIN     = 0.5e-9     # last window ends this long before the next edge
EDGE_TRANSIENT = 10e-9      # bias steps are read from here on

# Reset leaves (0, 0), so the first load is a real change too.
STEPS = [(0, 7), (8, 7), (5, 0)]

# Trapezoidal integration at a fixed step h reaches at 2.2 GHz the steady state
# that the circuit has at tan(pi f h) / (pi h), so the AC reference is read
# there (2.292 GHz at 50 ps). With the tanks' de-Q resistor split about vdd,
# one-off runs at ss_cold (gvs_core extracted) read the three steps settled in
# 7.73, 8.64 and 10.00 ns at a 5 ps step, 7.73, 9.55 and 9.55 ns at 30 ps, and
# 7.73, 10.00 and 10.00 ns at 50 ps, where the window grid is 0.45 ns, with the
# bias steps within 0.003 mV of the 5 ps run; the transient took 1957, 399 and
# 303 s of CPU. 50 ps is taken.
MAX_STEP = 50e-12

# Held at (0, 7) at ss_cold, the carrier read 0.175 dB below AC at -30 dBm,
# 0.002 dB at -50 dBm and 0.0002 dB at -70 dBm.
DRIVE_DBM = -50.0
CHECK_DBM = -60.0

# The held code runs from its operating point and is read over its last window.
HELD_CODE             = STEPS[-1]
HELD_SETTLE           = 10e-9
HELD_GAIN_LIMIT_DB    = 0.01
HELD_PHASE_LIMIT_DEG  = 0.1
DRIVE_GAIN_LIMIT_DB   = 0.005     # the two drives against each other
DRIVE_PHASE_LIMIT_DEG = 0.05

BIAS_NODES = ["nbias", "vbv", "vbg"]
PROBES     = {node: f"v(xdut.xrf.{node})" for node in BIAS_NODES}
OUTPUT     = "v(rf_out)"


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def emf_peak(level_dbm):
    """Peak EMF in volts whose available power into 50 ohm is level_dbm."""
    return math.sqrt(8.0 * 50.0 * 1e-3 * 10.0 ** (level_dbm / 10.0))


def load_times():
    return [FIRST_LOAD + index * HOLD for index in range(len(STEPS))]


def settle_deck(header, netlist):
    rises = load_times()
    changes = [(0.0, *STEPS[0])]
    changes += [(rise + CODE_DELAY, *code) for rise, code in zip(rises, STEPS[1:])]
    sources = tr.input_sources(RESET_RELEASE, rises, LOAD_HIGH, changes)
    vectors = ["time", OUTPUT] + list(PROBES.values())
    return tr.transient_deck("settle after code changes", header, netlist, sources,
                             rises[-1] + HOLD, "settle.txt", vectors, max_step=MAX_STEP,
                             rf_emf=emf_peak(DRIVE_DBM))


def reference_deck(header, netlist):
    """Operating point and AC of every final code, then the held code as a transient."""
    warped = settle.bilinear_hz(tr.CARRIER_HZ, MAX_STEP)
    control = []
    for phase, gain in STEPS:
        control += tr.code_alters(phase, gain)
        control.append("op")
        names = []
        for index, node in enumerate(BIAS_NODES):
            control.append(f"let bias_{index} = v(xdut.xrf.{node})")
            names.append(f"$&bias_{index}")
        control.append(f'echo "bias {phase} {gain} {" ".join(names)}"')
        for tag, freq in (("reference", warped), ("plain", tr.CARRIER_HZ)):
            control += [f"ac lin 1 {freq:.12g} {freq:.12g}",
                        "let carrier_re = real(v(rf_out))",
                        "let carrier_im = imag(v(rf_out))",
                        f'echo "{tag} {phase} {gain} $&carrier_re $&carrier_im"']
        control.append("destroy all")

    # held code at the bench drive and 10 dB below it
    stop = HELD_SETTLE + settle.WINDOW_CYCLES / tr.CARRIER_HZ + 0.1e-9
    for index, level in enumerate((DRIVE_DBM, CHECK_DBM)):
        if index:
            control += [f"alterparam rf_emf={emf_peak(level):.9g}", "reset"]
        control += tr.code_alters(*HELD_CODE)
        control += ["option method=trap reltol=1e-3",
                    f"tran 10p {stop:.12g} 0 {MAX_STEP:.6g}",
                    f"wrdata held{index}.txt {OUTPUT}",
                    "destroy all"]
    return tr.held_deck("settle references with the codes held", header, netlist, control,
                        rf_emf=emf_peak(DRIVE_DBM))


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def source_phasor(level_dbm):
    """Phasor of the sine source's EMF, which is sin(wt) = cos(wt - 90 deg)."""
    return -1j * emf_peak(level_dbm)


def held_checks(folder, reference):
    """Gain and phase of the held code against its reference at both drives."""
    window = settle.WINDOW_CYCLES / tr.CARRIER_HZ
    results = []
    for index, level in enumerate((DRIVE_DBM, CHECK_DBM)):
        data = gm.read_wrdata(folder / f"held{index}.txt", ["time", OUTPUT])
        if data["time"][-1] < HELD_SETTLE + window:
            raise RuntimeError(f"held{index}.txt ends before its window")
        phasor = gm.resampled_bin(data["time"], data[OUTPUT], tr.CARRIER_HZ, HELD_SETTLE,
                                  settle.WINDOW_CYCLES) / source_phasor(level)
        gains, phases = settle.deviations([phasor], reference)
        results.append((level, float(gains[0]), float(phases[0])))
    for level, gain, phase in results:
        if abs(gain) > HELD_GAIN_LIMIT_DB or abs(phase) > HELD_PHASE_LIMIT_DEG:
            raise RuntimeError(f"the held code at {level:g} dBm reads {gain:+.4f} dB and "
                               f"{phase:+.3f} deg from its AC reference, so the transient "
                               "cannot be judged against AC")
    (_, gain_high, phase_high), (_, gain_low, phase_low) = results
    if (abs(gain_high - gain_low) > DRIVE_GAIN_LIMIT_DB
            or abs(phase_high - phase_low) > DRIVE_PHASE_LIMIT_DEG):
        raise RuntimeError(f"the held code moves by {gain_high - gain_low:+.4f} dB and "
                           f"{phase_high - phase_low:+.3f} deg from {CHECK_DBM:g} to "
                           f"{DRIVE_DBM:g} dBm, so the drive is not small")
    return results


def step_figures(data, edge, stop, reference, levels):
    """Settling time, final deviation and bias steps of one step."""
    time = data["time"]
    window = settle.WINDOW_CYCLES / tr.CARRIER_HZ
    starts, phasors = settle.carrier_track(time, data[OUTPUT], tr.CARRIER_HZ, edge, stop)
    phasors = phasors / source_phasor(DRIVE_DBM)
    uniform = settle.uniform_fraction(time, starts[-1], starts[-1] + window, MAX_STEP)
    if uniform < 1.0:
        raise RuntimeError(f"the time step leaves {1e12 * MAX_STEP:g} ps in the last window "
                           f"after the edge at {1e9 * edge:.2f} ns, so the warped AC "
                           "reference does not apply")
    settle_s = settle.settle_time(starts - edge, phasors, reference, window)
    gains, phases = settle.deviations(phasors[-1:], reference)
    steps = {node: settle.lasting_step(time, data[PROBES[node]], levels[node],
                                       edge + EDGE_TRANSIENT, stop)
             for node in BIAS_NODES}
    return settle_s, float(gains[0]), float(phases[0]), steps


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    header, netlist, folder = tr.signoff_paths()
    missing = tr.missing_cells(netlist)
    if missing:
        raise RuntimeError(f"no subcircuit for {', '.join(missing)}; list them in the bench's cell")
    jobs = tr.parallel_jobs()

    decks = {"settle": settle_deck(header, netlist), "reference": reference_deck(header, netlist)}
    times = tr.run_decks(decks, folder, jobs)

    references = settle.read_references(folder / "reference.log", STEPS, BIAS_NODES)
    unwarped = {}
    for row in gm.read_records(folder / "reference.log", "plain", 4):
        unwarped[(int(row[0]), int(row[1]))] = complex(row[2], row[3])
    held = held_checks(folder, references[HELD_CODE][0])

    data = gm.read_wrdata(folder / "settle.txt", ["time", OUTPUT] + list(PROBES.values()))
    results = []
    for rise, code in zip(load_times(), STEPS):
        edge = rise + 0.5 * tr.EDGE
        reference, levels = references[code]
        results.append(step_figures(data, edge, rise + HOLD - END_MARGIN, reference, levels))

    # Report
    print("# step phase gain settle_ns final_db final_deg " +
          " ".join(f"{node}_mv" for node in BIAS_NODES))
    for number, (code, (settle_s, gain, phase, steps)) in enumerate(zip(STEPS, results), 1):
        print(f"step {number} {code[0]} {code[1]} {1e9 * settle_s:.2f} {gain:+.4f} {phase:+.3f} " +
              " ".join(f"{1e3 * steps[node]:+.4f}" for node in BIAS_NODES))
    print("# code reference_re reference_im unwarped_db unwarped_deg, AC at "
          f"{settle.bilinear_hz(tr.CARRIER_HZ, MAX_STEP) / 1e9:.6f} GHz against 2.2 GHz")
    for code in STEPS:
        reference = references[code][0]
        gains, phases = settle.deviations([unwarped[code]], reference)
        print(f"reference {code[0]} {code[1]} {reference.real:.6g} {reference.imag:.6g} "
              f"{gains[0]:+.3f} {phases[0]:+.2f}")
    print("# held code, drive_dbm, gain_db, phase_deg against its AC reference")
    for level, gain, phase in held:
        print(f"held {HELD_CODE[0]} {HELD_CODE[1]} {level:g} {gain:+.5f} {phase:+.4f}")
    for name, (wall, cpu) in times.items():
        print(f"run_s {name} wall {wall:.1f} cpu {cpu:.1f}")

    longest, _ = gm.worst([result[0] for result in results], "max")
    print(f"cpu_s = {sum(cpu for _, cpu in times.values()):.1f}")
    print(f"settle_ns = {1e9 * longest:.4g}")
    for node in BIAS_NODES:
        step, _ = settle.worst_magnitude([result[3][node] for result in results])
        print(f"step_{node}_mv = {1e3 * step:.4g}")
    print(f"held_gain_db = {held[0][1]:.4g}")
    print(f"held_phase_deg = {held[0][2]:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"settle: {error}", file=sys.stderr)
        sys.exit(1)
