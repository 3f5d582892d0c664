#!/usr/bin/env python3
"""Datasheet plots: the drains at the top entry, output power, efficiency and phase against entry, and the wake
at the top entry."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import wake as wake_bench  # noqa: E402


def drains(source, target, periods=3):
    waves = measure.read_wrdata(source)
    time = measure.column(waves, "time")
    keep = time >= time[-1] - periods / measure.F0
    shown = (time[keep] - time[keep][0]) * 1e9
    figure, axes = plt.subplots(figsize=(5, 2.8), dpi=100)
    axes.plot(shown, measure.column(waves, "v(drn_p)")[keep], label="DRN_P")
    axes.plot(shown, measure.column(waves, "v(drn_n)")[keep], label="DRN_N")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("drain voltage (V)")
    axes.set_title("Drains at the top entry, tt (extracted core, top bench)", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


def entries(source, target):
    rows = [line.split() for line in pathlib.Path(source).read_text().splitlines()[1:] if line.strip()]
    if len(rows) != 64 or any(len(row) != 5 for row in rows):
        raise measure.MeasureError(f"{source} does not hold 64 entries of 5 columns")
    table = np.array(rows, dtype=float)
    figure, (power, efficiency) = plt.subplots(2, 1, figsize=(5, 4.2), dpi=100, sharex=True)
    power.plot(table[:, 0], table[:, 1], "o-", markersize=2.5, color="tab:blue")
    power.set_ylabel("output power (dBm)", color="tab:blue")
    phase = power.twinx()
    phase.plot(table[:, 0], table[:, 3], "s-", markersize=2, color="tab:red")
    phase.set_ylabel("output phase (deg)", color="tab:red")
    power.set_title("All entries at tt (extracted core, make typ)", fontsize=9)
    power.grid(alpha=0.3)
    efficiency.plot(table[:, 0], table[:, 2], "o-", markersize=2.5, color="tab:green")
    efficiency.set_xlabel("table entry")
    efficiency.set_ylabel("drain efficiency (%)")
    efficiency.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


def wake(source, target, before=5e-9):
    waves = measure.read_wrdata(source)
    time = measure.column(waves, "time")
    output, drive = measure.output_and_drive(waves)
    enable = measure.column(waves, "v(en)")
    rises = wake_bench.rises(time, enable, np.max(enable) / 2)
    if len(rises) != 1:
        raise measure.MeasureError(f"{source}: expected one rise of EN, found {len(rises)}")
    start = rises[0]
    lock = measure.wake_time(time, output, drive, start)

    # Output per drive period from EN, against the drive
    period = 1 / measure.F0
    starts = start + period * np.arange(int((time[-1] - start) / period))
    outputs = [measure.phasor(time, output, begin, begin + period) for begin in starts]
    drives = [measure.phasor(time, drive, begin, begin + period) for begin in starts]
    shown = (starts + period / 2 - start) * 1e9
    levels = np.array([measure.power_dbm(value) for value in outputs])
    angles = np.array([measure.relative_phase(value, reference) for value, reference in zip(outputs, drives)])
    figure, (power, bias) = plt.subplots(2, 1, figsize=(5, 4.2), dpi=100, sharex=True)
    power.plot(shown, levels, "o-", markersize=2, color="tab:blue")
    power.set_ylabel("output power (dBm)", color="tab:blue")
    power.set_ylim(levels[-1] - 40, levels[-1] + 5)

    # The phase means nothing while the output is still near zero
    phase = power.twinx()
    phase.plot(shown[levels > levels[-1] - 20], angles[levels > levels[-1] - 20], ".", markersize=2, color="tab:red")
    phase.set_ylabel("output phase (deg)", color="tab:red")
    for axes in (power, bias):
        axes.axvline(lock * 1e9, color="black", linestyle="--", linewidth=0.8)
        axes.grid(alpha=0.3)
    power.set_title(f"EN rising at the top entry, tt (extracted core, wake testbench)\nwithin 1 dB and 5 deg after {lock * 1e9:.1f} ns",
                    fontsize=9)

    keep = time >= start - before
    for name, label in (("v(xpa.xanalog.vcasc)", "VCASC"), ("v(xpa.xanalog.vtail)", "VTAIL"), ("v(xpa.xanalog.voscg)", "VOSCG")):
        bias.plot((time[keep] - start) * 1e9, measure.column(waves, name)[keep], label=label)
    bias.set_xlabel("time from EN rising (ns)")
    bias.set_xlim(-before * 1e9, min(shown[-1], 3 * lock * 1e9 + 20))
    bias.set_ylabel("bias (V)")
    bias.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plots", nargs="*", help="drains, entries or wake (default: drains entries)")
    parser.add_argument("--drains", default="build/signoff/beckonlock.sim.top/spec/top/tt/drains.dat")
    parser.add_argument("--typ", default="runs/typ_tt.txt")
    parser.add_argument("--wake", default="build/signoff/beckonlock.sim.wake/spec/wake/tt/top/wake.dat")
    args = parser.parse_args()
    args.plots = args.plots or ["drains", "entries"]
    if unknown := set(args.plots) - {"drains", "entries", "wake"}:
        parser.error(f"no plot named {', '.join(sorted(unknown))}")
    if "drains" in args.plots:
        drains(args.drains, "doc/drains_top.png")
    if "entries" in args.plots:
        entries(args.typ, "doc/typ_entries.png")
    if "wake" in args.plots:
        wake(args.wake, "doc/wake.png")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"plots: {error}")
