import math

import numpy as np
import pytest

import measure
import model

F0 = measure.F0


def table():
    entries = [(code, 0) for code in range(1, 43)]
    entries += [(40, 1), (41, 1), (42, 1)] + [(code, 2) for code in range(40, 54)] + [(49, 3), (51, 3), (55, 3), (60, 3), (63, 3)]
    return entries


# TABLE AND SLOTS

def test_the_table_record_is_read(tmp_path):
    path = tmp_path / "table.csv"
    path.write_text("entry,code,tail,tt_pout_dbm\n" + "".join(f"{entry},{code},{tail},0\n" for entry, (code, tail) in enumerate(table())))
    assert model.read_table(path) == table()


@pytest.mark.parametrize("text", ["entry,code,tail\n0,1,0\n", "entry,code,tail\n" + "".join(f"{entry},x,0\n" for entry in range(64))])
def test_a_short_or_garbled_table_fails(tmp_path, text):
    path = tmp_path / "table.csv"
    path.write_text(text)
    with pytest.raises(model.ModelError):
        model.read_table(path)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(model.ModelError, match="missing"):
        model.read_table(tmp_path / "none.csv")


def test_the_compared_entries_hold_the_top_and_the_middle_of_each_tail_level():
    compared = model.compare_entries(table())
    assert len(compared) == 8 and 63 in compared
    assert 43 in compared and 61 in compared  # middles of tail levels 01 and 11
    assert not set(compared) & set(model.fit_entries(table(), compared))


def test_a_corner_run_holds_what_k_needs_and_a_sample_what_the_fit_needs():
    corner, compared, fitted = model.plan(table())
    sample, _, _ = model.plan(table(), corner=False)
    kinds = {(slot["kind"], slot["code"], slot["tail"]) for slot in corner}
    assert {("po", 0, level) for level in (1, 2, 3)} <= kinds
    assert {("array", code, 0) for code, tail in table() if tail} <= kinds
    assert {(slot["code"], slot["tail"]) for slot in sample if slot["use"] == "fit"} == \
        {(slot["code"], slot["tail"]) for slot in corner if slot["use"] == "fit"}
    assert not any(slot["kind"] == "po" for slot in sample)
    for slots in (corner, sample):
        assert all(later["start"] == earlier["stop"] for earlier, later in zip(slots, slots[1:]))
        codes = [slot["code"] for slot in slots if slot["kind"] == "array"]
        assert codes == sorted(codes, reverse=True) and 8 in codes and codes[codes.index(8) + 1] == 4


def test_the_slot_list_holds_each_word_from_its_slot_on():
    slots, _, _ = model.plan(table(), corner=False)
    rows = [line.split() for line in model.list_text(slots).splitlines()]
    assert rows[0][1:] == ["1"] * 10
    later = next(row for row in rows if float(row[0]) > slots[0]["start"])
    assert later[1:7] == list(f"{slots[0]['code']:06b}") and later[7:11] == list("1111")


# MEASUREMENTS

def run(amplitude, degrees, current, stop=60e-9, points=60001, settle=None):
    time = np.linspace(0, stop, points)
    envelope = amplitude if settle is None else amplitude * (1 - np.exp(-time / settle))
    return {"time": time, "v(sec)": envelope * np.cos(2 * math.pi * F0 * time + math.radians(degrees)),
            "v(rfin_p)": 0.9 * np.cos(2 * math.pi * F0 * time), "v(rfin_n)": -0.9 * np.cos(2 * math.pi * F0 * time),
            "i(vddpa)": -current * np.ones_like(time)}


def test_a_slot_gives_its_output_against_the_drive_and_its_current():
    slot = {"kind": "entry", "start": 40e-9, "stop": 50e-9}
    found = model.slot_figures(run(1.3, -35.0, 0.04), slot)
    assert found["amplitude"] == pytest.approx(1.3, rel=2e-3)
    assert found["phase_deg"] == pytest.approx(-35.0, abs=0.2)
    assert found["current"] == pytest.approx(0.04, rel=1e-6)
    assert abs(found["amplitude_change"]) < 1e-3


def test_a_slot_still_moving_is_reported():
    slot = {"kind": "array", "code": 8, "tail": 0, "use": "fit", "start": 0.0, "stop": 10e-9}
    figures = [{**slot, **model.slot_figures(run(1.0, 0.0, 0.01, settle=4e-9), slot)}]
    assert model.settling_faults(figures)


def test_tau_comes_from_the_step_between_two_low_codes():
    slots = [{"kind": "array", "code": 8, "start": 0.0, "stop": 20e-9}, {"kind": "array", "code": 4, "start": 20e-9, "stop": 40e-9}]
    time = np.linspace(0, 40e-9, 80001)
    tau = 1.6e-9
    envelope = np.where(time < 20e-9, 1.0, 0.5 + 0.5 * np.exp(-(time - 20e-9 - model.EDGE) / tau))
    waves = {"time": time, "v(sec)": envelope * np.cos(2 * math.pi * F0 * time), "v(rfin_p)": np.cos(2 * math.pi * F0 * time),
             "v(rfin_n)": -np.cos(2 * math.pi * F0 * time)}
    assert model.lock_time_constant(waves, slots) == pytest.approx(tau, rel=0.05)


def rows(array, tail):
    return [{"kind": "array", "code": code, "tail": 0, "current": value} for code, value in array.items()] + \
        [{"kind": "po", "code": 0, "tail": level, "current": value} for level, value in tail.items()]


@pytest.mark.parametrize("order", [1, -1])
def test_k_is_the_smallest_ratio_over_the_entries_with_the_tail_on(order):
    entries = [(40, 1), (41, 2), (45, 3)]
    array = dict(list({40: 0.030, 41: 0.020, 45: 0.040}.items())[::order])
    found = model.k_min(rows(array, {1: 0.003, 2: 0.006, 3: 0.012}), [(1, 0)] + entries)
    assert found == (pytest.approx(0.020 / 0.006), 2)


def test_k_without_its_runs_fails():
    with pytest.raises(model.ModelError, match="code 41"):
        model.k_min(rows({40: 0.03}, {1: 0.003, 2: 0.006}), [(40, 1), (41, 2)])


# MODEL FIGURES

def sweep_values(powers, phases=None):
    phases = np.zeros(64) if phases is None else np.radians(phases)
    return 10 ** (np.asarray(powers) / 20) * np.exp(1j * phases)


@pytest.mark.parametrize("dip", [5, 40])
def test_mono_step_finds_an_entry_below_the_one_before(dip):
    powers = np.linspace(-20, 15, 64)
    powers[dip] = powers[dip - 1] - 0.2
    found = model.model_figures(sweep_values(powers), [], [], table())
    assert found["mono_step_db"] == pytest.approx(-0.2, abs=1e-9) and found["mono_entry"] == dip


def test_ampm_is_the_spread_of_phase_over_the_entries():
    phases = np.linspace(30, 60, 64)
    phases[10] = 75.0
    found = model.model_figures(sweep_values(np.linspace(-20, 15, 64), phases), [], [], table())
    assert found["ampm_deg"] == pytest.approx(45.0)


def test_model_error_is_the_largest_difference_in_power_either_way():
    values = sweep_values(np.linspace(-20, 15, 64))
    measured = [{"kind": "entry", "code": 63, "tail": 3, "amplitude": abs(values[63]) * 10 ** (0.3 / 20), "phase_deg": 0.0},
                {"kind": "array", "code": 3, "tail": 0, "amplitude": abs(values[2]) * 10 ** (-0.4 / 20), "phase_deg": 0.0}]
    found = model.model_figures(values, measured, [63, 2], table())
    assert found["model_err_db"] == pytest.approx(0.4, abs=1e-6)
    assert found["errors"][63][0] == pytest.approx(-0.3, abs=1e-6)


def test_a_compared_entry_without_a_run_fails():
    with pytest.raises(model.ModelError, match="entry 63"):
        model.model_figures(sweep_values(np.linspace(-20, 15, 64)), [], [63], table())


# 64-QAM

def test_the_symbols_are_seeded_64_qam():
    symbols = model.qam64(512)
    assert np.array_equal(symbols, model.qam64(512))
    assert set(np.unique(symbols.real)) == set(range(-7, 8, 2)) == set(np.unique(symbols.imag))


def test_the_pulse_has_no_intersymbol_interference():
    assert model.raised_cosine(0.0) == pytest.approx(1.0)
    assert np.allclose(model.raised_cosine(np.array([-3.0, -2.0, -1.0, 1.0, 2.0, 3.0])), 0.0, atol=1e-12)
    symbols = model.qam64(40)
    centres = np.arange(40) * 200e-9
    assert np.allclose(model.baseband(symbols, centres, 200e-9), symbols, atol=1e-9)


def test_predistortion_picks_the_nearest_entry_and_undoes_its_phase():
    values = sweep_values(20 * np.log10(np.linspace(0.02, 1.0, 64)) + 10, np.linspace(40, 10, 64))
    wanted = np.array([0.5 * np.exp(0.3j)])
    entries, phases = model.predistorted_requests(wanted, values)
    amplitudes = np.abs(values) / abs(values[-1])
    assert entries[0] == np.abs(amplitudes - 0.5).argmin()
    assert phases[0] == pytest.approx(0.3 - math.radians(np.linspace(40, 10, 64)[entries[0]] - 10), abs=1e-9)


def test_the_tail_steps_are_the_pairs_around_each_change_of_level():
    assert model.tail_steps(table()) == [((42, 0), (40, 1)), ((42, 1), (40, 2)), ((53, 2), (49, 3))]
