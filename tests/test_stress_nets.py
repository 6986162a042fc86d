import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import stress_nets  # noqa: E402

CASE = ROOT / "tests" / "cases" / "stress_deck.sp"


def test_every_terminal_net_of_the_macro_is_listed_once():
    # xosc.xinner.xm1 (out, vdd, xosc.xinner.mid), xm2 (mid, vdd, vss), xmp (out, vss, vdd);
    # the bench's own device and the ground are left out
    nets = stress_nets.stress_nets(CASE.read_text())
    assert nets == ["out", "vdd", "xosc.xinner.mid"]


def test_a_deck_without_the_macro_is_refused():
    with pytest.raises(measure.MeasureError):
        stress_nets.stress_nets("* empty\nR1 a 0 1k\n.end\n")


def test_the_script_prints_saved_vector_names(tmp_path):
    (tmp_path / "run.sp").write_text(CASE.read_text())
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "stress_nets.py")],
                            cwd=tmp_path, capture_output=True, text=True, check=True)
    assert result.stdout.split() == ["v(out)", "v(vdd)", "v(xosc.xinner.mid)"]


def test_the_script_fails_without_a_deck(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "stress_nets.py")],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode != 0 and result.stdout == ""
