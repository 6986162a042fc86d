import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import measure  # noqa: E402
import osc_post  # noqa: E402

F0 = 5.1e9
VDD = 1.2


def time_axis(stop=20e-9, seed=3):
    rng = np.random.default_rng(seed)
    steps = 2e-12 * (1 + 0.4 * rng.random(int(stop / 2e-12) + 10))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def record(tank_phase=0.0, tap=0.05, gate=0.02j, out_2f0=0.3, out_f0=0.0, stop=20e-9):
    """Closed-loop record with the tank at F0 and 2f0 phasors referred to the tank's phase."""
    t = time_axis(stop)
    w0 = 2 * np.pi * F0
    diff = 0.8 * np.cos(w0 * t + tank_phase)
    wave = {"time": t, "v(xosc.tank_p)": 1.2 + diff / 2, "v(xosc.tank_n)": 1.2 - diff / 2,
            "v(out)": out_2f0 * np.cos(2 * w0 * t) + out_f0 * np.cos(w0 * t + 0.7)}
    for name, phasor in (("v(xosc.ctap)", tap), ("v(xosc.tail_gate)", gate)):
        phasor = phasor * np.exp(2j * tank_phase)
        wave[name] = 1.1 + abs(phasor) * np.cos(2 * w0 * t + np.angle(phasor))
    return wave


def whole(wave):
    return 0.0, wave["time"][-1]


# ENABLE AND TAIL CURRENT

def test_enable_time_interpolates_the_rising_edge():
    t = np.array([0.0, 1e-9, 1.1e-9, 2e-9])
    en = np.array([0.0, 0.0, 1.2, 1.2])
    assert osc_post.enable_time(t, en, 1.2) == pytest.approx(1.05e-9, rel=1e-9)


def test_enable_time_refuses_a_pin_that_never_rises():
    t = np.linspace(0, 2e-9, 20)
    with pytest.raises(measure.MeasureError):
        osc_post.enable_time(t, np.zeros_like(t), 1.2)


def test_tail_current_is_the_time_average():
    t = np.array([0.0, 1e-9, 3e-9, 4e-9])
    ids = np.array([1e-3, 3e-3, 3e-3, 1e-3])
    # trapezoids: 2e-12 + 6e-12 + 2e-12 over 4 ns
    assert osc_post.tail_current_ma(t, ids, 0.0, 4e-9) == pytest.approx(2.5, rel=1e-9)


# 2F0

def test_second_harmonic_is_twice_the_tank_f0():
    wave = record()
    assert osc_post.second_harmonic(wave, *whole(wave)) == pytest.approx(2 * F0, rel=1e-4)


def test_fundamental_dominated_output_is_refused():
    wave = record(out_2f0=0.01, out_f0=0.3)
    with pytest.raises(measure.MeasureError, match="twice the tank"):
        osc_post.second_harmonic(wave, *whole(wave))


def test_output_off_frequency_by_one_percent_is_refused():
    wave = record()
    wave["v(out)"] = 0.3 * np.cos(2 * np.pi * 2 * F0 * 1.01 * wave["time"])
    with pytest.raises(measure.MeasureError, match="apart"):
        osc_post.second_harmonic(wave, *whole(wave))


# MUTANTS OF THE FIGURE CODE

@pytest.mark.parametrize("lag", [60.0, 300.0])
def test_loop_phase_argument_order(lag):
    wave = record(tap=0.05, gate=0.02 * np.exp(-1j * math.radians(lag)))
    assert osc_post.loop_phase_deg(wave, 2 * F0, *whole(wave)) == pytest.approx(lag, abs=0.2)


def test_load_50_ohm():
    # 1 V peak into 50 ohm is 10 mW, and the record's sampling reads 0.02 dB low
    wave = record(out_2f0=1.0)
    assert osc_post.output_power_dbm(wave, 2 * F0, *whole(wave)) == pytest.approx(10.0, abs=0.05)


def test_one_period_dft():
    # an f0 term as large as 2f0 leaks into a DFT that is shorter than the window
    wave = record(out_2f0=0.3, out_f0=0.3)
    amplitude = 10 ** (osc_post.output_power_dbm(wave, 2 * F0, *whole(wave)) / 20)
    assert amplitude == pytest.approx(0.3 / math.sqrt(2 * 50 * 1e-3), rel=5e-3)
    assert osc_post.rejection_db(wave, 2 * F0, *whole(wave)) == pytest.approx(0.0, abs=0.05)
    assert osc_post.amplitude_mv(wave, "v(out)", 2 * F0, *whole(wave)) == \
        pytest.approx(300.0, rel=5e-3)


def test_reference_current_sign():
    wave = record()
    wave["i(vdd)"] = np.full_like(wave["time"], -12e-3)
    wave["i(vbench)"] = np.full_like(wave["time"], 0.15e-3)
    # the bench's own 0.15 mA is taken off the 12 mA that vdd delivers
    assert osc_post.supply_power_mw(wave, VDD, *whole(wave)) == pytest.approx(VDD * 11.85,
                                                                               rel=1e-9)


@pytest.mark.parametrize("tank_phase", [0.0, 1.0, -2.5])
def test_locked_phasors_remove_the_tank_phase(tank_phase):
    wave = record(tank_phase, 0.05 * np.exp(0.3j), 0.02 * np.exp(-1.1j))
    tap, gate = osc_post.locked(wave, ("v(xosc.ctap)", "v(xosc.tail_gate)"), 2 * F0, *whole(wave))
    assert tap == pytest.approx(0.05 * np.exp(0.3j), abs=2e-4)
    assert gate == pytest.approx(0.02 * np.exp(-1.1j), abs=2e-4)


# TAIL HEADROOM

def test_tail_headroom_is_the_least_margin_in_the_window():
    wave = record()
    t = wave["time"]
    wave["v(xosc.common)"] = 0.35 + 0.1 * np.cos(2 * np.pi * 2 * F0 * t)
    wave[osc_post.TAIL_VDSAT] = np.full_like(t, 0.2)
    wave[osc_post.TAIL_VDSAT][t < 5e-9] = 0.4
    assert osc_post.tail_headroom_mv(wave, 5e-9, t[-1]) == pytest.approx(50.0, abs=0.5)
    assert osc_post.tail_headroom_mv(wave, *whole(wave)) == pytest.approx(-150.0, abs=0.5)


# REPORT AND SETTINGS

def test_report_fails_a_figure_that_is_not_finite(capsys):
    failed = osc_post.report([("good", lambda: 1.5), ("bad", lambda: math.nan),
                              ("worse", lambda: math.inf)])
    out = capsys.readouterr().out
    assert failed == 2
    assert "good = 1.5" in out and "bad" not in out and "worse" not in out


def test_report_counts_a_figure_that_cannot_be_measured(capsys):
    def broken():
        raise measure.MeasureError("flat")
    assert osc_post.report([("broken", broken)]) == 1
    assert "broken" not in capsys.readouterr().out


@pytest.mark.parametrize("unset", ["SIGNOFF_DIR", "SIGNOFF_VDD"])
def test_settings_require_the_signoff_environment(monkeypatch, tmp_path, unset):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.delenv(unset)
    with pytest.raises(osc_post.PostError, match=unset):
        osc_post.settings()


def test_settings_refuse_a_garbled_supply(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2V")
    with pytest.raises(osc_post.PostError, match="not a number"):
        osc_post.settings()


def test_main_exits_non_zero_without_waveforms(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert osc_post.main() == 1


# DEVICE STRESS

DECK = (Path(__file__).parent / "cases" / "stress_deck.sp").read_text()


def test_deck_text_follows_the_includes(tmp_path):
    (tmp_path / "run.sp").write_text("* top\n.include cells.spice\n.include /absent/x.lib\n")
    (tmp_path / "cells.spice").write_text(DECK)
    devices = measure.devices(osc_post.deck_text(tmp_path), osc_post.THIN_OXIDE, under="xosc.")
    assert [path for path, _, _ in devices] == ["xosc.xinner.xm1", "xosc.xinner.xm2",
                                                "xosc.xmp"]


def test_deck_text_refuses_a_missing_deck(tmp_path):
    with pytest.raises(osc_post.PostError):
        osc_post.deck_text(tmp_path)


def test_stress_names_the_worst_device_and_pair():
    t = np.linspace(0, 10e-9, 200)
    devices = measure.devices(DECK, osc_post.THIN_OXIDE, under="xosc.")
    swing = np.sin(2 * np.pi * 1e9 * t)
    wave = {"time": t, "v(vdd)": np.full_like(t, 1.2), "v(out)": 0.7 + 0.9 * swing,
            "v(xosc.xinner.mid)": np.full_like(t, 0.3)}
    name, volts = osc_post.stress(wave, devices, 0.0, t[-1])
    # the PMOS's gate-drain reaches 1.6 V, its drain-source 1.4 V and XM1's gate-drain 1.4 V
    assert name == "xosc.xmp V_GD"
    assert volts == pytest.approx(1.6, abs=1e-3)


# INJECTION RATIO

@pytest.mark.parametrize("angle", [0.0, 1.0, -2.5])
def test_injection_ratio_known_answer(angle):
    turn = np.exp(1j * angle)
    tap_open, tail_open = 0.060 * turn, 0.50e-3 * turn
    injected = 0.30e-3 * np.exp(1j * (angle + 0.7))
    transimpedance = 200.0 * np.exp(1j * 2.9)
    closed = (tap_open + transimpedance * injected, tail_open + injected)
    ratio, bound = osc_post.injection_ratios(closed, (tap_open, tail_open), 5e-3)
    assert ratio == pytest.approx(0.06, rel=1e-9)
    assert bound == pytest.approx(0.060 / 200.0 / 5e-3, rel=1e-9)


def test_injection_ratio_needs_a_loop():
    with pytest.raises(measure.MeasureError):
        osc_post.injection_ratios((0.06, 1e-3), (0.06, 1e-3), 5e-3)


# TROUGH MARGIN AND BIAS SETTLING

def test_trough_margin_takes_the_lower_tank_node_against_common():
    # tank nodes 1.2 +- 0.4 V, common 0.5 V with a 2f0 ripple peaking at the troughs
    wave = record()
    t = wave["time"]
    wave["v(xosc.common)"] = 0.5 + 0.05 * np.cos(2 * np.pi * 2 * F0 * t)
    assert osc_post.trough_margin_mv(wave, *whole(wave)) == pytest.approx(250.0, abs=1.0)


def test_trough_margin_reads_the_window_only():
    wave = record()
    t = wave["time"]
    wave["v(xosc.common)"] = np.where(t < 5e-9, 0.9, 0.5)
    assert osc_post.trough_margin_mv(wave, 5e-9, t[-1]) == pytest.approx(300.0, abs=1.0)
    assert osc_post.trough_margin_mv(wave, *whole(wave)) == pytest.approx(-100.0, abs=1.0)


def settle_record(line, gm=0.05, current=3e-3, stop=20e-9):
    """The replica at 0.55 V and the filtered line following line(t)."""
    t = time_axis(stop)
    return {"time": t, "v(xosc.xbias.tail_ref)": np.full_like(t, 0.55),
            "v(xosc.xbias.tail_filt)": line(t), osc_post.SETTLE_GM: np.full_like(t, gm),
            osc_post.SETTLE_IDS: np.full_like(t, current)}


@pytest.mark.parametrize("offset,pct", [(-0.6e-3, -1.0), (0.3e-3, 0.5)])
def test_tail_settle_known_answer_in_both_directions(offset, pct):
    # gm/I of 16.7 per volt: 0.6 mV of line below the replica owes 1% of the tail
    wave = settle_record(lambda t: np.full_like(t, 0.55 + offset))
    assert osc_post.tail_settle_pct(wave, 5e-9) == pytest.approx(pct, rel=1e-6)


def test_tail_settle_reads_the_start_of_the_window():
    # the line creeps up 6 mV over the record: 4.5 mV short over 5 to 6 ns, 7.5% of the tail
    wave = settle_record(lambda t: 0.55 - 6e-3 + 6e-3 * t / 20e-9)
    assert osc_post.tail_settle_pct(wave, 5e-9) == pytest.approx(-7.25, abs=0.01)


def test_an_unsettled_record_is_refused_both_ways():
    osc_post.check_settled(0.99, "closed-loop")
    osc_post.check_settled(-0.99, "closed-loop")
    for pct in (1.2, -1.2):
        with pytest.raises(osc_post.Unsettled):
            osc_post.check_settled(pct, "closed-loop")


def test_tail_settle_refuses_a_dead_replica():
    wave = settle_record(lambda t: np.full_like(t, 0.55), current=0.0)
    with pytest.raises(measure.MeasureError):
        osc_post.tail_settle_pct(wave, 5e-9)


# 0.6 mV of line against the replica is 1% of the tail (gm/I of 16.7 per volt); 3 mV is 5%
def excursions(*spans):
    """The line on its replica but for each (start, stop, volts) span."""
    def line(t):
        level = np.full_like(t, 0.55)
        for start, stop, volts in spans:
            level = level + volts * ((t >= start) & (t < stop))
        return level
    return line


@pytest.mark.parametrize("early,late", [(3e-3, -3e-3), (-3e-3, 3e-3)])
def test_tail_settled_takes_the_last_excursion_in_both_orders(early, late):
    wave = settle_record(excursions((10e-9, 11e-9, early), (14e-9, 15e-9, late)), stop=30e-9)
    # the last 1 ns span that overlaps 14 to 15 ns by more than 0.2 ns starts at 14.5 ns, from
    # an enable at 1 ns: 14.5 + 1 - 1 ns, in ns and not in seconds
    assert osc_post.tail_settled_ns(wave, 1e-9, 25e-9) == pytest.approx(14.5, abs=1e-6)


def test_tail_settled_reads_the_start_up_shortfall():
    # the line sits 5% short until 8 ns and then on its replica
    wave = settle_record(excursions((0.0, 8e-9, -3e-3)), stop=30e-9)
    assert osc_post.tail_settled_ns(wave, 1e-9, 25e-9) == pytest.approx(7.5, abs=1e-6)


def test_tail_settled_counts_a_dead_settle_copy_as_unsettled():
    wave = settle_record(excursions(), stop=30e-9)
    wave[osc_post.SETTLE_IDS] = np.where(wave["time"] < 6e-9, 0.0, 3e-3)
    # the span from 5 to 6 ns carries no current and the next, from 5.5 ns, does
    assert osc_post.tail_settled_ns(wave, 1e-9, 25e-9) == pytest.approx(5.0, abs=1e-6)


def test_tail_settled_is_zero_for_a_line_on_its_replica():
    wave = settle_record(excursions(), stop=30e-9)
    assert osc_post.tail_settled_ns(wave, 1e-9, 25e-9) == 0.0


def test_tail_settled_refuses_a_line_still_off_at_the_window():
    wave = settle_record(excursions((20e-9, 30e-9, 3e-3)), stop=30e-9)
    with pytest.raises(osc_post.Unsettled):
        osc_post.tail_settled_ns(wave, 1e-9, 25e-9)


def test_tail_settled_refuses_an_enable_at_the_window():
    wave = settle_record(excursions(), stop=30e-9)
    with pytest.raises(measure.MeasureError):
        osc_post.tail_settled_ns(wave, 24.5e-9, 25e-9)


def test_refused_figures_keep_their_names_and_fail():
    error = osc_post.Unsettled("creeping")
    named = list(osc_post.refused([("a", lambda: 1.0), ("b", None)], error))
    assert [name for name, _ in named] == ["a", "b"]
    for _, compute in named:
        with pytest.raises(osc_post.Unsettled):
            compute()


# RECORD LENGTH

def test_record_short_of_its_stop_time_is_refused():
    wave = {"time": np.linspace(0, 0.99 * osc_post.CLOSED_STOP, 50)}
    with pytest.raises(osc_post.PostError):
        osc_post.check_complete(wave, osc_post.CLOSED_STOP, "closed-loop")


def test_record_that_reaches_its_stop_time_is_read():
    wave = {"time": np.linspace(0, osc_post.CLOSED_STOP, 50)}
    osc_post.check_complete(wave, osc_post.CLOSED_STOP, "closed-loop")


def test_stop_times_agree_with_the_deck():
    import re
    deck = (Path(__file__).resolve().parent.parent / "benches" / "osc.sp").read_text()
    units = {"n": 1e-9, "p": 1e-12}

    def seconds(text):
        return float(text[:-1]) * units[text[-1]]

    nominal = re.findall(r"(?m)^\.tran\s+\S+\s+(\S+)\s*$", deck)
    controls = re.findall(r"(?m)^\s*tran\s", deck)
    assert [seconds(x) for x in nominal] == [pytest.approx(osc_post.CLOSED_STOP)]
    assert controls == []


# SETTLED WINDOW CLEAR OF THE BIAS RELEASES

def test_window_entered_by_the_tail_line_is_refused():
    # enable at 1 ns, the line last outside 1% until 62 ns from enable, window from 60 ns
    with pytest.raises(osc_post.Unsettled):
        osc_post.check_window_clear(62.0, 1e-9, 60e-9)


def test_window_after_the_last_excursion_is_read():
    osc_post.check_window_clear(52.0, 1e-9, 60e-9)
    osc_post.check_window_clear(0.0, 1e-9, 60e-9)


def test_start_up_is_judged_over_a_longer_window_than_the_figures():
    # the settled window shrank to 10 ns with the record; the start-up check keeps its 20 ns
    assert osc_post.STARTUP_WINDOW == pytest.approx(20e-9)
    wave = {"time": np.linspace(0, osc_post.CLOSED_STOP, 50)}
    start, stop = osc_post.settled_window(wave)
    assert stop - start == pytest.approx(10e-9)
    assert start > 55e-9
