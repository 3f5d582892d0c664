#!/usr/bin/env python3
"""The model bench: block runs of the PA in one ngspice process, the envelope model fitted to them, then
the model run through the decoder. Prints model_err_db, k_min, mono_step_db, ampm_deg and evm_pct."""

import argparse
import json
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np
from scipy import optimize

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import envelope  # noqa: E402
import measure  # noqa: E402
import steps  # noqa: E402

TABLE = ROOT / "runs/table.csv"
TEMPLATE = ROOT / "benches/model.sp"
TEMPLATE_ENV = ROOT / "benches/model_env.sp"
TIME_STEP = "10p"
LIST_START = 52e-9  # the trim search applies its last code at 48 ns
EDGE = 0.1e-9
LEVEL_UNITS = {0: 0, 1: 1, 2: 3, 3: 15}  # tail level to the thermometer's bits

# SLOTS
# An entry of the table with its tail, the PO alone at code 0, or the array alone at a code. The
# driver samples the segment enables on the drive's edge, so a new word reaches the switches one
# to two periods after the list changes. The windows are whole periods at a slot's end.
ENTRY_SLOT = 10e-9
RELOCK_SLOT = 20e-9  # an entry after the PO has run free
PO_SLOTS = {3: 30e-9, 2: 25e-9, 1: 25e-9}  # the free-running PO's current creeps for about 20 ns at tt
ARRAY_SLOT = 6e-9  # codes of 40 and up, near the clamp
LOW_SLOT = 10e-9  # lower codes, where the cascodes saturate and the supply feed rings after a step
FIRST_ARRAY_SLOT = 12e-9  # the tail turns off as the array takes over
ENTRY_PERIODS = 4
ARRAY_PERIODS = 1
PO_PERIODS = 8
SETTLED = (0.01, 1.0)  # the last period may differ from the one before by this share and these degrees
CURRENT_SETTLED = 0.02  # so may the supply current, and the PO's over the two halves of its window
CLAMP_CODES = (63, 60, 55, 48, 40)  # the array alone near the clamp, for the fit
EVM_CORNERS = ("tt", "ss_cold", "ss_hot")  # the evm row's


class ModelError(Exception):
    pass


def read_table(path=TABLE):
    """[(code, tail)] of the 64 entries, from the table's record."""
    path = pathlib.Path(path)
    if not path.exists():
        raise ModelError(f"{path} is missing")
    rows = [line.split(",") for line in path.read_text().splitlines()[1:] if line.strip()]
    try:
        table = {int(row[0]): (int(row[1]), int(row[2])) for row in rows}
    except (ValueError, IndexError):
        raise ModelError(f"{path}: a row is not entry,code,tail,...") from None
    if sorted(table) != list(range(64)) or not all(0 < code < 64 and tail in LEVEL_UNITS for code, tail in table.values()):
        raise ModelError(f"{path} must hold entries 0 to 63, each with a code of 1 to 63 and a tail level of 0 to 3")
    return [table[entry] for entry in range(64)]


def compare_entries(table):
    """Eight entries to hold the model to: the top, the middle entry of each tail level above 0 that the
    table uses, and entries spread over the tail-0 part."""
    levels = {}
    for entry, (_, tail) in enumerate(table):
        levels.setdefault(tail, []).append(entry)
    chosen = [63]
    for tail in sorted(levels, reverse=True):
        if tail:
            run = levels[tail]
            chosen.append(run[len(run) // 2])
    low = levels.get(0, [])
    chosen += [low[round(share * (len(low) - 1))] for share in (0.05, 0.3, 0.55, 0.85)] if low else []
    chosen = sorted(set(chosen), reverse=True)
    if len(chosen) != 8:
        raise ModelError(f"the table gives {len(chosen)} entries to compare, not 8")
    return chosen


def fit_entries(table, compared):
    """Entries with the tail on that the fit reads: the lowest and highest of each tail level, where the order
    against the level below is decided, less those held for comparison."""
    found = set()
    for tail in {tail for _, tail in table if tail}:
        run = [entry for entry, key in enumerate(table) if key[1] == tail]
        found |= {run[0], run[-1]}
    return sorted(found - set(compared), reverse=True)


def plan(table, corner=True):
    """The slots in run order: the entries with the tail on, level by level from the top down, then the array
    alone from the top code down. The fit reads the same slots in every run. A corner run also holds the
    compared entries, the PO alone after each level and the array alone at every code that K needs."""
    compared = compare_entries(table)
    fitted = fit_entries(table, compared)
    chosen = set(fitted) | (set(compared) if corner else set())
    slots = []
    for tail in (3, 2, 1):
        run = sorted((entry for entry in chosen if table[entry][1] == tail), reverse=True)
        for index, entry in enumerate(run):
            after_po = index == 0 and slots and slots[-1]["kind"] == "po"
            slots.append({"kind": "entry", "entry": entry, "code": table[entry][0], "tail": tail,
                          "length": RELOCK_SLOT if after_po else ENTRY_SLOT, "use": "fit" if entry in fitted else "compare"})
        if corner and run:
            slots.append({"kind": "po", "code": 0, "tail": tail, "length": PO_SLOTS[tail], "use": "current"})
    below_tail = [code for code, tail in table if tail == 0][-1:]  # the last entry before the tail first turns on
    uses = {code: "fit" for code in [1 << bit for bit in range(6)] + list(CLAMP_CODES) + below_tail}
    if corner:
        for entry in compared:
            if table[entry][1] == 0:
                uses.setdefault(table[entry][0], "compare")
        for code, tail in table:
            if tail:
                uses.setdefault(code, "current")
    for code in sorted(uses, reverse=True):
        length = FIRST_ARRAY_SLOT if slots[-1]["kind"] != "array" else LOW_SLOT if code < 40 else ARRAY_SLOT
        slots.append({"kind": "array", "code": code, "tail": 0, "length": length, "use": uses[code],
                      "k": corner and code in {code for code, tail in table if tail}})
    start = LIST_START
    for slot in slots:
        slot["start"], slot["stop"] = start, start + slot["length"]
        start = slot["stop"]
    return slots, compared, fitted


def list_text(slots):
    """The filesource rows of a slot plan; before the first slot the list holds the top code and full tail."""

    def bits(code, tail):
        level = LEVEL_UNITS[tail]
        return [code >> bit & 1 for bit in range(5, -1, -1)] + [level >> bit & 1 for bit in range(3, -1, -1)]

    rows = [(0.0, bits(63, 3))]
    for slot in slots:
        rows += [(slot["start"], rows[-1][1]), (slot["start"] + EDGE, bits(slot["code"], slot["tail"]))]
    rows.append((1.0, rows[-1][1]))  # filesource starts over at the end of its list
    return "".join(f"{time:.4e} " + " ".join(map(str, values)) + "\n" for time, values in rows)


# BLOCK RUNS

def block_run(folder, slots, header, netlist, step=TIME_STEP):
    stop = slots[-1]["stop"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "slots.txt").write_text(list_text(slots))
    steps.write_deck(folder, TEMPLATE, header, netlist, step, [".control", f"set tstop = {stop * 1e9 + 0.2:.1f}n", ".endc"])
    (folder / "plan.json").write_text(json.dumps(slots))
    seconds, trim = steps.run_part(folder)
    return seconds, trim


def slot_figures(waves, slot):
    """Output phasor against the drive and PA supply current of one slot, over whole periods at its end, with
    the change from the period before (the tail current's: from the first half of its window)."""
    time = measure.column(waves, "time")
    output, drive = measure.output_and_drive(waves)
    supply = -measure.column(waves, "i(vddpa)")
    period = 1 / measure.F0
    end = slot["stop"] - 0.05e-9
    periods = {"entry": ENTRY_PERIODS, "array": ARRAY_PERIODS, "po": PO_PERIODS}[slot["kind"]]
    start = end - periods * period

    def mean_current(first, last):
        grid = np.linspace(first, last, 2001)
        return float(np.trapezoid(np.interp(grid, time, supply), grid) / (last - first))

    values = {"current": mean_current(start, end)}
    if slot["kind"] == "po":
        middle = end - periods / 2 * period
        values["current_change"] = mean_current(middle, end) / mean_current(start, middle) - 1
        return values
    values["current_change"] = mean_current(end - period, end) / mean_current(end - 2 * period, end - period) - 1

    def relative(first, last):
        return measure.phasor(time, output, first, last) / measure.phasor(time, drive, first, last) * abs(
            measure.phasor(time, drive, first, last))

    whole = relative(start, end)
    last, before = relative(end - period, end), relative(end - 2 * period, end - period)
    values["amplitude"] = abs(whole)
    values["phase_deg"] = math.degrees(np.angle(whole))
    values["amplitude_change"] = abs(last) / abs(before) - 1
    values["phase_change_deg"] = measure.wrap_degrees(math.degrees(np.angle(last / before)))
    return values


def settling_faults(figures):
    """Slots that have not settled by their window: the supply current of the PO and of the array alone where
    K reads it, and the phasor where the fit or the comparison reads it."""
    faults = []
    for row in figures:
        name = f"{row['kind']} {row.get('entry', row['code'])}/{row['tail']}"
        if (row["kind"] == "po" or row.get("k")) and abs(row["current_change"]) > CURRENT_SETTLED:
            faults.append(f"{name}: its supply current still moves by {100 * row['current_change']:.1f} %")
        if row["use"] != "current" and (abs(row["amplitude_change"]) > SETTLED[0] or abs(row["phase_change_deg"]) > SETTLED[1]):
            faults.append(f"{name}: still moves by {100 * row['amplitude_change']:.2f} % and {row['phase_change_deg']:.2f} deg a period")
    return faults


def lock_time_constant(waves, slots, codes=(8, 4)):
    """tau from the array alone stepping between two codes far below the clamp: the time the output's distance
    from its final phasor takes to fall by 1/e, from where a fifth of the step is done, on one-period phasors."""
    index = next((number for number, slot in enumerate(slots[1:], 1) if slot["kind"] == "array" and slot["code"] == codes[1]
                  and slots[number - 1]["kind"] == "array" and slots[number - 1]["code"] == codes[0]), None)
    if index is None:
        raise ModelError(f"the plan holds no step of the array alone from code {codes[0]} to {codes[1]}")
    slot = slots[index]
    time = measure.column(waves, "time")
    output = measure.column(waves, "v(sec)")
    period = 1 / measure.F0
    before = measure.phasor(time, output, slot["start"] - period, slot["start"])
    final = measure.phasor(time, output, slot["stop"] - period, slot["stop"])
    start, mark = slot["start"], None
    while start + 2 * period < slot["stop"]:
        distance = abs(measure.phasor(time, output, start, start + period) - final)
        if mark is None and distance < 0.8 * abs(before - final):
            mark = (start, distance)
        elif mark is not None and distance < mark[1] / math.e:
            return start - mark[0]
        start += 0.02e-9
    raise ModelError(f"the step from code {codes[0]} to {codes[1]} does not settle within its slot")


# FIT

def fit_rows(figures):
    return [(row["code"], row["tail"], row["amplitude"] * np.exp(1j * math.radians(row["phase_deg"])))
            for row in figures if row["use"] == "fit"]


def tail_steps(table):
    """The pairs of words on each side of every change of tail level."""
    return [(table[entry - 1], table[entry]) for entry in range(1, 64) if table[entry][1] != table[entry - 1][1]]


def k_min(figures, table):
    """Smallest K over the entries with the tail on: the array's supply current at the entry's code with the
    tail off over the tail current that the PO carries alone at the entry's level."""
    array = {row["code"]: row["current"] for row in figures if row["kind"] == "array"}
    tail = {row["tail"]: row["current"] for row in figures if row["kind"] == "po"}
    ratios = {}
    for entry, (code, level) in enumerate(table):
        if level:
            if code not in array or level not in tail:
                raise ModelError(f"K of entry {entry} needs the array alone at code {code} and the PO alone at level {level}")
            ratios[entry] = array[code] / tail[level]
    if not ratios:
        raise ModelError("the table has no entry with the tail on")
    worst = min(ratios, key=ratios.get)
    return ratios[worst], worst


# MODEL RUNS

SWEEP_SLOT = 30e-9
CLOCK = 10e-9
FIRST_EDGE = 5e-9
EN_RISE = 20e-9
REQUEST_LEAD = 1e-9
ENV_STEP = "0.1n"
QAM_STEP = "1n"  # a tenth of a clock period, against a lock time constant of a nanosecond or two


def write_params(path, params):
    lines = [".model pa_env_fit pa_env"]
    for name in envelope.parameter_names():
        lines.append(f"+ {name}={params[name]:.9g}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def prepare_model(folder, params):
    folder.mkdir(parents=True, exist_ok=True)
    found = subprocess.run(["openvaf", str(ROOT / "model/pa_env.va"), "-o", str(folder / "pa_env.osdi")],
                           capture_output=True, text=True)
    if found.returncode or not (folder / "pa_env.osdi").exists():
        raise ModelError(f"openvaf failed: {found.stderr.strip()[-400:]}")
    program = ROOT / "build/rtl/amp_ctrl.vvp"
    if not program.exists():
        raise ModelError(f"{program} is missing: make rtl")
    link = folder / "amp_ctrl.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(program)
    write_params(folder / "params.spice", params)
    (folder / "model_env.sp").write_text(TEMPLATE_ENV.read_text())


def run_model(folder, name, changes, stop, step=ENV_STEP):
    """One run of the model behind the decoder. changes are [(time, request, phase)]: the request and the
    drive phase (rad, unwrapped) from that time on. Returns the waveform columns."""
    place = folder / name
    place.mkdir(parents=True, exist_ok=True)
    for item in ("pa_env.osdi", "amp_ctrl.vvp", "params.spice", "model_env.sp"):
        target = place / item
        target.unlink(missing_ok=True)
        target.symlink_to((folder / item).resolve())
    rows = [(0.0, changes[0][1], changes[0][2])]
    for time, request, phase in changes:
        rows += [(time, rows[-1][1], rows[-1][2]), (time + EDGE, request, phase)]
    rows.append((stop + 1e-9, rows[-1][1], rows[-1][2]))
    (place / "stimulus.txt").write_text("".join(f"{time:.6e} " + " ".join(str(request >> bit & 1) for bit in range(5, -1, -1)) +
                                                f" {phase:.9f}\n" for time, request, phase in rows))
    (place / "stimulus.spice").write_text("\n".join([
        "* requests and drive phase, written by scripts/model.py",
        '.model stimulus_list filesource(file="stimulus.txt" timeoffset=0 timescale=1 timerelative=false amplstep=false',
        "+ amploffset=[0 0 0 0 0 0 0] amplscale=[1.8 1.8 1.8 1.8 1.8 1.8 1])",
        "astimulus %v([req5 req4 req3 req2 req1 req0 phase]) stimulus_list",
        f"ven en 0 pwl(0 0 {EN_RISE * 1e9:.1f}n 0 {EN_RISE * 1e9 + 0.1:.1f}n 1.8)",
        ".control", f"set tstop = {stop * 1e9:.3f}n", f"set tstep = {step}", ".endc", ""]))
    with open(place / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "model_env.sp"], cwd=place, stdout=log, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    text = (place / "run.log").read_text(errors="replace")
    if done.returncode or steps.ERRORS.search(text):
        raise ModelError(f"the model run {name} failed; see {place}/run.log")
    return read_env(place / "env.dat")


def read_env(path):
    """The model run's columns by name. The decoder's events can repeat a time point, so the last value at
    each time is kept."""
    path = pathlib.Path(path)
    if not path.exists():
        raise ModelError(f"{path} is missing")
    lines = path.read_text().splitlines()
    names = lines[0].split() if lines else []
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise ModelError(f"{path}: a line is not numbers") from None
    if len(data) < 2 or data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: columns do not match the header {names}")
    if np.any(np.diff(data[:, 0]) < 0):
        raise ModelError(f"{path}: time falls")
    keep = np.append(np.diff(data[:, 0]) > 0, True)
    return {name.lower(): data[keep, column] for column, name in enumerate(names)}


def envelope_at(waves, start, stop):
    """Mean of I + jQ over [start, stop]."""
    time = measure.column(waves, "time")
    first, last = np.searchsorted(time, [start, stop])
    if first == 0 or last >= len(time):
        raise ModelError(f"window {start:.4g} to {stop:.4g} s lies outside the model run")
    local = slice(first - 1, last + 1)
    grid = np.linspace(start, stop, 201)
    values = (np.interp(grid, time[local], measure.column(waves, "v(i_out)")[local]) +
              1j * np.interp(grid, time[local], measure.column(waves, "v(q_out)")[local]))
    return complex(values.mean())


def sweep(folder):
    """The model's 64 entries through the decoder, from the lowest up after a start in power-down."""
    first = FIRST_EDGE + CLOCK * math.ceil((EN_RISE - FIRST_EDGE) / CLOCK + 0.5)
    slots = int(round(SWEEP_SLOT / CLOCK))
    loads = [first + entry * slots * CLOCK for entry in range(64)]
    stop = loads[-1] + SWEEP_SLOT
    changes = [(load - REQUEST_LEAD, entry, 0.0) for entry, load in enumerate(loads)]
    waves = run_model(folder, "sweep", changes, stop)
    idle = envelope_at(waves, 2e-9, EN_RISE - 2e-9)
    if abs(idle) > 1e-6:
        raise ModelError(f"the model's envelope is {abs(idle):.3g} V with EN low")
    found = []
    for entry, load in enumerate(loads):
        end = load + SWEEP_SLOT
        found.append(envelope_at(waves, end - 3e-9, end - 0.5e-9))
    np.save(folder / "sweep.npy", np.array(found))
    return np.array(found)


# 64-QAM

SYMBOL_RATE = 5e6
SYMBOLS = 512
SEED = 1
ROLL_OFF = 0.35  # raised-cosine pulse, truncated at SPAN symbols each side
SPAN = 8
READ = (6e-9, 9e-9)  # a symbol is read over this part of the clock period after its load


def qam64(count, seed=SEED):
    rng = np.random.default_rng(seed)
    levels = np.arange(-7, 8, 2)
    return levels[rng.integers(0, 8, count)] + 1j * levels[rng.integers(0, 8, count)]


def raised_cosine(x, roll_off=ROLL_OFF):
    x = np.asarray(x, dtype=float)
    edge = np.isclose(np.abs(2 * roll_off * x), 1.0)
    safe = np.where(edge, 0.0, x)
    value = np.sinc(safe) * np.cos(math.pi * roll_off * safe) / (1 - (2 * roll_off * safe) ** 2)
    return np.where(edge, math.pi / 4 * np.sinc(1 / (2 * roll_off)), value) * (np.abs(x) <= SPAN)


def baseband(symbols, times, period):
    """The shaped symbol stream at the given times, symbol n centred at n periods."""
    index = np.arange(len(symbols))
    return (symbols[None, :] * raised_cosine(times[:, None] / period - index[None, :])).sum(axis=1)


def linear_requests(wanted, sweep_values):
    """Before predistortion: the table's nominal map, amplitudes evenly spaced from the lowest entry to the top,
    with the drive phase left as it is."""
    lowest = abs(sweep_values[0]) / abs(sweep_values[-1])
    entries = np.clip(np.rint((np.abs(wanted) - lowest) / (1 - lowest) * 63), 0, 63).astype(int)
    return entries, np.angle(wanted)


def predistorted_requests(wanted, sweep_values):
    """Static AM-AM and AM-PM lookup from the model's own sweep: the entry nearest in amplitude, and the drive
    phase less that entry's phase against the top."""
    amplitudes = np.abs(sweep_values) / abs(sweep_values[-1])
    entries = np.abs(np.abs(wanted)[:, None] - amplitudes[None, :]).argmin(axis=1)
    phases = np.unwrap(np.angle(sweep_values / sweep_values[-1]))
    return entries, np.angle(wanted) - phases[entries]


def qam_run(folder, name, sweep_values, mapping, symbols=SYMBOLS):
    """EVM (%) of the model behind the decoder at symbol centres after one complex-gain fit, and its waveform."""
    period = 1 / SYMBOL_RATE
    per_symbol = int(round(period / CLOCK))
    first = FIRST_EDGE + CLOCK * math.ceil((EN_RISE - FIRST_EDGE) / CLOCK + 0.5) + 4 * CLOCK
    reference = qam64(symbols)
    edges = first + CLOCK * np.arange((symbols + 1) * per_symbol)
    wanted = baseband(reference / (7 * math.sqrt(2)), edges - first, period)
    entries, phases = mapping(wanted, sweep_values)
    phases = np.unwrap(phases)
    changes = [(edge - REQUEST_LEAD, int(entry), float(phase)) for edge, entry, phase in zip(edges, entries, phases)]
    waves = run_model(folder, name, changes, edges[-1] + CLOCK, QAM_STEP)
    centres = first + period * np.arange(symbols)
    received = np.array([envelope_at(waves, centre + READ[0], centre + READ[1]) for centre in centres])
    gain = np.vdot(reference, received) / np.vdot(reference, reference)
    error = received - gain * reference
    np.save(folder / name / "symbols.npy", np.array([reference, received / gain]))
    return 100 * math.sqrt(np.sum(np.abs(error) ** 2) / np.sum(np.abs(gain * reference) ** 2)), waves, received / gain


# FIGURES

def model_figures(values, figures, compared, table):
    """model_err_db over the compared entries (their runs with the tail on, or the array alone at their code),
    mono_step_db over all 64 entries and ampm_deg, from the model's sweep."""
    power = 20 * np.log10(np.abs(values))
    measured = {(row["code"], row["tail"]): row for row in figures if row["kind"] != "po"}
    errors = {}
    for entry in compared:
        row = measured.get(table[entry])
        if row is None:
            raise ModelError(f"entry {entry} was not run on the transistors")
        errors[entry] = (power[entry] - 20 * math.log10(row["amplitude"]),
                         measure.wrap_degrees(math.degrees(np.angle(values[entry])) - row["phase_deg"]))
    phases = np.degrees(np.unwrap(np.angle(values / values[-1])))
    steps_db = np.diff(power)
    return {"errors": errors, "model_err_db": max((abs(error) for error, _ in errors.values()), default=math.nan),
            "mono_step_db": float(steps_db.min()), "mono_entry": int(steps_db.argmin()) + 1,
            "ampm_deg": float(phases.max() - phases.min())}


def is_sample(header):
    """A mismatch sample's header switches the kit's mismatch on."""
    text = pathlib.Path(header).read_text()
    return bool(re.search(r"(?m)^\.param MC_MM_SWITCH=1\s*$", text))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--step", default=os.environ.get("MODEL_TIME_STEP", TIME_STEP), help="transient step of the block run")
    parser.add_argument("--read", type=pathlib.Path, metavar="RUN", help="fit and run the model on a finished run's folder")
    parser.add_argument("--sample", action="store_true", help="with --read: the run is a mismatch sample's")
    args = parser.parse_args(argv)
    table = read_table()
    if args.read:
        folder, corner = args.read, not args.sample
        slots, compared, fitted = plan(table, corner)
    else:
        try:
            folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
            header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        except KeyError as missing:
            raise ModelError(f"{missing} is not set: run the bench through signoff") from None
        corner = not is_sample(header)
        slots, compared, fitted = plan(table, corner)
        seconds, trim = block_run(folder / "blocks", slots, header, netlist, args.step)
        print(f"trim_code = {trim}")
        print(f"block_cpu_s = {seconds:.0f}")
        print(f"block_ns = {slots[-1]['stop'] * 1e9:.0f}")

    # BLOCK RUNS
    waves = measure.read_wrdata(folder / "blocks/model.dat")
    figures = [{**slot, **slot_figures(waves, slot)} for slot in slots]
    faults = settling_faults(figures)
    if faults:
        raise ModelError("slots not settled: " + "; ".join(faults))
    tau = lock_time_constant(waves, slots)

    # FIT
    params, residuals = envelope.fit(fit_rows(figures), tau, tail_steps(table))
    (folder / "params.json").write_text(json.dumps(params, indent=1))
    print(f"fit_rms = {math.sqrt(np.mean(residuals ** 2)):.4f}")
    print(f"fit_worst = {np.abs(residuals).max():.4f}")
    for name in envelope.parameter_names():
        print(f"param_{name} = {params[name]:.6g}")
    print(f"tau_ns = {tau * 1e9:.3f}")

    # MODEL
    prepare_model(folder / "env", params)
    values = sweep(folder / "env")
    found = model_figures(values, figures, compared if corner else [], table)
    for entry in range(64):
        print(f"entry{entry}_model_dbm = {measure.power_dbm(values[entry]):.3f}")
        print(f"entry{entry}_model_deg = {math.degrees(np.angle(values[entry])):.2f}")
    print(f"mono_entry = {found['mono_entry']}")
    print(f"mono_step_db = {found['mono_step_db']:.4f}")
    print(f"ampm_deg = {found['ampm_deg']:.3f}")
    if not corner:
        print("A mismatch sample runs what the fit needs: k_min, model_err_db and evm_pct are judged at the corners.")
        return
    for entry, (error_db, error_deg) in sorted(found["errors"].items(), reverse=True):
        print(f"entry{entry}_err_db = {error_db:.3f}")
        print(f"entry{entry}_err_deg = {error_deg:.2f}")
    worst_k, worst_entry = k_min(figures, table)
    print(f"k_entry = {worst_entry}")
    print(f"k_min = {worst_k:.4f}")
    print(f"model_err_db = {found['model_err_db']:.4f}")
    if os.environ.get("SIGNOFF_CORNER", "tt") not in EVM_CORNERS:
        print(f"64-QAM is not run at {os.environ['SIGNOFF_CORNER']}: the evm row is judged at {', '.join(EVM_CORNERS)}.")
        return
    before, _, _ = qam_run(folder / "env", "qam_linear", values, linear_requests)
    after, _, _ = qam_run(folder / "env", "qam_predistorted", values, predistorted_requests)
    print(f"evm_before_pct = {before:.3f}")
    print(f"evm_pct = {after:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, envelope.EnvelopeError, measure.MeasureError) as error:
        sys.exit(f"model: {error}")
