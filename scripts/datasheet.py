#!/usr/bin/env python3
"""Writes doc/datasheet.md from the last signoff reports, signoff/pending and the records in runs/."""

import argparse
import csv
import datetime
import math
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
TEMPLATE = pathlib.Path(__file__).resolve().parent / "datasheet.md.in"

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]

# Benches that are not transistor runs; every other bench simulates the extracted core with the
# driver and the bias from their schematics.
SOURCES = {"model": "envelope model", "logic": "RTL in Icarus", "flow": "routed decoder"}
TRANSISTORS = "extracted core"
# Figures of the model bench that come from its block runs of the transistors, not from the model
FIGURE_SOURCES = {"model.k_min": "block runs, extracted core"}

# CURVES
# (file, title, source, what makes it, pending row that stands in while it is not drawn yet)
FIGURES = [
    ("typ_entries.png", "Output power, drain efficiency and phase of all 64 entries at tt",
     TRANSISTORS, "`make typ` (runs/typ_tt.txt), drawn by `scripts/plots.py entries`", None),
    ("drains_top.png", "Drains at the top entry at tt",
     TRANSISTORS, "the `top` testbench at tt, drawn by `make plots`", None),
    ("wake.png", "Output and bias after EN rises at the top entry at tt",
     TRANSISTORS, "the top entry's part of a `wake` run at tt, drawn by `make wake-plot`", None),
    ("evm_amam_ampm.png", "AM-AM and AM-PM before and after predistortion at tt",
     SOURCES["model"], "`make evm`", "model"),
    ("evm_constellation.png", "64-QAM constellation before and after predistortion at tt",
     SOURCES["model"], "`make evm`", "model"),
    ("evm_spectrum.png", "64-QAM output spectrum before and after predistortion at tt",
     SOURCES["model"], "`make evm`", "model"),
    ("core_layout.png", "Layout of the drawn core, pa_core",
     "layout", "`make core-layout`, drawn by `scripts/core_layout_png.py`", None),
]


class DatasheetError(Exception):
    pass


def need(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{shown_path(path)} is missing")
    return path


# CONFIGURATION

def configuration(path):
    """(corner names, [spec rows], {bench names}) of a signoff configuration and the files it includes."""
    path = need(path)
    try:
        entries = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    corners, rows, benches = [], [], set()
    include = entries.get("include", [])
    for name in [include] if isinstance(include, str) else include:
        more = configuration(ROOT / name if not pathlib.Path(name).is_absolute() else name)
        corners += more[0]
        rows += more[1]
        benches |= more[2]
    corners += [corner["name"] for corner in entries.get("corner", [])]
    benches |= {bench["name"] for bench in entries.get("bench", [])}
    for row in entries.get("spec", []):
        if "name" not in row or "figure" not in row or ("min" not in row and "max" not in row):
            raise DatasheetError(f"{path}: a [[spec]] row lacks its name, figure or limit")
        rows.append(row)
    return corners, rows, benches


def source(row, benches):
    if row["figure"] in FIGURE_SOURCES:
        return FIGURE_SOURCES[row["figure"]]
    bench = row["figure"].rpartition(".")[0]
    if bench in SOURCES:
        return SOURCES[bench]
    if bench in benches:
        return TRANSISTORS
    raise DatasheetError(f"row {row['name']} reads bench {bench}, which is neither a testbench of the configuration nor one of {', '.join(SOURCES)}")


def row_corners(row, corners):
    """A row's corners; signoff runs a row with samples and no corners at the typical corner, listed first."""
    if row.get("corners"):
        return row["corners"]
    return corners[:1] if row.get("samples") else corners


def margin(row, value):
    """Distance to the nearer limit, negative where the value is outside."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    return min(sides)


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts) + unit + " (stretch)" * bool(row.get("stretch"))


# SIGNOFF REPORTS

def read_values(folder):
    """{(row, where): (value, unit)} from a report's values.csv."""
    path = need(pathlib.Path(folder) / "values.csv")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    found = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER) or not line[0] or not line[1]:
            raise DatasheetError(f"{path}:{number}: cannot read {','.join(line)!r}")
        try:
            value = float(line[2])
        except ValueError:
            raise DatasheetError(f"{path}:{number}: {line[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: {line[2]!r} is not finite")
        if (line[0], line[1]) in found:
            raise DatasheetError(f"{path}:{number}: {line[0]} at {line[1]} is given twice")
        found[line[0], line[1]] = (value, line[3])
    return found


def table_cells(line):
    if not (line.startswith("|") and line.endswith("|")):
        return None
    return [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line[1:-1])]


def read_statuses(folder):
    """{row text: status} from a report's table.md, where the row text is its about or its name."""
    path = need(pathlib.Path(folder) / "table.md")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or table_cells(lines[0]) != TABLE_HEADER or not re.fullmatch(r"(\|---)+\|", lines[1]):
        raise DatasheetError(f"{path}: the header is not the one signoff writes")
    found = {}
    for number, line in enumerate(lines[2:], start=3):
        cells = table_cells(line)
        if cells is None or len(cells) != len(TABLE_HEADER) or not cells[0] or not cells[-1]:
            raise DatasheetError(f"{path}:{number}: cannot read {line!r}")
        found[cells[0]] = cells[-1]
    return found


def read_reports(folders):
    """Values and statuses of several reports, where no row may come from two of them."""
    values, statuses, origin = {}, {}, {}
    for folder in folders:
        for key, value in read_values(folder).items():
            if key[0] in origin and origin[key[0]] != folder:
                raise DatasheetError(f"row {key[0]} is in both {origin[key[0]]} and {folder}")
            origin[key[0]] = folder
            values[key] = value
        statuses |= read_statuses(folder)
    return values, statuses


def report_date(folders):
    stamps = [need(pathlib.Path(folder) / "values.csv").stat().st_mtime for folder in folders]
    return datetime.datetime.fromtimestamp(max(stamps), datetime.timezone.utc)


# PENDING

def read_pending(path):
    """[(key, reason)] of signoff/pending, in order."""
    path = need(path)
    found = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2 or line[0].isspace():
            raise DatasheetError(f"{path}:{number}: a pending row needs a key and its reason: {line!r}")
        found.append((parts[0], parts[1].strip()))
    return found


def pending_reason(pending, name, row):
    for key, reason in pending:
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and re.fullmatch(re.escape(parts[0]).replace(r"\*", ".*"), name) \
                and re.fullmatch(re.escape(parts[2]).replace(r"\*", ".*"), row):
            return reason
    return None


# SPECIFICATION TABLE

def figure_text(value):
    return f"{value:.4g}"


def spec_lines(name, corners, rows, benches, values, statuses, pending):
    """Markdown table lines, one for each row at each corner or sample."""
    lines = ["| Row | Corner | Value | Limit | Margin | Source | Status |", "|---|---|---|---|---|---|---|"]
    for row in rows:
        unit = row.get("unit", "")
        found = sorted(((where, value) for (key, where), value in values.items() if key == row["name"]),
                       key=lambda pair: (corners.index(pair[0].split()[0]) if pair[0].split()[0] in corners else len(corners), pair[0]))
        status = statuses.get(row.get("about") or row["name"], "not in the report")
        reason = pending_reason(pending, name, row["name"])
        shown = source(row, benches)
        for where, (value, printed_unit) in found:
            if printed_unit != unit:
                raise DatasheetError(f"row {row['name']} is in {printed_unit!r} in the report and in {unit!r} in the configuration")
            lines.append(f"| {row['name']} | {where} | {figure_text(value)} {unit} | {limit_text(row)} | "
                         f"{figure_text(margin(row, value))} {unit} | {shown} | {status} |".replace("  |", " |"))
        seen = {where.split()[0] for where, _ in found}
        for corner in row_corners(row, corners):
            if corner not in seen:
                missing = "not run at this corner" if found else "pending (open rows)" if reason else status
                lines.append(f"| {row['name']} | {corner} | no value | {limit_text(row)} | | {shown} | {missing} |".replace("  |", " |"))
    return lines


def definitions(rows):
    return ["| Row | Definition |", "|---|---|"] + [f"| {row['name']} | {row.get('about', '')} |" for row in rows]


# RECORDS

def read_typ(path):
    """[(entry, pout_dbm, de_pct, phase_deg)] of all 64 entries of make typ's record."""
    path = need(path)
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].split() != ["entry", "pout_dbm", "de_pct", "phase_deg", "drift_deg"]:
        raise DatasheetError(f"{path}: the header is not make typ's")
    found = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            entry, pout, efficiency, phase, _ = int(words[0]), *(float(word) for word in words[1:])
        except ValueError:
            raise DatasheetError(f"{path}:{number}: cannot read {line!r}") from None
        if entry != len(found):
            raise DatasheetError(f"{path}:{number}: entry {entry} out of order")
        found.append((entry, pout, efficiency, phase))
    if len(found) != 64:
        raise DatasheetError(f"{path} holds {len(found)} entries, not 64")
    return found


def read_table(path):
    """[(entry, code, tail units)] of the decoder's table."""
    path = need(path)
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0][:3] != ["entry", "code", "tail"]:
        raise DatasheetError(f"{path}: the header does not start with entry,code,tail")
    found = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            entry, code, tail = (int(word) for word in line[:3])
        except ValueError:
            raise DatasheetError(f"{path}:{number}: cannot read {','.join(line[:3])!r}") from None
        if len(line) != len(lines[0]) or entry != len(found) or not 0 <= code < 64 or tail not in (0, 1, 2, 3):
            raise DatasheetError(f"{path}:{number}: cannot read {','.join(line[:3])!r}")
        found.append((entry, code, (0, 1, 2, 4)[tail]))
    if len(found) != 64:
        raise DatasheetError(f"{path} holds {len(found)} entries, not 64")
    return found


def entry_lines(table, typ):
    lines = ["| Entry | A[5:0] | Tail units | Output power (dBm) | Drain efficiency (%) | Phase (deg) |",
             "|---|---|---|---|---|---|"]
    for (entry, code, tail), (_, pout, efficiency, phase) in zip(table, typ):
        lines.append(f"| {entry} | {code:06b} | {tail} | {pout:.2f} | {efficiency:.1f} | {phase:.1f} |")
    return lines


# PROVENANCE

def git(*arguments):
    try:
        done = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git {' '.join(arguments)} failed ({error}); give --commit") from None
    return done.stdout.strip()


def checkout(date):
    """The checked-out commit, which must not be newer than the report."""
    commit, committed = git("log", "-1", "--format=%h %ct").split()
    if int(committed) > date.timestamp():
        raise DatasheetError(f"the report predates commit {commit}, so it was made on an earlier one: "
                             "run signoff again, or give the run's commit with --commit")
    changed = [line for line in git("status", "--porcelain", "--untracked-files=no").splitlines()
               if not line[3:].startswith("doc/")]
    return commit + " with uncommitted changes" * bool(changed)


def recorded(path):
    """Where a committed file last changed, or that it is not committed."""
    try:
        relative = pathlib.Path(path).resolve().relative_to(ROOT).as_posix()
    except ValueError:
        return "outside the repository"
    if git("status", "--porcelain", "--", relative):
        return "not committed yet"
    found = git("log", "-1", "--format=%h (%cs)", "--", relative)
    return f"last committed in {found}" if found else "not committed yet"


# DOCUMENT

def curves(folder, pending, provenance=recorded):
    keys = {key for key, _ in pending}
    lines = ["## Curves", "",
             f"Each curve names its source: the {TRANSISTORS} (the drawn core from its extraction, with the driver "
             f"and the bias from their schematics), the {SOURCES['model']}, or the layout itself.", ""]
    for name, title, kind, made_by, stands_in in FIGURES:
        path = pathlib.Path(folder) / name
        if path.is_file():
            lines += [f"![{title}]({name})", "",
                      f"{title} ({kind}). Made by {made_by}; {provenance(path)}.", ""]
        elif stands_in in keys:
            reason = dict(pending)[stands_in]
            lines += [f"{title} ({kind}): not drawn yet, because {reason} (`{name}`).", ""]
        else:
            raise DatasheetError(f"{path} is missing")
    return lines


def render(template, sections):
    text = need(template).read_text()
    for key, lines in sections.items():
        marker = f"@{key}@"
        if marker not in text:
            raise DatasheetError(f"{template} has no {marker}")
        text = text.replace(marker, "\n".join(lines).rstrip())
    return text


def shown_path(path):
    try:
        return pathlib.Path(path).resolve().relative_to(ROOT).as_posix()
    except ValueError:
        return pathlib.Path(path).as_posix()


def specification(reports, date, commit, tables):
    folders = ", ".join(f"`{shown_path(folder)}`" for folder in reports)
    lines = ["## Specification", "",
             f"The figures below come from the signoff reports in {folders}, written on "
             f"{date:%Y-%m-%d %H:%M} UTC on commit {commit}. Each row is given at each of its corners, "
             "with its margin to the nearer limit (negative where the row is missed) and signoff's status.",
             "",
             f"The source of a row is its testbench. Every transistor testbench simulates the drawn core "
             f"from its extraction ({TRANSISTORS}), with the driver and the bias from their schematics and "
             f"the decoder in the loop through d_cosim, so signoff's status for such a row ends in 'on the schematic'. The "
             f"`model` rows come from the {SOURCES['model']}, `logic` from the {SOURCES['logic']} and "
             f"`flow` from the {SOURCES['flow']}.", ""]
    for title, table in tables:
        lines += ([f"### {title}", ""] if title else []) + table + [""]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", action="append", help="a beckonlock report's spec folder (repeatable)")
    parser.add_argument("--core-spec", action="append", help="a core report's spec folder (repeatable)")
    parser.add_argument("--commit", help="the commit that the reports were made on")
    parser.add_argument("--pending", default=ROOT / "signoff/pending")
    parser.add_argument("--typ", default=ROOT / "runs/typ_tt.txt")
    parser.add_argument("--table", default=ROOT / "runs/table.csv")
    parser.add_argument("--doc", default=ROOT / "doc")
    parser.add_argument("--out", default=ROOT / "doc/datasheet.md")
    args = parser.parse_args(argv)
    spec_folders = args.spec or [ROOT / "build/signoff/beckonlock/spec"]
    core_folders = args.core_spec or [ROOT / "build/signoff/core/spec"]

    pending = read_pending(args.pending)
    tables, definitions_of = [], []
    for name, folders, title in (("beckonlock", spec_folders, ""), ("core", core_folders, "Drawn core alone (signoff/core.toml)")):
        corners, rows, benches = configuration(ROOT / f"signoff/{name}.toml")
        values, statuses = read_reports(folders)
        known = {row["name"] for row in rows}
        if unknown := sorted({key for key, _ in values} - known):
            raise DatasheetError(f"the reports hold rows that signoff/{name}.toml does not: {', '.join(unknown)}")
        tables.append((title, spec_lines(name, corners, rows, benches, values, statuses, pending)))
        definitions_of += rows
    date = report_date(spec_folders + core_folders)
    commit = args.commit or checkout(date)
    typ, table = read_typ(args.typ), read_table(args.table)

    open_rows = ["## Open rows", "",
                 "These rows of `signoff/pending` stand open, each with its reason. Rows named NAME:spec:ROW "
                 "are specification rows, and the others are the project's own open items.", "",
                 "| Row | Reason |", "|---|---|"] + [f"| {key} | {reason.replace('|', '/')} |" for key, reason in pending]
    entries = ["## Amplitude table", "",
               "The decoder maps each request onto a switch word A[5:0] and a tail level (runs/table.csv, "
               "from `make table`). Output power, drain efficiency and phase are those of `make typ` at tt on the "
               "extracted core (runs/typ_tt.txt), which counts up through the entries at 20 ns a slot.", ""] \
        + entry_lines(table, typ)
    text = render(TEMPLATE, {
        "SPECIFICATION": specification(spec_folders + core_folders, date, commit,
                                       tables + [("Row definitions", definitions(definitions_of))]),
        "OPEN": open_rows,
        "TABLE": entries,
        "CURVES": curves(args.doc, pending),
    })
    pathlib.Path(args.out).write_text(text + "\n" if not text.endswith("\n") else text)
    print(f"datasheet: wrote {args.out}")


if __name__ == "__main__":
    try:
        main()
    except DatasheetError as error:
        sys.exit(f"datasheet: {error}")
