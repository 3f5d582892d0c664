import math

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


def test_pick_keeps_the_order_at_every_corner():
    typical, other = make_table.candidates(runs()), make_table.candidates(runs(boost=-0.005))
    chosen = make_table.pick([typical, other])
    for corner in (typical, other):
        amplitudes = [corner[key]["amplitude"] for key in chosen]
        assert all(upper > lower for lower, upper in zip(amplitudes, amplitudes[1:]))


def test_steps_entries_cover_the_eight_and_each_tail_change():
    chosen = [(code, 0) for code in range(1, 21)] + [(code, 1) for code in range(20, 64)]
    entries = make_table.steps_entries(chosen)
    assert entries == sorted(entries, reverse=True)
    for entry in (63, 54, 45, 36, 27, 18, 9, 0, 18, 19, 20, 21):
        assert entry in entries
        assert entry == 0 or entry - 1 in entries
