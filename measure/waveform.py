import math
import pathlib

import numpy as np

MIN_ROWS = 4


class MeasureError(Exception):
    """A figure that cannot be measured from the data given."""


class NotSettledError(MeasureError):
    """The record ends before the amplitude has settled."""


# FILE INPUT

def load_wrdata(path, names):
    """Read columns of an ngspice wrdata file written with wr_singlescale and
    wr_vecnames set. Returns a dict of arrays keyed by the requested names,
    plus "time". Column names are matched without regard to case."""
    path = pathlib.Path(path)
    if isinstance(names, str):
        names = [names]

    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: waveform file not found") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None

    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path}: file is empty")

    # header
    header = lines[0].split()
    if header[0].lower() != "time":
        raise MeasureError(
            f"{path}: first column is '{header[0]}', not 'time' "
            "(write it with wr_vecnames and wr_singlescale set)")
    lowered = [name.lower() for name in header]
    repeated = sorted({name for name in lowered if lowered.count(name) > 1})
    if repeated:
        raise MeasureError(
            f"{path}: column names repeat ({', '.join(repeated)}); "
            "wr_singlescale was probably not set")
    columns = {}
    for name in names:
        if name.lower() not in lowered:
            raise MeasureError(
                f"{path}: no column '{name}' (columns are {' '.join(header)})")
        columns[name] = lowered.index(name.lower())

    # rows
    body = lines[1:]
    if len(body) < MIN_ROWS:
        raise MeasureError(
            f"{path}: {len(body)} data rows, at least {MIN_ROWS} are needed")
    data = None
    if all(line.strip() for line in body):
        try:
            data = np.loadtxt(body, dtype=float, comments=None, ndmin=2)
        except ValueError:
            data = None
    if data is None or data.shape != (len(body), len(header)):
        _raise_bad_row(path, body, len(header))

    # values
    bad = ~np.isfinite(data)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise MeasureError(
            f"{path}: line {row + 2}, column '{header[column]}' "
            f"holds {data[row, column]}")
    time = data[:, 0]
    steps = np.flatnonzero(np.diff(time) <= 0)
    if steps.size:
        row = steps[0] + 1
        raise MeasureError(
            f"{path}: time does not increase at line {row + 2} "
            f"({time[row - 1]:.9g} then {time[row]:.9g})")

    result = {"time": time.copy()}
    for name, column in columns.items():
        result[name] = data[:, column].copy()
    return result


def _raise_bad_row(path, body, width):
    for number, line in enumerate(body, start=2):
        fields = line.split()
        if len(fields) != width:
            raise MeasureError(
                f"{path}: line {number} has {len(fields)} fields, "
                f"the header names {width}")
        for field in fields:
            try:
                float(field)
            except ValueError:
                raise MeasureError(
                    f"{path}: line {number}: '{field}' is not a number") from None
    raise MeasureError(f"{path}: data rows cannot be read")


# ARGUMENT CHECKS

def as_trace(t, *signals):
    """Check a time axis and signals sampled on it; returns float arrays."""
    try:
        time = np.asarray(t, dtype=float)
        arrays = [np.asarray(signal, dtype=float) for signal in signals]
    except (TypeError, ValueError) as error:
        raise MeasureError(f"waveform is not numeric ({error})") from None

    if time.ndim != 1:
        raise MeasureError("time must be a 1-D array")
    if time.size < MIN_ROWS:
        raise MeasureError(
            f"record has {time.size} samples, at least {MIN_ROWS} are needed")
    if not np.all(np.isfinite(time)):
        raise MeasureError("time holds NaN or inf")
    if np.any(np.diff(time) <= 0):
        index = np.flatnonzero(np.diff(time) <= 0)[0] + 1
        raise MeasureError(f"time does not increase at sample {index}")
    for number, array in enumerate(arrays):
        if array.shape != time.shape:
            raise MeasureError(
                f"signal {number} has shape {array.shape}, time has {time.shape}")
        if not np.all(np.isfinite(array)):
            raise MeasureError(f"signal {number} holds NaN or inf")
    return (time, *arrays)


def check_window(time, t_start, t_stop):
    """Check that [t_start, t_stop] is a non-empty window inside the record."""
    try:
        t_start, t_stop = float(t_start), float(t_stop)
    except (TypeError, ValueError):
        raise MeasureError("window limits must be numbers") from None
    if not (math.isfinite(t_start) and math.isfinite(t_stop)):
        raise MeasureError("window limits must be finite")
    if t_stop <= t_start:
        raise MeasureError(f"window ends ({t_stop:.6g} s) before it starts ({t_start:.6g} s)")
    if t_start < time[0] or t_stop > time[-1]:
        raise MeasureError(
            f"window {t_start:.6g} s to {t_stop:.6g} s is not inside the record "
            f"({time[0]:.6g} s to {time[-1]:.6g} s)")
    return t_start, t_stop


def check_positive(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{what} must be a number") from None
    if not (math.isfinite(value) and value > 0):
        raise MeasureError(f"{what} must be positive and finite, got {value}")
    return value


def window_samples(time, values, t_start, t_stop):
    """Samples inside the window, with the end points interpolated."""
    inside = (time > t_start) & (time < t_stop)
    ends = np.interp([t_start, t_stop], time, values)
    return (np.concatenate(([t_start], time[inside], [t_stop])),
            np.concatenate(([ends[0]], values[inside], [ends[1]])))


def time_mean(time, values):
    return np.trapezoid(values, time) / (time[-1] - time[0])


# TIME-DOMAIN FIGURES

def frequency(t, v, t_start, t_stop, hysteresis=0.1):
    """Frequency from the rising zero crossings of v minus its mean in the
    window, averaged over whole periods. A crossing only counts after the
    signal has been below -hysteresis times its half swing, so ripple near
    zero is not taken for an extra period."""
    time, values = as_trace(t, v)
    t_start, t_stop = check_window(time, t_start, t_stop)
    times, samples = window_samples(time, values, t_start, t_stop)

    level = samples - time_mean(times, samples)
    half_swing = 0.5 * (level.max() - level.min())
    if half_swing == 0:
        raise MeasureError("signal is flat in the window")

    below = np.cumsum(level < -hysteresis * half_swing)
    candidates = np.flatnonzero((level[:-1] < 0) & (level[1:] >= 0))
    crossings = []
    armed_at = 0
    for index in candidates:
        if below[index] > armed_at:
            armed_at = below[index]
            step = times[index + 1] - times[index]
            rise = level[index + 1] - level[index]
            crossings.append(times[index] - level[index] * step / rise)

    if len(crossings) < 3:
        raise MeasureError(
            f"{len(crossings)} rising crossings in the window, at least 3 are needed")
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def window_mean(t, v, t_start, t_stop):
    """Time average of v over the window, with its values at the two edges interpolated."""
    time, values = as_trace(t, v)
    t_start, t_stop = check_window(time, t_start, t_stop)
    return float(time_mean(*window_samples(time, values, t_start, t_stop)))


def supply_power_mw(t, v, i, t_start, t_stop):
    """Mean power delivered by a supply in mW. The ngspice branch current of a
    source is negative when it delivers power, so the sign is inverted.
    v may be a constant."""
    time, current = as_trace(t, i)
    try:
        volts = np.broadcast_to(np.asarray(v, dtype=float), time.shape)
    except (TypeError, ValueError):
        raise MeasureError("supply voltage must be a number or an array like time") from None
    time, volts, current = as_trace(time, volts, current)
    t_start, t_stop = check_window(time, t_start, t_stop)

    times, power = window_samples(time, volts * current, t_start, t_stop)
    return -time_mean(times, power) * 1e3


def power_dbm(amplitude, load_ohm=50.0):
    """Power in dBm of a sine of the given peak amplitude into a resistor."""
    if np.iscomplexobj(amplitude):
        raise MeasureError("power_dbm takes a real peak amplitude, use abs() on a phasor")
    amplitude = check_positive(amplitude, "amplitude")
    load_ohm = check_positive(load_ohm, "load resistance")
    return 10 * math.log10(amplitude**2 / (2 * load_ohm) / 1e-3)


def worst(values, sense):
    """Worst named figure: the smallest for sense "min" (a figure with a lower
    limit), the largest for "max". Returns (name, value); ties go to the
    first entry."""
    if sense not in ("min", "max"):
        raise MeasureError(f"sense must be 'min' or 'max', got {sense!r}")
    if not values:
        raise MeasureError("no figures to pick the worst from")
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
            raise MeasureError(f"figure '{name}' is not a number ({value!r})")
        if not math.isfinite(value):
            raise MeasureError(f"figure '{name}' is {value}")
    pick = min if sense == "min" else max
    return pick(values.items(), key=lambda item: item[1])
