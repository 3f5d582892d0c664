#!/usr/bin/env python3
"""Figures of the steps bench from its waveform file: range_db and bad_entries."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

SETTLE = 10e-9  # from the request: the clock edge that loads the entry 1 ns later, then the ring-down of the last entry
PERIODS = 7  # judged in two halves for drift, before the next entry loads


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    entries, slot, start = measure.read_entries(pathlib.Path(__file__).resolve().parent.parent / "benches/steps_entries.spice")
    waves = measure.read_wrdata(folder / "steps.dat")
    time = measure.column(waves, "time")
    output, drive = measure.output_and_drive(waves)
    figures = {}
    for index, entry in enumerate(entries):
        figures[entry] = measure.entry_figures(time, output, drive, start + index * slot + SETTLE, periods=PERIODS)
        values = figures[entry]
        print(f"entry{entry}_pout_dbm = {values['pout_dbm']:.4f}")
        print(f"entry{entry}_phase_deg = {values['phase_deg']:.3f}")
        print(f"entry{entry}_drift_deg = {values['drift_deg']:.3f}")
    result = measure.steps_figures(figures)
    print(f"range_db = {result['range_db']:.4f}")
    print(f"bad_entries = {result['bad_entries']}")
    if result["bad"]:
        print("bad entries: " + " ".join(map(str, result["bad"])))


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"steps: {error}")
