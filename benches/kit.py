"""Model header of one corner for the sweeps that run outside the sign-off tool."""

import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "oscillator.limits.toml"
CELLS = ["coil", "core", "bank", "buffer", "bias", "detector"]
PASSIVE = {"typical": "typ", "wcs": "wcs", "bcs": "bcs"}


class KitError(Exception):
    pass


def corners():
    with open(LIMITS, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def header(name):
    known = corners()
    if name not in known:
        raise KitError(f"unknown corner {name!r}, expected one of {', '.join(known)}")
    corner = known[name]
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    if not models.is_dir():
        raise KitError(f"no kit models at {models}")
    process = corner["process"]
    res = PASSIVE[corner.get("res", "typical")]
    cap = PASSIVE[corner.get("cap", "typical")]
    hbt = PASSIVE[corner.get("hbt", "typical")]
    lines = [
        f"* {name}",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".lib {models}/cornerHBT.lib hbt_{hbt}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        ".option seed=1 reltol=1e-4 method=gear num_threads=1",
        f".temp {corner['temp']:g}",
        f".param vdd={corner['vdd']:g}",
    ]
    lines += [f".include {ROOT / 'ip' / cell}.sp" for cell in CELLS]
    return "\n".join(lines) + "\n"
