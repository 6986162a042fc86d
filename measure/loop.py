"""Broken-loop gain: where the loop phase crosses 0 modulo 360 degrees, and the gain there."""

import math
import pathlib

import numpy as np

from .waveform import MeasureError


def read_ac(path, names):
    """Columns of an ngspice wrdata file of an AC sweep, keyed by name, plus "frequency"."""
    path = pathlib.Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except FileNotFoundError:
        raise MeasureError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None
    if len(lines) < 3:
        raise MeasureError(f"{path}: {max(len(lines) - 1, 0)} data rows, at least 2 are needed")
    header = [name.lower() for name in lines[0].split()]
    if header[0] != "frequency":
        raise MeasureError(f"{path}: first column is '{header[0]}', not 'frequency'")
    for name in names:
        if name.lower() not in header:
            raise MeasureError(f"{path}: no column '{name}'")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise MeasureError(f"{path}: a row is not all numbers") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not have {len(header)} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: frequency does not rise")
    out = {"frequency": data[:, 0]}
    for name in names:
        out[name] = data[:, header.index(name.lower())]
    return out


def zero_crossings(freq, gain_db, phase_deg):
    """(frequency, gain in dB) at each point where the continuous phase passes a multiple of
    360 degrees, interpolated linearly between the sweep's points."""
    freq = np.asarray(freq, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    turns = np.asarray(phase_deg, dtype=float) / 360.0
    if not (len(freq) == len(gain_db) == len(turns)) or len(freq) < 2:
        raise MeasureError("the sweep needs at least two points of frequency, gain and phase")
    if np.any(np.abs(np.diff(turns)) > 0.25):
        raise MeasureError("the phase moves more than 90 degrees between two points: "
                           "the sweep is too coarse or the phase is wrapped")
    found = []
    for k in range(len(freq) - 1):
        low, high = sorted((turns[k], turns[k + 1]))
        for whole in range(math.ceil(low), math.floor(high) + 1):
            if turns[k] == turns[k + 1]:
                share = 0.0
            else:
                share = (whole - turns[k]) / (turns[k + 1] - turns[k])
            if whole == turns[k + 1] and k + 1 < len(freq) - 1:
                continue
            found.append((freq[k] + share * (freq[k + 1] - freq[k]),
                          gain_db[k] + share * (gain_db[k + 1] - gain_db[k])))
    return found
