"""Waveform measurements for the PA benches: phasors, entry steps, wake time and device stress."""

import math
import pathlib
import re

import numpy as np

F0 = 900e6
LOAD_OHM = 50.0


class MeasureError(Exception):
    pass


# WAVEFORM FILES

def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = pathlib.Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no data")
    names = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise MeasureError(f"{path}: a line is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: columns do not match the header {names}")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not rise")
    return {name.lower(): data[:, column] for column, name in enumerate(names)}


def column(waves, name):
    try:
        return waves[name.lower()]
    except KeyError:
        raise MeasureError(f"no vector {name} in the waveform file") from None


def output_and_drive(waves):
    """The load voltage and the differential drive of a PA bench's waveform file."""
    return column(waves, "v(sec)"), column(waves, "v(rfin_p)") - column(waves, "v(rfin_n)")


# PHASORS

def phasor(time, value, start, stop, frequency=F0):
    """Complex amplitude of the component at frequency over [start, stop], by trapezoids on the given samples."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    samples = np.interp(grid, time, value)
    turn = np.exp(-2j * math.pi * frequency * grid)
    return 2 * np.trapezoid(samples * turn, grid) / (stop - start)


def power_dbm(amplitude, load=LOAD_OHM):
    watts = abs(amplitude) ** 2 / (2 * load)
    return 10 * math.log10(watts / 1e-3) if watts > 0 else -math.inf


def wrap_degrees(angle):
    return (angle + 180.0) % 360.0 - 180.0


def relative_phase(output, drive):
    return wrap_degrees(math.degrees(np.angle(output) - np.angle(drive)))


# ENTRY STEPS

def entry_figures(time, output, drive, start, frequency=F0, periods=10):
    """Power and phase drift of one entry over `periods` drive periods from start: the two halves' phases."""
    half = periods / 2 / frequency
    first = relative_phase(phasor(time, output, start, start + half, frequency), phasor(time, drive, start, start + half, frequency))
    second = relative_phase(phasor(time, output, start + half, start + 2 * half, frequency),
                            phasor(time, drive, start + half, start + 2 * half, frequency))
    whole = phasor(time, output, start, start + 2 * half, frequency)
    return {"pout_dbm": power_dbm(whole), "phase_deg": relative_phase(whole, phasor(time, drive, start, start + 2 * half, frequency)),
            "drift_deg": abs(wrap_degrees(second - first))}


def bad_entries(figures, drift_limit=5.0):
    """Entries of {entry: entry_figures} that drift more than drift_limit degrees (not locked), or that are
    not above the next lower entry where that was measured."""
    bad = []
    for entry, values in sorted(figures.items()):
        unlocked = values["drift_deg"] > drift_limit
        lower = figures.get(entry - 1)
        if unlocked or lower is not None and not values["pout_dbm"] > lower["pout_dbm"]:
            bad.append(entry)
    return bad


def steps_figures(figures, drift_limit=5.0):
    """range_db and bad_entries from {entry: entry_figures}."""
    if 0 not in figures or 63 not in figures:
        raise MeasureError("the steps need the top (63) and lowest (0) entries")
    bad = bad_entries(figures, drift_limit)
    return {"range_db": figures[63]["pout_dbm"] - figures[0]["pout_dbm"], "bad_entries": len(bad), "bad": bad}


def read_entries(path):
    """The entry list that scripts/make_table.py wrote for the steps bench."""
    path = pathlib.Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    found = re.findall(r"(?m)^\* entries: ([\d ]+)$", path.read_text())
    if len(found) != 1:
        raise MeasureError(f"{path} names no entries, or names them twice")
    entries = [int(word) for word in found[0].split()]
    if entries != sorted(set(entries), reverse=True) or not all(0 <= entry < 64 for entry in entries):
        raise MeasureError(f"{path}: the entries must fall from the top, each once, within 0 to 63")
    return entries


# SETTLING

def settling(time, output, drive, start, stop, frequency=F0, settled_periods=8, db_limit=1.0, degree_limit=5.0):
    """Time from start until the output stays within db_limit and degree_limit of its settled value, judged
    period by period against the drive. The settled value is the mean over the last settled_periods whole
    periods before stop. A settled window that moves by more than half the limits fails, since the value
    that it gives would then not be known well enough to judge against."""
    period = 1 / frequency
    count = int(round((stop - start) / period, 6))
    if count < 2 * settled_periods:
        raise MeasureError(f"{(stop - start) * 1e9:.1f} ns from {start * 1e9:.1f} ns is too short to judge settling")
    starts = stop - period * np.arange(count, 0, -1)
    outputs = np.array([phasor(time, output, begin, begin + period, frequency) for begin in starts])
    drives = np.array([phasor(time, drive, begin, begin + period, frequency) for begin in starts])
    ratio = outputs / drives
    final = np.mean(ratio[-settled_periods:])
    with np.errstate(divide="ignore"):
        level = 20 * np.log10(np.abs(ratio) / abs(final))
    angle = np.degrees(np.angle(ratio / final))
    if np.any(np.abs(level[-settled_periods:]) > db_limit / 2) or np.any(np.abs(angle[-settled_periods:]) > degree_limit / 2):
        raise MeasureError(f"the output is still moving in the settled window before {stop * 1e9:.1f} ns")
    outside = np.flatnonzero(~((np.abs(level) <= db_limit) & (np.abs(angle) <= degree_limit)))
    return 0.0 if not outside.size else starts[outside[-1]] + period - start


# WAKE

def wake_time(time, output, drive, enable_time, frequency=F0, settled_periods=8, db_limit=1.0, degree_limit=5.0):
    """Time from enable_time until the output stays within db_limit and degree_limit of its value over the
    run's last settled_periods whole periods."""
    count = int((time[-1] - enable_time) * frequency)
    return settling(time, output, drive, enable_time, enable_time + count / frequency, frequency, settled_periods, db_limit, degree_limit)


# STRESS

def moving_average(time, value, width):
    """Mean over the preceding `width` seconds at every sample, from the cumulative trapezoid integral."""
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))
    earlier = np.interp(time - width, time, integral, left=0.0)
    span = np.minimum(time - time[0], width)
    with np.errstate(invalid="ignore", divide="ignore"):
        mean = (integral - earlier) / span
    mean[span <= 0] = value[span <= 0]
    return mean


def worst_margin(time, pairs, rating, average=None):
    """Smallest rating - |v| over the given (name, waveform) pairs, with the name of the worst; the waveform
    is first averaged over `average` seconds where that is given."""
    worst = (math.inf, "")
    for name, wave in pairs:
        seen = moving_average(time, wave, average) if average else wave
        margin = rating - float(np.max(np.abs(seen)))
        worst = min(worst, (margin, name))
    if not math.isfinite(worst[0]):
        raise MeasureError("no device voltage was given")
    return worst
