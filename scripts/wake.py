#!/usr/bin/env python3
"""The wake bench: runs each enable of benches/wake.sp in its own ngspice process and prints the time to
lock after each, and the longest (t_lock_ns)."""

import concurrent.futures
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import steps  # noqa: E402

DECK = pathlib.Path(__file__).resolve().parent.parent / "benches/wake.sp"
TIME_STEP = "10p"  # the figures of a 5 ps run at tt, before the redesign (runs/wake_settling.md)

GUARD = 0.5e-9  # before EN falls again, so the driver has not yet begun to stop
ENTRIES = {(True, True, True): "top", (False, True, True): "mid", (False, False, False): "low"}  # REQ5, REQ4, REQ0
REQUESTS = {"top": 63, "mid": 31, "low": 0}

# ENABLE
# After the trim, EN falls at 52 ns for 40 ns with the reference still on, and rises at
# 92 ns, 2.9 ns before a decoder clock edge. The request moves from the top entry to the
# part's entry while EN is low.
EN_FALL = 52e-9
EN_RISE = 92e-9
REQUEST_CHANGE = 70e-9
# With VOSCG's branch at four times its first current, the figure stops moving once EN has
# been high for 170 ns at entries 63 and 31 and for 100 ns at entry 0, at all four corners
# (runs/wake_settling.md, 350 ns runs judged over windows cut short). Each window is that
# plus 30 ns, so the settled window starts 4.5 times after the longest lock (42.2 ns at
# ss_hot). A lock slower than the settled window's start fails the bench.
OBSERVED = {"top": 200e-9, "mid": 200e-9, "low": 130e-9}


def rises(time, value, threshold):
    above = value > threshold
    return [float(np.interp(threshold, value[index - 1:index + 1], time[index - 1:index + 1]))
            for index in np.flatnonzero(above[1:] & ~above[:-1]) + 1]


def falls(time, value, threshold):
    return rises(time, -value, -threshold)


def wake_figures(waves, supply, count=len(ENTRIES)):
    """{label: lock time} for each of count rises of EN, labelled by the entry requested then, and the longest."""
    time = measure.column(waves, "time")
    output, drive = measure.output_and_drive(waves)
    levels = measure.column(waves, "v(en)")
    enable_rises, enable_falls = rises(time, levels, supply / 2), falls(time, levels, supply / 2)
    if len(enable_rises) != count:
        raise measure.MeasureError(f"expected {count} rises of EN, found {len(enable_rises)}")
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


def sources(entry, observed):
    enable = (f"ven en_src 0 pwl(0 {{vdd}} {EN_FALL * 1e9:.1f}n {{vdd}} {EN_FALL * 1e9 + 0.1:.1f}n 0 "
              f"{EN_RISE * 1e9:.1f}n 0 {EN_RISE * 1e9 + 0.1:.1f}n {{vdd}})")
    lines = [enable]
    for bit in range(5, -1, -1):
        level = "{vdd}" if entry >> bit & 1 else "0"
        lines.append(f"vreq{bit} req{bit}_src 0 pwl(0 {{vdd}} {REQUEST_CHANGE * 1e9:.1f}n {{vdd}} {REQUEST_CHANGE * 1e9 + 0.1:.1f}n {level})")
    return lines + [".control", f"set tstop = {(EN_RISE + observed) * 1e9 + 0.2:.1f}n", ".endc"]


def run_wake(folder, label, header, netlist, step, supply):
    steps.write_deck(folder, DECK, header, netlist, step, sources(REQUESTS[label], OBSERVED[label]))
    seconds, _ = steps.run_part(folder)
    found, _ = wake_figures(measure.read_wrdata(folder / "wake.dat"), supply, count=1)
    if list(found) != [label]:
        raise measure.MeasureError(f"{folder.name} woke at {list(found)}, not at the {label} entry")
    return found[label], seconds


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise measure.MeasureError(f"{missing} is not set: run the bench through signoff") from None
    step, supply = os.environ.get("WAKE_TIME_STEP", TIME_STEP), float(os.environ.get("SIGNOFF_VDD", "1.8"))
    jobs = int(os.environ.get("WAKE_JOBS", "0")) or len(REQUESTS)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        done = dict(zip(REQUESTS, pool.map(lambda label: run_wake(folder / label, label, header, netlist, step, supply), REQUESTS)))
    for label, (_, seconds) in done.items():
        print(f"{label}: entry {REQUESTS[label]}, {(EN_RISE + OBSERVED[label]) * 1e9:.0f} ns, {seconds:.0f} s of CPU")
    for label, (lock, _) in done.items():
        print(f"t_lock_{label}_ns = {lock * 1e9:.3f}")
    print(f"t_lock_ns = {max(lock for lock, _ in done.values()) * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"wake: {error}")
