import math

import numpy as np

from .spectral import block_phasors, dft
from .waveform import MeasureError, as_trace, check_positive, check_window

BOLTZMANN = 1.380649e-23


def _record(record, what):
    try:
        time, values = record
    except (TypeError, ValueError):
        raise MeasureError(f"{what} record must be a (time, values) pair") from None
    return as_trace(time, values)


def _finite(values, what):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{what} are not numbers") from None
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{what} must be a non-empty list of numbers")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{what} hold NaN or inf")
    return array


# PHASE AGAINST THE NULL RUN

def phase_difference_deg(kicked, null, freq, t_start, t_stop):
    """Phase of the kicked record minus that of the null record at freq over
    one window, in degrees in (-180, 180]. Each record is a (time, values)
    pair on its own time axis."""
    freq = check_positive(freq, "frequency")
    phasors = []
    for record, what in ((kicked, "kicked"), (null, "null")):
        time, values = _record(record, what)
        check_window(time, t_start, t_stop)
        phasor = dft(time, values, freq, t_start, t_stop)
        if abs(phasor) == 0:
            raise MeasureError(f"{what} record has no component at {freq:.6g} Hz")
        phasors.append(phasor)
    return math.degrees(np.angle(phasors[0] * np.conj(phasors[1])))


def kick_shifts_deg(kicked, null, freq, kick_times, t_end, window, guard):
    """Permanent phase shift left by each kick, in degrees, positive when the
    kicked record is advanced. The phase against the null record is taken
    over a window that ends guard before the next kick (t_end after the last)
    and the same before this kick is subtracted."""
    edges = _finite(list(kick_times) + [t_end], "kick times")
    window = check_positive(window, "window")
    if guard < 0:
        raise MeasureError("guard must not be negative")
    if np.any(np.diff(edges) <= window + guard):
        raise MeasureError("kicks are closer than the window and its guard")

    phases = [phase_difference_deg(kicked, null, freq, edge - guard - window, edge - guard)
              for edge in edges]
    phases = np.degrees(np.unwrap(np.radians(phases)))
    return np.diff(phases)


def cycle_points_deg(null, freq, kick_times, window, guard):
    """Where each kick lands in the cycle of the null record, in degrees in
    [0, 360), 0 at the positive peak of the component at freq. The phase
    comes from the window before each kick."""
    freq = check_positive(freq, "frequency")
    time, values = _record(null, "null")
    points = []
    for kick in _finite(kick_times, "kick times"):
        phasor = dft(time, values, freq, kick - guard - window, kick - guard)
        points.append((2 * math.pi * freq * kick + np.angle(phasor)) % (2 * math.pi))
    return np.degrees(points)


def frequency_offset_hz(pushed, null, freq, t_start, t_stop, periods):
    """Frequency of the pushed record minus that of the null record, from the
    slope of their phase difference at freq over blocks of periods."""
    freq = check_positive(freq, "frequency")
    tracks = []
    for record, what in ((pushed, "pushed"), (null, "null")):
        time, values = _record(record, what)
        t_begin, t_finish = check_window(time, t_start, t_stop)
        centres, phasors, _, _ = block_phasors(time, values, freq, t_begin, t_finish, periods)
        if np.any(np.abs(phasors) == 0):
            raise MeasureError(f"{what} record has no component at {freq:.6g} Hz")
        tracks.append((centres, phasors))
    if tracks[0][0].size < 3:
        raise MeasureError("fewer than 3 blocks in the pushing window")
    difference = np.unwrap(np.angle(tracks[0][1] * np.conj(tracks[1][1])))
    slope = np.polyfit(tracks[0][0] - tracks[0][0].mean(), difference, 1)[0]
    return slope / (2 * math.pi)


# FIGURES OVER THE CYCLE

def sensitivity_deg_per_fc(shifts_deg, charge_c):
    charge_c = float(charge_c)
    if not math.isfinite(charge_c) or charge_c == 0:
        raise MeasureError(f"kick charge must be finite and non-zero, got {charge_c}")
    return _finite(shifts_deg, "phase shifts") / (charge_c * 1e15)


def cycle_rms(values):
    return float(np.sqrt(np.mean(_finite(values, "sensitivities") ** 2)))


def cycle_mean(values):
    return float(np.mean(_finite(values, "sensitivities")))


def ratio_db(closed, opened):
    """20 log10 of the closed-loop figure over the open-loop one, by magnitude."""
    closed, opened = float(closed), float(opened)
    if not (math.isfinite(closed) and math.isfinite(opened)):
        raise MeasureError("a figure of the ratio is not finite")
    if closed == 0 or opened == 0:
        raise MeasureError("a figure of the ratio is zero")
    return 20 * math.log10(abs(closed) / abs(opened))


def pushing_mhz_per_ma(offset_hz, current_a):
    """Frequency pushing from the shift that a current step leaves."""
    offset_hz, current_a = float(offset_hz), float(current_a)
    if not math.isfinite(offset_hz):
        raise MeasureError("frequency shift is not finite")
    if not math.isfinite(current_a) or current_a == 0:
        raise MeasureError(f"pushing current must be finite and non-zero, got {current_a}")
    return (offset_hz / 1e6) / (current_a / 1e-3)


# WHITE-NOISE WEIGHTING

def channel_noise_a2_per_hz(gm, temperature_c, gamma=1.0):
    gm = float(gm)
    if not math.isfinite(gm) or gm < 0:
        raise MeasureError(f"gm must be finite and not negative, got {gm}")
    return 4 * BOLTZMANN * (temperature_c + 273.15) * gamma * gm


def white_phase_noise_dbc(terms, offset_hz):
    """Single-sideband phase noise of the kicked frequency at offset_hz from
    white current sources, each term a pair of the rms sensitivity in deg/fC
    and the one-sided noise current density in A^2/Hz at its node."""
    offset_hz = check_positive(offset_hz, "offset")
    if not terms:
        raise MeasureError("no noise terms")
    total = 0.0
    for rms, density in terms:
        if not (math.isfinite(rms) and math.isfinite(density)) or density < 0:
            raise MeasureError(f"noise term ({rms}, {density}) is not finite and positive")
        total += (math.radians(rms) * 1e15) ** 2 * density
    if total == 0:
        raise MeasureError("noise terms add up to zero")
    return 10 * math.log10(total / (2 * (2 * math.pi * offset_hz) ** 2))
