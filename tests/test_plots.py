import math

import numpy as np
import pytest

import measure
import plots

F0 = measure.F0


def wake_file(path, rises=1, tau=5e-9):
    time = np.arange(0, 150e-9, 20e-12)
    start = 20e-9
    enable = np.where(time >= start, 1.8, 0.0)
    if rises > 1:
        enable[(time > 60e-9) & (time < 70e-9)] = 0.0
    carrier = np.cos(2 * math.pi * F0 * time)
    output = np.where(time >= start, 1 - np.exp(-(time - start) / tau), 0.0) * carrier
    bias = np.where(time >= start, 1.0, 0.0)
    columns = [time, output, carrier, -carrier, enable, bias, bias, bias]
    names = "time v(sec) v(rfin_p) v(rfin_n) v(en) v(xpa.xanalog.vcasc) v(xpa.xanalog.vtail) v(xpa.xanalog.voscg)"
    path.write_text(names + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)) + "\n")
    return path


def test_wake_plot_is_drawn(tmp_path):
    plots.wake(wake_file(tmp_path / "wake.dat"), tmp_path / "wake.png")
    assert (tmp_path / "wake.png").read_bytes()[:4] == b"\x89PNG"


@pytest.mark.parametrize("name", ["missing.dat", "two_rises.dat", "no_bias.dat"])
def test_wake_plot_refuses_a_bad_run(tmp_path, name):
    if name == "two_rises.dat":
        wake_file(tmp_path / name, rises=2)
    elif name == "no_bias.dat":
        text = wake_file(tmp_path / name).read_text().splitlines()
        (tmp_path / name).write_text("\n".join(" ".join(line.split()[:5]) for line in text) + "\n")
    with pytest.raises(measure.MeasureError):
        plots.wake(tmp_path / name, tmp_path / "wake.png")
