#!/usr/bin/env python3
"""Figures of the postart bench: the drains' fundamental amplitude once settled, and the free-running frequency."""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

WINDOW = 10e-9  # the last 10 ns of the run, about nine periods


def free_running(time, value, window=WINDOW):
    """Frequency from the rising zero crossings in the last `window` seconds, and the amplitude of that
    frequency's component over the whole periods between the first and last crossing."""
    keep = time >= time[-1] - window
    time, value = time[keep], value[keep]
    rising = np.flatnonzero((value[:-1] < 0) & (value[1:] >= 0))
    if rising.size < 3:
        return 0.0, 0.0
    crossings = time[rising] - value[rising] * (time[rising + 1] - time[rising]) / (value[rising + 1] - value[rising])
    frequency = (rising.size - 1) / (crossings[-1] - crossings[0])
    amplitude = abs(measure.phasor(time, value, crossings[0], crossings[-1], frequency))
    return frequency, amplitude


def check_operating_point(log):
    """The start-up is judged from a real operating point. ngspice falls back to a transient op when
    its DC solution fails, which leaves the pair's gates wherever the ramp put them."""
    if "Transient op started" in log or "singular matrix" in log:
        raise measure.MeasureError("the operating point failed, so the start-up is not judged from a DC state")


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    log = folder / "run.log"
    if not log.exists():
        raise measure.MeasureError(f"{log} is missing")
    check_operating_point(log.read_text(errors="replace"))
    waves = measure.read_wrdata(folder / "postart.dat")
    time = measure.column(waves, "time")
    across = measure.column(waves, "v(drn_p)") - measure.column(waves, "v(drn_n)")
    frequency, amplitude = free_running(time, across)
    print(f"swing_v = {amplitude:.4f}")
    print(f"f_free_mhz = {frequency / 1e6:.2f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"postart: {error}")
