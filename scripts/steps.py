#!/usr/bin/env python3
"""The steps bench: the table entries that the function row names, stepped through the decoder in
parts of a few entries, one ngspice process a part. Prints range_db and bad_entries."""

import argparse
import concurrent.futures
import json
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402

ENTRY_LIST = ROOT / "benches/steps_entries.spice"
TEMPLATE = ROOT / "benches/steps.sp"

# SLOTS
# The decoder loads a request at the clock edge after it changes. Eight drive periods
# (8.9 ns) and the settling do not fit in one clock period, so a slot is two or more.
CLOCK = 10e-9
FIRST_LOAD = 55e-9  # the first clock edge after the trim search's last step at 48 ns
REQUEST_LEAD = 1e-9  # the request changes this long before its clock edge
WINDOW_PERIODS = 8
# Settling from the load edge to within 0.02 dB and 0.5 deg, slowest of the four corners, on
# the extracted core with the present table (runs/steps_settling.md, last section)
SETTLE = 7.8e-9  # a step of one entry (entry 17 at ff_hot)
JUMP_SETTLE = 27.8e-9  # a jump of more than one entry, a part's first entry after the trim included (18 at tt, 9 at ff_hot)
FACTOR = 1.4  # each window starts at least this many settling times after its load edge
SETTLED_DB = 0.05  # a window whose amplitude moves by more than half this has not settled

# PARTS
PART_ENTRIES = 13  # four parts of at most 425 ns for the present 51 entries
TIME_STEP = "10p"  # figures within 0.005 dB of a 5 ps run at tt, before the redesign (runs/steps_settling.md)
ERRORS = re.compile(r"(?m)^\s*(Error|ERROR|Fatal|error:)|simulation\(s\) aborted|Timestep too small|"
                    r"no such command|Unable to open input file|Undefined parameter|Too (few|many) parameters")


def slot_length(settle):
    return CLOCK * math.ceil(round((FACTOR * settle + WINDOW_PERIODS / measure.F0) / CLOCK, 6))


def schedule(entries):
    """Load edges of the entries, and the end of the last one's slot."""
    loads = [FIRST_LOAD]
    for index, entry in enumerate(entries):
        jump = index == 0 or entries[index - 1] - entry > 1
        loads.append(loads[-1] + slot_length(JUMP_SETTLE if jump else SETTLE))
    return loads[:-1], loads[-1]


def split(entries, most=PART_ENTRIES):
    """Runs of about equal length, at most `most` entries each, from the top down. A run that ends on an
    entry whose next lower one starts the next run takes that one too, so every pair that the order check
    needs is judged inside one part."""
    size = math.ceil(len(entries) / math.ceil(len(entries) / most))
    parts = []
    for start in range(0, len(entries), size):
        part = entries[start:start + size]
        if start + size < len(entries) and entries[start + size] == part[-1] - 1:
            part = part + [part[-1] - 1]
        parts.append(part)
    return parts


# DECKS

def request_sources(entries, loads, stop):
    lines = []
    for bit in range(5, -1, -1):
        points = ["0", "{vdd}"]
        for entry, load in zip(entries, loads):
            change = load - REQUEST_LEAD
            points += [f"{change * 1e9:.1f}n", points[-1], f"{change * 1e9 + 0.1:.1f}n", "{vdd}" if entry >> bit & 1 else "0"]
        lines.append(f"vreq{bit} req{bit}_src 0 pwl(" + " ".join(points) + ")")
        lines.append(f"rreq{bit} req{bit}_src req{bit} 100")
    return lines + [".control", f"set tstop = {stop * 1e9 + 0.5:.1f}n", ".endc"]


def flatten(path, folder):
    """The file with its includes read in. A d_cosim program under $ROOT is linked into the folder,
    because ngspice lowers the case of a path in sim_args."""
    lines = []
    for line in path.read_text().splitlines():
        include = re.match(r"(?i)\s*\.include\s+['\"]?([^'\"\s]+)", line)
        if include:
            lines += flatten((path.parent / include[1]).resolve(), folder)
            continue
        program = re.search(r'sim_args\s*=\s*\[\s*"\$ROOT/([^"]+)"', line)
        if program:
            link = folder / pathlib.Path(program[1]).name.lower()
            link.unlink(missing_ok=True)
            link.symlink_to(ROOT / program[1])
            line = line.replace(program[0], f'sim_args=["./{link.name}"')
        lines.append(line)
    return lines


def write_deck(folder, template, header, netlist, step, lines=()):
    """folder/part.sp: the template's title, the corner's header and cells, lines, then the rest of the
    template with its includes read in, at the given step."""
    folder.mkdir(parents=True, exist_ok=True)
    body = flatten(template, folder)
    if sum(line.strip() == "tran $trim_step $tstop $save_from $trim_step" for line in body) != 1:
        raise measure.MeasureError("the trim search no longer holds one line 'tran $trim_step $tstop $save_from $trim_step'")
    step_lines = [".control", f"set trim_step = {step}", ".endc"]
    text = "\n".join([body[0], f'.include "{header}"', f'.include "{netlist}"', *step_lines, *lines, *body[1:]]) + "\n"
    (folder / "part.sp").write_text(text)


def write_part(folder, entries, header, netlist, step):
    loads, stop = schedule(entries)
    write_deck(folder, TEMPLATE, header, netlist, step, request_sources(entries, loads, stop))
    (folder / "plan.json").write_text(json.dumps({"entries": entries, "loads": loads, "stop": stop}))
    return loads, stop


def run_part(folder):
    """Runs one part; returns its CPU seconds. A crash, an error line or a missing waveform fails."""
    with open(folder / "part.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "part.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
    text = (folder / "part.log").read_text(errors="replace")
    if os.waitstatus_to_exitcode(status) != 0 or ERRORS.search(text):
        found = ERRORS.search(text)
        raise measure.MeasureError(f"{folder.name}: ngspice failed ({found[0].strip() if found else 'exit code'}); see {folder}/part.log")
    trim = re.findall(r"(?m)^trim_code\s*=\s*(\S+)\s*$", text)
    if not trim:
        raise measure.MeasureError(f"{folder.name}: the trim search printed no code")
    return usage.ru_utime + usage.ru_stime, int(float(trim[-1]))


# FIGURES

def part_figures(folder, entries, loads, stop):
    """{entry: figures} of one part, judged over the last eight drive periods before the next load edge."""
    waves = measure.read_wrdata(folder / "steps.dat")
    time = measure.column(waves, "time")
    output, drive = measure.output_and_drive(waves)
    window = WINDOW_PERIODS / measure.F0
    found = {}
    for entry, load, end in zip(entries, loads, loads[1:] + [stop]):
        values = measure.entry_figures(time, output, drive, end - window, periods=WINDOW_PERIODS)
        if values["drift_deg"] <= 5.0:
            try:
                values["settle_ns"] = 1e9 * measure.settling(time, output, drive, load, end, settled_periods=WINDOW_PERIODS,
                                                             db_limit=SETTLED_DB, degree_limit=360.0)
            except measure.MeasureError:
                raise measure.MeasureError(f"entry {entry} has not settled in its window ({folder.name}): lengthen its slot") from None
        found[entry] = values
    return found


def judge(parts):
    """range_db and the bad entries from [{entry: figures}] of every part. The order is judged inside each part."""
    merged = {}
    for figures in parts:
        for entry, values in figures.items():
            merged.setdefault(entry, values)
    bad = set()
    for figures in parts:
        bad |= set(measure.bad_entries(figures))
    if 0 not in merged or 63 not in merged:
        raise measure.MeasureError("the steps need the top (63) and lowest (0) entries")
    return merged, merged[63]["pout_dbm"] - merged[0]["pout_dbm"], sorted(bad)


def settling_table(folder, limits=((0.1, 1.0), (0.02, 0.5), (0.01, 0.2))):
    """Lines of the settling of every entry of a finished run, from its load edge, at each (dB, deg) limit."""
    lines = ["entry  slot_ns  " + "  ".join(f"{db:g}dB/{deg:g}deg" for db, deg in limits)]
    for place in sorted(folder.glob("part*/plan.json")):
        plan = json.loads(place.read_text())
        waves = measure.read_wrdata(place.parent / "steps.dat")
        time = measure.column(waves, "time")
        output, drive = measure.output_and_drive(waves)
        for entry, load, end in zip(plan["entries"], plan["loads"], plan["loads"][1:] + [plan["stop"]]):
            found = []
            for db, deg in limits:
                try:
                    found.append(f"{1e9 * measure.settling(time, output, drive, load, end, settled_periods=WINDOW_PERIODS, db_limit=db, degree_limit=deg):10.2f}")
                except measure.MeasureError:
                    found.append(f"{'moving':>10}")
            lines.append(f"{entry:5d}  {(end - load) * 1e9:7.0f}  " + "  ".join(found) + f"   {place.parent.name}")
    if len(lines) == 1:
        raise measure.MeasureError(f"{folder} holds no finished parts")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--settling", type=pathlib.Path, metavar="RUN", help="print the settling of every entry of a finished run")
    parser.add_argument("--step", default=os.environ.get("STEPS_TIME_STEP", TIME_STEP), help="transient step of the parts")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("STEPS_JOBS", "0")), help="parts run at once (default all)")
    args = parser.parse_args(argv)
    if args.settling:
        print("\n".join(settling_table(args.settling)))
        return
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise measure.MeasureError(f"{missing} is not set: run the bench through signoff") from None
    parts = split(measure.read_entries(ENTRY_LIST))
    plans = []
    for index, entries in enumerate(parts):
        place = folder / f"part{index}"
        plans.append((place, entries, *write_part(place, entries, header, netlist, args.step)))
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs or len(parts)) as pool:
        done = list(pool.map(run_part, [plan[0] for plan in plans]))
    if len({trim for _, trim in done}) != 1:
        raise measure.MeasureError(f"the parts' trim searches disagree: {[trim for _, trim in done]}")
    figures = [part_figures(place, entries, loads, stop) for place, entries, loads, stop in plans]
    merged, range_db, bad = judge(figures)

    for (place, entries, _, stop), (seconds, _) in zip(plans, done):
        print(f"{place.name}: entries {' '.join(map(str, entries))}, {stop * 1e9:.0f} ns, {seconds:.0f} s of CPU")
    for entry in sorted(merged, reverse=True):
        values = merged[entry]
        print(f"entry{entry}_pout_dbm = {values['pout_dbm']:.4f}")
        print(f"entry{entry}_phase_deg = {values['phase_deg']:.3f}")
        print(f"entry{entry}_drift_deg = {values['drift_deg']:.3f}")
        if "settle_ns" in values:
            print(f"entry{entry}_settle_ns = {values['settle_ns']:.2f}")
    print(f"trim_code = {done[0][1]}")
    print(f"cpu_s = {sum(seconds for seconds, _ in done):.0f}")
    print(f"range_db = {range_db:.4f}")
    print(f"bad_entries = {len(bad)}")
    if bad:
        print("bad entries: " + " ".join(map(str, bad)))


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"steps: {error}")
