import math
import shutil

import pytest

import make_table


def log_text(rows=range(64), amplitude=lambda code: 0.1 * code):
    lines = ["some ngspice output", "trim_code = 3"]
    lines += [f"row {code} {amplitude(code)} 12.5 {1e-3 * code} 2e-3 1.8" for code in rows]
    return "\n".join(lines) + "\n"


def test_read_log_takes_every_code(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(log_text())
    rows = make_table.read_log(path)
    assert rows[10]["amplitude"] == pytest.approx(1.0)
    assert rows[10]["ipa"] == pytest.approx(0.01)


@pytest.mark.parametrize("text", [log_text(rows=range(63)), log_text().replace("row 5 0.5", "row 5 nan"),
                                  log_text().replace("row 7 ", "row 7 x "), ""])
def test_read_log_refuses_missing_or_garbled_rows(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(make_table.TableError):
        make_table.read_log(path)


def test_read_log_of_no_file_fails(tmp_path):
    with pytest.raises(make_table.TableError):
        make_table.read_log(tmp_path / "run.log")


def runs(tail_current=1e-3, boost=0.02):
    """Synthetic block runs: the array's amplitude grows with the code, the tail adds a little."""
    found = {}
    for tail in make_table.TAILS:
        found[tail] = {}
        for code in range(64):
            amplitude = 0.05 * code * (1 + boost * tail) + 0.01 * tail
            found[tail][code] = {"amplitude": amplitude, "phase": 0.0, "ipa": 0.5e-3 * code + tail_current * tail,
                                 "idd": 1e-3, "supply": 1.8}
    return found


def test_k_is_array_over_tail_current():
    found = make_table.candidates(runs())
    assert found[10, 2]["k"] == pytest.approx(5e-3 / 2e-3)
    assert math.isinf(found[10, 0]["k"])


def test_pick_rises_and_spans_lowest_to_top():
    chosen = make_table.pick([make_table.candidates(runs())])
    corner = make_table.candidates(runs())
    assert chosen[0] == (1, 0) and chosen[-1] == (63, 3) and len(chosen) == 64
    amplitudes = [corner[key]["amplitude"] for key in chosen]
    assert all(upper > lower for lower, upper in zip(amplitudes, amplitudes[1:]))


def test_pick_leaves_out_codes_below_k_one():
    corner = make_table.candidates(runs(tail_current=10e-3))
    chosen = make_table.pick([corner])
    assert all(corner[key]["k"] >= 1 for key in chosen)


def test_pick_never_lowers_the_tail():
    corner = make_table.candidates(runs(boost=0.3))
    chosen = make_table.pick([corner], change_cost=0.0)
    tails = [tail for _, tail in chosen]
    assert all(upper >= lower for lower, upper in zip(tails, tails[1:]))
    assert sum(upper != lower for lower, upper in zip(tails, tails[1:])) <= 3


def test_pick_keeps_the_order_at_every_corner():
    typical, other = make_table.candidates(runs()), make_table.candidates(runs(boost=-0.005))
    chosen = make_table.pick([typical, other])
    for corner in (typical, other):
        amplitudes = [corner[key]["amplitude"] for key in chosen]
        assert all(upper > lower for lower, upper in zip(amplitudes, amplitudes[1:]))


def test_pick_rising_takes_the_smaller_margin_where_the_top_is_saturated():
    # the full tail adds only 0.4 % at every code, so no 64 entries rise by 0.5 % each
    found = runs(boost=0.0013)
    for tail in make_table.TAILS:
        for code in range(64):
            found[tail][code]["amplitude"] = 0.05 * code * (1 + 0.0013 * tail)
    corner = make_table.candidates(found)
    with pytest.raises(make_table.TableError):
        make_table.pick([corner], margin=1.005)
    chosen = make_table.pick_rising([corner])
    assert len(chosen) == 64 and chosen[-1] == (63, 3)
    amplitudes = [corner[key]["amplitude"] for key in chosen]
    assert all(upper > 1.003 * lower for lower, upper in zip(amplitudes, amplitudes[1:]))


def test_steps_entries_cover_the_eight_and_each_tail_change():
    chosen = [(code, 0) for code in range(1, 21)] + [(code, 1) for code in range(20, 64)]
    entries = make_table.steps_entries(chosen)
    assert entries == sorted(entries, reverse=True)
    for entry in (63, 54, 45, 36, 27, 18, 9, 0, 18, 19, 20, 21):
        assert entry in entries
        assert entry == 0 or entry - 1 in entries


# SLOT LISTS AND CHECKS

def decode(text, count):
    """(code, tail) and kick of each slot, read back from a list that list_text wrote."""
    rows = [[float(word) for word in line.split()] for line in text.splitlines()]
    found = []
    for index in range(count):
        start = make_table.LIST_START + index * make_table.SLOT
        bits = next(row for row in rows if row[0] == pytest.approx(start + make_table.EDGE, abs=1e-13))
        code = sum(int(bit) << (5 - place) for place, bit in enumerate(bits[1:7]))
        level = sum(int(bit) << (3 - place) for place, bit in enumerate(bits[7:11]))
        kicked = any(row[-1] == 1 and start < row[0] < start + make_table.SLOT for row in rows)
        found.append(((code, {0: 0, 1: 1, 3: 2, 15: 3}[level]), kicked))
    return found


def test_list_text_reads_back():
    slots, kicked = make_table.current_slots([2])
    slots += [(63, 3), (40, 1), (5, 0)]
    found = decode(make_table.list_text(slots, kicked), len(slots))
    assert [key for key, _ in found] == slots
    assert [kick for _, kick in found] == [True] + [False] * (len(slots) - 1)


def test_check_slots_measure_tail_currents_then_keys_then_codes_for_k():
    slots, kicked = make_table.check_slots([(40, 1), (63, 3), (12, 0)], measured={(0, 3)})
    current = make_table.CHECK_CURRENT_SLOTS
    assert slots[:current] == [(0, 1)] * current and kicked == {0}
    # each run of keys begins with a lead slot of its first key
    assert slots[current:] == [(63, 3), (63, 3), (40, 1), (12, 0), (63, 0), (63, 0), (40, 0)]


def test_point_values_reads_the_last_slot_of_a_key():
    slots, kicked = [(63, 3), (63, 3), (40, 1)], set()
    rows = {0: {"amplitude": 0.9}, 1: {"amplitude": 1.0}, 2: {"amplitude": 0.5}}
    known = make_table.point_values(rows, slots, kicked, {(40, 1): {"amplitude": 0.4}})
    assert known[(63, 3)]["amplitude"] == 1.0
    assert known[(40, 1)]["amplitude"] == 0.4  # a key that an earlier round read keeps that value


def test_tail_current_still_moving_fails():
    rows = {index: {"ipa": 1e-3 * (1 + index)} for index in range(make_table.CURRENT_SLOTS)}
    with pytest.raises(make_table.TableError):
        make_table.tail_current(rows, 0)


def model(corner, key):
    """Synthetic block runs: amplitude grows with the code and a little with the tail. At ss_hot the tail
    draws six times its tt current, so entries with few array units and the tail on fall below K = 1."""
    code, tail = key
    unit_current = {"tt": 1e-3, "ss_hot": 6e-3}[corner]
    amplitude = 0.05 * code * (1 + 0.02 * tail) + 0.01 * tail
    return amplitude, 0.5e-3 * code + (unit_current * tail if code == 0 else 0.2e-3 * tail)


def fake_simulate(runs_made):
    def simulate(out, corners, at, samples=0, jobs=2):
        runs_made.append((corners, dict(at), samples))
        shutil.rmtree(out, ignore_errors=True)  # as signoff empties its --out folder
        count = int(at["slots"])
        text = make_table.LIST_FILE.read_text()
        for corner in corners:
            levels = [int(word) for word in str(at["tail"]).split(",")] if "tail" in at else [None]
            for level in levels:
                name = f"{corner}_tail_{level}.0_slots_{count}.0" if level is not None else f"{corner}_listed_1.0_slots_{count}.0"
                lines = []
                for index, ((code, tail), _) in enumerate(decode(text, count)):
                    amplitude, current = model(corner, (code, tail if level is None else level))
                    lines.append(f"row {index} {amplitude} 0.0 {current} 2e-3 1.8")
                folder = out / "spec/codes" / name
                folder.mkdir(parents=True)
                (folder / "run.log").write_text("\n".join(lines) + "\n")
    return simulate


def test_make_replaces_an_entry_that_fails_k_at_another_corner(tmp_path, monkeypatch):
    runs_made = []
    monkeypatch.setattr(make_table, "ROOT", tmp_path)
    monkeypatch.setattr(make_table, "LIST_FILE", tmp_path / "build/table/slots.txt")
    monkeypatch.setattr(make_table, "simulate", fake_simulate(runs_made))
    alone, _, _ = make_table.make(["tt"], 0, 2)
    chosen, corners, names = make_table.make(["tt", "ss_hot"], 0, 2)
    typical, hot = corners
    assert names == ["tt", "ss_hot"]
    assert any(hot_k < 1 for hot_k in (make_table.entry_values({"amplitude": 1, "phase": 0, "ipa": 0, "idd": 0, "supply": 1},
                                                                 model("ss_hot", (key[0], 0))[1], model("ss_hot", (0, key[1]))[1])["k"]
                                       for key in alone if key[1]))
    assert chosen != alone and chosen[0] == (1, 0) and chosen[-1] == (63, 3)
    for corner in corners:
        assert all(key in corner and corner[key]["k"] >= 1 for key in chosen)
        amplitudes = [corner[key]["amplitude"] for key in chosen]
        assert all(upper > lower for lower, upper in zip(amplitudes, amplitudes[1:]))
    sweeps = [run for run in runs_made if "tail" in run[1]]
    checks = [run for run in runs_made if "listed" in run[1]]
    assert len(sweeps) == 2 and 2 <= len(checks) <= make_table.ROUNDS
    assert sum(run[1]["slots"] for run in checks) < len(make_table.TAILS) * sweeps[0][1]["slots"]


def test_make_with_a_missing_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(make_table, "ROOT", tmp_path)
    monkeypatch.setattr(make_table, "LIST_FILE", tmp_path / "build/table/slots.txt")
    monkeypatch.setattr(make_table, "simulate", lambda out, corners, at, samples=0, jobs=2: None)
    with pytest.raises(make_table.TableError):
        make_table.make(["tt"], 0, 2)


def test_read_log_refuses_a_row_given_twice(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(log_text() + "row 5 0.5 12.5 5e-3 2e-3 1.8\n")
    with pytest.raises(make_table.TableError):
        make_table.read_log(path)
