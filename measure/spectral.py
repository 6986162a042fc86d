import math
from dataclasses import dataclass

import numpy as np

from .waveform import MeasureError, as_trace, check_positive, check_window

POINTS_PER_PERIOD = 64
# Linear interpolation of a sampled sine loses about (pi / N)**2 / 3 of its
# amplitude at N samples per period, so records coarser than 20 points per
# period (0.8%) are refused rather than read low.
MIN_NATIVE_POINTS = 20    # per period of the highest frequency analysed
ZERO_FLOOR = 1e-12        # relative to the peak of the signal


# PHASOR CORE

def _whole_periods(span, period):
    # The small margin keeps a window of exactly n periods from rounding to n - 1.
    return math.floor(span / period + 1e-9)


def _resample(time, values, t_begin, t_end, blocks, f_high):
    """Linear interpolation onto a uniform grid over [t_begin, t_end) that
    splits into the given number of equal blocks and is fine enough for
    f_high. Returns the grid, the samples and the points per block."""
    inside = time[(time >= t_begin) & (time <= t_end)]
    native = np.median(np.diff(inside)) if inside.size >= 2 else t_end - t_begin
    if native * f_high * MIN_NATIVE_POINTS > 1:
        raise MeasureError(
            f"record is sampled too coarsely for {f_high:.6g} Hz "
            f"({1 / (native * f_high):.1f} points per period, "
            f"{MIN_NATIVE_POINTS} needed)")

    span = (t_end - t_begin) / blocks
    per_block = max(POINTS_PER_PERIOD * math.ceil(span * f_high - 1e-9),
                    math.ceil(span / native))
    grid = t_begin + (t_end - t_begin) * np.arange(blocks * per_block) / (blocks * per_block)
    return grid, np.interp(grid, time, values), per_block


def _check_component(phasor, samples, what):
    if abs(phasor) <= ZERO_FLOOR * np.max(np.abs(samples)):
        raise MeasureError(f"no component at {what} in the window")


def block_phasors(time, values, freq, t_start, t_stop, periods):
    """Phasors over successive blocks of whole periods, the last one ending
    at t_stop. Returns block centre times, phasors, block length and the
    resampled signal."""
    periods = int(periods)
    if periods < 1:
        raise MeasureError("periods must be at least 1")
    length = periods / freq
    blocks = _whole_periods(t_stop - t_start, length)
    if blocks < 1:
        raise MeasureError(
            f"window of {t_stop - t_start:.6g} s is shorter than {periods} "
            f"period(s) of {freq:.6g} Hz")
    t_begin = t_stop - blocks * length

    grid, samples, per_block = _resample(time, values, t_begin, t_stop, blocks, freq)
    terms = samples * np.exp(-2j * np.pi * freq * grid)
    phasors = 2 * terms.reshape(blocks, per_block).mean(axis=1)
    centres = t_begin + length * (np.arange(blocks) + 0.5)
    return centres, phasors, length, samples


# SPECTRAL FIGURES

def dft(t, v, freq, t_start, t_stop):
    """Complex phasor of v at exactly freq over the largest whole number of
    periods that ends at t_stop and starts at or after t_start. For
    v = A cos(2 pi f t + phi) the result is A exp(j phi), with the phase
    referenced to t = 0."""
    time, values = as_trace(t, v)
    freq = check_positive(freq, "frequency")
    t_start, t_stop = check_window(time, t_start, t_stop)
    periods = _whole_periods(t_stop - t_start, 1 / freq)
    if periods < 1:
        raise MeasureError(
            f"window of {t_stop - t_start:.6g} s is shorter than one period "
            f"of {freq:.6g} Hz")
    _, phasors, _, _ = block_phasors(time, values, freq, t_start, t_stop, periods)
    return complex(phasors[0])


def envelope(t, v, freq, t_start, t_stop, periods=1):
    """Amplitude of the component at freq over successive blocks of periods
    (one period unless told). Returns block centre times and amplitudes."""
    time, values = as_trace(t, v)
    freq = check_positive(freq, "frequency")
    t_start, t_stop = check_window(time, t_start, t_stop)
    centres, phasors, _, _ = block_phasors(time, values, freq, t_start, t_stop, periods)
    return centres, np.abs(phasors)


def phase_lag_deg(t, a, b, freq, t_start, t_stop):
    """Lag of the component of b at freq behind that of a, in degrees in
    [0, 360)."""
    time, first, second = as_trace(t, a, b)
    lead = dft(time, first, freq, t_start, t_stop)
    lag = dft(time, second, freq, t_start, t_stop)
    _check_component(lead, first, f"{freq:.6g} Hz in the first signal")
    _check_component(lag, second, f"{freq:.6g} Hz in the second signal")
    degrees = math.degrees(np.angle(lead * np.conj(lag))) % 360.0
    return 0.0 if degrees == 360.0 else degrees


def rejection_db(t, v, f_low, f_high, t_start, t_stop):
    """20 log10(|X(f_high)| / |X(f_low)|) over whole periods of f_low."""
    time, values = as_trace(t, v)
    f_low = check_positive(f_low, "f_low")
    f_high = check_positive(f_high, "f_high")
    t_start, t_stop = check_window(time, t_start, t_stop)
    periods = _whole_periods(t_stop - t_start, 1 / f_low)
    if periods < 1:
        raise MeasureError(
            f"window of {t_stop - t_start:.6g} s is shorter than one period "
            f"of {f_low:.6g} Hz")
    t_begin = t_stop - periods / f_low

    grid, samples, _ = _resample(time, values, t_begin, t_stop, 1, max(f_low, f_high))
    low = 2 * np.mean(samples * np.exp(-2j * np.pi * f_low * grid))
    high = 2 * np.mean(samples * np.exp(-2j * np.pi * f_high * grid))
    _check_component(low, samples, f"{f_low:.6g} Hz")
    if high == 0:
        raise MeasureError(f"component at {f_high:.6g} Hz is exactly zero")
    return 20 * math.log10(abs(high) / abs(low))


# PHASE TRACKING

@dataclass(frozen=True)
class LinearTrend:
    slope: float     # rad/s
    origin: float    # s
    offset: float    # rad at origin

    def __call__(self, time):
        return self.offset + self.slope * (np.asarray(time, dtype=float) - self.origin)

    @property
    def frequency_offset(self):
        """Offset of the signal frequency from the tracking frequency in Hz."""
        return self.slope / (2 * np.pi)


@dataclass(frozen=True)
class PhaseTrack:
    time: np.ndarray     # block centres
    phase: np.ndarray    # rad, unwrapped
    block: float         # block length in s

    def trend(self, t_from, t_to):
        """Straight line fitted to the phase of blocks centred in [t_from, t_to]."""
        chosen = (self.time >= t_from) & (self.time <= t_to)
        if np.count_nonzero(chosen) < 3:
            raise MeasureError(
                f"{np.count_nonzero(chosen)} phase points between {t_from:.6g} s "
                f"and {t_to:.6g} s, at least 3 are needed for a trend")
        origin = float(np.mean(self.time[chosen]))
        slope, offset = np.polyfit(self.time[chosen] - origin, self.phase[chosen], 1)
        return LinearTrend(float(slope), origin, float(offset))


def phase_track(t, v, freq, t_start, t_stop, periods=1):
    """Unwrapped phase of the component at freq per block of periods. A signal
    off freq by df gives a phase rising at 2 pi df rad/s."""
    time, values = as_trace(t, v)
    freq = check_positive(freq, "frequency")
    t_start, t_stop = check_window(time, t_start, t_stop)
    centres, phasors, length, samples = block_phasors(
        time, values, freq, t_start, t_stop, periods)
    if np.any(np.abs(phasors) <= ZERO_FLOOR * np.max(np.abs(samples))):
        raise MeasureError(f"component at {freq:.6g} Hz vanishes in the window")
    return PhaseTrack(centres, np.unwrap(np.angle(phasors)), length)


def phase_shift_deg(t, v, freq, t_kick, pre_window, post_window, periods=1):
    """Permanent phase shift left by a kick at t_kick, in degrees, positive
    when v is advanced. The phase trend over pre_window before the kick is
    extrapolated and compared with the phase over the last post_window of
    the record."""
    time, values = as_trace(t, v)
    pre_window = check_positive(pre_window, "pre_window")
    post_window = check_positive(post_window, "post_window")
    t_kick = float(t_kick)
    if not time[0] <= t_kick - pre_window:
        raise MeasureError("pre_window starts before the record")
    if not time[-1] - post_window >= t_kick:
        raise MeasureError("post_window starts before the kick")

    track = phase_track(time, values, freq, t_kick - pre_window, time[-1], periods)
    line = track.trend(track.time[0], t_kick - track.block / 2)
    after = track.time - track.block / 2 >= time[-1] - post_window
    if not after.any():
        raise MeasureError("post_window holds no whole block of periods")
    return math.degrees(np.mean(track.phase[after] - line(track.time[after])))
