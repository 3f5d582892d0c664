#!/usr/bin/env python3
"""Transformer sweep of the top bench at tt: impedance level, turns ratio and secondary MIM; one row a network."""

import argparse
import concurrent.futures
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
def switching_step(waves, periods=10):
    """Mean drain voltage at the instant each side's top-segment gate rises through mid-rail, over the
    last `periods` drive periods: the voltage that its switches discharge hard."""
    time = measure.column(waves, "time")
    keep = time >= time[-1] - periods / measure.F0
    steps = []
    for drain, gate in (("v(drn_p)", "v(xpa.xanalog.gp5)"), ("v(drn_n)", "v(xpa.xanalog.gn5)")):
        level = measure.column(waves, gate)[keep]
        seen = time[keep]
        middle = (level.max() + level.min()) / 2
        rising = np.flatnonzero((level[:-1] < middle) & (level[1:] >= middle))
        if rising.size == 0:
            raise measure.MeasureError(f"{gate} never rises in the last {periods} periods")
        steps.extend(np.interp(seen[rising], time, measure.column(waves, drain)))
    return float(np.mean(steps))


def run_point(scale, turns, cside):
    out = pathlib.Path("build/xfmr_sweep") / f"s{scale:g}_n{turns:g}_c{cside:g}"
    command = ["signoff", "sim", "signoff/beckonlock.toml", "top", "--corner", "tt", "--at", f"xfmr_scale={scale:g}",
               "--at", f"xfmr_turns={turns:g}", "--at", f"xfmr_cside={cside:g}", "--out", str(out)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    line = next((row for row in done.stdout.splitlines() if row.startswith("top tt")), "")
    figures = dict(re.findall(r"(\w+)=([-\d.e+]+)(?:,|$)", line.replace(" ", "")))
    if done.returncode not in (0, 1) or not {"pout_dbm", "de_pct"} <= set(figures):
        raise SystemExit(f"{' '.join(command)} gave no figures:\n{done.stdout[-2000:]}")
    folder = next((ROOT / out / "spec/top").iterdir())
    log = (folder / "run.log").read_text()
    code = re.findall(r"(?m)^trim_code\s*=\s*(\S+)", log)[-1]
    errors = re.findall(r"trim_error\s*=\s*(\S+)", log)
    step = switching_step(measure.read_wrdata(folder / "drains.dat"))
    return (scale, turns, cside, float(figures["pout_dbm"]), float(figures["de_pct"]), int(float(code)),
            float(errors[-1]), step)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--scale", default="0.7,0.75,0.8", help="primary and secondary impedance level")
    parser.add_argument("--turns", default="2.0,2.16,2.3", help="primary to secondary turns ratio")
    parser.add_argument("--cside", default="41,46,50", help="secondary MIM side, um")
    parser.add_argument("-j", type=int, default=3, help="runs at once")
    options = parser.parse_args()
    points = [(float(s), float(n), float(c)) for s in options.scale.split(",") for n in options.turns.split(",")
              for c in options.cside.split(",")]
    with concurrent.futures.ThreadPoolExecutor(options.j) as pool:
        rows = list(pool.map(lambda point: run_point(*point), points))
    print("# make xfmr-sweep (scripts/xfmr_sweep.py): the top bench at tt on the schematic, one run a network")
    print("scale turns cside_um pout_dbm de_pct trim_code last_trim_error_deg drain_at_switch_on_v")
    for scale, turns, cside, pout, de, code, error, step in rows:
        print(f"{scale:g} {turns:g} {cside:g} {pout:.2f} {de:.1f} {code:03b} {error:.1f} {step:.2f}")


if __name__ == "__main__":
    main()
