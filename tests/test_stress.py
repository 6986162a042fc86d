from pathlib import Path

import numpy as np
import pytest

import measure
from measure import MeasureError

NAMES = ["time", "v(a)", "v(x1.b)"]


def raw_bytes(table, names=NAMES, flags="real", points=None, count=None):
    lines = ["Title: * case", "Date: today", "Plotname: Transient Analysis", f"Flags: {flags}",
             f"No. Variables: {len(names) if count is None else count}",
             f"No. Points: {len(table) if points is None else points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    return ("\n".join(lines) + "\nBinary:\n").encode() + np.asarray(table, "<f8").tobytes()


TABLE = [[0.0, 0.1, 1.0], [1e-9, 0.2, 2.0], [2e-9, 0.3, 3.0], [3e-9, 0.4, 4.0]]


# RAW FILES

def test_load_raw_reads_every_vector(tmp_path):
    path = tmp_path / "case.raw"
    path.write_bytes(raw_bytes(TABLE, names=["time", "V(A)", "v(x1.b)"]))
    wave = measure.load_raw(path)
    assert set(wave) == {"time", "v(a)", "v(x1.b)"}
    assert wave["v(a)"] == pytest.approx([0.1, 0.2, 0.3, 0.4])
    assert wave["v(x1.b)"] == pytest.approx([1.0, 2.0, 3.0, 4.0])


@pytest.mark.parametrize("garble, match", [
    (lambda data: data[:-8], "bytes of data"),
    (lambda data: data.replace(b"Binary:\n", b"Values:\n"), "Binary"),
    (lambda data: data.replace(b"Flags: real", b"Flags: complex"), "only real"),
    (lambda data: data.replace(b"No. Variables: 3", b"No. Variables: 4"), "announced"),
    (lambda data: data.replace(b"No. Points: 4", b"No. Points: four"), "point count"),
    (lambda data: data.replace(b"\t1\tv(a)", b"\t7\tv(a)"), "garbled"),
])
def test_load_raw_refuses_a_garbled_file(tmp_path, garble, match):
    path = tmp_path / "case.raw"
    path.write_bytes(garble(raw_bytes(TABLE)))
    with pytest.raises(MeasureError, match=match):
        measure.load_raw(path)


def test_load_raw_refuses_nan_and_backward_time(tmp_path):
    path = tmp_path / "case.raw"
    bad = [row[:] for row in TABLE]
    bad[2][1] = float("nan")
    path.write_bytes(raw_bytes(bad))
    with pytest.raises(MeasureError, match="nan"):
        measure.load_raw(path)
    bad = [row[:] for row in TABLE]
    bad[2][0] = 0.5e-9
    path.write_bytes(raw_bytes(bad))
    with pytest.raises(MeasureError, match="time does not increase"):
        measure.load_raw(path)


def test_load_raw_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        measure.load_raw(tmp_path / "absent.raw")


# NETLIST

NETLIST = (Path(__file__).parent / "cases" / "hierarchy.sp").read_text()


def test_devices_flattens_the_hierarchy():
    found = measure.devices(NETLIST, ["sg13_lv_nmos", "sg13_lv_pmos"])
    assert found == [("xa.xpair.xm1", "sg13_lv_nmos", ["tp", "tn", "xa.tail", "0"]),
                     ("xa.xpair.xm2", "sg13_lv_nmos", ["tn", "tp", "xa.tail", "0"]),
                     ("xa.xmt", "sg13_lv_nmos", ["xa.tail", "xa.bias", "0", "0"])]


def test_devices_keeps_only_those_under_a_path():
    assert measure.devices(NETLIST, ["sg13_lv_nmos"], under="xa.xpair.") == \
        measure.devices(NETLIST, ["sg13_lv_nmos"])[:2]


@pytest.mark.parametrize("text, match", [
    (NETLIST.replace("Xa tp tn 0 top", "Xa tp tn top"), "ports"),
    (NETLIST.replace(".ends pair", ""), "opens inside"),
    (NETLIST.replace(".ends top", ""), "no .ends"),
])
def test_devices_refuses_a_broken_netlist(text, match):
    with pytest.raises(MeasureError, match=match):
        measure.devices(text, ["sg13_lv_nmos"])


# TERMINAL STRESS

def test_terminal_stress_reads_each_pair_in_the_window():
    t = np.linspace(0.0, 10e-9, 101)
    devices = [("m1", "sg13_lv_nmos", ["d", "g", "0", "0"])]
    wave = {"time": t, "v(d)": np.where(t < 5e-9, 2.0, 1.5), "v(g)": np.full_like(t, 0.4)}
    late = measure.terminal_stress(wave, devices, 6e-9, 10e-9)
    assert late == pytest.approx({("m1", "V_GS"): 0.4, ("m1", "V_GD"): 1.1, ("m1", "V_DS"): 1.5})
    early = measure.terminal_stress(wave, devices, 0.0, 10e-9)
    assert early[("m1", "V_DS")] == pytest.approx(2.0)


def test_terminal_stress_refuses_a_node_that_was_not_saved():
    t = np.linspace(0.0, 10e-9, 101)
    wave = {"time": t, "v(d)": np.ones_like(t)}
    with pytest.raises(MeasureError, match="node g"):
        measure.terminal_stress(wave, [("m1", "sg13_lv_nmos", ["d", "g", "0", "0"])], 0.0, 1e-9)


def test_terminal_stress_refuses_no_devices():
    t = np.linspace(0.0, 10e-9, 101)
    with pytest.raises(MeasureError, match="no devices"):
        measure.terminal_stress({"time": t}, [], 0.0, 1e-9)
