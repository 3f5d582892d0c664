import math

import numpy as np
import pytest

import measure
import wake

F0 = measure.F0
SUPPLY = 1.8


def schedule(settling):
    """Three wakes 200 ns apart at the top, middle and lowest entries, each ringing up with its own time constant."""
    time = np.linspace(0, 600e-9, 300001)
    enable, output = np.zeros_like(time), np.zeros_like(time)
    requests = {"v(req5)": np.zeros_like(time), "v(req4)": np.zeros_like(time), "v(req0)": np.zeros_like(time)}
    levels = {"top": (1, 1, 1), "mid": (0, 1, 1), "low": (0, 0, 0)}
    for index, (label, tau) in enumerate(settling):
        start = 20e-9 + 200e-9 * index
        span = (time >= start - 10e-9) & (time < start + 180e-9)
        for name, bit in zip(requests, levels[label]):
            requests[name][span] = bit * SUPPLY
        on = (time >= start) & (time < start + 180e-9)
        enable[on] = SUPPLY
        output[on] = 1 - np.exp(-(time[on] - start) / tau)
    carrier = np.cos(2 * math.pi * F0 * time)
    waves = {"time": time, "v(sec)": output * carrier, "v(rfin_p)": carrier, "v(rfin_n)": -carrier, "v(en)": enable}
    return waves | requests


def test_longest_wake_is_reported_in_either_order():
    first, longest = wake.wake_figures(schedule([("top", 5e-9), ("mid", 20e-9), ("low", 10e-9)]), SUPPLY)
    assert longest == pytest.approx(2.22 * 20e-9, abs=1.2e-9) and longest == first["mid"]
    second, longest = wake.wake_figures(schedule([("low", 20e-9), ("mid", 5e-9), ("top", 10e-9)]), SUPPLY)
    assert longest == pytest.approx(2.22 * 20e-9, abs=1.2e-9) and longest == second["low"]


def test_a_missing_wake_fails():
    waves = schedule([("top", 5e-9), ("mid", 20e-9), ("low", 10e-9)])
    waves["v(en)"][waves["time"] > 400e-9] = 0
    with pytest.raises(measure.MeasureError):
        wake.wake_figures(waves, SUPPLY)


def test_each_part_wakes_once_at_its_own_entry():
    for label, entry in wake.REQUESTS.items():
        lines = wake.sources(entry, wake.OBSERVED[label])
        enable = next(line for line in lines if line.startswith("ven"))
        assert enable.count("{vdd}") == 3  # high for the trim, low, then high once more
        for bit in range(6):
            request = next(line for line in lines if line.startswith(f"vreq{bit} "))
            assert request.rstrip(")").endswith("{vdd}" if entry >> bit & 1 else " 0")


def test_one_wake_of_a_part_is_judged_alone():
    waves = schedule([("mid", 20e-9)])
    found, longest = wake.wake_figures(waves, SUPPLY, count=1)
    assert list(found) == ["mid"] and longest == pytest.approx(2.22 * 20e-9, abs=1.2e-9)
