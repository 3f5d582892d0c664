import math

import numpy as np
import pytest

import measure
import postart


def sine(frequency, amplitude, span=40e-9, step=2e-12):
    time = np.arange(0, span, step)
    return time, amplitude * np.sin(2 * math.pi * frequency * time + 0.3)


@pytest.mark.parametrize("frequency, amplitude", [(1.0e9, 0.8), (0.93e9, 2.1)])
def test_known_sine(frequency, amplitude):
    found_frequency, found_amplitude = postart.free_running(*sine(frequency, amplitude))
    assert found_frequency == pytest.approx(frequency, rel=2e-3)
    assert found_amplitude == pytest.approx(amplitude, rel=5e-3)


def test_dead_oscillator_reads_zero():
    time, value = sine(1e9, 0.5)
    decayed = value * np.exp(-time / 2e-9)
    assert postart.free_running(time, decayed)[1] < 1e-3


def test_only_the_last_window_counts():
    time, value = sine(1e9, 1.0)
    value[time < 30e-9] *= 5
    assert postart.free_running(time, value)[1] == pytest.approx(1.0, rel=5e-3)


@pytest.mark.parametrize("log", ["Warning: singular matrix:  check node xpa.xcore.og_p\n",
                                 "Note: Transient op started\nNote: Transient op finished successfully\n"])
def test_failed_operating_point_is_refused(log):
    with pytest.raises(measure.MeasureError):
        postart.check_operating_point(log)


def test_clean_log_passes():
    postart.check_operating_point("Note: Compatibility modes selected: hs a\nInitial Transient Solution\n")


def test_missing_waveforms_fail(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text("Initial Transient Solution\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError):
        postart.main()
