import math
import pathlib

import numpy as np
import pytest

import measure
from measure import MeasureError, NotSettledError

CASES = pathlib.Path(__file__).parent / "cases"
F0 = 5.1e9
PERIOD = 1 / F0


def jittered_time(t_stop, step, seed=7):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.3, 1.7, size=int(1.2 * t_stop / step) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < t_stop], t_stop)


def tone(time, amplitude, freq, phase_deg=0.0):
    return amplitude * np.cos(2 * np.pi * freq * time + math.radians(phase_deg))


@pytest.fixture(scope="module")
def time():
    return jittered_time(60e-9, PERIOD / 100)


# FILE INPUT

def test_load_good_file():
    data = measure.load_wrdata(CASES / "good.txt", ["v(a)", "i(V1)"])
    assert set(data) == {"time", "v(a)", "i(V1)"}
    assert data["time"][:3] == pytest.approx([0.0, 1e-13, 2e-13])
    assert data["v(a)"][1] == pytest.approx(6.28318489e-04)
    assert data["i(V1)"][-1] == pytest.approx(-1.00491281e-05)


def test_load_ignores_case():
    data = measure.load_wrdata(CASES / "good.txt", "V(B)")
    assert data["V(B)"][2] == pytest.approx(1.88470392e-07)


def test_load_long_file(tmp_path):
    time = jittered_time(10e-9, 1e-12, seed=3)
    values = np.sin(2 * np.pi * 1e9 * time)
    path = tmp_path / "long.txt"
    np.savetxt(path, np.column_stack((time, values)), fmt="% .8e",
               header=" time            v(out)", comments="")
    data = measure.load_wrdata(path, ["v(out)"])
    assert data["time"] == pytest.approx(time, rel=1e-7, abs=1e-21)
    assert data["v(out)"] == pytest.approx(values, rel=1e-7, abs=1e-8)


@pytest.mark.parametrize("name, names, message", [
    ("absent.txt", ["v(a)"], "not found"),
    ("empty.txt", ["v(a)"], "empty"),
    ("few_rows.txt", ["v(a)"], "data rows"),
    ("good.txt", ["v(c)"], "no column 'v\\(c\\)'"),
    ("garbled.txt", ["v(a)"], "line 4: 'oops' is not a number"),
    ("truncated.txt", ["v(a)"], "line 7 has 2 fields"),
    ("nan.txt", ["v(a)"], "line 5, column 'v\\(a\\)' holds nan"),
    ("inf.txt", ["v(a)"], "line 6, column 'v\\(b\\)' holds inf"),
    ("time_backwards.txt", ["v(a)"], "does not increase at line 5"),
    ("time_repeated.txt", ["v(a)"], "does not increase at line 5"),
    ("no_header.txt", ["v(a)"], "wr_vecnames"),
    ("no_singlescale.txt", ["v(a)"], "wr_singlescale"),
])
def test_load_bad_file(name, names, message):
    with pytest.raises(MeasureError, match=message):
        measure.load_wrdata(CASES / name, names)


# PHASORS

def test_dft_amplitude_and_phase(time):
    signal = (0.3 + tone(time, 0.8, F0, 40.0) + tone(time, 0.1, 2 * F0, 10.0)
              + tone(time, 0.05, 3 * F0, -70.0))
    fundamental = measure.dft(time, signal, F0, 10e-9, 60e-9)
    assert abs(fundamental) == pytest.approx(0.8, rel=5e-3)
    assert math.degrees(np.angle(fundamental)) == pytest.approx(40.0, abs=0.5)
    second = measure.dft(time, signal, 2 * F0, 10e-9, 60e-9)
    assert abs(second) == pytest.approx(0.1, rel=5e-3)
    assert math.degrees(np.angle(second)) == pytest.approx(10.0, abs=0.5)


def test_dft_uses_whole_periods_ending_at_stop(time):
    # The tone is switched on exactly 10 periods before t_stop, and the window
    # opens 0.3 period earlier, so one period too many would give 10/11.
    t_stop = 50e-9
    t_gate = t_stop - 10 * PERIOD
    signal = np.where(time >= t_gate, tone(time, 1.0, F0), 0.0)
    phasor = measure.dft(time, signal, F0, t_gate - 0.3 * PERIOD, t_stop)
    assert abs(phasor) == pytest.approx(1.0, rel=5e-3)


def test_dft_rejects_short_window(time):
    signal = tone(time, 1.0, F0)
    with pytest.raises(MeasureError, match="shorter than one period"):
        measure.dft(time, signal, F0, 10e-9, 10e-9 + 0.9 * PERIOD)


def test_dft_rejects_window_outside_record(time):
    signal = tone(time, 1.0, F0)
    with pytest.raises(MeasureError, match="not inside the record"):
        measure.dft(time, signal, F0, 10e-9, 61e-9)


def test_dft_rejects_nan(time):
    signal = tone(time, 1.0, F0)
    signal[100] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        measure.dft(time, signal, F0, 10e-9, 60e-9)


def test_dft_rejects_coarse_record():
    time = jittered_time(20e-9, PERIOD / 8)
    with pytest.raises(MeasureError, match="too coarsely"):
        measure.dft(time, tone(time, 1.0, F0), F0, 1e-9, 20e-9)


# FREQUENCY

def test_frequency(time):
    freq = 1.013 * F0
    signal = 0.2 + tone(time, 0.7, freq, 25.0) + tone(time, 0.15, 2 * freq, 80.0)
    assert measure.frequency(time, signal, 5e-9, 60e-9) == pytest.approx(freq, rel=1e-4)


def test_frequency_ignores_ripple_at_zero(time):
    # This third harmonic folds every edge back on itself, so the wave
    # crosses its mean three times per edge.
    signal = tone(time, 1.0, F0) + tone(time, 0.45, 3 * F0)
    assert measure.frequency(time, signal, 5e-9, 60e-9) == pytest.approx(F0, rel=1e-4)


def test_frequency_needs_three_crossings(time):
    signal = tone(time, 1.0, F0)
    with pytest.raises(MeasureError, match="at least 3"):
        measure.frequency(time, signal, 10e-9, 10e-9 + 1.5 * PERIOD)


# PHASE, ENVELOPE, REJECTION

def test_phase_lag(time):
    reference = tone(time, 1.0, F0)
    delayed = tone(time, 0.4, F0, -30.0)
    assert measure.phase_lag_deg(time, reference, delayed, F0, 5e-9, 60e-9) == \
        pytest.approx(30.0, abs=0.5)
    assert measure.phase_lag_deg(time, delayed, reference, F0, 5e-9, 60e-9) == \
        pytest.approx(330.0, abs=0.5)


def test_phase_lag_needs_component(time):
    with pytest.raises(MeasureError, match="no component"):
        measure.phase_lag_deg(time, tone(time, 1.0, F0), np.zeros_like(time), F0, 5e-9, 60e-9)


def test_envelope_blocks(time):
    signal = np.where(time < 30e-9, tone(time, 0.5, F0), tone(time, 0.8, F0))
    centres, amplitudes = measure.envelope(time, signal, F0, 10e-9, 50e-9)
    assert centres[-1] == pytest.approx(50e-9 - PERIOD / 2, rel=1e-9)
    assert np.diff(centres) == pytest.approx(np.full(centres.size - 1, PERIOD), rel=1e-9)
    assert len(centres) == math.floor(40e-9 / PERIOD)
    assert amplitudes[centres < 29e-9] == pytest.approx(0.5, rel=5e-3)
    assert amplitudes[centres > 31e-9] == pytest.approx(0.8, rel=5e-3)


def test_envelope_over_two_periods_hides_f0(time):
    output = tone(time, 1.0, 2 * F0) + tone(time, 0.1, F0, 17.0)
    _, single = measure.envelope(time, output, 2 * F0, 10e-9, 60e-9)
    _, double = measure.envelope(time, output, 2 * F0, 10e-9, 60e-9, periods=2)
    assert np.ptp(single) > 0.02
    assert double == pytest.approx(1.0, rel=5e-3)


def test_rejection(time):
    output = tone(time, 1.0, F0, 5.0) + tone(time, 10 ** (-10 / 20), 2 * F0, 50.0)
    assert measure.rejection_db(time, output, F0, 2 * F0, 5e-9, 60e-9) == \
        pytest.approx(-10.0, abs=0.05)
    push_push = tone(time, 0.05, F0) + tone(time, 0.5, 2 * F0)
    assert measure.rejection_db(time, push_push, F0, 2 * F0, 5e-9, 60e-9) == \
        pytest.approx(20.0, abs=0.05)


@pytest.mark.parametrize("offset", [0.0, 0.5])
def test_rejection_needs_low_component(time, offset):
    flat = np.full_like(time, offset)
    with pytest.raises(MeasureError, match="no component"):
        measure.rejection_db(time, flat, F0, 2 * F0, 5e-9, 60e-9)


# POWER

def test_power_dbm():
    assert measure.power_dbm(1.0) == pytest.approx(10.0, abs=1e-9)
    assert measure.power_dbm(1.0, load_ohm=100.0) == pytest.approx(10 * math.log10(5), abs=1e-9)
    assert measure.power_dbm(0.1) == pytest.approx(-10.0, abs=1e-9)


@pytest.mark.parametrize("amplitude", [0.0, -1.0, math.nan, 1 + 1j])
def test_power_dbm_rejects(amplitude):
    with pytest.raises(MeasureError):
        measure.power_dbm(amplitude)


def test_supply_power_constant(time):
    current = np.full_like(time, -10e-3)
    assert measure.supply_power_mw(time, 1.2, current, 5e-9, 60e-9) == \
        pytest.approx(12.0, rel=1e-9)
    volts = np.full_like(time, 1.2)
    assert measure.supply_power_mw(time, volts, current, 5e-9, 60e-9) == \
        pytest.approx(12.0, rel=1e-9)


def test_window_mean_reads_the_whole_window_off_the_grid():
    # a 4 ps grid that misses both edges by 1 ps; a constant and a ramp have known means
    t = np.arange(0.0, 100e-9, 4e-12) + 1e-12
    assert measure.window_mean(t, np.full_like(t, 3e-3), 55e-9, 70e-9) == pytest.approx(3e-3, rel=1e-9)
    ramp = 1e6 * t
    assert measure.window_mean(t, ramp, 55e-9, 70e-9) == pytest.approx(62.5e-3, rel=1e-9)
    assert measure.window_mean(t, ramp, 20e-9, 30e-9) == pytest.approx(25e-3, rel=1e-9)


@pytest.mark.parametrize("start,stop", [(90e-9, 110e-9), (0.0, 10e-9), (70e-9, 55e-9)])
def test_window_mean_refuses_a_window_off_the_record(start, stop):
    t = np.arange(0.0, 100e-9, 4e-12) + 1e-12
    with pytest.raises(measure.MeasureError):
        measure.window_mean(t, np.ones_like(t), start, stop)


def test_window_mean_refuses_a_garbled_record():
    t = np.arange(0.0, 100e-9, 4e-12)
    values = np.ones_like(t)
    values[100] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.window_mean(t, values, 10e-9, 20e-9)


def test_supply_power_weights_time():
    # Samples are four times denser while the current is high, so a plain
    # mean of the samples would read high.
    coarse = jittered_time(10 * PERIOD, PERIOD / 100)
    dense = coarse[np.sin(2 * np.pi * F0 * coarse) > 0]
    time = np.unique(np.concatenate((coarse, dense + 0.25 * PERIOD / 100,
                                     dense + 0.5 * PERIOD / 100, dense + 0.75 * PERIOD / 100)))
    time = time[time <= 10 * PERIOD]
    current = -10e-3 * (1 + 0.5 * np.sin(2 * np.pi * F0 * time))
    assert -1.2 * np.mean(current) * 1e3 > 12.5
    assert measure.supply_power_mw(time, 1.2, current, 0.0, 10 * PERIOD) == \
        pytest.approx(12.0, rel=1e-3)


# WORST CASE

@pytest.mark.parametrize("values, sense, expected", [
    ({"a": 1.0, "b": 2.0}, "min", ("a", 1.0)),
    ({"a": 2.0, "b": 1.0}, "min", ("b", 1.0)),
    ({"a": 1.0, "b": 2.0}, "max", ("b", 2.0)),
    ({"a": 2.0, "b": 1.0}, "max", ("a", 2.0)),
    ({"a": -3.0, "b": 1.0}, "min", ("a", -3.0)),
])
def test_worst(values, sense, expected):
    assert measure.worst(values, sense) == expected


@pytest.mark.parametrize("values, sense", [
    ({}, "min"),
    ({"a": 1.0, "b": math.nan}, "max"),
    ({"a": 1.0, "b": None}, "min"),
    ({"a": 1.0}, "typical"),
])
def test_worst_rejects(values, sense):
    with pytest.raises(MeasureError):
        measure.worst(values, sense)


# START-UP AND SETTLING

def rising(time, t_enable, tau, freq=F0):
    growth = np.where(time > t_enable, 1 - np.exp(-(time - t_enable) / tau), 0.0)
    return growth * tone(time, 0.6, freq)


def test_startup_time(time):
    tau = 4e-9
    signal = rising(time, 2e-9, tau)
    assert measure.startup_time(time, signal, F0, 2e-9) == \
        pytest.approx(tau * math.log(10), rel=5e-3)
    assert measure.startup_time(time, signal, F0, 2e-9, fraction=0.5) == \
        pytest.approx(tau * math.log(2), rel=2e-2)


def test_startup_time_takes_first_crossing(time):
    # The envelope reaches 90% at 4.74 ns, dips to 80% and recovers.
    growth = np.interp(time, [2e-9, 7e-9, 9e-9, 14e-9], [0.0, 0.95, 0.8, 1.0])
    signal = growth * tone(time, 0.6, F0)
    assert measure.startup_time(time, signal, F0, 2e-9) == \
        pytest.approx(5e-9 * 0.9 / 0.95, rel=5e-3)


def test_startup_time_of_push_push_output(time):
    tau = 3e-9
    growth = np.where(time > 1e-9, 1 - np.exp(-(time - 1e-9) / tau), 0.0)
    output = growth * (tone(time, 0.5, 2 * F0) + tone(time, 0.05, F0, 40.0))
    with pytest.raises(NotSettledError):
        measure.startup_time(time, output, 2 * F0, 1e-9)
    assert measure.startup_time(time, output, 2 * F0, 1e-9, periods=2) == \
        pytest.approx(tau * math.log(10), rel=5e-3)


def test_startup_still_rising(time):
    # The time constant leaves the 60 ns record at 78% of its final amplitude.
    tau = 60e-9 / math.log(1 / 0.22)
    signal = rising(time, 0.0, tau)
    with pytest.raises(NotSettledError, match="moves by"):
        measure.startup_time(time, signal, F0, 0.0)


def test_startup_record_too_short(time):
    signal = rising(time, 0.0, 1e-9)
    with pytest.raises(NotSettledError, match="shorter than the settle window"):
        measure.startup_time(time, signal, F0, 45e-9)


def test_startup_without_oscillation(time):
    with pytest.raises(MeasureError, match="no component"):
        measure.startup_time(time, np.zeros_like(time), F0, 0.0)


def test_settle_time(time):
    t_kick, tau = 20e-9, 2e-9
    growth = 1 + 0.5 * np.where(time > t_kick, np.exp(-(time - t_kick) / tau), 0.0)
    signal = growth * tone(time, 0.6, F0)
    assert measure.settle_time(time, signal, F0, t_kick) == \
        pytest.approx(tau * math.log(25), rel=5e-3)
    assert measure.settle_time(time, signal, F0, t_kick, tol=0.1) == \
        pytest.approx(tau * math.log(5), rel=5e-3)


def test_settle_time_refuses_a_dead_kick(time):
    with pytest.raises(MeasureError, match="never leaves"):
        measure.settle_time(time, tone(time, 0.6, F0), F0, 20e-9)


def test_settle_time_refuses_a_kick_inside_the_band(time):
    t_kick = 20e-9
    growth = 1 + 0.015 * np.where(time > t_kick, np.exp(-(time - t_kick) / 2e-9), 0.0)
    with pytest.raises(MeasureError, match="never leaves"):
        measure.settle_time(time, growth * tone(time, 0.6, F0), F0, t_kick)


def test_settle_time_not_settled(time):
    t_kick, tau = 20e-9, 10e-9
    growth = 1 + 0.5 * np.where(time > t_kick, np.exp(-(time - t_kick) / tau), 0.0)
    with pytest.raises(NotSettledError):
        measure.settle_time(time, growth * tone(time, 0.6, F0), F0, t_kick)


# PHASE TRACKING

def test_phase_track_trend(time):
    signal = tone(time, 0.6, F0 + 10e6, 20.0)
    track = measure.phase_track(time, signal, F0, 5e-9, 60e-9)
    assert np.all(np.abs(np.diff(track.phase)) < np.pi)
    line = track.trend(5e-9, 60e-9)
    assert line.frequency_offset == pytest.approx(10e6, rel=1e-3)
    assert math.degrees(line(0.0)) == pytest.approx(20.0, abs=0.5)


@pytest.mark.parametrize("shift", [25.0, -25.0])
def test_phase_shift(time, shift):
    t_kick = 20e-9
    offset = np.where(time > t_kick, shift * (1 - np.exp(-(time - t_kick) / 3e-9)), 0.0)
    signal = 0.6 * np.cos(2 * np.pi * (F0 + 10e6) * time + np.radians(offset))
    assert measure.phase_shift_deg(time, signal, F0, t_kick, 15e-9, 10e-9) == \
        pytest.approx(shift, abs=0.5)


def test_phase_shift_needs_pre_window(time):
    with pytest.raises(MeasureError, match="before the record"):
        measure.phase_shift_deg(time, tone(time, 0.6, F0), F0, 10e-9, 15e-9, 10e-9)
