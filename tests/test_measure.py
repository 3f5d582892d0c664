import math

import numpy as np
import pytest

import measure
import steps

F0 = measure.F0


def sine(amplitude, degrees, start=0.0, stop=40e-9, points=8001, jitter=False):
    time = np.linspace(start, stop, points)
    if jitter:  # uneven steps, as a SPICE run gives
        time[1:-1] += np.random.default_rng(7).uniform(-0.3, 0.3, points - 2) * (time[1] - time[0])
    return time, amplitude * np.cos(2 * math.pi * F0 * time + math.radians(degrees))


# PHASORS

def test_phasor_amplitude_and_phase_on_uneven_steps():
    time, value = sine(1.7, 40.0, jitter=True)
    found = measure.phasor(time, value, 5e-9, 5e-9 + 20 / F0)
    assert abs(found) == pytest.approx(1.7, rel=2e-3)
    assert math.degrees(np.angle(found)) == pytest.approx(40.0, abs=0.2)


def test_phasor_window_outside_the_run_fails():
    time, value = sine(1.0, 0.0, stop=10e-9)
    with pytest.raises(measure.MeasureError):
        measure.phasor(time, value, 5e-9, 15e-9)


def test_power_of_one_volt_into_fifty_ohm_is_ten_dbm():
    assert measure.power_dbm(1.0) == pytest.approx(10.0, abs=1e-9)
    assert measure.power_dbm(2.0) == pytest.approx(10.0 + 20 * math.log10(2), abs=1e-9)


def test_relative_phase_sign_and_wrap():
    assert measure.relative_phase(np.exp(-1j * math.radians(30)), 1.0) == pytest.approx(-30.0)
    assert measure.relative_phase(np.exp(1j * math.radians(170)), np.exp(-1j * math.radians(170))) == pytest.approx(-20.0)


# ENTRY STEPS

def entry(time, amplitude, drift):
    phase = np.where(time < 10e-9 + 5 / F0, 0.0, drift)
    return amplitude * np.cos(2 * math.pi * F0 * time + np.radians(phase))


def test_entry_figures_power_and_drift():
    time = np.linspace(0, 30e-9, 12001)
    drive = np.cos(2 * math.pi * F0 * time)
    figures = measure.entry_figures(time, entry(time, 1.0, 8.0), drive, 10e-9)
    assert figures["pout_dbm"] == pytest.approx(10.0, abs=0.05)
    assert figures["drift_deg"] == pytest.approx(8.0, abs=0.3)


def test_steps_counts_an_entry_that_does_not_rise_in_either_order():
    low, high = {"pout_dbm": -15.0, "drift_deg": 0.1}, {"pout_dbm": 15.0, "drift_deg": 0.1}
    rising = {0: low, 62: {"pout_dbm": 14.0, "drift_deg": 0.1}, 63: high}
    falling = {0: low, 62: {"pout_dbm": 15.5, "drift_deg": 0.1}, 63: high}
    assert measure.steps_figures(rising) == {"range_db": 30.0, "bad_entries": 0, "bad": []}
    assert measure.steps_figures(falling)["bad"] == [63]


def test_steps_counts_an_unlocked_entry():
    figures = {0: {"pout_dbm": -15.0, "drift_deg": 6.0}, 63: {"pout_dbm": 15.0, "drift_deg": 0.0}}
    assert measure.steps_figures(figures)["bad"] == [0]


def test_steps_without_the_lowest_entry_fails():
    with pytest.raises(measure.MeasureError):
        measure.steps_figures({63: {"pout_dbm": 15.0, "drift_deg": 0.0}})


def test_steps_parts_keep_each_order_pair_in_one_part():
    entries = [63, 62, 54, 53] + list(range(46, -1, -1))
    parts = steps.split(entries, most=17)
    assert [part[0] for part in parts] == [63, 33, 16]
    assert parts[0][-2:] == [34, 33] and parts[1][-2:] == [17, 16]
    assert sorted({entry for part in parts for entry in part}, reverse=True) == entries
    for part in parts:
        for upper, lower in zip(part, part[1:]):
            assert upper > lower
    assert [len(part) for part in steps.split(list(range(20, -1, -1)), most=17)] == [12, 10]


def test_steps_slots_hold_the_window_after_the_settling():
    loads, stop = steps.schedule([63, 62, 54, 53])
    for load, end, settle in zip(loads, loads[1:] + [stop], [steps.JUMP_SETTLE, steps.SETTLE, steps.JUMP_SETTLE, steps.SETTLE]):
        assert (end - load) / steps.CLOCK == pytest.approx(round((end - load) / steps.CLOCK))
        assert end - load >= steps.FACTOR * settle + steps.WINDOW_PERIODS / F0
    assert loads[0] == steps.FIRST_LOAD


def test_steps_judge_each_pair_in_its_own_part():
    values = lambda pout: {"pout_dbm": pout, "drift_deg": 0.1}  # noqa: E731
    upper = {63: values(15.0), 34: values(5.0), 33: values(4.0)}
    lower = {33: values(4.2), 32: values(4.1), 0: values(-15.0)}
    merged, range_db, bad = steps.judge([upper, lower])
    assert range_db == pytest.approx(30.0) and bad == [] and merged[33]["pout_dbm"] == 4.0
    lower[32] = values(4.3)
    assert steps.judge([upper, lower])[2] == [33]


def test_entry_list_reads_back_and_refuses_a_bad_one(tmp_path):
    path = tmp_path / "steps_entries.spice"
    path.write_text("* Generated\n* entries: 63 62 9 0\n")
    assert measure.read_entries(path) == [63, 62, 9, 0]
    for text in ("* entries: 63 9 62 0\n", "* entries: 63 64 0\n", "* nothing\n", "* entries: 63 0\n* entries: 63 0\n"):
        path.write_text(text)
        with pytest.raises(measure.MeasureError):
            measure.read_entries(path)
    with pytest.raises(measure.MeasureError):
        measure.read_entries(tmp_path / "none.spice")


def test_settling_of_a_known_step():
    time = np.linspace(0, 40e-9, 20001)
    load = 5e-9
    envelope = np.where(time < load, 2.0, 1 + np.exp(-(time - load) / 1e-9))
    found = measure.settling(time, envelope * np.cos(2 * math.pi * F0 * time), np.cos(2 * math.pi * F0 * time), load, 25e-9,
                             db_limit=0.05, degree_limit=5.0)
    # within 0.05 dB once exp(-t/tau) < 10^(0.05/20) - 1, at t = 5.05 tau, to the next whole period
    assert found == pytest.approx(5.05e-9, abs=1.2e-9)


def test_settling_that_moves_in_its_window_fails():
    time = np.linspace(0, 40e-9, 20001)
    envelope = 1 + 0.1 * time / 40e-9  # 0.19 dB over the last eight periods
    with pytest.raises(measure.MeasureError):
        measure.settling(time, envelope * np.cos(2 * math.pi * F0 * time), np.cos(2 * math.pi * F0 * time), 5e-9, 40e-9,
                         db_limit=0.05, degree_limit=5.0)


# WAKE

def test_wake_time_of_a_known_envelope():
    time = np.linspace(0, 200e-9, 100001)
    enable = 20e-9
    envelope = np.where(time < enable, 0.0, 1 - np.exp(-(time - enable) / 10e-9))
    output = envelope * np.cos(2 * math.pi * F0 * time)
    drive = np.cos(2 * math.pi * F0 * time)
    found = measure.wake_time(time, output, drive, enable)
    # within 1 dB once 1 - exp(-t/tau) > 10^(-1/20), at t = 2.22 tau, to the next whole period
    assert found == pytest.approx(22.2e-9, abs=1.2e-9)


def test_wake_time_sees_a_late_phase_step():
    time = np.linspace(0, 200e-9, 100001)
    phase = np.where(time < 60e-9, math.radians(10), 0.0)
    found = measure.wake_time(time, np.cos(2 * math.pi * F0 * time + phase), np.cos(2 * math.pi * F0 * time), 20e-9)
    assert found == pytest.approx(40e-9, abs=1.2e-9)


def test_wake_that_never_locks_fails():
    time = np.linspace(0, 100e-9, 50001)
    output = np.cos(2 * math.pi * (F0 + 3e6) * time)
    with pytest.raises(measure.MeasureError):
        measure.wake_time(time, output, np.cos(2 * math.pi * F0 * time), 10e-9)


# STRESS

def overshoot(width):
    """A node at 1.90 V that overshoots by 100 mV for `width` seconds."""
    time = np.linspace(0, 1e-9, 20001)
    return time, np.where((time > 0.4e-9) & (time < 0.4e-9 + width), 2.00, 1.90)


def test_thirty_picosecond_overshoot_passes_a_thin_device():
    time, value = overshoot(30e-12)
    assert measure.worst_margin(time, [("m1", value)], 1.98)[0] == pytest.approx(-0.02)
    margin, _ = measure.worst_margin(time, [("m1", value)], 1.98, 50e-12)
    assert margin == pytest.approx(1.98 - (1.90 + 0.10 * 30 / 50), abs=1e-3)


def test_sustained_overshoot_fails_a_thin_device():
    time, value = overshoot(300e-12)
    margin, _ = measure.worst_margin(time, [("m1", value)], 1.98, 50e-12)
    assert margin == pytest.approx(-0.02, abs=1e-3)


def test_worst_margin_names_the_worst_in_both_orders():
    time = np.linspace(0, 1e-9, 101)
    small, large = ("a", np.full_like(time, 3.0)), ("b", np.full_like(time, -4.5))
    assert measure.worst_margin(time, [small, large], 5.0) == (pytest.approx(0.5), "b")
    assert measure.worst_margin(time, [large, small], 5.0) == (pytest.approx(0.5), "b")


def test_worst_margin_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst_margin(np.linspace(0, 1, 3), [], 5.0)


# FILES

def test_wrdata_reads_named_columns(tmp_path):
    path = tmp_path / "w.dat"
    path.write_text(" time v(sec) \n 0 1\n 1e-9 2\n 2e-9 3\n")
    waves = measure.read_wrdata(path)
    assert list(waves["v(sec)"]) == [1, 2, 3]


@pytest.mark.parametrize("text", ["", " time v(sec)\n 0 1\n 1e-9\n 2e-9 3\n", " time v(sec)\n 0 1\n 1e-9 x\n 2e-9 3\n",
                                  " time v(sec)\n 0 1\n 0 2\n 2e-9 3\n"])
def test_garbled_wrdata_fails(tmp_path, text):
    path = tmp_path / "w.dat"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "none.dat")


def test_a_command_bench_deck_sets_the_trim_search_step(tmp_path):
    template = tmp_path / "bench.sp"
    template.write_text("title line\nr1 a 0 1\n.control\ntran $trim_step $tstop $save_from $trim_step\n.endc\n.end\n")
    steps.write_deck(tmp_path / "run", template, "header.spice", "cells.spice", "10p", ["* part lines"])
    lines = (tmp_path / "run/part.sp").read_text().splitlines()
    assert lines[0] == "title line"
    assert lines.index("set trim_step = 10p") < lines.index("* part lines") < lines.index("tran $trim_step $tstop $save_from $trim_step")


def test_a_deck_without_the_trim_search_transient_fails(tmp_path):
    template = tmp_path / "bench.sp"
    template.write_text("title line\n.control\ntran 5p 10n\n.endc\n.end\n")
    with pytest.raises(measure.MeasureError, match="trim_step"):
        steps.write_deck(tmp_path / "run", template, "header.spice", "cells.spice", "10p")
