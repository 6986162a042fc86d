import importlib.util
import math
import pathlib
import re

import numpy as np
import pytest

import measure
from measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
F0 = 5.07e9
PERIOD = 1 / F0
KICKS = [4e-9, 6.5e-9, 9e-9]
END = 11.5e-9
WINDOW = 5 * PERIOD
GUARD = 50e-12


def jittered_time(t_stop, step, seed):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, size=int(1.5 * t_stop / step) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < t_stop], t_stop)


def stepped(seed, steps_deg, freq=F0, times=KICKS, t_stop=12e-9):
    """A tone whose phase jumps by steps_deg at the given times."""
    time = jittered_time(t_stop, PERIOD / 200, seed)
    phase = np.zeros_like(time)
    for step, at in zip(steps_deg, times):
        phase += np.where(time >= at, math.radians(step), 0.0)
    return time, 0.4 * np.cos(2 * np.pi * freq * time + 0.3 + phase)


@pytest.fixture(scope="module")
def null():
    return stepped(11, [0, 0, 0])


@pytest.fixture(scope="module")
def kicked():
    return stepped(12, [0.30, -0.12, 0.05])


# PHASE AGAINST THE NULL RUN

def test_phase_difference_of_known_step(kicked, null):
    assert measure.phase_difference_deg(kicked, null, F0, 5e-9, 6e-9) == pytest.approx(0.30, abs=1e-3)
    assert measure.phase_difference_deg(kicked, null, F0, 2e-9, 3.5e-9) == pytest.approx(0, abs=1e-3)


def test_kick_shifts_known_steps(kicked, null):
    shifts = measure.kick_shifts_deg(kicked, null, F0, KICKS, END, WINDOW, GUARD)
    assert shifts == pytest.approx([0.30, -0.12, 0.05], abs=1e-3)


def test_swapped_records_give_opposite_sign(kicked, null):
    shifts = measure.kick_shifts_deg(null, kicked, F0, KICKS, END, WINDOW, GUARD)
    assert shifts == pytest.approx([-0.30, 0.12, -0.05], abs=1e-3)


def test_shift_survives_wrap_of_the_running_phase():
    kicked = stepped(13, [170, 170, 170])
    shifts = measure.kick_shifts_deg(kicked, stepped(14, [0, 0, 0]), F0, KICKS, END, WINDOW, GUARD)
    assert shifts == pytest.approx([170, 170, 170], abs=1e-2)


def test_kicks_closer_than_window_fail(kicked, null):
    with pytest.raises(MeasureError, match="closer"):
        measure.kick_shifts_deg(kicked, null, F0, [4e-9, 4.5e-9], END, 1e-9, GUARD)


def test_cycle_points(null):
    # the null's phase is 0.3 rad, so the positive peak falls where 2 pi f t + 0.3 = 2 pi k
    peak = (2 * np.pi * 20 - 0.3) / (2 * np.pi * F0)
    quarter = peak + PERIOD / 4
    points = measure.cycle_points_deg(null, F0, [peak, quarter], WINDOW, GUARD)
    assert points[0] == pytest.approx(0, abs=0.05) or points[0] == pytest.approx(360, abs=0.05)
    assert points[1] == pytest.approx(90, abs=0.05)


def test_frequency_offset_and_sign():
    time = jittered_time(60e-9, PERIOD / 60, 21)
    shift = 40e3
    null = (time, np.cos(2 * np.pi * 2 * F0 * time))
    extra = np.where(time > 10e-9, 2 * np.pi * shift * (time - 10e-9), 0.0)
    pushed = (time.copy(), np.cos(2 * np.pi * 2 * F0 * time + extra))
    offset = measure.frequency_offset_hz(pushed, null, 2 * F0, 15e-9, 60e-9, 20)
    assert offset == pytest.approx(shift, rel=1e-3)
    assert measure.frequency_offset_hz(null, pushed, 2 * F0, 15e-9, 60e-9, 20) == pytest.approx(
        -shift, rel=1e-3)


# FIGURES OVER THE CYCLE

def test_factor_of_two_in_charge():
    shifts = [0.2, -0.1, 0.4]
    full = measure.sensitivity_deg_per_fc(shifts, 5e-15)
    half = measure.sensitivity_deg_per_fc(shifts, 2.5e-15)
    assert full == pytest.approx([0.04, -0.02, 0.08])
    assert half == pytest.approx(2 * full)


def test_rms_and_mean():
    assert measure.cycle_rms([3, -3, 3, -3]) == pytest.approx(3)
    assert measure.cycle_mean([3, -3, 3, -3]) == pytest.approx(0)
    assert measure.cycle_rms([1, 2]) == pytest.approx(math.sqrt(2.5))
    assert measure.cycle_mean([1, 2]) == pytest.approx(1.5)


@pytest.mark.parametrize("closed, opened, expected", [
    (2.0, 1.0, 6.0206), (1.0, 2.0, -6.0206), (-2.0, 1.0, 6.0206), (0.5, -0.5, 0.0)])
def test_ratio_db(closed, opened, expected):
    assert measure.ratio_db(closed, opened) == pytest.approx(expected, abs=1e-4)


def test_pushing():
    assert measure.pushing_mhz_per_ma(40e3, 20e-6) == pytest.approx(2.0)
    assert measure.pushing_mhz_per_ma(-40e3, 20e-6) == pytest.approx(-2.0)
    assert measure.pushing_mhz_per_ma(40e3, 10e-6) == pytest.approx(4.0)


def test_white_noise_weighting():
    density = measure.channel_noise_a2_per_hz(0.01, 27.0)
    assert density == pytest.approx(4 * 1.380649e-23 * 300.15 * 0.01)
    one = measure.white_phase_noise_dbc([(1.0, 1e-22)], 1e6)
    expected = 10 * math.log10((math.radians(1) * 1e15) ** 2 * 1e-22 / (2 * (2 * math.pi * 1e6) ** 2))
    assert one == pytest.approx(expected)
    assert measure.white_phase_noise_dbc([(2.0, 1e-22)], 1e6) == pytest.approx(one + 6.0206, abs=1e-3)
    assert measure.white_phase_noise_dbc([(1.0, 1e-22), (1.0, 1e-22)], 1e6) == pytest.approx(
        one + 3.0103, abs=1e-3)


# BAD INPUT

@pytest.mark.parametrize("closed, opened", [(0.0, 1.0), (1.0, 0.0), (math.nan, 1.0), (1.0, math.inf)])
def test_ratio_refuses(closed, opened):
    with pytest.raises(MeasureError):
        measure.ratio_db(closed, opened)


def test_garbled_record_fails():
    with pytest.raises(MeasureError):
        measure.load_wrdata(CASES / "garbled.txt", ["v(a)"])
    with pytest.raises(MeasureError, match="not found"):
        measure.load_wrdata(CASES / "absent.txt", ["v(a)"])


def test_nan_in_record_fails(kicked, null):
    time, values = kicked
    values = values.copy()
    values[500] = math.nan
    with pytest.raises(MeasureError, match="NaN"):
        measure.kick_shifts_deg((time, values), null, F0, KICKS, END, WINDOW, GUARD)


@pytest.mark.parametrize("record", [None, (np.arange(10.0),), "isf.txt"])
def test_missing_record_fails(record, null):
    with pytest.raises(MeasureError):
        measure.phase_difference_deg(record, null, F0, 5e-9, 6e-9)


def test_short_record_fails(null):
    time, values = stepped(15, [0.3, 0, 0], t_stop=8e-9)
    with pytest.raises(MeasureError, match="not inside"):
        measure.kick_shifts_deg((time, values), null, F0, KICKS, END, WINDOW, GUARD)


def test_flat_record_fails(null):
    time = null[0]
    with pytest.raises(MeasureError, match="no component"):
        measure.phase_difference_deg((time, np.zeros_like(time)), null, F0, 5e-9, 6e-9)


@pytest.mark.parametrize("charge", [0.0, math.nan])
def test_bad_charge_fails(charge):
    with pytest.raises(MeasureError):
        measure.sensitivity_deg_per_fc([0.1], charge)


def test_nan_shift_fails():
    with pytest.raises(MeasureError, match="NaN"):
        measure.cycle_rms([0.1, math.nan])


# BENCH SOURCES

def bench():
    spec = importlib.util.spec_from_file_location("isf_bench", ROOT / "benches" / "isf.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def parse_sources(text):
    parsed = {}
    for line in text.splitlines():
        name, _, _, body = line.split(" ", 3)
        numbers = [float(value) for value in re.findall(r"[-+0-9.e]+", body)]
        parsed[name] = (numbers[0::2], numbers[1::2])
    return parsed


def test_every_source_shares_the_breakpoints():
    isf = bench()
    kicks = [45e-9, 53e-9]
    null = parse_sources(isf.sources(kicks))
    kicked = parse_sources(isf.sources(kicks, "tail_gate"))
    points = {tuple(times) for times, _ in list(null.values()) + list(kicked.values())}
    assert len(points) == 1
    assert not any(any(values) for _, values in null.values())
    times, values = kicked["Ik_tail_gate"]
    assert np.trapezoid(values, times) == pytest.approx(len(kicks) * isf.CHARGE, rel=1e-6)
    assert not any(kicked["Ik_tank_p"][1])


def test_pushing_step_and_shifted_null():
    isf = bench()
    kicks = [45e-9, 53e-9]
    times, values = parse_sources(isf.sources(kicks, push=True))["Ipush"]
    assert values[times.index(kicks[0] + isf.PUSH_EDGE)] == pytest.approx(isf.PUSH_CURRENT)
    assert values[times.index(kicks[0] + isf.KICK_HALF)] == pytest.approx(0.1 * isf.PUSH_CURRENT)
    assert values[-1] == pytest.approx(isf.PUSH_CURRENT)
    shifted = parse_sources(isf.sources(kicks, shift=isf.NULL_SHIFT))["Ik_tank_p"][0]
    assert np.array(shifted[1:]) - np.array(times[1:]) == pytest.approx(isf.NULL_SHIFT, abs=1e-15)


# LOOP PHASE

class Recorder:
    def __init__(self):
        self.jobs = {}

    def submit(self, function, folder, text, names):
        self.jobs[folder.name] = (text, names)


ENV = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "netlist.spice"}


def test_closed_null_saves_the_loop_nodes(tmp_path):
    isf = bench()
    pool = Recorder()
    for state in isf.STATES:
        isf.run_state(pool, ENV, tmp_path, 5, state, F0)
    text, names = pool.jobs["closed_null"]
    save = next(line for line in text.splitlines() if line.startswith(".save"))
    for name in isf.LOOP_NODES:
        assert name in names and name in save
    assert not set(isf.LOOP_NODES) & set(pool.jobs["open_null"][1])


@pytest.mark.parametrize("lag", [39.8, 5.0, 300.0])
def test_loop_phase_is_the_lag_of_the_tail_gate(lag):
    isf = bench()
    plan = isf.Plan(F0)
    time = jittered_time(plan.stop, PERIOD / 100, 31)
    turn = 2 * np.pi * 2 * F0 * time + 0.7
    wave = {"time": time, "v(out)": 0.3 * np.cos(turn),
            "v(xosc.ctap)": 0.05 * np.cos(turn) + 0.6,
            "v(xosc.tail_gate)": 0.007 * np.cos(turn - math.radians(lag)) + 0.45}
    assert isf.loop_phase_deg(wave, plan) == pytest.approx(lag, abs=0.05)


def test_loop_phase_fails_on_a_short_record():
    isf = bench()
    plan = isf.Plan(F0)
    time = jittered_time(plan.end - 2 * isf.LOOP_WINDOW, PERIOD / 100, 32)
    wave = {"time": time, **{name: np.cos(2 * np.pi * 2 * F0 * time)
                             for name in ["v(out)", *isf.LOOP_NODES]}}
    with pytest.raises(MeasureError):
        isf.loop_phase_deg(wave, plan)
