import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import measure  # noqa: E402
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


@pytest.mark.parametrize("include,count", [("tail.sp", 1), ("settle.sp", 1)])
def test_tail_copies_match_the_core_tail(include, count):
    core = [line for line in netlist_lines(ROOT / "ip" / "core.sp") if line.startswith("xm1 ")]
    copies = [line for line in netlist_lines(ROOT / "benches" / include) if line.startswith("x")]
    assert len(core) == 1 and len(copies) == count
    assert [word for word in core[0].split() if word.startswith("sg13_")] == ["sg13_lv_nmos"]
    for copy in copies:
        assert [word for word in copy.split() if word.startswith("sg13_")] == ["sg13_lv_nmos"]
        assert device_size(copy) == device_size(core[0])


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


def tap_record(tau, fourth=0.0, stop=bench.T_SEARCH + 1e-9):
    """Time, tap and tail gate; the tap carries 4f0 at the fraction fourth of its 2f0."""
    t = np.arange(0.0, stop, 2e-12)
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


# START-UP NOISE

def load_make_startup():
    import importlib
    return importlib.import_module("benches.make_startup")


def startup_points():
    """(time, current) of the PWL in benches/startup.sp."""
    text = (ROOT / "benches" / "startup.sp").read_text()
    body = re.search(r"pwl\((.*?)\)", text.replace("\n+", " "), re.S)
    assert body, "no pwl( ... ) in benches/startup.sp"
    numbers = np.array([float(x) for x in body.group(1).split()])
    return numbers[0::2], numbers[1::2]


def deck_tran_steps():
    """The transient steps of every deck that includes the start-up noise."""
    steps = set()
    for name in WHOLE_MACRO + ["stability.py"]:
        text = (ROOT / "benches" / name).read_text()
        steps.update(re.findall(r"(?im)^\s*\.?tran\s+(\d+p)\b", text))
    return sorted(steps)


def test_start_up_noise_is_its_generators_output():
    make_startup = load_make_startup()
    assert (ROOT / "benches" / "startup.sp").read_text() == make_startup.deck_text()


def test_start_up_noise_level():
    make_startup = load_make_startup()
    # short steps: the density is that of 2 sigma^2 step, with no sinc left
    assert make_startup.sigma(1e-16) == pytest.approx(7.3e-12 / math.sqrt(2e-16), rel=1e-6)
    times, values = startup_points()
    assert np.allclose(np.diff(times), make_startup.STEP, rtol=1e-4)
    assert np.std(values[1:-1]) == pytest.approx(make_startup.sigma(), rel=0.05)   # not 2x or 1/2
    assert values[0] == 0.0 and values[-1] == 0.0
    assert times[-1] == pytest.approx(make_startup.STOP, rel=1e-3)


def test_every_deck_has_a_tran_step():
    assert set(deck_tran_steps()) >= {"2p", "4p"}


@pytest.mark.parametrize("step", deck_tran_steps())
def test_start_up_noise_follows_its_points_under_every_decks_step(step, tmp_path):
    """ngspice 45 held a trrandom source of 50 ps at its first value under a 4 ps step, so the
    noise of benches/startup.sp is run here under each deck's own step."""
    import subprocess
    deck = tmp_path / "noise.sp"
    deck.write_text("* start-up noise under one step\n"
                    f".include {ROOT / 'benches' / 'startup.sp'}\n"
                    "Rload xosc.tank_n xosc.tank_p 1\n"
                    f".tran {step} 60n\n"
                    ".control\nset wr_singlescale\nrun\n"
                    "wrdata noise.txt v(xosc.tank_n,xosc.tank_p)\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", "noise.sp"], cwd=tmp_path, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    t, v = np.loadtxt(tmp_path / "noise.txt", unpack=True)
    times, values = startup_points()
    assert np.allclose(np.interp(times, t, v), values, atol=1e-9)
    after = t > times[-1]
    assert np.count_nonzero(after) > 0 and np.all(v[after] == 0.0)


# BIAS SETTLING IN THE TESTER'S RECORDS

def write_search(path, offset, stop=None, excursion=None):
    """A search record that settles before the search, with the tail line offset from its
    replica by the given volts (gm/I of 10 per volt), and optionally by 5 mV more over the
    (start, end) of excursion."""
    if stop is None:
        stop = bench.search_schedule().stop + bench.RECORD_TAIL
    t, tap, tail_gate = tap_record(3e-9, stop=stop)
    line = np.full_like(t, 0.55 + offset)
    if excursion:
        line[(t >= excursion[0]) & (t <= excursion[1])] += 5e-3
    names = ["v(pd_out)", "v(xosc.ctap)", "v(xosc.tail_gate)"] + list(bench.SETTLE)
    columns = [t, np.full_like(t, 0.6), tap, tail_gate, np.full_like(t, 0.55),
               line, np.full_like(t, 0.03), np.full_like(t, 3e-3)]
    lines = [" ".join(["time"] + names)]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    path.mkdir()
    (path / "search.txt").write_text("\n".join(lines) + "\n")


def test_search_record_with_a_settled_bias_is_read(tmp_path):
    write_search(tmp_path / "search", offset=0.5e-3)
    _, _, f2 = bench.stored_record(tmp_path / "search")
    assert f2 == pytest.approx(F2, rel=1e-4)


@pytest.mark.parametrize("offset", [1.2e-3, -1.2e-3])
def test_search_record_with_a_creeping_bias_is_refused(tmp_path, offset):
    write_search(tmp_path / "search", offset=offset)
    with pytest.raises(measure.MeasureError, match="off its replica"):
        bench.stored_record(tmp_path / "search")


def test_search_record_whose_tail_line_leaves_during_the_sweep_is_refused(tmp_path):
    write_search(tmp_path / "search", offset=0.0, excursion=(150e-9, 152e-9))
    with pytest.raises(measure.MeasureError, match="inside the settled window"):
        bench.stored_record(tmp_path / "search")


def test_search_record_whose_tail_line_settles_before_the_sweep_is_read(tmp_path):
    write_search(tmp_path / "search", offset=0.0, excursion=(30e-9, 32e-9))
    _, _, f2 = bench.stored_record(tmp_path / "search")
    assert f2 == pytest.approx(F2, rel=1e-4)


def test_search_record_short_of_the_schedule_is_refused(tmp_path):
    write_search(tmp_path / "search", offset=0.0, stop=bench.search_schedule().stop - 2e-9)
    with pytest.raises(bench.BenchError, match="ends at"):
        bench.stored_record(tmp_path / "search")


def test_kick_record_with_a_creeping_bias_is_refused():
    t = np.arange(0.0, bench.KICK_STOP, 2e-12)
    wave = {"time": t, "v(out)": np.cos(2 * math.pi * F2 * t), "v(xosc.xbias.tail_ref)": np.full_like(t, 0.55),
            "v(xosc.xbias.tail_filt)": np.full_like(t, 0.5515),
            bench.SETTLE[2]: np.full_like(t, 0.03), bench.SETTLE[3]: np.full_like(t, 3e-3)}
    with pytest.raises(measure.MeasureError, match="pre-kick"):
        bench.kick_figures(wave, closed=True)


def test_kick_record_whose_tail_line_leaves_before_the_kick_is_refused():
    t = np.arange(0.0, bench.KICK_STOP, 2e-12)
    line = np.where((t > bench.T_KICK - 8e-9) & (t < bench.T_KICK - 6e-9), 0.555, 0.55)
    wave = {"time": t, "v(out)": np.cos(2 * math.pi * F2 * t), "v(xosc.xbias.tail_ref)": np.full_like(t, 0.55),
            "v(xosc.xbias.tail_filt)": line,
            bench.SETTLE[2]: np.full_like(t, 0.03), bench.SETTLE[3]: np.full_like(t, 3e-3)}
    with pytest.raises(measure.MeasureError, match="inside the settled window"):
        bench.kick_figures(wave, closed=True)


# TAIL RECTIFICATION

def test_rectification_known_answer_in_both_orders():
    # 3.3 mA closed against 3.0 mA open is +10%; the same currents swapped is -9.09%
    assert bench.rectification_pct(3.3e-3, 3.0e-3) == pytest.approx(10.0, rel=1e-9)
    assert bench.rectification_pct(3.0e-3, 3.3e-3) == pytest.approx(-100 / 11, rel=1e-9)


@pytest.mark.parametrize("closed,opened", [(0.0, 3e-3), (3e-3, 0.0), (float("nan"), 3e-3),
                                           (3e-3, float("inf")), (-3e-3, 3e-3)])
def test_rectification_refuses_a_tail_without_current(closed, opened):
    with pytest.raises(bench.BenchError):
        bench.rectification_pct(closed, opened)
