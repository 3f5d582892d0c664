#!/usr/bin/env python3
"""The wake bench: runs benches/wake.sp and prints the time to lock after each rise of EN, and the longest (t_lock_ns)."""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import steps  # noqa: E402

DECK = pathlib.Path(__file__).resolve().parent.parent / "benches/wake.sp"
TIME_STEP = "10p"  # the figures of a 5 ps run at tt (runs/wake_tt.md)

GUARD = 0.5e-9  # before EN falls again, so the driver has not yet begun to stop
ENTRIES = {(True, True, True): "top", (False, True, True): "mid", (False, False, False): "low"}  # REQ5, REQ4, REQ0


def rises(time, value, threshold):
    above = value > threshold
    return [float(np.interp(threshold, value[index - 1:index + 1], time[index - 1:index + 1]))
            for index in np.flatnonzero(above[1:] & ~above[:-1]) + 1]


def falls(time, value, threshold):
    return rises(time, -value, -threshold)


def wake_figures(waves, supply):
    """{label: lock time} for each rise of EN, labelled by the entry requested then, and the longest."""
    time = measure.column(waves, "time")
    output, drive = measure.output_and_drive(waves)
    levels = measure.column(waves, "v(en)")
    enable_rises, enable_falls = rises(time, levels, supply / 2), falls(time, levels, supply / 2)
    if len(enable_rises) != len(ENTRIES):
        raise measure.MeasureError(f"expected {len(ENTRIES)} rises of EN, found {len(enable_rises)}")
    found = {}
    for enable in enable_rises:
        bits = tuple(float(np.interp(enable, time, measure.column(waves, name))) > supply / 2 for name in ("v(req5)", "v(req4)", "v(req0)"))
        if bits not in ENTRIES or ENTRIES[bits] in found:
            raise measure.MeasureError(f"the request at {enable * 1e9:.1f} ns is not one of the three entries, or came twice")
        # Each wake is judged up to the next fall of EN, or to the end of the run.
        end = min([fall - GUARD for fall in enable_falls if fall > enable] + [time[-1]])
        window = (time >= enable - 1e-9) & (time <= end)
        found[ENTRIES[bits]] = measure.wake_time(time[window], output[window], drive[window], enable)
    return found, max(found.values())


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "run"
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise measure.MeasureError(f"{missing} is not set: run the bench through signoff") from None
    steps.write_deck(folder, DECK, header, netlist, os.environ.get("WAKE_TIME_STEP", TIME_STEP))
    seconds, _ = steps.run_part(folder)
    found, longest = wake_figures(measure.read_wrdata(folder / "wake.dat"), float(os.environ.get("SIGNOFF_VDD", "1.8")))
    print(f"{seconds:.0f} s of CPU")
    for label, lock in found.items():
        print(f"t_lock_{label}_ns = {lock * 1e9:.3f}")
    print(f"t_lock_ns = {longest * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"wake: {error}")
