import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import tester  # noqa: E402
from tester import bench  # noqa: E402

HEADER = """* slow_hot
.lib models/cornerMOSlv.lib mos_ss
.option seed=1 reltol=1e-4 method=gear
.temp 85
.param vdd=1.08
"""


def test_tester_header_moves_to_tester_conditions(tmp_path):
    source = tmp_path / "header.spice"
    source.write_text(HEADER)
    text = bench.tester_header(source, tmp_path).read_text()
    assert ".temp 27\n" in text and ".param vdd=1.2\n" in text
    assert ".temp 85" not in text and "vdd=1.08" not in text
    assert "mos_ss" in text


@pytest.mark.parametrize("drop", [".temp 85\n", ".param vdd=1.08\n"])
def test_tester_header_refuses_a_header_without_its_conditions(tmp_path, drop):
    source = tmp_path / "header.spice"
    source.write_text(HEADER.replace(drop, ""))
    with pytest.raises(bench.BenchError):
        bench.tester_header(source, tmp_path)


def test_tester_header_refuses_a_missing_file(tmp_path):
    with pytest.raises(OSError):
        bench.tester_header(tmp_path / "absent.spice", tmp_path)


def test_fill_refuses_a_placeholder_left_open():
    with pytest.raises(bench.BenchError):
        bench.fill("tester_kick.sp", {"HEADER": "h"})


# BENCH INCLUDES

DECKS = ["osc.sp", "core.sp", "delay.sp", "bias.sp", "detector.sp", "tester_search.sp",
         "tester_kick.sp"]
WHOLE_MACRO = ["osc.sp", "bias.sp", "tester_search.sp", "tester_kick.sp"]
PIN_SOURCES = ["en_src", "inj_src", "test_src", "q_src", "c0_src", "c1_src", "c2_src", "c3_src"]


def netlist_lines(path):
    return [line for line in path.read_text().lower().splitlines()
            if line.strip() and not line.startswith("*")]


@pytest.mark.parametrize("deck", DECKS)
def test_every_deck_takes_its_pins_from_the_include(deck):
    lines = netlist_lines(ROOT / "benches" / deck)
    assert sum("/benches/pins.sp" in line for line in lines) == 1
    assert not [line for line in lines if re.match(r"(v|i)(dd|ref)\b", line)]
    assert not [line for line in lines if re.match(r"r(load|ref|en|inj|test|q|c\d)\b", line)]
    for source in PIN_SOURCES:
        assert [line for line in lines if line.startswith("v") and f" {source} 0 " in line], source


@pytest.mark.parametrize("deck", WHOLE_MACRO)
def test_every_whole_macro_deck_starts_from_noise(deck):
    lines = netlist_lines(ROOT / "benches" / deck)
    assert sum("/benches/startup.sp" in line for line in lines) == 1
    assert not [line for line in lines if line.startswith("istart")]


def test_the_stability_deck_takes_the_same_includes():
    text = (ROOT / "benches" / "stability.py").read_text()
    assert "'pins.sp'" in text and "'startup.sp'" in text and "Istart" not in text


def test_pins_hold_no_ideal_source_on_iref():
    lines = netlist_lines(ROOT / "benches" / "pins.sp")
    on_iref = [line.split() for line in lines if line[0] in "iv" and " iref " in f" {line} "]
    # only a zero-volt ammeter may touch the pin
    assert on_iref and all(line[0][0] == "v" and line[3] == "0" for line in on_iref)
    assert [line for line in lines if line.startswith("x") and "sg13_lv_pmos" in line]


def device_size(line):
    return sorted(token for token in line.split() if token.split("=")[0] in ("w", "l", "ng"))


def test_tail_copy_matches_the_core_tail():
    core = [line for line in netlist_lines(ROOT / "ip" / "core.sp") if line.startswith("xm1 ")]
    copy = [line for line in netlist_lines(ROOT / "benches" / "tail.sp") if line.startswith("x")]
    assert len(core) == 1 and len(copy) == 1
    assert [word for word in core[0].split() if word.startswith("sg13_")] == ["sg13_lv_nmos"]
    assert [word for word in copy[0].split() if word.startswith("sg13_")] == ["sg13_lv_nmos"]
    assert device_size(copy[0]) == device_size(core[0])


# TESTER ENVIRONMENT

NAMES = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]


def test_tester_environment_does_without_the_temperature(monkeypatch):
    for name in NAMES:
        monkeypatch.setenv(name, "x")
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert set(bench.environment()) == set(NAMES)


@pytest.mark.parametrize("unset", NAMES)
def test_tester_environment_names_what_is_missing(monkeypatch, unset):
    for name in NAMES:
        monkeypatch.setenv(name, "x")
    monkeypatch.delenv(unset)
    with pytest.raises(bench.BenchError, match=unset):
        bench.environment()


# TESTER SETTLING GUARD

F2 = 10.2e9


def tap_record(tau, fourth=0.0):
    """Time, tap and tail gate; the tap carries 4f0 at the fraction fourth of its 2f0."""
    t = np.arange(0.0, bench.T_SEARCH + 1e-9, 2e-12)
    grown = np.where(t > bench.T_ENABLE, 1 - np.exp(-(t - bench.T_ENABLE) / tau), 0.0)
    tap = 1.1 + 0.08 * grown * (np.cos(2 * math.pi * F2 * t)
                                + fourth * np.cos(2 * math.pi * 2 * F2 * t + 1.0))
    tail_gate = 0.55 + 0.005 * grown * np.cos(2 * math.pi * F2 * t - 0.8)
    return t, tap, tail_gate


def test_tester_counts_2f0_past_the_taps_4f0():
    """At fast_cold the tap carries 4f0 at 0.6 of its 2f0 and more above it; a 4f0 as large as
    the 2f0 doubles the tap's crossings (20.4 GHz), so 2f0 must be counted elsewhere."""
    assert bench.settled_before_search(*tap_record(3e-9, fourth=1.0)) == pytest.approx(F2, rel=1e-4)


def test_tester_settled_check_removed():
    # 30 ns leaves the envelope moving by about 30% in the last 10 ns before the search
    with pytest.raises(tester.TesterError, match="envelope moved"):
        bench.settled_before_search(*tap_record(30e-9))


def test_tester_settled_check_inverted():
    assert bench.settled_before_search(*tap_record(3e-9)) == pytest.approx(F2, rel=1e-4)
    with pytest.raises(tester.TesterError):
        bench.settled_before_search(*tap_record(30e-9))


def test_tester_report_refuses_a_figure_that_is_not_finite(capsys):
    with pytest.raises(bench.BenchError, match="nan"):
        bench.report("kick_settle_ns", math.nan)
    assert capsys.readouterr().out == ""
