import math
import re

import numpy as np
import pytest

import tester
from tester import (
    CODES,
    PINS,
    DetectorCal,
    Schedule,
    check_settled,
    code_phases,
    fit_and_choose,
    step_levels,
)

VDD = 1.2
EDGE = 100e-12
HOLD = 5e-9
TURN_HOLD = 8e-9
T_ENABLE = 10e-9
TAU_ENVELOPE = 10e-9
TAU_PD = 1e-9
I0, Q0 = 0.5, 0.45


def make_schedule(t_search=T_ENABLE + 80e-9, turn_hold=TURN_HOLD):
    return Schedule(T_ENABLE, t_search, HOLD, turn_hold, 0.4, VDD, EDGE)


def loop_phases(first=5.0, step=8.0):
    return first + step * np.array(CODES, dtype=float)


def tilt(db):
    """Amplitude over the codes, from 1 at code 0 to db at code 15."""
    return 10 ** (db * np.array(CODES) / 15 / 20)


def detector_phases(phases, cal):
    return (np.asarray(phases) - cal.offset_deg) / cal.sign


def ideal_levels(schedule, detector_deg, signal, i0=I0, q0=Q0):
    """pd_out level of every step for a detector phase and signal (V) per code."""
    detector = np.radians(detector_deg)
    levels = []
    for step in schedule.steps:
        if step.inj_en == 0:
            levels.append(q0 if step.pd_q else i0)
        elif step.pd_q:
            levels.append(q0 + signal[step.code] * math.sin(detector[step.code]))
        else:
            levels.append(i0 + signal[step.code] * math.cos(detector[step.code]))
    return levels


def envelope(t):
    return np.where(t > T_ENABLE, 1 - np.exp(-(t - T_ENABLE) / TAU_ENVELOPE), 0.0)


def time_grid(stop, seed=7, step=20e-12):
    rng = np.random.default_rng(seed)
    count = int(stop / step * 1.2) + 10
    t = np.concatenate([[0.0], np.cumsum(step * rng.uniform(0.5, 1.5, count))])
    return t[t <= stop + 2e-9]


def pd_out_waveform(schedule, detector_deg, signal, seed=7):
    """pd_out on a jittered grid, settling with 1 ns at every step, 2f0 scaled by the start-up envelope."""
    t = time_grid(schedule.stop, seed)
    detector = np.radians(detector_deg)

    # target level
    target = np.full(t.shape, 0.2)
    for step in schedule.steps:
        inside = (t >= step.start) & (t < step.end + 1e-9 * (step is schedule.steps[-1]))
        base = Q0 if step.pd_q else I0
        if step.inj_en == 0:
            target[inside] = base
            continue
        trig = math.sin if step.pd_q else math.cos
        target[inside] = base + signal[step.code] * trig(detector[step.code]) * envelope(t[inside])

    # first-order settling
    v = np.empty_like(t)
    v[0] = target[0]
    decay = np.exp(-np.diff(t) / TAU_PD)
    for n in range(1, t.size):
        v[n] = target[n] + (v[n - 1] - target[n]) * decay[n - 1]
    return t, v


def pwl_points(text):
    match = re.fullmatch(r"pwl\(([^()]*)\)", text)
    assert match, text
    numbers = [float(x) for x in match.group(1).split()]
    assert len(numbers) % 2 == 0
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def pwl_at(text, time):
    times, values = pwl_points(text)
    return float(np.interp(time, times, values))


def choose(levels, schedule, cal, **kwargs):
    return fit_and_choose(*code_phases(levels, schedule, cal), **kwargs)


# SCHEDULE

def test_steps_in_order():
    schedule = make_schedule()
    labels = [step.label for step in schedule.steps]
    assert labels[:16] == [f"code {c} I" for c in CODES]
    assert labels[16:32] == [f"code {c} Q" for c in reversed(CODES)]
    assert labels[32:] == ["offset Q", "offset I"]
    assert len(schedule.steps) == 34

    assert [s.pd_q for s in schedule.steps] == [0] * 16 + [1] * 17 + [0]
    assert [s.inj_en for s in schedule.steps] == [1] * 32 + [0, 0]
    assert [s.code for s in schedule.steps[32:]] == [0, 0]
    assert schedule.steps[0].start == pytest.approx(schedule.t_search)
    assert schedule.stop == pytest.approx(schedule.steps[-1].end)


def test_each_step_moves_one_pin():
    schedule = make_schedule()
    for a, b in zip(schedule.steps, schedule.steps[1:]):
        moved = [abs(a.code - b.code) > 0, a.pd_q != b.pd_q, a.inj_en != b.inj_en]
        assert sum(moved) == 1, b.label
        assert abs(a.code - b.code) <= 1, b.label


@pytest.mark.parametrize("turn_hold", [HOLD, 12e-9])
def test_turns_hold_longer_and_windows_stay_equal(turn_hold):
    schedule = make_schedule(turn_hold=turn_hold)
    turns = {"code 15 Q", "offset Q", "offset I"}
    for step, (w0, w1) in zip(schedule.steps, schedule.windows):
        length = turn_hold if step.label in turns else HOLD
        assert step.end - step.start == pytest.approx(length), step.label
        assert w1 == pytest.approx(step.end)
        assert w1 - w0 == pytest.approx(0.4 * HOLD)
    for a, b in zip(schedule.steps, schedule.steps[1:]):
        assert b.start == pytest.approx(a.end)
    assert schedule.stop - schedule.t_search == pytest.approx(31 * HOLD + 3 * turn_hold)


@pytest.mark.parametrize("turn_hold", [HOLD, TURN_HOLD])
def test_pwl_sources_well_formed(turn_hold):
    schedule = make_schedule(turn_hold=turn_hold)
    sources = schedule.sources()
    assert set(sources) == set(PINS)
    for pin, text in sources.items():
        times, values = pwl_points(text)
        assert times[0] == 0.0
        assert np.all(np.diff(times) > 0), pin
        assert times[-1] == schedule.stop, pin
        assert set(values) <= {0.0, VDD}, pin
        moving = np.flatnonzero(np.diff(values) != 0)
        assert np.allclose(np.diff(times)[moving], EDGE, rtol=1e-6), pin


@pytest.mark.parametrize("turn_hold", [HOLD, TURN_HOLD])
def test_pwl_matches_steps(turn_hold):
    schedule = make_schedule(turn_hold=turn_hold)
    sources = schedule.sources()

    # interpolated levels carry rounding noise
    def level(pin, time):
        return round(pwl_at(sources[pin], time) / VDD, 6)

    for step, (w0, w1) in zip(schedule.steps, schedule.windows):
        for time in (w0, 0.5 * (w0 + w1), w1):
            assert level("en", time) == 1
            assert level("test_en", time) == 1
            assert level("inj_en", time) == step.inj_en, step.label
            assert level("pd_q", time) == step.pd_q, step.label
            code = sum(int(level(f"code{bit}", time)) << bit for bit in range(4))
            assert code == step.code, step.label

    # start-up, loop closed and detector already on
    middle = 0.5 * (T_ENABLE + schedule.t_search)
    assert level("en", middle) == 1
    assert level("inj_en", middle) == 1
    assert level("test_en", middle) == 1
    assert level("en", 0.5 * T_ENABLE) == 0
    assert level("test_en", 0.5 * T_ENABLE) == 0


def test_schedule_rejects_bad_parameters():
    with pytest.raises(tester.TesterError, match="avg_fraction"):
        Schedule(T_ENABLE, 90e-9, HOLD, TURN_HOLD, 1.0, VDD)
    with pytest.raises(tester.TesterError, match="t_search"):
        Schedule(T_ENABLE, T_ENABLE, HOLD, TURN_HOLD, 0.4, VDD)
    with pytest.raises(tester.TesterError, match="edge"):
        Schedule(T_ENABLE, 90e-9, 150e-12, TURN_HOLD, 0.4, VDD)
    with pytest.raises(tester.TesterError, match="finite"):
        Schedule(T_ENABLE, 90e-9, float("nan"), TURN_HOLD, 0.4, VDD)
    with pytest.raises(tester.TesterError, match="turn_hold"):
        Schedule(T_ENABLE, 90e-9, HOLD, 0.5 * HOLD, 0.4, VDD)
    with pytest.raises(tester.TesterError, match="unknown pin"):
        make_schedule().pwl("code4")


def test_detector_cal_rejects_bad_sign():
    with pytest.raises(tester.TesterError, match="sign"):
        DetectorCal(sign=0)


# PHASE SWEEPS

@pytest.mark.parametrize("db", [3.0, -3.0])
@pytest.mark.parametrize("cal", [DetectorCal(1, 0.0), DetectorCal(1, -100.0), DetectorCal(-1, 20.0)])
def test_sweep_with_tilt_chooses_code_5(db, cal):
    schedule = make_schedule()
    phases = loop_phases()
    levels = ideal_levels(schedule, detector_phases(phases, cal), 0.1 * tilt(db))

    codes, measured = code_phases(levels, schedule, cal)
    assert np.allclose(measured, phases, atol=1e-9)

    choice = fit_and_choose(codes, measured)
    assert choice.code == 5
    assert abs(choice.slope - 8.0) < 0.1
    assert choice.fitted == pytest.approx(45.0, abs=1e-6)
    assert choice.residual < 1e-6


def test_mirrored_detector_refused_with_wrong_sign():
    schedule = make_schedule()
    levels = ideal_levels(schedule, -loop_phases(), np.full(16, 0.1))

    with pytest.raises(tester.TesterError, match="wrong sign"):
        choose(levels, schedule, DetectorCal(sign=1))

    choice = choose(levels, schedule, DetectorCal(sign=-1))
    assert choice.code == 5
    assert abs(choice.slope - 8.0) < 0.1


def test_expected_sign_negative():
    codes = np.array(CODES)
    choice = fit_and_choose(codes, 125 - 8.0 * codes, expected_sign=-1)
    assert choice.code == 10
    with pytest.raises(tester.TesterError, match="wrong sign"):
        fit_and_choose(codes, 5 + 8.0 * codes, expected_sign=-1)


@pytest.mark.parametrize("db", [3.0, -3.0])
def test_large_offsets_small_signal(db):
    schedule = make_schedule()
    cal = DetectorCal(1, 0.0)
    levels = ideal_levels(schedule, loop_phases(), 0.01 * tilt(db), i0=0.5, q0=0.45)
    choice = choose(levels, schedule, cal)
    assert choice.code == 5
    assert abs(choice.slope - 8.0) < 0.1


def test_small_vector_refused():
    schedule = make_schedule()
    cal = DetectorCal(1, 0.0)
    levels = ideal_levels(schedule, loop_phases(), np.full(16, 2e-3))
    with pytest.raises(tester.TesterError, match="too small"):
        code_phases(levels, schedule, cal)

    # accepted with a lower limit
    codes, phases = code_phases(levels, schedule, cal, min_vector=1e-3)
    assert fit_and_choose(codes, phases).code == 5


@pytest.mark.parametrize("small, smaller", [(3, 12), (12, 3)])
def test_small_vector_names_smallest_code(small, smaller):
    schedule = make_schedule()
    signal = np.full(16, 0.05)
    signal[small] = 3e-3
    signal[smaller] = 1e-3
    levels = ideal_levels(schedule, loop_phases(), signal)
    with pytest.raises(tester.TesterError, match=f"smallest 1 mV at code {smaller}\\b"):
        code_phases(levels, schedule, DetectorCal(1, 0.0))


def test_missing_levels_refused():
    schedule = make_schedule()
    cal = DetectorCal(1, 0.0)
    levels = ideal_levels(schedule, loop_phases(), np.full(16, 0.1))

    with pytest.raises(tester.TesterError, match="offset I"):
        code_phases(levels[:-1], schedule, cal)

    holed = list(levels)
    holed[7] = None
    with pytest.raises(tester.TesterError, match="code 7 I"):
        code_phases(holed, schedule, cal)

    holed = list(levels)
    holed[32] = float("nan")
    with pytest.raises(tester.TesterError, match="offset Q"):
        code_phases(holed, schedule, cal)

    with pytest.raises(tester.TesterError, match="35 levels"):
        code_phases(levels + [0.5], schedule, cal)


# FIT AND CHOICE

@pytest.mark.parametrize("order", ["up", "down", "shuffled"])
@pytest.mark.parametrize("target, expected", [(49.0, 5), (47.0, 5), (51.0, 6), (45.0, 5), (-100.0, 0), (500.0, 15)])
def test_nearest_code_and_ties(order, target, expected):
    codes = np.array(CODES)
    if order == "down":
        codes = codes[::-1]
    elif order == "shuffled":
        codes = np.random.default_rng(3).permutation(codes)
    choice = fit_and_choose(codes, 5 + 8.0 * codes, target=target, max_miss=math.inf)
    assert choice.code == expected
    assert choice.target == target


@pytest.mark.parametrize("target", [-100.0, 500.0, 131.0])
def test_target_outside_the_span_refused(target):
    codes = np.array(CODES)
    with pytest.raises(tester.TesterError, match="misses"):
        fit_and_choose(codes, 5 + 8.0 * codes, target=target)


def test_miss_within_half_a_step_accepted():
    codes = np.array(CODES)
    choice = fit_and_choose(codes, 5 + 9.0 * codes, target=45.0)
    assert choice.code == 4
    assert abs(choice.fitted - 45.0) <= 4.5 + 1e-9


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_large_residual_refused(sign):
    codes = np.array(CODES, dtype=float)
    phases = 5 + 8.0 * codes
    phases[7] += sign * 6.0
    with pytest.raises(tester.TesterError, match="residual"):
        fit_and_choose(codes, phases)
    choice = fit_and_choose(codes, phases, max_residual=10.0)
    assert choice.residual > 4.0


@pytest.mark.parametrize("codes", [[5, 6, 7], [7, 6, 5]])
def test_tie_between_two_codes(codes):
    codes = np.array(codes)
    choice = fit_and_choose(codes, 10.0 * codes, target=55.0)
    assert choice.code == 5


@pytest.mark.parametrize("bump", [(2.0, -3.0), (-2.0, 3.0), (3.0, -2.0), (-3.0, 2.0)])
@pytest.mark.parametrize("reverse", [False, True])
def test_residual_is_worst_absolute(bump, reverse):
    codes = np.array(CODES, dtype=float)
    phases = 5 + 8 * codes
    phases[3] += bump[0]
    phases[11] += bump[1]

    slope, intercept = np.polyfit(codes, phases, 1)
    expected = np.max(np.abs(phases - (intercept + slope * codes)))
    if reverse:
        codes, phases = codes[::-1], phases[::-1]

    choice = fit_and_choose(codes, phases)
    assert choice.residual == pytest.approx(expected, rel=1e-9)
    assert choice.slope == pytest.approx(slope, rel=1e-9)
    assert choice.intercept == pytest.approx(intercept, rel=1e-9)


def test_fit_refuses_bad_input():
    with pytest.raises(tester.TesterError, match="at least 3"):
        fit_and_choose([0, 1], [5.0, 13.0])
    with pytest.raises(tester.TesterError, match="distinct"):
        fit_and_choose([0, 1, 1], [5.0, 13.0, 14.0])
    with pytest.raises(tester.TesterError, match="NaN"):
        fit_and_choose([0, 1, 2], [5.0, float("nan"), 21.0])
    with pytest.raises(tester.TesterError, match="wrong sign"):
        fit_and_choose([0, 1, 2], [5.0, 5.0, 5.0])


# SETTLING GUARD

def envelope_record(stop=200e-9):
    t = np.linspace(0, stop, 4001)
    return t, 2e-3 * envelope(t)


def test_check_settled_refuses_early_search():
    t, amplitude = envelope_record()
    with pytest.raises(tester.TesterError, match="moved by"):
        check_settled(t, amplitude, T_ENABLE + 20e-9, 10e-9, 1e-3)
    movement = check_settled(t, amplitude, T_ENABLE + 80e-9, 10e-9, 1e-3)
    assert movement < 1e-3


@pytest.mark.parametrize("sign", [1, -1])
def test_check_settled_either_direction(sign):
    t = np.linspace(0, 100e-9, 1001)
    amplitude = 1e-3 * (1 + sign * 0.05 * np.exp(-t / 10e-9))
    with pytest.raises(tester.TesterError, match="moved by"):
        check_settled(t, amplitude, 20e-9, 10e-9, 1e-2)
    assert check_settled(t, amplitude, 90e-9, 10e-9, 1e-2) < 1e-2


def test_check_settled_refuses_short_record():
    t, amplitude = envelope_record(stop=85e-9)
    with pytest.raises(tester.TesterError, match="does not cover"):
        check_settled(t, amplitude, 90e-9, 10e-9, 1e-3)
    late = t > 75e-9
    with pytest.raises(tester.TesterError, match="does not cover"):
        check_settled(t[late], amplitude[late], 80e-9, 10e-9, 1e-3)
    amplitude = amplitude.copy()
    amplitude[-10] = np.nan
    with pytest.raises(tester.TesterError, match="NaN"):
        check_settled(t, amplitude, 80e-9, 10e-9, 1e-3)


# WAVEFORMS

@pytest.mark.parametrize("db", [3.0, -3.0])
def test_waveform_after_start_up(db):
    cal = DetectorCal(1, 0.0)
    signal = 0.05 * tilt(db)

    # search started 20 ns after enable, still in the start-up transient
    early = make_schedule(t_search=T_ENABLE + 20e-9)
    t, _ = pd_out_waveform(early, loop_phases(), signal)
    with pytest.raises(tester.TesterError, match="moved by"):
        check_settled(t, envelope(t), early.t_search, 10e-9, 1e-3)

    # search started 80 ns after enable
    late = make_schedule(t_search=T_ENABLE + 80e-9)
    t, v = pd_out_waveform(late, loop_phases(), signal)
    check_settled(t, envelope(t), late.t_search, 10e-9, 1e-3)
    assert np.std(np.diff(t)) > 1e-12

    levels = step_levels(t, v, late)
    assert levels[-1] == pytest.approx(I0, abs=1e-3)
    assert levels[-2] == pytest.approx(Q0, abs=1e-3)
    choice = choose(levels, late, cal)
    assert choice.code == 5
    assert abs(choice.slope - 8.0) < 0.1
    assert abs(choice.fitted - 45.0) < 1.0


def test_levels_are_time_weighted():
    schedule = make_schedule()
    t = np.linspace(0, schedule.stop + 1e-9, 20001)
    w0, w1 = schedule.windows[5]

    # Crowd the samples into the second half of one window, where the level is 1 V instead of 0 V.
    middle = 0.5 * (w0 + w1)
    t = np.union1d(t[(t < middle) | (t > w1)], np.linspace(middle, w1, 500))
    v = np.where((t >= middle) & (t <= w1), 1.0, 0.0)
    levels = step_levels(t, v, schedule)
    assert levels[5] == pytest.approx(0.5, abs=0.01)


@pytest.mark.parametrize("arguments", [
    (1e-9, 60e-9, 5e-9, 8e-9, 0.4, 1.2),
    (2e-9, 70e-9, 8e-9, 14e-9, 0.4, 1.08),
])
def test_levels_of_a_record_as_long_as_the_pwl(arguments):
    schedule = Schedule(*arguments)
    stop = pwl_points(schedule.pwl("en"))[0][-1]
    known = 0.3 + 0.01 * np.arange(len(schedule.steps))

    # each level is held from one edge after its step starts, as pd_out would settle
    breakpoints = [(0.0, known[0])]
    for step, previous, level in zip(schedule.steps[1:], known, known[1:]):
        breakpoints += [(step.start, previous), (step.start + schedule.edge, level)]
    break_times, break_levels = map(np.array, zip(*breakpoints))
    t = np.union1d(np.linspace(0.0, stop, 50001), break_times)
    assert t[-1] == stop
    v = np.interp(t, break_times, break_levels)

    levels = step_levels(t, v, schedule)
    assert levels == pytest.approx(known, abs=1e-9)


def test_levels_refuse_short_record():
    schedule = make_schedule()
    t, v = pd_out_waveform(schedule, loop_phases(), np.full(16, 0.05))
    keep = t < schedule.windows[-3][1] + 0.1e-9
    with pytest.raises(tester.TesterError, match="before the windows of offset Q, offset I"):
        step_levels(t[keep], v[keep], schedule)


def test_levels_refuse_nan():
    schedule = make_schedule()
    t, v = pd_out_waveform(schedule, loop_phases(), np.full(16, 0.05))
    w0, w1 = schedule.windows[16 + 15 - 9]
    v = v.copy()
    v[np.flatnonzero((t > w0) & (t < w1))[10]] = np.nan
    with pytest.raises(tester.TesterError, match="window of code 9 Q"):
        step_levels(t, v, schedule)


@pytest.mark.parametrize("remaining", [0, 2])
def test_levels_refuse_empty_window(remaining):
    schedule = make_schedule()
    t, v = pd_out_waveform(schedule, loop_phases(), np.full(16, 0.05))
    w0, w1 = schedule.windows[7]
    inside = np.flatnonzero((t >= w0) & (t <= w1))
    drop = np.ones(t.size, dtype=bool)
    drop[inside[remaining:]] = False
    with pytest.raises(tester.TesterError, match=f"window of code 7 I holds {remaining} samples"):
        step_levels(t[drop], v[drop], schedule)


def test_levels_refuse_backward_time():
    schedule = make_schedule()
    t, v = pd_out_waveform(schedule, loop_phases(), np.full(16, 0.05))
    t = t.copy()
    t[5000] = t[4999]
    with pytest.raises(tester.TesterError, match="strictly increasing"):
        step_levels(t, v, schedule)


def test_levels_refuse_late_start():
    schedule = make_schedule()
    t, v = pd_out_waveform(schedule, loop_phases(), np.full(16, 0.05))
    late = t > schedule.windows[0][0] + 1e-9
    with pytest.raises(tester.TesterError, match="starts at"):
        step_levels(t[late], v[late], schedule)


# CALIBRATION IN THE MACRO

def load_calibrate():
    import importlib
    return importlib.import_module("tester.calibrate")


def mixer_vectors(products, gain_i, axis_i, gain_q, axis_q):
    """Offset-free levels of the I and Q mixers, each a gain times the product's projection on
    its own axis."""
    products = np.asarray(products, dtype=complex)
    project = lambda gain, axis: gain * np.real(products * np.exp(-1j * np.radians(axis)))
    return np.column_stack([project(gain_i, axis_i), project(gain_q, axis_q)])


def spiral_products(first=-10.0, step=9.0, tilt_db=-4.0):
    """Tail gate times tap of every code: the lag grows by step a code and the size tilts."""
    lags = np.radians(first + step * np.array(CODES, dtype=float))
    return 4e-4 * tilt(tilt_db) * np.exp(-1j * lags)


@pytest.mark.parametrize("skew", [-4.0, 6.0])
@pytest.mark.parametrize("gain_q", [0.8, 2.0])
def test_detector_cal_recovers_known_mixers(skew, gain_q):
    calibrate = load_calibrate()
    products = spiral_products()
    vectors = mixer_vectors(products, 30.0, -44.0, 30.0 * gain_q, 46.0 + skew)
    cal = calibrate.detector_cal(vectors, products)
    assert cal.q_gain == pytest.approx(gain_q, rel=1e-9)     # not its inverse
    assert cal.q_skew_deg == pytest.approx(skew, abs=1e-9)
    assert cal.sign == -1

    # the loop phase is the lag of the tail gate, the negative of the product's angle
    true = -np.degrees(np.unwrap(np.angle(products)))
    _, phases = tester.vector_phases({c: tuple(vectors[c]) for c in CODES}, cal)
    assert np.allclose(phases, true, atol=1e-6)


def test_detector_cal_order_of_codes_does_not_matter():
    calibrate = load_calibrate()
    products = spiral_products()
    vectors = mixer_vectors(products, 30.0, -44.0, 36.0, 49.0)
    forward = calibrate.detector_cal(vectors, products)
    backward = calibrate.detector_cal(vectors[::-1], products[::-1])
    assert backward.q_gain == pytest.approx(forward.q_gain, rel=1e-12)
    assert backward.q_skew_deg == pytest.approx(forward.q_skew_deg, abs=1e-9)
    assert backward.offset_deg == pytest.approx(forward.offset_deg, abs=1e-9)


def test_detector_cal_refuses_bad_input():
    calibrate = load_calibrate()
    products = spiral_products()
    vectors = mixer_vectors(products, 30.0, -44.0, 36.0, 49.0)
    with pytest.raises(tester.TesterError, match="line"):
        calibrate.detector_cal(vectors, np.full(16, 3e-4 + 1e-4j))
    with pytest.raises(tester.TesterError, match="pair up"):
        calibrate.detector_cal(vectors[:15], products)
    with pytest.raises(tester.TesterError, match="at least 3"):
        calibrate.detector_cal(vectors[:2], products[:2])
    holed = vectors.copy()
    holed[4, 1] = float("nan")
    with pytest.raises(tester.TesterError, match="not finite"):
        calibrate.detector_cal(holed, products)

    # mixers in the wrong order are 180 degrees from quadrature, not an I/Q pair
    with pytest.raises(tester.TesterError, match="quadrature"):
        calibrate.detector_cal(vectors[:, ::-1], products)


def test_generated_module_reads_back():
    calibrate = load_calibrate()
    cal = DetectorCal(sign=-1, offset_deg=44.1791, q_gain=1.18361, q_skew_deg=-3.3741)
    namespace = {}
    exec(calibrate.module_text(cal, "typical"), namespace)
    read = namespace["DETECTOR"]
    assert (read.sign, read.offset_deg, read.q_gain, read.q_skew_deg) == (-1, 44.18, 1.1836, -3.37)


# DIRECT LOOP PHASE OF EVERY CODE

@pytest.mark.parametrize("lag", [30.0, 300.0])
def test_true_phases_read_the_lag_of_every_code(lag):
    from tester.bench import true_phases
    schedule = make_schedule()
    f2 = 10e9
    t = np.arange(0.0, schedule.stop + 1e-9, 2e-12)
    # each code lags by its own amount, so a code read from another's window is caught
    lags = np.zeros_like(t)
    for step, (start, end) in zip(schedule.steps, schedule.windows):
        if step.inj_en:
            lags[(t >= start - 1e-9) & (t <= end)] = lag + step.code
    tap = 0.06 * np.cos(2 * np.pi * f2 * t)
    gate = 0.01 * np.cos(2 * np.pi * f2 * t - np.radians(lags))
    phases = true_phases(({"time": t, "v(xosc.ctap)": tap, "v(xosc.tail_gate)": gate}, schedule, f2))
    assert np.allclose(phases, [(lag + code) % 360.0 for code in CODES], atol=0.05)


# VECTORS

def test_a_garbled_vector_is_refused():
    vectors = {code: (0.01, 0.0) for code in CODES}
    vectors[7] = (float("nan"), 0.0)
    with pytest.raises(tester.TesterError):
        tester.vector_phases(vectors, DetectorCal(sign=1))


# GAIN AND SKEW OF THE Q MIXER

@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("skew", [-5.0, 5.0])
def test_phases_read_through_the_mixers_gain_and_skew(sign, skew):
    cal = DetectorCal(sign=sign, offset_deg=20.0, q_gain=1.25, q_skew_deg=skew)
    true = loop_phases()
    detector = np.radians(detector_phases(true, cal))
    size = 0.01 * tilt(-4.0)
    vectors = {c: (size[c] * math.cos(detector[c]), 1.25 * size[c] * math.sin(detector[c] - math.radians(skew)))
               for c in CODES}
    codes, phases = tester.vector_phases(vectors, cal)
    assert np.allclose(phases, true, atol=1e-9)
    assert fit_and_choose(codes, phases).code == 5

    # read as an ideal pair, the same vectors miss by more than the trim budget allows
    _, ideal = tester.vector_phases(vectors, DetectorCal(sign=sign, offset_deg=20.0))
    assert np.max(np.abs(ideal - true)) > 5.0


def test_floor_applies_before_the_correction():
    cal = DetectorCal(sign=1, q_gain=0.5)
    vectors = {c: (0.004 * math.cos(0.3 * c), 0.002 * math.sin(0.3 * c)) for c in CODES}
    with pytest.raises(tester.TesterError, match="too small"):
        tester.vector_phases(vectors, cal)


@pytest.mark.parametrize("keywords", [
    {"q_gain": 0.0}, {"q_gain": -1.2}, {"q_gain": float("nan")}, {"q_gain": "1.2"},
    {"q_skew_deg": 45.0}, {"q_skew_deg": -60.0}, {"q_skew_deg": float("inf")},
    {"offset_deg": float("nan")},
])
def test_detector_cal_refuses_garbled_values(keywords):
    with pytest.raises(tester.TesterError):
        DetectorCal(sign=1, **keywords)


# PRODUCTS OF THE TAP AND THE TAIL GATE

@pytest.mark.parametrize("lag", [30.0, 300.0])
def test_code_products_hold_the_lag_and_both_sizes(lag):
    from tester.bench import code_products
    schedule = make_schedule()
    f2 = 10e9
    t = np.arange(0.0, schedule.stop + 1e-9, 2e-12)
    tap = 0.06 * np.cos(2 * np.pi * f2 * t + 0.4)
    gate = 0.01 * np.cos(2 * np.pi * f2 * t + 0.4 - np.radians(lag))
    products = code_products(({"time": t, "v(xosc.ctap)": tap, "v(xosc.tail_gate)": gate}, schedule, f2))
    assert len(products) == len(CODES)
    for value in products:
        assert abs(value) == pytest.approx(6e-4, rel=1e-2)
        assert (-np.degrees(np.angle(value))) % 360.0 == pytest.approx(lag, abs=0.05)
