import pathlib
import shutil

import pytest

import datasheet

CASES = pathlib.Path(__file__).resolve().parent / "cases/datasheet"
CONFIG = CASES / "config.toml"


def lines_of(spec=CASES / "spec", pending=CASES / "pending"):
    corners, rows, benches = datasheet.configuration(CONFIG)
    values, statuses = datasheet.read_reports([spec])
    return datasheet.spec_lines("beckonlock", corners, rows, benches, values, statuses, datasheet.read_pending(pending))


def typ_text(rows=64):
    return "entry  pout_dbm  de_pct  phase_deg  drift_deg\n" + "".join(
        f"{entry:5d}  {entry * 0.5 - 16:8.3f}  {entry * 0.8:6.2f}  {60 + entry * 0.1:9.2f}  0.02\n" for entry in range(rows))


def table_text(rows=64):
    return "entry,code,tail,tt_pout_dbm\n" + "".join(f"{entry},{entry},{entry // 16},{entry * 0.5}\n" for entry in range(rows))


# MARGINS

@pytest.mark.parametrize("row, value, expected", [
    ({"min": 12}, 15.95, 3.95),
    ({"max": 10}, 0.4579, 9.5421),
    ({"min": 0}, -0.0634, -0.0634),
    ({"min": 14, "max": 16}, 15.955, 0.045),
    ({"min": 14, "max": 16}, 14.2, 0.2),
    ({"max": 150}, 160.0, -10.0),
])
def test_margin_to_the_nearer_limit(row, value, expected):
    assert datasheet.margin(row, value) == pytest.approx(expected)


# SPECIFICATION LINES

def test_known_rows_give_their_lines():
    lines = lines_of()
    assert "| pout_top | tt | 15.95 dBm | at least 12 dBm | 3.955 dBm | extracted core | met on the schematic |" in lines
    assert "| pout_typ | tt | 15.95 dBm | at least 14, at most 16 dBm | 0.04536 dBm | extracted core | met on the schematic |" in lines
    assert "| powerdown | ff_hot | 0.4579 uA | at most 10 uA | 9.542 uA | extracted core | met on the schematic |" in lines
    assert "| stress | ff_hot | -0.0634 V | at least 0 V | -0.0634 V | extracted core | missed on the schematic |" in lines


def test_rows_with_no_value_say_so():
    lines = lines_of()
    assert "| pout_top | ff_hot | no value | at least 12 dBm | | extracted core | not run at this corner |" in lines
    assert "| evm | tt | no value | at most 4 % | | envelope model | pending (open rows) |" in lines


def test_every_row_at_every_corner():
    rows = [line.split("|")[1:3] for line in lines_of()[2:]]
    assert [(name.strip(), corner.strip()) for name, corner in rows] == [
        ("pout_top", "tt"), ("pout_top", "ff_hot"), ("pout_typ", "tt"), ("powerdown", "ff_hot"),
        ("stress", "ff_hot"), ("evm", "tt")]


def test_unknown_bench_fails():
    with pytest.raises(datasheet.DatasheetError, match="neither"):
        datasheet.source({"name": "range", "figure": "steps.range_db"}, {"top"})


def test_unit_mismatch_fails(tmp_path):
    shutil.copytree(CASES / "spec", tmp_path, dirs_exist_ok=True)
    text = (tmp_path / "values.csv").read_text().replace("0.457866578,uA", "0.457866578,mA")
    (tmp_path / "values.csv").write_text(text)
    with pytest.raises(datasheet.DatasheetError, match="mA"):
        lines_of(spec=tmp_path)


def test_row_in_two_reports_fails(tmp_path):
    shutil.copytree(CASES / "spec", tmp_path / "other")
    with pytest.raises(datasheet.DatasheetError, match="in both"):
        datasheet.read_reports([CASES / "spec", tmp_path / "other"])


# MISSING AND GARBLED INPUTS

@pytest.mark.parametrize("name", ["values.csv", "table.md"])
def test_missing_report_file_fails(tmp_path, name):
    shutil.copytree(CASES / "spec", tmp_path, dirs_exist_ok=True)
    (tmp_path / name).unlink()
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.read_reports([tmp_path])


@pytest.mark.parametrize("name, old, new", [
    ("values.csv", "0.457866578", "about 0.46"),
    ("values.csv", "stress,ff_hot,-0.0634,V,schematic", "stress,ff_hot,-0.0634"),
    ("values.csv", "row,where,value", "row,corner,value"),
    ("values.csv", "0.457866578", "nan"),
    ("table.md", "| Smallest margin", "Smallest margin"),
    ("table.md", "| -0.0634 | V | ff_hot |", "| -0.0634 | V |"),
])
def test_garbled_report_line_fails(tmp_path, name, old, new):
    shutil.copytree(CASES / "spec", tmp_path, dirs_exist_ok=True)
    text = (tmp_path / name).read_text()
    assert old in text
    (tmp_path / name).write_text(text.replace(old, new))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_reports([tmp_path])


def test_escaped_bar_in_a_row_is_read(tmp_path):
    lines = (CASES / "spec/table.md").read_text().splitlines()[:2] + [r"| Current \| all supplies | at most 10 | 0.46 | uA | ff_hot | 0.46 | 0.46 | met |"]
    (tmp_path / "table.md").write_text("\n".join(lines) + "\n")
    assert datasheet.read_statuses(tmp_path) == {"Current | all supplies": "met"}


def test_pending_line_without_reason_fails(tmp_path):
    (tmp_path / "pending").write_text((CASES / "pending").read_text() + "fault_logic\n")
    with pytest.raises(datasheet.DatasheetError, match="reason"):
        datasheet.read_pending(tmp_path / "pending")


@pytest.mark.parametrize("text", [typ_text(63), typ_text().replace("  0.02\n", "  x\n", 1), typ_text().replace("  0.02\n", "\n", 1),
                                  typ_text().replace("   10 ", "   11 ")])
def test_garbled_typ_record_fails(tmp_path, text):
    (tmp_path / "typ.txt").write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_typ(tmp_path / "typ.txt")


@pytest.mark.parametrize("text", [table_text(63), table_text().replace("5,5,0,", "5,5,7,"), table_text().replace("9,9,0,4.5", "9,9,0")])
def test_garbled_table_fails(tmp_path, text):
    (tmp_path / "table.csv").write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_table(tmp_path / "table.csv")


def test_entries_give_word_and_tail_units(tmp_path):
    (tmp_path / "typ.txt").write_text(typ_text())
    (tmp_path / "table.csv").write_text(table_text())
    lines = datasheet.entry_lines(datasheet.read_table(tmp_path / "table.csv"), datasheet.read_typ(tmp_path / "typ.txt"))
    assert lines[2 + 5] == "| 5 | 000101 | 0 | -13.50 | 4.0 | 60.5 |"
    assert lines[2 + 63] == "| 63 | 111111 | 4 | 15.50 | 50.4 | 66.3 |"


# CURVES

def drawn(folder, names):
    for name in names:
        (folder / name).write_bytes(b"png")


REQUIRED = ["typ_entries.png", "drains_top.png", "wake.png", "core_layout.png"]
MODEL = ["evm_amam_ampm.png", "evm_constellation.png", "evm_spectrum.png"]


def test_missing_figure_fails(tmp_path):
    drawn(tmp_path, REQUIRED[1:] + MODEL)
    with pytest.raises(datasheet.DatasheetError, match="typ_entries.png is missing"):
        datasheet.curves(tmp_path, datasheet.read_pending(CASES / "pending"), lambda path: "here")


def test_model_figure_stands_open_while_the_model_is_pending(tmp_path):
    drawn(tmp_path, REQUIRED)
    text = "\n".join(datasheet.curves(tmp_path, datasheet.read_pending(CASES / "pending"), lambda path: "here"))
    assert "(envelope model): not drawn yet, because the envelope model is not built yet (`evm_spectrum.png`)" in text
    assert "![Output and bias after EN rises at the top entry at tt](wake.png)" in text
    with pytest.raises(datasheet.DatasheetError, match="evm_amam_ampm.png is missing"):
        datasheet.curves(tmp_path, [], lambda path: "here")


# WHOLE DOCUMENT

def test_datasheet_names_its_run(tmp_path):
    drawn(tmp_path, REQUIRED)
    (tmp_path / "typ.txt").write_text(typ_text())
    (tmp_path / "table.csv").write_text(table_text())
    datasheet.main(["--spec", str(CASES / "spec"), "--core-spec", str(CASES / "core_spec"), "--commit", "abc1234",
                    "--pending", str(CASES / "pending"), "--typ", str(tmp_path / "typ.txt"),
                    "--table", str(tmp_path / "table.csv"), "--doc", str(tmp_path), "--out", str(tmp_path / "datasheet.md")])
    text = (tmp_path / "datasheet.md").read_text()
    assert "on commit abc1234" in text
    assert "| core_pout | tt | 15.9 dBm | at least 12 dBm | 3.9 dBm | extracted core | met |" in text
    assert "| powerdown | ff_hot | 0.4579 uA | at most 10 uA | 9.542 uA | extracted core | met on the schematic |" in text
    assert "| range | ss_cold | no value |" in text
    assert "@" not in text.replace("Generated by", "")


def test_stretch_limit_is_marked():
    assert datasheet.limit_text({"min": 45, "unit": "%", "stretch": True}) == "at least 45 % (stretch)"
    assert datasheet.limit_text({"max": 0}) == "at most 0"


def test_k_table_comes_from_the_block_runs_not_the_model():
    row = {"name": "k_table", "figure": "model.k_min", "min": 1}
    assert datasheet.source(row, {"model"}) == "block runs, extracted core"
    assert datasheet.source({"name": "evm", "figure": "model.evm_pct", "max": 4}, {"model"}) == "envelope model"
