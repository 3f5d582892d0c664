#!/usr/bin/env python3
"""Datasheet plots: the drains at the top entry, and output power and phase against entry."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402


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
    figure, power = plt.subplots(figsize=(5, 2.8), dpi=100)
    power.plot(table[:, 0], table[:, 1], "o-", markersize=2.5, color="tab:blue")
    power.set_xlabel("table entry")
    power.set_ylabel("output power (dBm)", color="tab:blue")
    phase = power.twinx()
    phase.plot(table[:, 0], table[:, 3], "s-", markersize=2, color="tab:red")
    phase.set_ylabel("output phase (deg)", color="tab:red")
    power.set_title("All entries at tt (extracted core, make typ)", fontsize=9)
    power.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--drains", default="build/signoff/beckonlock.sim.top/spec/top/tt/drains.dat")
    parser.add_argument("--typ", default="runs/typ_tt.txt")
    args = parser.parse_args()
    drains(args.drains, "doc/drains_top.png")
    entries(args.typ, "doc/typ_entries.png")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"plots: {error}")
