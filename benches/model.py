#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py   block runs, behavioural model and the 16-state chain
# ----------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

import numpy as np

from gvs import measure as gm
from gvs import model
from gvs import tran as tr
from gvs.post import phase
from gvs.usage import cpu_seconds

ROOT = tr.ROOT

# Band of the block runs
BAND_POINTS = 7
BAND_HZ     = (2.0e9, 2.3e9)

# Mismatch runs of the blocks, at the typical corner only
MISMATCH_CORNER = "tt"
MISMATCH_RUNS   = 8
MISMATCH_SEED   = 1001

# Mismatch spread of the model
SPREAD_SAMPLES = 200
SPREAD_SEED    = 2026

# Line modes of a segment
PLUS, MINUS, DUMP = 0, 1, 2
MAX_GAIN     = 7
CHAIN_STATES = (0, 4)
HALVES   = ("i", "q")
SEGMENTS = range(4)

# Operating point, as in the whole-chain benches (benches/lib/code_pins.spice)
OP_OPTIONS = ".options noopiter rshunt=1e9 gminfactor=3 pivrel=1e-2"

LINE_PORTS = """+ i_plus_3 i_plus_2 i_plus_1 i_plus_0 i_minus_3 i_minus_2 i_minus_1 i_minus_0 i_dump_3 i_dump_2
+ i_dump_1 i_dump_0 q_plus_3 q_plus_2 q_plus_1 q_plus_0 q_minus_3 q_minus_2 q_minus_1 q_minus_0
+ q_dump_3 q_dump_2 q_dump_1 q_dump_0
+ g_on_6 g_on_5 g_on_4 g_on_3 g_on_2 g_on_1 g_on_0 g_off_6 g_off_5 g_off_4 g_off_3 g_off_2 g_off_1
+ g_off_0"""


# ----------------------------------------------------------------------------
# Deck parts
# ----------------------------------------------------------------------------

def preamble(title, header, netlist):
    return f"""* model: {title}
.include {header}
.include {netlist}
{OP_OPTIONS}

* supply, reference, bias and decoupling
Vsupply vsupply 0 {{vdd}}
Rsupply vsupply vdd 0.5
Iref    vdd ibias 100u
Rref    vdd ibias 1meg
XBIAS   ibias nbias vb vbg vbv vdd 0 gvs_bias
XDECAP  vdd 0 gvs_decap
"""


def line_ties(modes, gain_code):
    """Kit inverters holding every control line, with DC sources that alter can step.

    modes maps (half, segment) to PLUS, MINUS or DUMP.
    """
    lines = []
    for half in HALVES:
        for segment in SEGMENTS:
            for index, kind in enumerate(("plus", "minus", "dump")):
                name = f"{half}_{kind}_{segment}"
                level = 0 if modes[(half, segment)] == index else 1
                lines += [f"Vtie_{name} tie_{name} 0 {{vdd*{level}}}",
                          f"Xtie_{name} {name} tie_{name} vdd 0 sg13g2_inv_1"]
    for group in range(7):
        on = gain_code >= group + 1
        lines += [f"Vtie_g_on_{group} tie_g_on_{group} 0 {{vdd*{0 if on else 1}}}",
                  f"Xtie_g_on_{group} g_on_{group} tie_g_on_{group} vdd 0 sg13g2_inv_1",
                  f"Vtie_g_off_{group} tie_g_off_{group} 0 {{vdd*{1 if on else 0}}}",
                  f"Xtie_g_off_{group} g_off_{group} tie_g_off_{group} vdd 0 sg13g2_inv_1"]
    return "\n".join(lines)


def alter_lines(modes, gain_code, vdd):
    """Control commands that set every line source to modes and gain_code."""
    commands = []
    for half in HALVES:
        for segment in SEGMENTS:
            for index, kind in enumerate(("plus", "minus", "dump")):
                level = 0 if modes[(half, segment)] == index else vdd
                commands.append(f"alter @vtie_{half}_{kind}_{segment}[dc] = {level:.6g}")
    for group in range(7):
        on = gain_code >= group + 1
        commands.append(f"alter @vtie_g_on_{group}[dc] = {0 if on else vdd:.6g}")
        commands.append(f"alter @vtie_g_off_{group}[dc] = {vdd if on else 0:.6g}")
    return "\n".join(commands)


def state_modes(state):
    """Line mode of each segment for a phase state, from the unit weights."""
    modes = {}
    for half, weight in zip(HALVES, model.unit_weights(state)):
        for segment in SEGMENTS:
            if abs(weight) < model.SEGMENT_THRESHOLDS[segment]:
                modes[(half, segment)] = DUMP
            else:
                modes[(half, segment)] = PLUS if weight > 0 else MINUS
    return modes


def all_dump():
    return {(half, segment): DUMP for half in HALVES for segment in SEGMENTS}


FRONT_END = """XBALI  i bip bin nbias vdd 0 gvs_balun
XBALQ  q bqp bqn nbias vdd 0 gvs_balun
XACCI  bip bin gip gin vbg 0 gvs_acc
XACCQ  bqp bqn gqp gqn vbg 0 gvs_acc
XGAINI gip gin vip vin nbias vdd 0 gvs_gain
XGAINQ gqp gqn vqp vqn nbias vdd 0 gvs_gain
"""

CORE_AND_LOADS = f"""* core with its tanks, couplers and output buffer, as in the top level
XCORE  vip vin vqp vqn t1p t1n vgp vgn t2p t2n nbias
{LINE_PORTS}
+ vdd 0 gvs_core
XTANKV vdd 0 t1p t1n gvs_tank l=5n cw=3e-6 rl=4.75e-6
XACCV  t1p t1n vgp vgn vbv 0 gvs_acc cw=32e-6
XTANKG vdd 0 t2p t2n gvs_tank l=3n cw=21.6e-6 rl=2.8e-6
XDUM0  t2p g_on_0 t2n vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=1
XDUM1  t2p g_on_1 t2n vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=1
XDUM2  t2p g_on_2 t2n vdd sg13_lv_pmos w=1.0u l=2u ng=2 m=1
XDUM3  t2p g_on_3 t2n vdd sg13_lv_pmos w=1.5u l=2u ng=3 m=1
XDUM4  t2p g_on_4 t2n vdd sg13_lv_pmos w=1.5u l=2u ng=3 m=1
XDUM5  t2p g_on_5 t2n vdd sg13_lv_pmos w=2.5u l=2u ng=5 m=1
XDUM6  t2p g_on_6 t2n vdd sg13_lv_pmos w=3.0u l=2u ng=6 m=1
XOUT   t2p t2n nbias rf_out vdd 0 gvs_outbuf
Rload  rf_out 0 50
Cw_out rf_out 0 50f

* current into the VM tank, t1p positive
Iinject t1n t1p dc 0 ac 0
"""

CONTROL_HEAD = f"""set noaskquit
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames"""

AC_BAND = f"ac lin {BAND_POINTS} {BAND_HZ[0]:.6g} {BAND_HZ[1]:.6g}"


# ----------------------------------------------------------------------------
# Block decks
# ----------------------------------------------------------------------------

def hybrid_deck(header, netlist):
    """Input match and hybrid, loaded by both baluns and their couplers and gain stages."""
    return preamble("hybrid", header, netlist) + f"""
* source, match and hybrid
Vsource source 0 dc 0 ac 1
Rsource source rf_in 50
XCIN    rf_in hin cap_cmim w=81.6e-6 l=81.6e-6
XLIN    hin h ind_q10 l=3.6n
XHYB    h i q vb 0 gvs_hybrid
Cw_in   rf_in 0 50f
Cw_h    h     0 10f
Cw_i    i     0 10f
Cw_q    q     0 10f

* loads: baluns, couplers and gain stages
{FRONT_END}
.control
{CONTROL_HEAD}
{AC_BAND}
let hybrid_i = v(i)
let hybrid_q = v(q)
wrdata hybrid.txt hybrid_i hybrid_q
.endc
.end
"""


def chain_deck(header, netlist, vdd):
    """Baluns, couplers and gain stages from their gates to the VM gates, core as load.

    At states 0 and 4 a drive at both balun gates gives the forward gain, and
    a current into the VM tank gives what the tank feeds back to the gates.
    """
    control = [CONTROL_HEAD]
    for state in CHAIN_STATES:
        for run, drive, inject in (("drive", 1, 0), ("inject", 0, 1)):
            control += [alter_lines(state_modes(state), MAX_GAIN, vdd),
                        f"alter @vdrive_i[acmag] = {drive}",
                        f"alter @vdrive_q[acmag] = {drive}",
                        f"alter @iinject[acmag] = {inject}",
                        AC_BAND,
                        "let gate_i = v(vip)-v(vin)",
                        "let gate_q = v(vqp)-v(vqn)",
                        "let tank = v(t1p)-v(t1n)",
                        f"wrdata chain_{state}_{run}.txt gate_i gate_q tank",
                        "destroy all"]
    control = "\n".join(control)
    return preamble("chain", header, netlist) + f"""
* drive at both balun gates, on the hybrid's bias vb
Vdrive_i i vb dc 0 ac 1
Vdrive_q q vb dc 0 ac 1
Cw_i     i 0 10f
Cw_q     q 0 10f

{FRONT_END}
{CORE_AND_LOADS}
{line_ties(all_dump(), MAX_GAIN)}

.control
{control}
.endc
.end
"""


def vm_runs():
    """(name, driven half, modes) of every VM run: all dumped, then each segment plus and minus."""
    runs = []
    for half in HALVES:
        runs.append((f"vm_{half}_dump", half, all_dump()))
        for segment in SEGMENTS:
            for mode, label in ((PLUS, "plus"), (MINUS, "minus")):
                modes = all_dump()
                modes[(half, segment)] = mode
                runs.append((f"vm_{half}_{segment}_{label}", half, modes))
    return runs


def vga_runs():
    return [(f"vga_{code}", code) for code in range(8)]


def core_deck(header, netlist, vdd):
    """VM and VGA from an ideal drive at the VM gates, at the chain's own gate bias.

    Each VM run drives one half with the segments set one at a time, then
    drives a current into the VM tank with the gates held, which gives the
    tank's admittance with those lines. The VGA runs hold state 0 and step the
    gain code.
    """
    control = [CONTROL_HEAD]
    runs = [(name, half, modes, MAX_GAIN) for name, half, modes in vm_runs()] \
        + [(name, "i", state_modes(0), code) for name, code in vga_runs()]
    for name, half, modes, code in runs:
        drive_i, drive_q = (0.5, 0) if half == "i" else (0, 0.5)
        control += [alter_lines(modes, code, vdd),
                    f"alter @vdrive_ip[acmag] = {drive_i}",
                    f"alter @vdrive_in[acmag] = {drive_i}",
                    f"alter @vdrive_qp[acmag] = {drive_q}",
                    f"alter @vdrive_qn[acmag] = {drive_q}",
                    "alter @iinject[acmag] = 0",
                    AC_BAND,
                    "let gate = v(vip)-v(vin)" if half == "i" else "let gate = v(vqp)-v(vqn)",
                    "let tank = v(t1p)-v(t1n)",
                    "let output = v(rf_out)",
                    f"wrdata {name}.txt gate tank output",
                    "destroy all",
                    "alter @vdrive_ip[acmag] = 0",
                    "alter @vdrive_in[acmag] = 0",
                    "alter @vdrive_qp[acmag] = 0",
                    "alter @vdrive_qn[acmag] = 0",
                    "alter @iinject[acmag] = 1",
                    AC_BAND,
                    "let tank = v(t1p)-v(t1n)",
                    f"wrdata {name}_inject.txt tank",
                    "destroy all"]
    control = "\n".join(control)
    return preamble("core", header, netlist) + f"""
* A gain stage with idle inputs sets the VM gate bias, and the drive sits on it.
XREPLICA vbg vbg replica_p replica_n nbias vdd 0 gvs_gain
Creplica replica_p 0 100p
Vdrive_ip vip replica_p dc 0 ac 0.5
Vdrive_in vin replica_p dc 0 ac 0.5 180
Vdrive_qp vqp replica_p dc 0 ac 0
Vdrive_qn vqn replica_p dc 0 ac 0 180
Cw_vip vip 0 20f
Cw_vin vin 0 20f
Cw_vqp vqp 0 20f
Cw_vqn vqn 0 20f

{CORE_AND_LOADS}
{line_ties(all_dump(), MAX_GAIN)}

.control
{control}
.endc
.end
"""


INCLUDE_LINE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)


def chain_states_deck(header, netlist):
    """The phase bench's deck: the whole chain's 16 states at 2.2 GHz and maximum gain."""
    lines = (ROOT / "benches" / "phase.sp").read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = INCLUDE_LINE.match(line)
        if match and not Path(match[1]).is_absolute():
            line = f".include {ROOT / match[1]}"
        body.append(line)
    return f"* model: 16 states of the whole chain\n.include {header}\n.include {netlist}\n" \
        + "\n".join(body) + "\n"


# ----------------------------------------------------------------------------
# Mismatch runs
# ----------------------------------------------------------------------------

MISMATCH_SECTIONS = re.compile(
    r"^(\.lib\s+\S+corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib\s+)(\w+)\s*$",
    re.IGNORECASE | re.MULTILINE)


def mismatch_header(header_text, seed):
    """Header with the kit's mismatch sections and a fixed seed."""
    text, count = MISMATCH_SECTIONS.subn(lambda match: f"{match[1]}{match[2]}_mismatch",
                                         header_text)
    if count != 5:
        raise RuntimeError(f"header: found {count} of the five model sections that take "
                           "mismatch (MOSlv, MOShv, RES, CAP, HBT)")
    text, seeds = re.subn(r"\bseed=\d+", f"seed={seed}", text)
    if seeds != 1:
        raise RuntimeError("header: no single seed option to replace")
    return text


def mismatch_parameters(header, netlist, folder, vdd, jobs):
    """Block parameters of each fixed-seed mismatch run."""
    samples = []
    for run in range(MISMATCH_RUNS):
        seed = MISMATCH_SEED + run
        subfolder = folder / f"mismatch_{seed}"
        subfolder.mkdir(exist_ok=True)
        sample_header = subfolder / "header.spice"
        sample_header.write_text(mismatch_header(Path(header).read_text(), seed))
        decks = {"hybrid": hybrid_deck(sample_header, netlist),
                 "chain": chain_deck(sample_header, netlist, vdd),
                 "core": core_deck(sample_header, netlist, vdd)}
        tr.run_decks(decks, subfolder, jobs)
        samples.append(block_parameters(subfolder))
    return samples


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

def read_band(path, names):
    data = gm.read_wrdata(path, ["frequency"] + names, complex_names=names)
    frequency = np.real(data["frequency"])
    for name in names:
        if not np.all(np.isfinite(data[name])):
            raise ValueError(f"{path}: non-finite {name}")
    return frequency, data


def block_parameters(folder):
    """Model parameters from the block runs in folder."""
    frequency, hybrid = read_band(folder / "hybrid.txt", ["hybrid_i", "hybrid_q"])

    def band(name, vectors):
        points, data = read_band(folder / f"{name}.txt", vectors)
        if len(points) != len(frequency) or not np.allclose(points, frequency):
            raise ValueError(f"{name}: frequencies differ from the hybrid run")
        return data

    chain = {(state, run): band(f"chain_{state}_{run}", ["gate_i", "gate_q", "tank"])
             for state in CHAIN_STATES for run in ("drive", "inject")}
    core = {}
    for name in [run[0] for run in vm_runs()] + [run[0] for run in vga_runs()]:
        driven = band(name, ["gate", "tank", "output"])
        injected = band(f"{name}_inject", ["tank"])
        core[name] = {"gate": driven["gate"], "tank": driven["tank"],
                      "output": driven["output"], "impedance": injected["tank"]}
    return model.parameters_from_blocks(frequency, hybrid["hybrid_i"], hybrid["hybrid_q"],
                                        chain, core)


def main():
    header, netlist, folder = tr.signoff_paths()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    vdd = float(os.environ["SIGNOFF_VDD"])
    jobs = tr.parallel_jobs()

    # Block runs and the 16-state chain
    decks = {"states": chain_states_deck(header, netlist),
             "core": core_deck(header, netlist, vdd),
             "chain": chain_deck(header, netlist, vdd),
             "hybrid": hybrid_deck(header, netlist)}
    times = tr.run_decks(decks, folder, jobs)
    for name, (wall, cpu) in times.items():
        print(f"run {name}: {wall:.1f} s wall, {cpu:.1f} s CPU")

    parameters = block_parameters(folder)

    # Mismatch of the blocks, typical corner only
    if corner == MISMATCH_CORNER:
        samples = mismatch_parameters(header, netlist, folder, vdd, jobs)
        parameters.mismatch = model.mismatch_deviations(parameters, samples)
        for key, value in parameters.mismatch.items():
            print(f"sigma_{key} = {value:.4g}")

    path = folder / "model_parameters.json"
    model.write_parameters(parameters, path)
    shifter = model.VectorShifter.from_file(path)

    # Transistors against the model, 2.2 GHz and maximum gain
    records = gm.read_records(folder / "states.log", "s21", 4)
    transistors = phase.figures(records)["rms_phase_err_deg"]
    predicted = shifter.rms_phase_error_deg(model.CARRIER_HZ, MAX_GAIN)
    print(f"transistor_rms_phase_err_deg = {transistors:.4g}")
    print(f"model_rms_phase_err_deg = {predicted:.4g}")
    print(f"phase_agreement_deg = {abs(predicted - transistors):.4g}")

    # Records of the model
    for figure, value in shifter.figures().items():
        print(f"{figure} = {value:.4g}")

    if corner == MISMATCH_CORNER:
        spread = shifter.spread(SPREAD_SAMPLES, SPREAD_SEED)
        np.savetxt(folder / "model_spread.txt", spread, fmt="%.6f",
                   header=f"RMS phase error in deg of {SPREAD_SAMPLES} mismatch draws, "
                          f"seed {SPREAD_SEED}, 2.2 GHz, maximum gain (written by benches/model.py)")
        print(f"spread_mean_rms_phase_err_deg = {spread.mean():.4g}")
        print(f"spread_max_rms_phase_err_deg = {spread.max():.4g}")
        print(f"spread_sigma_rms_phase_err_deg = {spread.std():.4g}")

    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
