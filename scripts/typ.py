#!/usr/bin/env python3
"""Output power, drain efficiency and phase of every table entry from the typ bench's waveform file."""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

START, SLOT, SETTLE, PERIODS = 54e-9, 20e-9, 10e-9, 7


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    waves = measure.read_wrdata(folder / "typ.dat")
    time = measure.column(waves, "time")
    output, drive = measure.output_and_drive(waves)
    current = -measure.column(waves, "i(vddpa)")
    print("entry  pout_dbm  de_pct  phase_deg  drift_deg")
    for entry in range(64):
        begin = START + entry * SLOT + SETTLE
        figures = measure.entry_figures(time, output, drive, begin, periods=PERIODS)
        stop = begin + PERIODS / measure.F0
        window = (time >= begin) & (time <= stop)
        dc = supply * np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])
        efficiency = 100 * 10 ** (figures["pout_dbm"] / 10) * 1e-3 / dc
        print(f"{entry:5d}  {figures['pout_dbm']:8.3f}  {efficiency:6.2f}  {figures['phase_deg']:9.2f}  {figures['drift_deg']:9.2f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"typ: {error}")
