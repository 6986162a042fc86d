import importlib.util
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.loop import read_ac, zero_crossings

CASES = Path(__file__).parent / "cases"
POST = Path(__file__).parent.parent / "benches" / "loop_gain_post.py"


def load_post():
    spec = importlib.util.spec_from_file_location("loop_gain_post", POST)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_crossing_of_known_sweep():
    sweep = read_ac(CASES / "ac_good.txt", ["gain_db", "phase_deg"])
    found = zero_crossings(sweep["frequency"], sweep["gain_db"], sweep["phase_deg"])
    assert len(found) == 1
    freq, gain = found[0]
    assert freq == pytest.approx(10e9, rel=1e-9)
    assert gain == pytest.approx(-15.0, abs=1e-9)


def test_rising_and_falling_phase_cross_alike():
    freq = np.linspace(1e9, 2e9, 11)
    gain = np.linspace(-10, -20, 11)
    up = zero_crossings(freq, gain, np.linspace(-60, 60, 11))
    down = zero_crossings(freq, gain, np.linspace(60, -60, 11))
    for found in (up, down):
        assert len(found) == 1
        assert found[0][0] == pytest.approx(1.5e9)
        assert found[0][1] == pytest.approx(-15.0)


def test_two_crossings_found_at_their_own_gains():
    freq = np.linspace(1e9, 3e9, 41)
    phase = np.linspace(-300, -780, 41)      # crosses -360 and -720
    gain = np.linspace(-30, -10, 41)
    found = zero_crossings(freq, gain, phase)
    assert [round(f / 1e9, 6) for f, _ in found] == [1.25, 2.75]
    assert found[0][1] == pytest.approx(-27.5)
    assert found[1][1] == pytest.approx(-12.5)


def test_wrapped_phase_refused():
    freq = np.linspace(1e9, 2e9, 5)
    with pytest.raises(MeasureError):
        zero_crossings(freq, np.zeros(5), [170, 178, -178, -170, -160])


def test_garbled_missing_and_wrong_scale_fail():
    with pytest.raises(MeasureError):
        read_ac(CASES / "ac_garbled.txt", ["gain_db", "phase_deg"])
    with pytest.raises(MeasureError):
        read_ac(CASES / "no_such_file.txt", ["gain_db"])
    with pytest.raises(MeasureError):
        read_ac(CASES / "ac_time_header.txt", ["gain_db"])
    with pytest.raises(MeasureError):
        read_ac(CASES / "ac_good.txt", ["no_column"])


def write_sweep(folder, code, gain_at_crossing):
    freq = np.linspace(5e9, 20e9, 31)
    phase = np.linspace(-300, -420, 31)
    gain = np.full(31, gain_at_crossing)
    lines = [" frequency gain_db phase_deg"] + [f" {a:.10e} {b:.10e} {c:.10e}"
                                                for a, b, c in zip(freq, gain, phase)]
    (folder / f"loop_gain_{code}.txt").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("order", [(-20.0, -8.0), (-8.0, -20.0)])
def test_worst_code_picked_in_both_orders(tmp_path, order):
    post = load_post()
    for code in range(16):
        write_sweep(tmp_path, code, -30.0)
    write_sweep(tmp_path, 3, order[0])
    write_sweep(tmp_path, 11, order[1])
    (gain, _, code), count, _ = post.worst_crossing(tmp_path)
    assert gain == pytest.approx(-8.0)
    assert code == (3 if order[0] == -8.0 else 11)
    assert count == 16


def test_missing_code_fails(tmp_path):
    post = load_post()
    for code in range(15):
        write_sweep(tmp_path, code, -30.0)
    with pytest.raises(MeasureError):
        post.worst_crossing(tmp_path)
