import math
from dataclasses import dataclass

import numpy as np

CODES = tuple(range(16))
CODE_PINS = ("code0", "code1", "code2", "code3")
PINS = ("en", "inj_en", "test_en", "pd_q") + CODE_PINS
MAX_SKEW_DEG = 45.0            # beyond this the two mixers are not an I/Q pair
PWL_DIGITS = 12                # significant digits of a time in a PWL source


class TesterError(Exception):
    """A tester step that cannot give a trustworthy answer."""


@dataclass(frozen=True)
class DetectorCal:
    sign: int                  # +1 or -1
    offset_deg: float = 0.0
    q_gain: float = 1.0        # gain of the Q mixer over the I mixer
    q_skew_deg: float = 0.0    # angle between the two mixers' axes less 90 degrees

    def __post_init__(self):
        if self.sign not in (1, -1):
            raise TesterError(f"detector sign must be +1 or -1, got {self.sign!r}")
        values = (self.offset_deg, self.q_gain, self.q_skew_deg)
        if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
            raise TesterError(f"detector offset, gain and skew must be finite numbers, got {values!r}")
        if self.q_gain <= 0:
            raise TesterError(f"the Q mixer's gain over the I mixer's must be positive, got {self.q_gain!r}")
        if abs(self.q_skew_deg) >= MAX_SKEW_DEG:
            raise TesterError(f"the mixers' axes are {self.q_skew_deg:g} deg from quadrature, "
                              f"{MAX_SKEW_DEG:g} deg or more")

    def quadrature(self, di, dq):
        """The I/Q vectors with the Q mixer's gain and skew taken out: with I = r cos(phi) and
        Q = q_gain r sin(phi - q_skew), returns (r cos(phi), r sin(phi))."""
        skew = math.radians(self.q_skew_deg)
        di = np.asarray(di, dtype=float)
        return di, (np.asarray(dq, dtype=float) / self.q_gain + di * math.sin(skew)) / math.cos(skew)


@dataclass(frozen=True)
class Step:
    start: float
    end: float
    code: int
    pd_q: int
    inj_en: int
    label: str


@dataclass(frozen=True)
class Choice:
    code: int
    intercept: float           # deg
    slope: float               # deg per code
    residual: float            # deg, max abs
    fitted: float              # deg, fitted phase at the chosen code
    target: float              # deg


# SCHEDULE

def pwl_time(t):
    """A time as a PWL source writes it."""
    return float(f"{t:.{PWL_DIGITS}g}")


class Schedule:
    """Pin sequence of the loop-phase search and the averaging window of every step."""

    def __init__(self, t_enable, t_search, hold, turn_hold, avg_fraction, vdd, edge=100e-12):
        self.t_enable = float(t_enable)
        self.t_search = float(t_search)
        self.hold = float(hold)
        self.turn_hold = float(turn_hold)
        self.avg_fraction = float(avg_fraction)
        self.vdd = float(vdd)
        self.edge = float(edge)

        values = (self.t_enable, self.t_search, self.hold, self.turn_hold,
                  self.avg_fraction, self.vdd, self.edge)
        if not all(math.isfinite(x) for x in values):
            raise TesterError(f"schedule parameters must be finite: {values}")
        if self.edge <= 0 or self.vdd <= 0:
            raise TesterError("edge time and vdd must be positive")
        if self.t_enable < 0:
            raise TesterError("t_enable must not be negative")
        if self.t_search <= self.t_enable + self.edge:
            raise TesterError(
                f"t_search ({self.t_search:g} s) must come after the enable edge "
                f"({self.t_enable:g} s + {self.edge:g} s)")
        if not 0 < self.avg_fraction < 1:
            raise TesterError(f"avg_fraction must lie in (0, 1), got {self.avg_fraction:g}")
        if self.hold * (1 - self.avg_fraction) <= self.edge:
            raise TesterError(
                f"averaging window of a {self.hold:g} s step would include the {self.edge:g} s edge")
        if self.turn_hold < self.hold:
            raise TesterError(f"turn_hold ({self.turn_hold:g} s) must not be shorter than hold "
                              f"({self.hold:g} s)")

        self.codes = CODES
        self.steps = self._build_steps()
        self.stop = self.steps[-1].end

    def _build_steps(self):
        # I over the codes upwards, Q back down, then the offsets with the loop open. A step
        # that only moves the code by one moves pd_out by a few mV and settles within a short
        # hold; the turn to Q and the offsets move it by up to 50 mV and hold longer.
        plan = [(code, 0, 1, f"code {code} I") for code in self.codes]
        plan += [(code, 1, 1, f"code {code} Q") for code in reversed(self.codes)]
        plan += [(0, 1, 0, "offset Q"), (0, 0, 0, "offset I")]

        # Step edges are kept as the PWL sources write them, so that a record which ends at
        # the sources' last point reaches the schedule's stop time exactly.
        steps = []
        start = pwl_time(self.t_search)
        state = (0, 1)                 # pd_q and inj_en through start-up
        for code, pd_q, inj_en, label in plan:
            length = self.hold if (pd_q, inj_en) == state else self.turn_hold
            end = pwl_time(start + length)
            steps.append(Step(start, end, code, pd_q, inj_en, label))
            start = end
            state = (pd_q, inj_en)
        return steps

    def window(self, step):
        """The averaging window at the end of a step, as long after a turn as after a code step."""
        return (step.end - self.avg_fraction * self.hold, step.end)

    @property
    def windows(self):
        return [self.window(step) for step in self.steps]

    def _changes(self, pin):
        """(time, level) changes of one pin, every pin starting low at time 0."""
        if pin == "en":
            return [(self.t_enable, 1)]
        if pin == "test_en":
            # at 27 C and 1.2 V the detector and its follower take about 30 ns to come up, so
            # test mode is entered with enable and settles during the wait for the envelope
            return [(self.t_enable, 1)]
        if pin == "inj_en":
            # loop closed from enable on, open only for the offset steps
            return [(self.t_enable, 1)] + self._follow(lambda s: s.inj_en, 1)
        if pin == "pd_q":
            return self._follow(lambda s: s.pd_q, 0)
        if pin in CODE_PINS:
            bit = CODE_PINS.index(pin)
            return self._follow(lambda s: (s.code >> bit) & 1, 0)
        raise TesterError(f"unknown pin {pin!r}, expected one of {', '.join(PINS)}")

    def _follow(self, value, level):
        changes = []
        for step in self.steps:
            new = value(step)
            if new != level:
                changes.append((step.start, new))
                level = new
        return changes

    def pwl(self, pin):
        """ngspice PWL source text of one pin."""
        points = [(0.0, 0)]
        level = 0
        changes = self._changes(pin)
        for time, new in changes:
            if new == level:
                continue
            if time > points[-1][0]:
                points.append((time, level))
            points.append((time + self.edge, new))
            level = new
        if points[-1][0] < self.stop:
            points.append((self.stop, level))

        times = [pwl_time(t) for t, _ in points]
        if any(b <= a for a, b in zip(times, times[1:])) or times[-1] > self.stop:
            raise TesterError(f"PWL of {pin} is not monotone within the stop time")
        text = " ".join(f"{t:.{PWL_DIGITS}g} {self._volts(x)}" for t, x in points)
        return f"pwl({text})"

    def _volts(self, level):
        return f"{self.vdd:.12g}" if level else "0"

    def sources(self):
        return {pin: self.pwl(pin) for pin in PINS}


# SETTLING GUARD

def check_settled(t_env, amplitude, t_search, window, tol):
    """Refuse a search that starts before the 2f0 envelope has settled.

    Returns the relative movement of the envelope over [t_search - window, t_search].
    """
    t_env = np.asarray(t_env, dtype=float)
    amplitude = np.asarray(amplitude, dtype=float)
    if t_env.ndim != 1 or t_env.shape != amplitude.shape:
        raise TesterError(f"envelope time and amplitude differ in shape: {t_env.shape} vs {amplitude.shape}")
    if not (math.isfinite(t_search) and window > 0 and tol > 0):
        raise TesterError(
            f"t_search must be finite and window and tol positive, got {t_search!r}, {window!r}, {tol!r}")
    if not (np.all(np.isfinite(t_env)) and np.all(np.isfinite(amplitude))):
        raise TesterError("envelope record contains NaN or inf")
    if t_env.size < 2 or np.any(np.diff(t_env) <= 0):
        raise TesterError("envelope time is not strictly increasing")

    start = t_search - window
    if t_env[0] > start or t_env[-1] < t_search:
        raise TesterError(
            f"envelope record ({t_env[0]:g} s to {t_env[-1]:g} s) does not cover "
            f"the settling window {start:g} s to {t_search:g} s")

    inside = (t_env > start) & (t_env < t_search)
    edges = np.interp([start, t_search], t_env, amplitude)
    values = np.concatenate([edges, amplitude[inside]])
    final = edges[1]
    if final <= 0:
        raise TesterError(f"no 2f0 envelope at t_search ({final:g})")

    movement = float((values.max() - values.min()) / final)
    if movement > tol:
        raise TesterError(
            f"2f0 envelope moved by {movement:.3g} (relative) in the {window:g} s before "
            f"t_search = {t_search:g} s, limit {tol:g}")
    return movement


# LEVELS

def step_levels(t, v, schedule):
    """Time-weighted mean of pd_out over every averaging window, in step order."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise TesterError(f"time and pd_out differ in shape: {t.shape} vs {v.shape}")
    if t.size < 3:
        raise TesterError(f"record has only {t.size} samples")
    if not np.all(np.isfinite(t)):
        raise TesterError("time axis contains NaN or inf")

    bad = np.flatnonzero(~np.isfinite(v))
    if bad.size:
        time = t[bad[0]]
        where = [s.label for s, (w0, w1) in zip(schedule.steps, schedule.windows) if w0 <= time <= w1]
        place = f" in the window of {where[0]}" if where else ""
        raise TesterError(f"pd_out is not finite at t = {time:g} s{place}")

    backward = np.flatnonzero(np.diff(t) <= 0)
    if backward.size:
        raise TesterError(f"time is not strictly increasing at t = {t[backward[0]]:g} s")

    windows = schedule.windows
    if t[0] > windows[0][0]:
        raise TesterError(f"record starts at {t[0]:g} s, after the first window at {windows[0][0]:g} s")
    if t[-1] < windows[-1][1]:
        missing = [s.label for s, (_, w1) in zip(schedule.steps, windows) if w1 > t[-1]]
        raise TesterError(f"record ends at {t[-1]:g} s, before the windows of {', '.join(missing)}")

    levels = np.empty(len(windows))
    for index, (step, (w0, w1)) in enumerate(zip(schedule.steps, windows)):
        inside = (t >= w0) & (t <= w1)
        count = int(inside.sum())
        if count < 3:
            raise TesterError(f"window of {step.label} holds {count} samples, at least 3 are needed")
        edge_values = np.interp([w0, w1], t, v)
        times = np.concatenate([[w0], t[inside], [w1]])
        values = np.concatenate([[edge_values[0]], v[inside], [edge_values[1]]])
        levels[index] = np.trapezoid(values, times) / (w1 - w0)
    return levels


# PHASES

# Each offset is read to about 1 mV (the pd_out settling error), so the phase of a 5 mV
# vector can be off by up to about 16 deg. Smaller vectors are refused.
MIN_VECTOR = 5e-3              # V


def code_vectors(levels, schedule):
    """(I - I0, Q - Q0) of every code, from the step levels in schedule order."""
    levels = list(levels)
    steps = schedule.steps
    if len(levels) > len(steps):
        raise TesterError(f"{len(levels)} levels given for {len(steps)} steps")

    missing = []
    for index, step in enumerate(steps):
        value = levels[index] if index < len(levels) else None
        if value is None or not math.isfinite(float(value)):
            missing.append(step.label)
    if missing:
        raise TesterError(f"no level for {', '.join(missing)}")

    # offsets and code readings
    offset = {}
    reading = {}
    for step, value in zip(steps, levels):
        if step.inj_en == 0:
            offset[step.pd_q] = float(value)
        else:
            reading[(step.code, step.pd_q)] = float(value)
    if set(offset) != {0, 1}:
        raise TesterError("schedule lacks an I or Q offset step")
    absent = [f"code {c}" for c in schedule.codes if (c, 0) not in reading or (c, 1) not in reading]
    if absent:
        raise TesterError(f"no I/Q pair for {', '.join(absent)}")
    return {c: (reading[(c, 0)] - offset[0], reading[(c, 1)] - offset[1]) for c in schedule.codes}


def vector_phases(vectors, cal, min_vector=MIN_VECTOR):
    """Loop phase (deg) of every code from its I/Q vector.

    Returns (codes, phases) as arrays, codes ascending.
    """
    absent = [f"code {c}" for c in CODES if c not in vectors]
    if absent:
        raise TesterError(f"no I/Q pair for {', '.join(absent)}")

    codes = np.array(CODES)
    di = np.array([float(vectors[c][0]) for c in CODES])
    dq = np.array([float(vectors[c][1]) for c in CODES])
    if not (np.all(np.isfinite(di)) and np.all(np.isfinite(dq))):
        raise TesterError("an I/Q vector is not finite")
    magnitude = np.hypot(di, dq)
    small = np.flatnonzero(magnitude < min_vector)
    if small.size:
        worst = small[np.argmin(magnitude[small])]
        raise TesterError(
            f"I/Q vector too small for a phase at code(s) {', '.join(str(codes[k]) for k in small)} "
            f"(smallest {magnitude[worst] * 1e3:.3g} mV at code {codes[worst]}, "
            f"limit {min_vector * 1e3:.3g} mV)")

    i, q = cal.quadrature(di, dq)
    detector = np.degrees(np.unwrap(np.arctan2(q, i)))
    phases = cal.sign * detector + cal.offset_deg

    # code 0 on the (-180, 180] branch, the others follow by unwrapping
    turns = math.ceil((phases[0] - 180.0) / 360.0)
    phases = phases - 360.0 * turns
    return codes, phases


def code_phases(levels, schedule, cal, min_vector=MIN_VECTOR):
    """Loop phase (deg) of every code from the step levels of a search."""
    return vector_phases(code_vectors(levels, schedule), cal, min_vector)


# FIT AND CHOICE

TIE_DEG = 1e-9                 # fitted distances closer than this count as a tie
MAX_RESIDUAL_DEG = 4.0         # detector and fit share of the trim budget
MAX_MISS_DEG = 5.0             # half the largest step the bank may have
FIT_WINDOW_DEG = 40.0          # codes within this of the target enter the tester's line fit
MIN_WINDOW_CODES = 4           # the fewest codes a local fit takes


def fit_window(codes, phases, target, window_deg, min_codes=MIN_WINDOW_CODES):
    """The codes whose phase lies within window_deg of the target, and their phases."""
    codes = np.asarray(codes, dtype=float)
    phases = np.asarray(phases, dtype=float)
    if not (math.isfinite(window_deg) and window_deg > 0):
        raise TesterError(f"the fit window must be positive and finite, got {window_deg!r}")
    inside = np.abs(phases - target) <= window_deg
    if np.count_nonzero(inside) < min_codes:
        raise TesterError(f"only {np.count_nonzero(inside)} code(s) within {window_deg:g} deg of "
                          f"{target:g} deg, fewer than the {min_codes} a local fit needs")
    return codes[inside], phases[inside]


def fit_and_choose(codes, phases, target=45.0, expected_sign=1,
                   max_residual=MAX_RESIDUAL_DEG, max_miss=MAX_MISS_DEG, window_deg=None):
    """Straight-line fit of phase against code and the code nearest the target phase.

    With window_deg the line is fitted only to the codes whose phase lies within window_deg of
    the target, since the bank's steps grow from about 7 to 13 degrees over the 16 codes and a
    line through all of them misses its ends by about 8 degrees."""
    codes = np.asarray(codes, dtype=float)
    phases = np.asarray(phases, dtype=float)
    if codes.ndim != 1 or codes.shape != phases.shape:
        raise TesterError(f"codes and phases differ in shape: {codes.shape} vs {phases.shape}")
    if codes.size < 3:
        raise TesterError(f"a line fit needs at least 3 codes, got {codes.size}")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(phases)) and math.isfinite(target)):
        raise TesterError("codes, phases or target contain NaN or inf")
    if np.any(codes != np.round(codes)) or np.unique(codes).size != codes.size:
        raise TesterError("codes must be distinct integers")
    if expected_sign not in (1, -1):
        raise TesterError(f"expected_sign must be +1 or -1, got {expected_sign!r}")
    if window_deg is not None:
        codes, phases = fit_window(codes, phases, target, window_deg)

    design = np.column_stack([np.ones_like(codes), codes])
    (intercept, slope), *_ = np.linalg.lstsq(design, phases, rcond=None)
    fitted = intercept + slope * codes
    residual = float(np.max(np.abs(phases - fitted)))

    # A reversed slope points at swapped detector wiring or a wrong calibration sign.
    if slope * expected_sign <= 0:
        raise TesterError(
            f"phase slope {slope:.3g} deg/code has the wrong sign (expected "
            f"{'+' if expected_sign > 0 else '-'}), check pd_q wiring and detector sign")

    if residual > max_residual:
        raise TesterError(f"fit residual {residual:.3g} deg exceeds {max_residual:g} deg")

    distance = np.abs(fitted - target)
    near = distance <= distance.min() + TIE_DEG
    index = int(np.flatnonzero(near)[np.argmin(codes[near])])
    if distance[index] > max_miss:
        raise TesterError(f"the nearest code's fitted phase {fitted[index]:.3g} deg misses "
                          f"{target:g} deg by more than {max_miss:g} deg")
    return Choice(
        code=int(codes[index]),
        intercept=float(intercept),
        slope=float(slope),
        residual=residual,
        fitted=float(fitted[index]),
        target=float(target),
    )
