"""Prints the saved-vector names of every terminal net of the macro's thin-oxide devices, for the
osc deck's save list, from the run's own deck in the working folder."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from osc_post import THIN_OXIDE, PostError, deck_text  # noqa: E402


def stress_nets(text):
    nets = set()
    for _, _, nodes in measure.devices(text, THIN_OXIDE, under="xosc."):
        nets.update(node for node in nodes[:3] if node not in measure.netlist.GROUND)
    if not nets:
        raise measure.MeasureError("no thin-oxide device under xosc. in the deck")
    return sorted(nets)


def main():
    try:
        nets = stress_nets(deck_text(Path.cwd()))
    except (measure.MeasureError, PostError) as error:
        print(f"stress_nets: {error}", file=sys.stderr)
        return 1
    print(" ".join(f"v({net})" for net in nets))
    return 0


if __name__ == "__main__":
    sys.exit(main())
