import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
COIL = re.compile(r"^x\S+\s+\S+\s+\S+\s+coil\s+(.*)$", re.IGNORECASE | re.MULTILINE)
SCALE = {"g": 1e9, "n": 1e-9, "p": 1e-12, "m": 1e-3, "": 1.0}


def value(text):
    match = re.fullmatch(r"([0-9.eE+-]+?)([gnpm]?)", text.lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def coils():
    """Every coil instance of the IP with its l, f and rs."""
    found = []
    for path in sorted((ROOT / "ip").glob("*.sp")):
        for params in COIL.findall(path.read_text()):
            settings = dict(item.split("=") for item in params.split())
            found.append((path.name, value(settings["l"]), value(settings["f"]),
                          value(settings["rs"])))
    return found


def coil_q(tmp_path, l, f, rs, model=ROOT / "ip/coil.sp"):
    """Q of the coil alone from an AC run: the imaginary over the real part of its admittance."""
    deck = tmp_path / "coil.sp"
    deck.write_text(f"""* coil alone
.include {model}
Xcoil a 0 coil l={l} f={f} rs={rs}
Iac 0 a dc 0 ac 1
.ac lin 1 {f} {f}
.control
run
wrdata coil.txt v(a)
.endc
.end
""")
    subprocess.run(["ngspice", "-b", "coil.sp"], cwd=tmp_path, check=True, capture_output=True)
    row = np.loadtxt(tmp_path / "coil.txt")
    admittance = 1.0 / complex(row[1], row[2])
    return -admittance.imag / admittance.real


def test_every_coil_of_the_ip_is_found():
    assert len(coils()) == 8


@pytest.mark.parametrize("name,l,f,rs", coils())
def test_coil_q_is_12_at_its_working_frequency(tmp_path, name, l, f, rs):
    assert coil_q(tmp_path, l, f, rs) == pytest.approx(12.0, rel=0.005)


def test_coil_q_sees_the_metal_added_on_top(tmp_path):
    # the tank coil with rs in series beside a parallel loss of 12 X has Q = 9.80
    q = coil_q(tmp_path, 0.5e-9, 5.1e9, 0.3, model=ROOT / "tests/cases/coil_series_loss.sp")
    assert q == pytest.approx(9.80, abs=0.02)


def test_coil_q_fails_without_a_coil_model(tmp_path):
    with pytest.raises(subprocess.CalledProcessError):
        coil_q(tmp_path, 0.5e-9, 5.1e9, 0.3, model=tmp_path / "absent.sp")


def test_value_refuses_a_garbled_number():
    with pytest.raises(ValueError):
        value("1.2x")
