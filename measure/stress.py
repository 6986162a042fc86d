import numpy as np

from .netlist import GROUND
from .waveform import MeasureError, as_trace, check_window

PAIRS = (("V_GS", 1, 2), ("V_GD", 1, 0), ("V_DS", 0, 2))


def node_voltage(wave, node):
    if node in GROUND:
        return np.zeros_like(wave["time"])
    try:
        return wave[f"v({node})"]
    except KeyError:
        raise MeasureError(f"no saved voltage of node {node}") from None


def terminal_stress(wave, devices, t_start, t_stop):
    """Largest |V_GS|, |V_GD| and |V_DS| of every device over [t_start, t_stop]. Devices are
    (path, model, [drain, gate, source, bulk]). Returns {(path, pair): volts}."""
    if not devices:
        raise MeasureError("no devices to check")
    time = as_trace(wave["time"])[0]
    t_start, t_stop = check_window(time, t_start, t_stop)
    keep = (time >= t_start) & (time <= t_stop)
    peaks = {}
    for path, _, nodes in devices:
        if len(nodes) < 3:
            raise MeasureError(f"{path} has {len(nodes)} terminals")
        volts = [node_voltage(wave, node)[keep] for node in nodes[:3]]
        for pair, first, second in PAIRS:
            peaks[(path, pair)] = float(np.max(np.abs(volts[first] - volts[second])))
    return peaks
