#!/usr/bin/env python3
"""Picks the amplitude table from block runs and writes the decoder's include and the steps bench's entries."""

import argparse
import concurrent.futures
import math
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/beckonlock.toml"
TAILS = (0, 1, 2, 3)
ENTRIES = 64
LOAD_OHM = 50.0
TAIL_CHANGE_COST = 0.02  # in efficiency, so the tail level changes only where it pays

# SLOT LISTS
# benches/codes.sp reads the list from LIST_FILE. Each slot is 10 ns after the trim, which
# ends at 52 ns. A tail current is held for CURRENT_SLOTS slots, kicked at the first, because
# the first one after the trim at the top code still moves by 3 % after 20 ns (ss_hot, tail 1).
LIST_FILE = ROOT / "build/table/slots.txt"
LIST_START = 52e-9
SLOT = 10e-9
EDGE = 0.1e-9
KICK = (0.2e-9, 0.7e-9)
CURRENT_SLOTS = 5
REUSE = False
CHECK_CURRENT_SLOTS = 8  # at ss_cold the PO on two tail units takes about 60 ns to settle
CURRENT_SETTLED = (0.02, 5e-6)  # the tail current's last two slots must agree within this share or current
ROUNDS = 9


class TableError(Exception):
    pass


def list_text(slots, kicked):
    """The filesource rows for slots [(code, tail)], tail None where the deck's tail parameter holds.
    Before the first slot the list holds the top code and the full tail, for the trim."""

    def bits(key):
        code, tail = key
        level = {0: 0, 1: 1, 2: 3, 3: 15}[tail or 0]
        return [code >> bit & 1 for bit in range(5, -1, -1)] + [level >> bit & 1 for bit in range(3, -1, -1)]

    rows = [(0.0, bits((63, 3)), 0)]
    for index, key in enumerate(slots):
        start = LIST_START + index * SLOT
        rows += [(start, rows[-1][1], 0), (start + EDGE, bits(key), 0)]
        if index in kicked:
            rows += [(start + KICK[0], bits(key), 0), (start + KICK[0] + EDGE / 2, bits(key), 1),
                     (start + KICK[1], bits(key), 1), (start + KICK[1] + EDGE / 2, bits(key), 0)]
    rows.append((1.0, rows[-1][1], 0))  # filesource starts over at the end of its list
    return "".join(f"{time:.4e} " + " ".join(map(str, values)) + f" {kick}\n" for time, values, kick in rows)


def current_slots(tails, count=CURRENT_SLOTS):
    """Slots that hold code 0 at each tail level while the PO starts and carries the tail current."""
    slots, kicked = [], set()
    for tail in tails:
        kicked.add(len(slots))
        slots += [(0, tail)] * count
    return slots, kicked


# BLOCK RUNS

def simulate(out, corners, at, samples=0, jobs=2):
    if REUSE and (out / "spec/codes").is_dir():
        return
    command = ["signoff", "sim", CONFIG, "codes", "--corner", ",".join(corners), "-j", str(jobs), "--out", str(out)]
    command += [word for name, value in at.items() for word in ("--at", f"{name}={value}")]
    command += ["--samples", str(samples)] if samples else []
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise TableError(f"{' '.join(command)} failed:\n{done.stdout}{done.stderr}")


def run_logs(out, corners):
    """{(corner, sample): run.log} of one signoff sim, sample 0 for the nominal run."""
    found = {}
    for log in sorted((out / "spec/codes").glob("*/run.log")):
        match = re.fullmatch(r"(" + "|".join(map(re.escape, corners)) + r")_.*?(?:_sample_(\d+))?", log.parent.name)
        if not match:
            raise TableError(f"{log.parent} is a run of no asked corner")
        found[match[1], int(match[2] or 0)] = log
    return found


def read_log(path, count=ENTRIES):
    """Rows 'row slot amplitude phase ipa idd supply' of one block run, checked for count and values."""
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
            index, *values = [float(word) for word in words[1:]]
        except ValueError:
            raise TableError(f"{path}: garbled row: {line!r}") from None
        if not all(map(math.isfinite, values)) or index != int(index) or not 0 <= index < count or int(index) in rows:
            raise TableError(f"{path}: bad row: {line!r}")
        amplitude, phase, ipa, idd, supply = values
        rows[int(index)] = {"amplitude": amplitude, "phase": phase, "ipa": ipa, "idd": idd, "supply": supply}
    if sorted(rows) != list(range(count)):
        raise TableError(f"{path}: {len(rows)} of {count} rows")
    return rows


def tail_current(rows, first, count=CURRENT_SLOTS):
    """The tail current from the last of its count slots, which must agree with the one before."""
    last, before = rows[first + count - 1]["ipa"], rows[first + count - 2]["ipa"]
    if not abs(last - before) <= max(CURRENT_SETTLED[0] * abs(last), CURRENT_SETTLED[1]):
        raise TableError(f"the tail current still moves in its last slots ({before:.4g} A, then {last:.4g} A)")
    return rows[first + count - 1]


def sweep_runs(rows, tail):
    """runs[code] of one tail level from a sweep: its tail current's slot stands for code 0."""
    first = tail_current(rows, 0) if tail else rows[CURRENT_SLOTS - 1]
    return {0: first, **{code: rows[CURRENT_SLOTS - 1 + code] for code in range(1, ENTRIES)}}


def entry_values(row, array_current, tail_current):
    pout = row["amplitude"] ** 2 / (2 * LOAD_OHM)
    power = row["supply"] * (row["ipa"] + row["idd"])
    return {
        "amplitude": row["amplitude"],
        "phase": row["phase"],
        "pout_dbm": 10 * math.log10(pout / 1e-3) if pout > 0 else -math.inf,
        "efficiency": pout / power if power > 0 else 0.0,
        "k": array_current / tail_current if tail_current else math.inf,
    }


def candidates(runs):
    """Every (code, tail) with its amplitude, efficiency and K, from the runs of one corner (runs[tail][code]).
    K is the array's current at the code with the tail off over the tail current that the PO carries."""
    return {(code, tail): entry_values(runs[tail][code], runs[0][code]["ipa"], runs[tail][0]["ipa"] if tail else 0.0)
            for tail in TAILS for code in range(1, ENTRIES)}


def check_slots(keys, measured):
    """The slot list of a check: the tail currents not yet measured, the keys from the top down, then
    the codes with the tail off that K needs and that are not yet measured. Each of the two runs
    of keys starts with a lead slot of its first key, which point_values does not read: a slot
    after a jump (code 0 with the PO free-running, or from the lowest key back to the top) reads
    about 1 % low at the end of its 10 ns, while the next slots, one step apart, have settled."""
    tails = sorted({tail for _, tail in keys if tail} - {tail for code, tail in measured if code == 0})
    slots, kicked = current_slots(tails, CHECK_CURRENT_SLOTS)
    for run in (sorted(keys, key=lambda key: (-key[0], -key[1])),
                sorted({(code, 0) for code, _ in keys} - set(keys) - measured, reverse=True)):
        slots += run[:1] + run
    return slots, kicked


def point_values(rows, slots, kicked, known):
    """Adds one check run's rows to known, {key: row} of that corner or sample, tail currents under (0, tail)."""
    for first in sorted(kicked):
        known[slots[first]] = tail_current(rows, first, CHECK_CURRENT_SLOTS)
    read = {}
    for index, key in enumerate(slots):
        if key[0]:
            read[key] = rows[index]  # the last slot of a key, so a lead slot is passed over
    for key, row in read.items():
        known.setdefault(key, row)
    return known


def point_candidates(known):
    """The keys whose amplitude and K that point's runs give."""
    found = {}
    for (code, tail), row in known.items():
        if code and (code, 0) in known and (tail == 0 or (0, tail) in known):
            found[code, tail] = entry_values(row, known[code, 0]["ipa"], known[0, tail]["ipa"] if tail else 0.0)
    return found


def pick(corners, margin=1.005, change_cost=TAIL_CHANGE_COST):
    """64 (code, tail) entries whose amplitude rises at every corner, near evenly spaced targets, and
    with the best efficiency within half a step of each target. K >= 1 must hold at every corner, the
    tail level never falls from one entry to the next, so it changes at most three times, and each
    change costs change_cost of efficiency. The first corner holds every key; a
    later one that lacks a key judges nothing about it."""
    first, last = (1, 0), (63, 3)
    usable = [key for key in corners[0] if all(corner[key]["k"] >= 1 for corner in corners if key in corner)]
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
        return all(corner[upper]["amplitude"] > margin * corner[lower]["amplitude"]
                   for corner in corners if lower in corner and upper in corner)

    best = [{first: (cost(0, first), None)}]
    for entry in range(1, ENTRIES):
        here = {}
        allowed = [last] if entry == ENTRIES - 1 else [key for key in usable if key not in (first, last)]
        for key in allowed:
            options = [(total + cost(entry, key) + change_cost * (before[1] != key[1]), before)
                       for before, (total, _) in best[-1].items() if before[1] <= key[1] and rises(before, key)]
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


# The top of the range is saturated: above (56,3) each code adds about 0.3 % of amplitude at
# every corner, so a chain of 64 entries that rise by 0.5 % at all of them may not exist.
# Such a round takes the next margin; the function row needs only a rise.
MARGINS = (1.005, 1.003)


def pick_rising(corners):
    for margin in MARGINS:
        try:
            return pick(corners, margin=margin)
        except TableError as error:
            failure = error
            print(f"no table rises by {100 * (margin - 1):.1f} % at every corner and sample: {error}")
    raise failure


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
             "* The steps bench (scripts/steps.py) steps these entries from the top down.",
             "* entries: " + " ".join(map(str, entries))]
    path.write_text("\n".join(lines) + "\n")


def read_table(path):
    """The (code, tail) of each entry of a table that write_table wrote."""
    found = {}
    for entry, tail, code in re.findall(r"6'd(\d+): word = 8'b([01]{2})_([01]{6});", path.read_text()):
        found[int(entry)] = (int(code, 2), int(tail, 2))
    if sorted(found) != list(range(ENTRIES)):
        raise TableError(f"{path}: {len(found)} of {ENTRIES} entries")
    return [found[entry] for entry in range(ENTRIES)]


def write_csv(path, chosen, corners, names):
    lines = ["entry,code,tail," + ",".join(f"{name}_pout_dbm,{name}_phase_deg,{name}_efficiency,{name}_k" for name in names)]
    for entry, key in enumerate(chosen):
        cells = [f"{corner[key]['pout_dbm']:.3f},{corner[key]['phase']:.2f},{corner[key]['efficiency']:.4f},{corner[key]['k']:.3g}"
                 for corner in corners]
        lines.append(f"{entry},{key[0]},{key[1]}," + ",".join(cells))
    path.write_text("\n".join(lines) + "\n")


def sweep(corner, jobs):
    """Every code at every tail level, one process a tail level."""
    out = ROOT / "build/table/sweep"
    slots, kicked = current_slots([None])
    LIST_FILE.parent.mkdir(parents=True, exist_ok=True)
    LIST_FILE.write_text(list_text(slots + [(code, None) for code in range(1, ENTRIES)], kicked))
    simulate(out, [corner], {"tail": ",".join(map(str, TAILS)), "slots": CURRENT_SLOTS + ENTRIES - 1}, jobs=jobs)
    return read_sweep(out, corner)


def read_sweep(out, corner):
    runs = {}
    for log in sorted((out / "spec/codes").glob(f"{corner}_*/run.log")):
        match = re.search(r"_tail_(\d)", log.parent.name)
        if match and int(match[1]) in TAILS:
            runs[int(match[1])] = sweep_runs(read_log(log, CURRENT_SLOTS + ENTRIES - 1), int(match[1]))
    if sorted(runs) != list(TAILS):
        raise TableError(f"{out}: sweeps at tail levels {sorted(runs)} of {list(TAILS)}")
    return candidates(runs)


def check(round_number, keys, points, corners, samples, jobs):
    """Runs the keys not yet measured at every other corner and sample, and adds them to points."""
    measured = set.intersection(*(set(known) for known in points.values())) if points else set()
    slots, kicked = check_slots(sorted(set(keys) - measured), measured)
    if not slots:
        return 0
    LIST_FILE.write_text(list_text(slots, kicked))
    at = {"listed": 1, "slots": len(slots)}
    groups = [(corners, 0)] * bool(corners) + [(["tt"], samples)] * bool(samples)
    outs = [ROOT / f"build/table/check{round_number}_{index}" for index in range(len(groups))]

    # the corners and the samples are separate signoff runs, so they run side by side
    with concurrent.futures.ThreadPoolExecutor(len(groups)) as pool:
        list(pool.map(lambda job: simulate(job[0], job[1][0], at, job[1][1], max(1, jobs // len(groups))),
                      zip(outs, groups)))
    for out, (names, count) in zip(outs, groups):
        found = run_logs(out, names)
        if len(found) != (count or len(names)):
            raise TableError(f"{out}: expected runs at {names} ({count} samples), found {sorted(found)}")
        for point, log in found.items():
            point_values(read_log(log, len(slots)), slots, kicked, points.setdefault(point, {}))
    return len(slots)


def make(corner_names, samples, jobs, runs_only=False):
    """The table from a sweep at the first corner, checked and repaired at the others and the samples."""
    if corner_names[0] != "tt":
        raise TableError("the sweep runs at tt, so tt comes first")
    typical = read_sweep(ROOT / "build/table/sweep", "tt") if runs_only else sweep("tt", jobs)
    others, points = corner_names[1:], {}
    chosen = pick_rising([typical])
    for round_number in range(ROUNDS):
        if not others and not samples:
            break
        count = check(round_number, chosen, points, others, samples, jobs)
        print(f"round {round_number}: {count} slots at {len(points)} corners and samples")
        chosen = pick_rising([typical, *map(point_candidates, points.values())])
        if all(key in point_candidates(known) for known in points.values() for key in chosen):
            break
    else:
        # every round may pick keys that no other point has run yet, so at the end only keys
        # checked at every corner and sample are offered. Few of those rise by the usual margin
        # over 64 entries at all eight points, so neighbours need only 0.1 % here.
        checked = set.intersection(*(set(point_candidates(known)) for known in points.values()))
        chosen = pick([{key: row for key, row in typical.items() if key in checked},
                       *map(point_candidates, points.values())], margin=1.001)
        print(f"picked from the {len(checked)} keys checked at every corner and sample")
    names = ["tt", *(f"{name} sample {sample}" if sample else name for name, sample in points)]
    return chosen, [typical, *map(point_candidates, points.values())], names


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="*", default=["tt"])
    parser.add_argument("--samples", type=int, default=0, help="mismatch samples at tt that check the table")
    parser.add_argument("--jobs", type=int, default=2, help="block runs at once")
    parser.add_argument("--no-run", action="store_true", help="read the tt sweep already in build/table")
    parser.add_argument("--reuse", action="store_true", help="read the check runs already in build/table too")
    parser.add_argument("--out", type=pathlib.Path, help="write the table, the steps entries and the csv here")
    args = parser.parse_args(argv)
    global REUSE
    REUSE = args.reuse
    chosen, corners, names = make(args.corners, args.samples, args.jobs, args.no_run)
    table, steps, csv = (ROOT / "rtl/amp_table.svh", ROOT / "benches/steps_entries.spice", ROOT / "runs/table.csv")
    if args.out:
        args.out.mkdir(parents=True, exist_ok=True)
        table, steps, csv = (args.out / path.name for path in (table, steps, csv))
    write_table(table, chosen, corners, names)
    write_steps(steps, steps_entries(chosen))
    write_csv(csv, chosen, corners, names)
    for entry, key in enumerate(chosen):
        print(entry, key, f"{corners[0][key]['pout_dbm']:.2f} dBm", f"{100 * corners[0][key]['efficiency']:.1f} %")


if __name__ == "__main__":
    try:
        main()
    except TableError as error:
        sys.exit(f"make_table: {error}")
