import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import measure  # noqa: E402
import osc_post  # noqa: E402

F0 = 5.1e9


def test_enable_time_interpolates_the_rising_edge():
    t = np.array([0.0, 1e-9, 1.1e-9, 2e-9])
    en = np.array([0.0, 0.0, 1.2, 1.2])
    assert osc_post.enable_time(t, en, 1.2) == pytest.approx(1.05e-9, rel=1e-9)


def test_enable_time_refuses_a_pin_that_never_rises():
    t = np.linspace(0, 2e-9, 20)
    with pytest.raises(measure.MeasureError):
        osc_post.enable_time(t, np.zeros_like(t), 1.2)


def test_tail_current_is_the_time_average():
    t = np.array([0.0, 1e-9, 3e-9, 4e-9])
    ids = np.array([1e-3, 3e-3, 3e-3, 1e-3])
    # trapezoids: 2e-12 + 6e-12 + 2e-12 over 4 ns
    assert osc_post.tail_current_ma(t, ids, 0.0, 4e-9) == pytest.approx(2.5, rel=1e-9)


def synthetic(tank_phase, tap, gate, stop=20e-9, seed=3):
    rng = np.random.default_rng(seed)
    steps = 2e-12 * (1 + 0.4 * rng.random(int(stop / 2e-12) + 10))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t <= stop]
    w0 = 2 * np.pi * F0
    diff = 0.8 * np.cos(w0 * t + tank_phase)
    wave = {"time": t, "v(xosc.tank_p)": 1.2 + diff / 2, "v(xosc.tank_n)": 1.2 - diff / 2}
    for name, phasor in (("v(xosc.ctap)", tap), ("v(xosc.tail_gate)", gate)):
        phasor = phasor * np.exp(2j * tank_phase)
        wave[name] = abs(phasor) * np.cos(2 * w0 * t + np.angle(phasor))
    return wave


@pytest.mark.parametrize("tank_phase", [0.0, 1.0, -2.5])
def test_locked_phasors_remove_the_tank_phase(tank_phase):
    wave = synthetic(tank_phase, 0.05 * np.exp(0.3j), 0.02 * np.exp(-1.1j))
    tap, gate = osc_post.locked_phasors(wave, 2 * F0, 0.0, wave["time"][-1])
    assert tap == pytest.approx(0.05 * np.exp(0.3j), abs=2e-4)
    assert gate == pytest.approx(0.02 * np.exp(-1.1j), abs=2e-4)
