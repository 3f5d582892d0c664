import numpy as np
import pytest

import measure
import stress


def raw_file(path, names, columns):
    points = len(columns[0])
    header = ["Title: stress", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
              f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    body = np.column_stack(columns).astype("<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)


def test_raw_file_is_read_by_name(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    raw_file(tmp_path / "s.raw", ["time", "v(xpa.n1)", "v(drn_p)"], [time, time * 2, time * 3])
    waves = stress.read_raw(tmp_path / "s.raw")
    assert np.allclose(waves["xpa.n1"], time * 2) and np.allclose(waves["drn_p"], time * 3)


def test_cut_or_missing_raw_file_fails(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    raw_file(tmp_path / "s.raw", ["time", "v(a)"], [time, time])
    (tmp_path / "cut.raw").write_bytes((tmp_path / "s.raw").read_bytes()[:-16])
    with pytest.raises(measure.MeasureError):
        stress.read_raw(tmp_path / "cut.raw")
    with pytest.raises(measure.MeasureError):
        stress.read_raw(tmp_path / "none.raw")


NETLIST = """
.subckt blk a b c vss
xm1 a b c vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad='0.29 * W' as='0.29 * W'
xm2 a b c vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1
xc1 a c sky130_fd_pr__cap_mim_m3_1 W=10 L=10
.ends blk
"""


def test_subcircuit_reader_keeps_quoted_expressions_whole():
    circuits = stress.subcircuits(NETLIST)
    ports, elements = circuits["blk"]
    assert ports == ["a", "b", "c", "vss"]
    assert [words[-1] for words in elements] == ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__cap_mim_m3_1"]


def devices():
    return [("x.m1", "nfet_01v8", ["d1", "g1", "0", "0"]), ("x.m2", "nfet_g5v0d10v5", ["d2", "g2", "s2", "0"]),
            ("x.c1", "cap_mim_m3_1", ["d2", "g1"])]


def waves(d1=1.5, g1=1.8, d2=6.0, g2=1.8, s2=1.0):
    time = np.linspace(0, 1e-9, 201)
    level = lambda value: np.full_like(time, value)  # noqa: E731
    return {"time": time, "d1": level(d1), "g1": level(g1), "d2": level(d2), "g2": level(g2), "s2": level(s2)}


def test_margins_of_each_kind():
    thin, thick, mim = stress.margins(devices(), waves())
    assert thin[0] == pytest.approx(0.18) and thin[1] in ("x.m1 gs", "x.m1 gb")
    assert thick[0] == pytest.approx(5.0 - 0.8) and thick[1] == "x.m2 gs"
    assert mim[0] == pytest.approx(5.0 - 4.2)


def test_thick_gate_rating_binds_before_the_drain_rating():
    _, thick, _ = stress.margins(devices(), waves(g2=6.5, s2=1.0, d2=2.0))
    assert thick == (pytest.approx(-0.5), "x.m2 gs")


def test_unsaved_node_fails():
    data = waves()
    del data["s2"]
    with pytest.raises(measure.MeasureError):
        stress.margins(devices(), data)
