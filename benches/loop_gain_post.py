"""Worst loop gain where the broken 2f0 loop's phase crosses 0 modulo 360 degrees, over the codes."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError  # noqa: E402
from measure.loop import read_ac, zero_crossings  # noqa: E402

CODES = range(16)


def worst_crossing(folder):
    """(gain in dB, frequency, code) of the highest gain at any crossing, or of the highest gain
    anywhere when no code's phase crosses, which bounds it from above."""
    crossings = []
    peaks = []
    for code in CODES:
        sweep = read_ac(folder / f"loop_gain_{code}.txt", ["gain_db", "phase_deg"])
        for freq, gain in zero_crossings(sweep["frequency"], sweep["gain_db"], sweep["phase_deg"]):
            crossings.append((gain, freq, code))
        top = int(sweep["gain_db"].argmax())
        peaks.append((float(sweep["gain_db"][top]), float(sweep["frequency"][top]), code))
    return (max(crossings) if crossings else max(peaks)), len(crossings), max(peaks)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("loop_gain_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        (gain, freq, code), count, peak = worst_crossing(Path(folder))
    except MeasureError as error:
        print(f"loop_gain_post: {error}", file=sys.stderr)
        return 1
    if count == 0:
        print("loop_gain_post: no code crosses 0 modulo 360 degrees in the sweep, "
              "the highest gain anywhere is printed", file=sys.stderr)
    print(f"loop_gain_crossing_db = {gain:.6g}")
    print(f"loop_gain_crossing_ghz = {freq / 1e9:.6g}")
    print(f"loop_gain_crossing_code = {code}")
    print(f"loop_gain_crossings = {count}")
    print(f"loop_gain_peak_db = {peak[0]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
