import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[5] in merge_fingers.MOS:
            params = dict(word.split("=") for word in words[6:])
            found[words[0]] = (words[1:5], {k: merge_fingers.value(v) for k, v in params.items()})
    return found


def test_two_fingers_drawn_both_ways_become_one_instance():
    merged = devices(merge_fingers.merged_text((CASES / "fingers_magic.spice").read_text()))
    nodes, params = merged["X0"]
    assert nodes == ["node0", "drive0", "vss", "vss"]
    # one finger's width, twice
    assert params["w"] == pytest.approx(2e-6)
    assert params["m"] == 2
    assert "ng" not in params
    # X1 is drawn with node0 as its source, so its as joins X0's ad in the mean
    assert params["ad"] == pytest.approx((0.38e-12 + 0.4e-12) / 2)
    assert params["as"] == pytest.approx((0.68e-12 + 0.2e-12) / 2)
    assert params["pd"] == pytest.approx((2.38e-6 + 2.4e-6) / 2)
    assert params["ps"] == pytest.approx((4.68e-6 + 1.2e-6) / 2)
    assert "X1" not in merged


def test_other_length_width_gate_or_model_stays_apart():
    merged = devices(merge_fingers.merged_text((CASES / "fingers_magic.spice").read_text()))
    assert set(merged) == {"X0", "X2", "X3", "X4", "X6"}
    assert merged["X2"][1]["l"] == pytest.approx(0.26e-6)
    assert merged["X6"][1]["w"] == pytest.approx(4e-6)
    for name in ("X2", "X3", "X4", "X6"):
        assert "m" not in merged[name][1]


@pytest.mark.parametrize("extra", ["m=2", "ng=2"])
def test_a_finger_with_a_multiplier_is_refused(extra):
    text = ("* bank, extracted by Magic\n.subckt bank a b c\n"
            f"X0 a b c c sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u {extra}\n"
            ".ends bank\n")
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merged_text(text)


def test_everything_else_is_kept_as_written():
    text = merge_fingers.merged_text((CASES / "fingers_magic.spice").read_text())
    for line in ("X5 top node0 cap_cmim l=3.7u w=3.7u", "Cw0 node0 vss 2.89957e-15",
                 "Rfloat0 net_1 0 1e15", ".subckt bank top code0 vdd vss", ".ends bank"):
        assert line in text.splitlines()


def test_suffixes():
    assert merge_fingers.value("0.38p") == pytest.approx(0.38e-12)
    assert merge_fingers.value("2u") == pytest.approx(2e-6)
    assert merge_fingers.value("1meg") == pytest.approx(1e6)
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.value("2x")


def test_garbled_size_fails(tmp_path):
    out = tmp_path / "out.spice"
    assert merge_fingers.main(["merge", str(CASES / "fingers_garbled.spice"), str(out)]) == 1
    assert not out.exists()


@pytest.mark.parametrize("line", ["L1 a b 1n", "+ w=2u", "X0 a b c d sg13_lv_nmos w2u l=0.13u"])
def test_unknown_or_unreadable_lines_fail(line):
    text = f"* bank, extracted by Magic\n.subckt bank a b c d\n{line}\n.ends bank\n"
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merged_text(text)


def test_missing_or_foreign_netlist_fails(tmp_path):
    out = tmp_path / "out.spice"
    assert merge_fingers.main(["merge", str(tmp_path / "none.spice"), str(out)]) == 1
    foreign = tmp_path / "foreign.spice"
    foreign.write_text(".subckt bank a b\n.ends bank\n")
    assert merge_fingers.main(["merge", str(foreign), str(out)]) == 1
    assert not out.exists()


def test_a_transistor_outside_a_subcircuit_fails():
    text = ("* bank, extracted by Magic\n.subckt bank a b c\n.ends bank\n"
            "X9 a b c c sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u\n")
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merged_text(text)
