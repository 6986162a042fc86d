import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import kit  # noqa: E402
from tester import bench  # noqa: E402

HEADER = """* slow_hot
.lib models/cornerMOSlv.lib mos_ss
.option seed=1 reltol=1e-4 method=gear
.temp 85
.param vdd=1.08
"""


def test_tester_header_moves_to_tester_conditions(tmp_path):
    source = tmp_path / "header.spice"
    source.write_text(HEADER)
    text = bench.tester_header(source, tmp_path).read_text()
    assert ".temp 27\n" in text and ".param vdd=1.2\n" in text
    assert ".temp 85" not in text and "vdd=1.08" not in text
    assert "mos_ss" in text


@pytest.mark.parametrize("drop", [".temp 85\n", ".param vdd=1.08\n"])
def test_tester_header_refuses_a_header_without_its_conditions(tmp_path, drop):
    source = tmp_path / "header.spice"
    source.write_text(HEADER.replace(drop, ""))
    with pytest.raises(bench.BenchError):
        bench.tester_header(source, tmp_path)


def test_tester_header_refuses_a_missing_file(tmp_path):
    with pytest.raises(OSError):
        bench.tester_header(tmp_path / "absent.spice", tmp_path)


def test_fill_refuses_a_placeholder_left_open():
    with pytest.raises(bench.BenchError):
        bench.fill("tester_kick.sp", {"HEADER": "h"})


def test_kit_header_names_the_corner_libraries():
    text = kit.header("slow_hot")
    assert "mos_ss" in text and "res_wcs" in text and "cap_wcs" in text
    assert ".temp 85\n" in text and ".param vdd=1.08\n" in text


def test_kit_header_refuses_an_unknown_corner():
    with pytest.raises(kit.KitError):
        kit.header("nokit_corner")
