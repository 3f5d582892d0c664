#!/usr/bin/env python3
"""Picks the amplitude table from block runs and writes the decoder's include and the steps bench's entries."""

import argparse
import math
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/beckonlock.toml"
TAILS = (0, 1, 2, 3)
ENTRIES = 64
LOAD_OHM = 50.0
STEP_SLOT_NS = 20.0
STEP_START_NS = 54.0  # a nanosecond before a decoder clock edge
TAIL_CHANGE_COST = 0.02  # in efficiency, so the tail level changes only where it pays


class TableError(Exception):
    pass


def run_codes(corner):
    """Block runs of every code at every tail level, one process a tail level."""
    command = ["signoff", "sim", CONFIG, "codes", "--corner", corner, "--at", "tail=" + ",".join(map(str, TAILS))]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise TableError(f"{' '.join(command)} failed:\n{done.stdout}{done.stderr}")


def read_log(path):
    """Rows 'row code amplitude phase ipa idd supply' of one block run, checked for count and values."""
    if not path.exists():
        raise TableError(f"{path} is missing")
    rows = {}
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if not words or words[0] != "row":
            continue
        if len(words) != 7:
            raise TableError(f"{path}: garbled row: {line!r}")
        try:
            code, *values = [float(word) for word in words[1:]]
        except ValueError:
            raise TableError(f"{path}: garbled row: {line!r}") from None
        if not all(map(math.isfinite, values)) or code != int(code) or not 0 <= code < 64:
            raise TableError(f"{path}: bad row: {line!r}")
        amplitude, phase, ipa, idd, supply = values
        rows[int(code)] = {"amplitude": amplitude, "phase": phase, "ipa": ipa, "idd": idd, "supply": supply}
    if sorted(rows) != list(range(64)):
        raise TableError(f"{path}: {len(rows)} of 64 codes")
    return rows


def candidates(runs):
    """Every (code, tail) with its amplitude, efficiency and K, from the runs of one corner (runs[tail][code])."""
    found = {}
    for tail in TAILS:
        tail_current = runs[tail][0]["ipa"] if tail else 0.0
        for code in range(1, 64):
            row = runs[tail][code]
            array_current = runs[0][code]["ipa"]
            pout = row["amplitude"] ** 2 / (2 * LOAD_OHM)
            power = row["supply"] * (row["ipa"] + row["idd"])
            found[code, tail] = {
                "amplitude": row["amplitude"],
                "phase": row["phase"],
                "pout_dbm": 10 * math.log10(pout / 1e-3) if pout > 0 else -math.inf,
                "efficiency": pout / power if power > 0 else 0.0,
                "k": array_current / tail_current if tail else math.inf,
            }
    return found


def pick(corners, margin=1.005, change_cost=TAIL_CHANGE_COST):
    """64 (code, tail) entries whose amplitude rises at every corner, near evenly spaced targets, and
    with the best efficiency within half a step of each target. K >= 1 must hold at every corner, and
    each change of tail level costs change_cost of efficiency."""
    first, last = (1, 0), (63, 3)
    usable = [key for key in corners[0] if all(corner[key]["k"] >= 1 for corner in corners)]
    if first not in usable or last not in usable:
        raise TableError("the lowest (code 1, tail off) or top (code 63, full tail) entry is unusable")
    usable.sort(key=lambda key: corners[0][key]["amplitude"])
    low, high = corners[0][first]["amplitude"], corners[0][last]["amplitude"]
    step = (high - low) / (ENTRIES - 1)
    targets = [low + step * entry for entry in range(ENTRIES)]

    def cost(entry, key):
        miss = abs(corners[0][key]["amplitude"] - targets[entry]) / step
        return 10 * max(0.0, miss - 0.5) ** 2 + (1 - corners[0][key]["efficiency"])

    def rises(lower, upper):
        return all(corner[upper]["amplitude"] > margin * corner[lower]["amplitude"] for corner in corners)

    best = [{first: (cost(0, first), None)}]
    for entry in range(1, ENTRIES):
        here = {}
        allowed = [last] if entry == ENTRIES - 1 else [key for key in usable if key not in (first, last)]
        for key in allowed:
            options = [(total + cost(entry, key) + change_cost * (before[1] != key[1]), before)
                       for before, (total, _) in best[-1].items() if rises(before, key)]
            if options:
                here[key] = min(options)
        if not here:
            raise TableError(f"no rising choice is left for entry {entry}")
        best.append(here)
    chosen, key = [], last
    for entry in range(ENTRIES - 1, -1, -1):
        chosen.append(key)
        key = best[entry][key][1]
    return chosen[::-1]


def steps_entries(chosen):
    """The steps bench's entries: eight from the top down, the two on each side of every tail change,
    and the next lower entry of each, stepped from the top down."""
    picked = {round(63 - 9 * step) for step in range(8)}
    for entry in range(ENTRIES - 1):
        if chosen[entry][1] != chosen[entry + 1][1]:
            picked |= {entry - 1, entry, entry + 1, entry + 2}
    picked = {entry for entry in picked if 0 <= entry < ENTRIES}
    picked |= {entry - 1 for entry in picked if entry > 0}
    return sorted(picked, reverse=True)


def write_table(path, chosen, corners, names):
    lines = [f"// Generated by scripts/make_table.py from block runs at {', '.join(names)}; do not edit."]
    for entry, (code, tail) in enumerate(chosen):
        row = corners[0][code, tail]
        lines.append(f"            6'd{entry}: word = 8'b{tail:02b}_{code:06b};  // {row['pout_dbm']:6.2f} dBm, "
                     f"{100 * row['efficiency']:4.1f} %, K {row['k']:.1f}")
    path.write_text("\n".join(lines) + "\n")


def write_steps(path, entries):
    lines = ["* Generated by scripts/make_table.py with the table; do not edit.",
             "* entries: " + " ".join(map(str, entries)),
             f".param steps_slot={STEP_SLOT_NS}n steps_start={STEP_START_NS}n steps_count={len(entries)}"]
    for bit in range(5, -1, -1):
        points = ["0", "{vdd}"]
        for slot, entry in enumerate(entries):
            level = "{vdd}" if entry >> bit & 1 else "0"
            start = STEP_START_NS + slot * STEP_SLOT_NS
            points += [f"{start}n", points[-1], f"{start + 0.1:.1f}n", level]
        lines.append(f"vreq{bit} req{bit}_src 0 pwl(" + " ".join(points) + ")")
        lines.append(f"rreq{bit} req{bit}_src req{bit} 100")
    lines += [".control", f"set tstop = {STEP_START_NS + len(entries) * STEP_SLOT_NS + 2:.0f}n", ".endc"]
    path.write_text("\n".join(lines) + "\n")


def write_csv(path, chosen, corners, names):
    lines = ["entry,code,tail," + ",".join(f"{name}_pout_dbm,{name}_phase_deg,{name}_efficiency,{name}_k" for name in names)]
    for entry, key in enumerate(chosen):
        cells = [f"{corner[key]['pout_dbm']:.3f},{corner[key]['phase']:.2f},{corner[key]['efficiency']:.4f},{corner[key]['k']:.3g}"
                 for corner in corners]
        lines.append(f"{entry},{key[0]},{key[1]}," + ",".join(cells))
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="*", default=["tt"])
    parser.add_argument("--no-run", action="store_true", help="read the block runs already in build/")
    args = parser.parse_args(argv)
    corners = []
    for corner in args.corners:
        if not args.no_run:
            run_codes(corner)
        folder = ROOT / "build/signoff/beckonlock.sim.codes/spec/codes"
        runs = {tail: read_log(folder / f"{corner}_tail_{tail}.0" / "run.log") for tail in TAILS}
        corners.append(candidates(runs))
    chosen = pick(corners)
    write_table(ROOT / "rtl/amp_table.svh", chosen, corners, args.corners)
    write_steps(ROOT / "benches/steps_entries.spice", steps_entries(chosen))
    write_csv(ROOT / "runs/table.csv", chosen, corners, args.corners)
    for entry, key in enumerate(chosen):
        print(entry, key, f"{corners[0][key]['pout_dbm']:.2f} dBm", f"{100 * corners[0][key]['efficiency']:.1f} %")


if __name__ == "__main__":
    try:
        main()
    except TableError as error:
        sys.exit(f"make_table: {error}")
