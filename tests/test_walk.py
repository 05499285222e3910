# ----------------------------------------------------------------------------
# test_walk.py   known answers and bad inputs for the walk bench
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from benches import walk as walk_run
from gvs import settle
from gvs import tran as tr
from gvs.post import walk

EMF = 0.02


def ideal_phasors(amplitude=0.04, offset_deg=30.0, drop_db=18.1):
    states = amplitude * np.exp(1j * np.radians(offset_deg + 22.5 * np.arange(16)))
    return np.append(states, states[-1] * 10.0 ** (-drop_db / 20.0))


# ----------------------------------------------------------------------------
# Control mapping
# ----------------------------------------------------------------------------

def test_weights_invert_for_upper_codes():
    assert walk.weights(2) == (9, 9)
    assert walk.weights(8) == (-13, 0)
    assert walk.weights(12) == (0, -13)
    assert walk.weights(15) == (12, -5)


def test_unit_lines_follow_segments():
    assert walk.unit_lines(9) == ["plus"] * 9 + ["dump"] * 4
    assert walk.unit_lines(-5) == ["minus"] * 5 + ["dump"] * 8
    assert walk.unit_lines(0) == ["dump"] * 13
    assert walk.unit_lines(-13) == ["minus"] * 13


def test_changed_tails_of_sign_step():
    expected = [f"ti{unit}" for unit in range(9)] + [f"tq{unit}" for unit in range(9)]
    assert walk.changed_tails(2, 10) == expected


def test_changed_tails_of_small_step():
    assert walk.changed_tails(0, 1) == ["ti12", "tq0", "tq1", "tq2", "tq3", "tq4"]
    assert walk.changed_tails(1, 0) == ["ti12", "tq0", "tq1", "tq2", "tq3", "tq4"]
    assert walk.changed_tails(5, 5) == []


@pytest.mark.parametrize("code", [-1, 16, 2.0, "3"])
def test_weights_reject_bad_codes(code):
    with pytest.raises(ValueError):
        walk.weights(code)


# ----------------------------------------------------------------------------
# Window measures
# ----------------------------------------------------------------------------

def test_window_mean_of_ramp_on_uneven_grid():
    rng = np.random.default_rng(7)
    t = np.concatenate(([0.0], np.sort(rng.uniform(0.0, 1.0, 50)), [1.0]))
    assert walk.window_mean(t, 3.0 + 2.0 * t, 0.2, 0.7) == pytest.approx(3.9, rel=1e-12)


def test_window_mean_of_whole_cycles():
    t = np.linspace(0.0, 4e-9, 4001)
    x = 0.7 + np.sin(2.0 * math.pi * 2.2e9 * t)
    assert walk.window_mean(t, x, 1e-9, 1e-9 + 5 / 2.2e9) == pytest.approx(0.7, abs=1e-5)


def test_supply_power_known_answer_and_sign():
    t = np.linspace(0.0, 10e-9, 101)
    drawn = np.full(t.size, -28e-3)
    assert walk.supply_power_mw(t, drawn, 1.2, 2e-9, 8e-9) == pytest.approx(33.6, rel=1e-12)
    assert walk.supply_power_mw(t, -drawn, 1.2, 2e-9, 8e-9) == pytest.approx(-33.6, rel=1e-12)


def test_supply_power_averages_only_its_window():
    t = np.linspace(0.0, 10e-9, 1001)
    current = np.where(t < 5e-9, -10e-3, -30e-3)
    assert walk.supply_power_mw(t, current, 1.0, 6e-9, 9e-9) == pytest.approx(30.0, rel=1e-9)
    assert walk.supply_power_mw(t, current, 1.0, 1e-9, 4e-9) == pytest.approx(10.0, rel=1e-9)


@pytest.mark.parametrize("window", [(3e-9, 2e-9), (-1e-9, 2e-9), (2e-9, 11e-9), (1e-9, math.nan)])
def test_window_mean_rejects_bad_windows(window):
    t = np.linspace(0.0, 10e-9, 11)
    with pytest.raises(ValueError):
        walk.window_mean(t, np.ones(t.size), *window)


def test_window_mean_rejects_bad_data():
    t = np.linspace(0.0, 10e-9, 11)
    with pytest.raises(ValueError, match="samples"):
        walk.window_mean(t, np.ones(10), 1e-9, 2e-9)
    with pytest.raises(ValueError, match="NaN"):
        walk.window_mean(t, np.where(t > 5e-9, math.nan, 1.0), 1e-9, 2e-9)
    with pytest.raises(ValueError, match="increasing"):
        walk.window_mean(t[::-1], np.ones(t.size), 1e-9, 2e-9)
    with pytest.raises(ValueError, match="vdd"):
        walk.supply_power_mw(t, np.ones(t.size), 0.0, 1e-9, 2e-9)


def step_case(first_dip, second_dip):
    t = np.linspace(0.0, 20e-9, 2001)
    common = np.full(t.size, 1.1)
    common[(t > 12e-9) & (t < 13e-9)] = 1.05
    tails = [np.full(t.size, 0.40), np.full(t.size, 0.40)]
    tails[0][(t > 11e-9) & (t < 11.5e-9)] = first_dip
    tails[1][(t > 11e-9) & (t < 11.5e-9)] = second_dip
    tails[1][t < 5e-9] = 0.01
    return t, tails, common


def test_step_extremes_known_answer_both_orders():
    for first, second in ((0.30, 0.25), (0.25, 0.30)):
        t, tails, common = step_case(first, second)
        tail_min, deviation = walk.step_extremes(t, tails, common, (2e-9, 8e-9), (10e-9, 18e-9))
        assert tail_min == pytest.approx(0.25)
        assert deviation == pytest.approx(50.0, rel=1e-9)


def test_step_extremes_rejects_bad_input():
    t, tails, common = step_case(0.3, 0.25)
    with pytest.raises(ValueError, match="no tail"):
        walk.step_extremes(t, [], common, (2e-9, 8e-9), (10e-9, 18e-9))
    with pytest.raises(ValueError, match="outside"):
        walk.step_extremes(t, tails, common, (2e-9, 8e-9), (10e-9, 30e-9))
    with pytest.raises(ValueError, match="samples"):
        walk.step_extremes(t, [tails[0][:-1]], common, (2e-9, 8e-9), (10e-9, 18e-9))


# ----------------------------------------------------------------------------
# Classifier
# ----------------------------------------------------------------------------

def test_classify_ideal_walk():
    errors, gains, landed = walk.classify_walk(ideal_phasors(), EMF)
    assert landed.all()
    assert np.allclose(errors, 0.0, atol=1e-9)
    assert gains[0] == pytest.approx(20.0 * math.log10(4.0), abs=1e-9)
    assert gains[16] == pytest.approx(gains[15] - 18.1, abs=1e-9)


def test_classify_catches_reversed_phase_steps():
    phasors = ideal_phasors()
    phasors = np.conj(phasors)
    _, _, landed = walk.classify_walk(phasors, EMF)
    assert landed.tolist() == [k in (0, 8, 16) for k in range(17)]


@pytest.mark.parametrize("error_deg, expected", [(11.0, True), (11.5, False), (-11.5, False)])
def test_classify_phase_window(error_deg, expected):
    phasors = ideal_phasors()
    phasors[5] *= np.exp(1j * np.radians(error_deg))
    errors, _, landed = walk.classify_walk(phasors, EMF)
    assert errors[5] == pytest.approx(error_deg, abs=1e-9)
    assert landed[5] == expected
    assert landed.sum() == 16 + expected


@pytest.mark.parametrize("step_db, expected", [(1.4, True), (1.7, False), (-1.7, False)])
def test_classify_gain_window(step_db, expected):
    phasors = ideal_phasors()
    phasors[9] *= 10.0 ** (step_db / 20.0)
    _, _, landed = walk.classify_walk(phasors, EMF)
    assert landed[9] == expected


@pytest.mark.parametrize("drop_db, rotate_deg, expected",
                         [(16.0, 0.0, True), (14.0, 0.0, False), (21.5, 0.0, False),
                          (18.1, 10.0, True), (18.1, 12.0, False), (-18.1, 0.0, False)])
def test_classify_gain_code_zero(drop_db, rotate_deg, expected):
    phasors = ideal_phasors(drop_db=drop_db)
    phasors[16] *= np.exp(1j * np.radians(rotate_deg))
    errors, _, landed = walk.classify_walk(phasors, EMF)
    assert errors[16] == pytest.approx(rotate_deg, abs=1e-9)
    assert landed[16] == expected
    assert landed[:16].all()


def test_classify_rejects_bad_input():
    phasors = ideal_phasors()
    with pytest.raises(ValueError, match="17"):
        walk.classify_walk(phasors[:16], EMF)
    with pytest.raises(ValueError, match="NaN"):
        walk.classify_walk(np.where(np.arange(17) == 3, np.nan, phasors), EMF)
    with pytest.raises(ValueError, match="no output"):
        walk.classify_walk(np.where(np.arange(17) == 3, 0.0, phasors), EMF)
    with pytest.raises(ValueError, match="source_emf"):
        walk.classify_walk(phasors, 0.0)


# ----------------------------------------------------------------------------
# Runs and stimulus
# ----------------------------------------------------------------------------

def test_chunks_reach_every_state_from_its_neighbour():
    plans = walk_run.chunks()
    counted = [role for loads in plans.values() for *_, role in loads if isinstance(role, int)]
    assert sorted(counted) == list(range(17))
    hold = plans.pop("hold")
    assert [(phase, gain, role) for phase, gain, role in hold] == [(0, 7, "reference"),
                                                                   (8, 7, "hold")]
    assert walk_run.HOLD_HIGH >= 50e-9
    assert walk_run.HOLD_SETTLE + walk_run.WINDOW < walk_run.HOLD_HIGH
    for loads in plans.values():
        for phase, gain, role in loads:
            if isinstance(role, int):
                assert (phase, gain) == walk_run.STATES[role]
        first, second = loads[0], loads[1]
        if first[2] == "preload":
            assert (first[0], first[1]) == walk_run.STATES[second[2] - 1]
        else:
            assert first[2] == 0
    step = plans["walk0"][-2:]
    assert [(phase, role) for phase, _, role in step] == [(2, "reference"), (10, "step")]


def test_walk_windows_sit_between_strobes():
    assert walk_run.LOAD_HIGH < walk_run.CODE_DELAY < walk_run.SETTLE
    assert walk_run.SETTLE + walk_run.WINDOW < walk_run.LOAD_PERIOD
    assert walk_run.WINDOW * walk_run.DRIVE_HZ == pytest.approx(8.0)
    image = settle.bilinear_hz(walk_run.DRIVE_HZ, walk_run.MAX_STEP)
    assert image == pytest.approx(tr.CARRIER_HZ, rel=1e-12)


def test_walk_deck_moves_the_drive():
    deck = walk_run.chunk_deck("walk0", walk_run.chunks()["walk0"], Path("/h.spice"),
                               Path("/n.spice"), ["time", "v(rf_out)"])
    assert f" rf_hz={walk_run.DRIVE_HZ:.12g}\n" in deck
    assert f" 0 {walk_run.MAX_STEP:.6g}\n" in deck


def test_transient_deck_keeps_the_bench_drive_by_default():
    plain = tr.transient_deck("t", Path("/h"), Path("/n"), "", 1e-9, "o.txt", ["time", "v(a)"])
    assert ".param ripple=0 rf_emf=0.02 rf_hz=2200000000\n" in plain
    assert ".options klu method=trap reltol=1e-3\n" in plain
    moved = tr.transient_deck("t", Path("/h"), Path("/n"), "", 1e-9, "o.txt", ["time", "v(a)"],
                              carrier_hz=2.1e9, options="trtol=70")
    assert " rf_hz=2100000000\n" in moved
    assert ".options klu method=trap reltol=1e-3 trtol=70\n" in moved
    with pytest.raises(ValueError, match="positive"):
        tr.transient_deck("t", Path("/h"), Path("/n"), "", 1e-9, "o.txt", ["time"],
                          carrier_hz=0.0)


def test_top_bench_source_takes_the_frequency_parameter():
    text = (tr.ROOT / tr.INCLUDES[-1]).read_text()
    assert "sin(0 {rf_emf} {rf_hz})" in text
    assert "rf_hz=2200000000" in tr.held_deck("t", Path("/h"), Path("/n"), ["op"])


def test_transient_deck_runs_in_turn():
    deck = tr.transient_deck("t", Path("/h"), Path("/n"), "", 1e-9,
                             [(["alter va dc = 1"], "a.txt"), ([], "b.txt")], ["time", "v(a)"])
    control = deck[deck.index(".control"):]
    assert control.count("tran 10p 1e-09 0 2e-11") == 2 and control.count("destroy all") == 1
    assert (control.index("alter va dc = 1") < control.index("wrdata a.txt v(a)")
            < control.index("destroy all") < control.index("wrdata b.txt v(a)"))
    with pytest.raises(ValueError, match="no run"):
        tr.transient_deck("t", Path("/h"), Path("/n"), "", 1e-9, [], ["time"])


def test_phase_bits_hold_the_phase():
    text = tr.input_sources(0.5e-9, [1.5e-9], 1e-9, [(0.0, 0, 7)], shape="tanh", phase_bits=True)
    assert "Bph2_drive ph2_drive 0 V = {vdd}*v(ph2_bit)\nVph2_bit ph2_bit 0 dc 0" in text
    assert "Bg1_drive g1_drive 0 V = {vdd}" in text
    with pytest.raises(ValueError, match="holds the phase"):
        tr.input_sources(0.5e-9, [1.5e-9], 1e-9, [(0.0, 0, 7), (3e-9, 1, 7)], phase_bits=True)
    assert tr.phase_alters(9) == ["alter vph3_bit dc = 1", "alter vph2_bit dc = 0",
                                  "alter vph1_bit dc = 0", "alter vph0_bit dc = 1"]
    with pytest.raises(ValueError, match="out of range"):
        tr.phase_alters(16)


def test_window_phasor_known_answer():
    step = walk_run.MAX_STEP
    t = np.arange(0.0, 12e-9, step)
    v = 0.15 * np.cos(2 * math.pi * walk_run.DRIVE_HZ * t - math.radians(70.0)) + 0.6
    phasor, uniform = walk_run.window_phasor(t, v, 4e-9)
    assert abs(phasor) == pytest.approx(0.15, rel=1e-3)
    assert math.degrees(np.angle(phasor)) == pytest.approx(-70.0, abs=0.02)
    assert uniform == 1.0

    # steps cut in half over part of the window
    uneven = np.sort(np.concatenate((t, t[(t > 5e-9) & (t < 6e-9)] + 0.5 * step)))
    v = 0.15 * np.cos(2 * math.pi * walk_run.DRIVE_HZ * uneven - math.radians(70.0))
    phasor, uniform = walk_run.window_phasor(uneven, v, 4e-9)
    assert abs(phasor) == pytest.approx(0.15, rel=1e-3)
    assert 0.0 < uniform < 1.0


def test_window_phasor_rejects_bad_data():
    t = np.arange(0.0, 12e-9, walk_run.MAX_STEP)
    v = np.cos(2 * math.pi * walk_run.DRIVE_HZ * t)
    with pytest.raises(ValueError, match="outside"):
        walk_run.window_phasor(t, v, 10e-9)
    garbled = v.copy()
    garbled[300] = np.nan
    with pytest.raises(ValueError):
        walk_run.window_phasor(t, garbled, 4e-9)
    with pytest.raises(ValueError, match="length"):
        walk_run.window_phasor(t, v[:-1], 4e-9)


def test_pwl_ramps_at_each_change():
    text = tr.pwl(0, [(1e-9, 1), (3e-9, 1), (5e-9, 0)])
    assert text == "pwl(0 0 1e-09 0 1.1e-09 {vdd} 5e-09 {vdd} 5.1e-09 0)"
    assert tr.pwl(1, []) == "{vdd}"
    with pytest.raises(ValueError, match="edge"):
        tr.pwl(0, [(1e-9, 1), (1.05e-9, 0)])
    with pytest.raises(ValueError, match="0 or 1"):
        tr.pwl(0, [(1e-9, 2)])


def test_input_sources_set_code_bits():
    text = tr.input_sources(0.5e-9, [1.5e-9], 1e-9, [(0.0, 10, 7), (3e-9, 5, 0)])
    lines = dict(line.split(" ", 1) for line in text.splitlines())
    assert lines["Vph3_drive"] == "ph3_drive 0 pwl(0 {vdd} 3e-09 {vdd} 3.1e-09 0)"
    assert lines["Vph0_drive"] == "ph0_drive 0 pwl(0 0 3e-09 0 3.1e-09 {vdd})"
    assert lines["Vg1_drive"] == "g1_drive 0 pwl(0 {vdd} 3e-09 {vdd} 3.1e-09 0)"
    assert lines["Vload_drive"] == "load_drive 0 pwl(0 0 1.5e-09 0 1.6e-09 {vdd} 2.5e-09 {vdd} 2.6e-09 0)"
    with pytest.raises(ValueError, match="time 0"):
        tr.input_sources(0.5e-9, [1.5e-9], 1e-9, [(1e-9, 10, 7)])


def test_parallel_jobs_from_environment():
    assert tr.parallel_jobs({}) == 4
    assert tr.parallel_jobs({tr.JOBS_VARIABLE: "3"}) == 3
    for text in ("0", "-2", "two", ""):
        with pytest.raises(RuntimeError):
            tr.parallel_jobs({tr.JOBS_VARIABLE: text})


def test_log_faults(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Using KLU as Direct Linear Solver\nNo. of Data Rows : 5\n")
    assert tr.log_faults(log) == []
    log.write_text("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")
    assert len(tr.log_faults(log)) == 1
    log.write_text("Error on line 12 or its substitute:\n")
    assert len(tr.log_faults(log)) == 1
    assert tr.log_faults(tmp_path / "absent.log") != []


def test_missing_cells_names_undefined_leaves(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* empty\n")
    missing = tr.missing_cells(netlist)
    assert {"gvs_core", "gvs_tank", "ind_q10", "sg13g2_inv_8", "sg13g2_dfrbpq_1"} <= set(missing)
    assert "gvs_rf" not in missing
    netlist.write_text(".subckt gvs_core vip vin\n+ vdd vss\n.ends\n.SUBCKT sg13g2_inv_8 Y A VDD VSS\n.ends\n")
    missing_now = tr.missing_cells(netlist)
    assert "gvs_core" not in missing_now and "sg13g2_inv_8" not in missing_now
    assert len(missing_now) == len(missing) - 2


# ----------------------------------------------------------------------------
# Make-before-break timing and the held-load change
# ----------------------------------------------------------------------------

def test_changed_lines_of_sign_steps():
    incoming, outgoing = walk.changed_lines(0, 8)
    assert incoming == ["i_minus_0", "i_minus_1", "i_minus_2", "i_minus_3"]
    assert outgoing == ["i_plus_0", "i_plus_1", "i_plus_2", "i_plus_3"]
    assert walk.changed_lines(8, 0) == (outgoing, incoming)
    incoming, outgoing = walk.changed_lines(2, 10)
    assert incoming == ["i_minus_0", "i_minus_1", "q_minus_0", "q_minus_1"]
    assert walk.changed_lines(5, 5) == ([], [])


def _ramp(t, start, stop, rising, vdd=1.2):
    fraction = np.clip((t - start) / (stop - start), 0.0, 1.0)
    return vdd * (fraction if rising else 1.0 - fraction)


def test_release_timing_known_answer():
    t = np.linspace(0.0, 10e-9, 10001)
    edge = 1e-9
    fast_in, slow_in = _ramp(t, 1.2e-9, 1.7e-9, True), _ramp(t, 1.2e-9, 2.2e-9, True)
    early_out, late_out = _ramp(t, 3.0e-9, 3.5e-9, False), _ramp(t, 4.0e-9, 4.5e-9, False)
    arrive, release, ratio = walk.release_timing(t, [fast_in, slow_in], [late_out, early_out],
                                                 1.2, edge)
    assert arrive == pytest.approx(1.13e-9, rel=1e-3)
    assert release == pytest.approx(2.035e-9, rel=1e-3)
    assert ratio == pytest.approx(2.035 / 1.13, rel=1e-3)
    swapped = walk.release_timing(t, [slow_in, fast_in], [early_out, late_out], 1.2, edge)
    assert swapped == pytest.approx((arrive, release, ratio))


def test_release_timing_held_line_and_bad_input():
    t = np.linspace(0.0, 10e-9, 1001)
    rising = _ramp(t, 1.2e-9, 1.7e-9, True)
    held = np.full_like(t, 1.2)
    arrive, release, ratio = walk.release_timing(t, [rising], [held], 1.2, 1e-9)
    assert release == math.inf and ratio == math.inf
    with pytest.raises(ValueError):
        walk.release_timing(t, [np.zeros_like(t)], [held], 1.2, 1e-9)
    with pytest.raises(ValueError):
        walk.release_timing(t, [], [held], 1.2, 1e-9)
    with pytest.raises(ValueError):
        walk.release_timing(t, [rising[:-1]], [held], 1.2, 1e-9)
    garbled = rising.copy()
    garbled[500] = np.nan
    with pytest.raises(ValueError):
        walk.release_timing(t, [garbled], [held], 1.2, 1e-9)


def test_phasor_offset_known_answer():
    phase, gain = walk.phasor_offset(2.0 * np.exp(1j * np.radians(30.0)), 1.0)
    assert phase == pytest.approx(30.0) and gain == pytest.approx(6.0206, abs=1e-4)
    phase, gain = walk.phasor_offset(1.0, 2.0 * np.exp(1j * np.radians(30.0)))
    assert phase == pytest.approx(-30.0) and gain == pytest.approx(-6.0206, abs=1e-4)
    with pytest.raises(ValueError):
        walk.phasor_offset(0.0, 1.0)


def test_run_decks_times_and_failures(tmp_path):
    good = "* rc\nV1 a 0 1\nR1 a b 1k\nC1 b 0 1p\n.control\ntran 1n 10n\n.endc\n.end\n"
    bad = "* broken\n.include no_such_file.spice\nV1 a 0 1\n.control\ntran 1n 10n\n.endc\n.end\n"
    times = tr.run_decks({"good": good}, tmp_path, 1)
    wall, cpu = times["good"]
    assert wall > 0.0 and 0.0 <= cpu
    with pytest.raises(RuntimeError, match="broken_run"):
        tr.run_decks({"broken_run": bad}, tmp_path, 1)
