import numpy as np

from .spectral import ZERO_FLOOR, block_phasors
from .waveform import MeasureError, NotSettledError, as_trace, check_positive


def _settled_envelope(t, v, freq, t_from, settle_window, settle_tol, periods):
    """Envelope from t_from to the end of the record and its final value,
    the mean over the last settle_window. Raises NotSettledError when the
    record is too short or the envelope still moves in that window."""
    time, values = as_trace(t, v)
    freq = check_positive(freq, "frequency")
    settle_window = check_positive(settle_window, "settle_window")
    settle_tol = check_positive(settle_tol, "settle_tol")
    t_from = float(t_from)
    t_end = time[-1]
    if not time[0] <= t_from < t_end:
        raise MeasureError(f"{t_from:.6g} s is not inside the record")
    if t_end - t_from < settle_window + int(periods) / freq:
        raise NotSettledError(
            f"record ends {t_end - t_from:.6g} s after {t_from:.6g} s, shorter "
            f"than the settle window ({settle_window:.6g} s) plus one block")

    centres, phasors, length, samples = block_phasors(
        time, values, freq, t_from, t_end, periods)
    amplitudes = np.abs(phasors)

    tail = centres - length / 2 >= t_end - settle_window
    if np.count_nonzero(tail) < 2:
        raise MeasureError("settle window holds fewer than two envelope points")
    final = amplitudes[tail].mean()
    if final <= ZERO_FLOOR * np.max(np.abs(samples)):
        raise MeasureError(f"no component at {freq:.6g} Hz at the end of the record")
    spread = (amplitudes[tail].max() - amplitudes[tail].min()) / final
    if spread > settle_tol:
        raise NotSettledError(
            f"amplitude moves by {spread:.2%} over the last {settle_window:.6g} s "
            f"(limit {settle_tol:.2%})")
    return centres, amplitudes, length, final


def startup_time(t, v, freq, t_enable, settle_window=20e-9, settle_tol=0.01,
                 fraction=0.9, periods=1):
    """Time from t_enable until the envelope at freq first reaches fraction
    of its final value. The crossing is interpolated between block centres.
    When the first block is already above the threshold the result is the
    centre of that block."""
    if not 0 < fraction <= 1:
        raise MeasureError(f"fraction must be in (0, 1], got {fraction}")
    centres, amplitudes, _, final = _settled_envelope(
        t, v, freq, t_enable, settle_window, settle_tol, periods)

    threshold = fraction * final
    index = np.flatnonzero(amplitudes >= threshold)[0]
    if index == 0:
        return centres[0] - t_enable
    low, high = amplitudes[index - 1], amplitudes[index]
    share = (threshold - low) / (high - low)
    return centres[index - 1] + share * (centres[index] - centres[index - 1]) - t_enable


def settle_time(t, v, freq, t_kick, tol=0.02, settle_window=20e-9, settle_tol=0.01,
                periods=1):
    """Time from t_kick until the envelope at freq enters and then stays
    within tol (relative) of its final value. A kick that never moves the
    envelope out of the band is refused, because it says nothing of the
    loop's stability."""
    tol = check_positive(tol, "tol")
    centres, amplitudes, _, final = _settled_envelope(
        t, v, freq, t_kick, settle_window, settle_tol, periods)

    excess = np.abs(amplitudes - final) - tol * final
    outside = np.flatnonzero(excess > 0)
    if outside.size == 0:
        raise MeasureError(
            f"the envelope never leaves the {tol:.2%} band after the kick at {t_kick:.6g} s")
    index = outside[-1]
    if index == len(amplitudes) - 1:
        raise NotSettledError(f"envelope is outside the {tol:.2%} band at the end of the record")
    share = excess[index] / (excess[index] - excess[index + 1])
    return centres[index] + share * (centres[index + 1] - centres[index]) - t_kick
