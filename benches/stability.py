"""Stability sweep of the self-injection loop over the 16 codes and a bench-side extension."""

import argparse
import csv
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import measure  # noqa: E402
from tester.bench import BenchError, environment, simulate  # noqa: E402

T_KICK = 100e-9
STOP = 170e-9
WINDOW = 20e-9
SECTIONS = range(1, 9)     # extension sections at code 15, each about 40 degrees more lag
FIELDS = ["point", "code", "sections", "loop_phase_deg", "f2_ghz", "tap_2f0_mv", "out_2f0_mv",
          "tail_gate_2f0_mv", "ripple_pct", "kick_settle_ns", "kick_phase_shift_deg", "status"]


def extended_macro(sections):
    """ip/oscillator.sp with a chain of lumped line sections between the loop driver and the pi."""
    text = (ROOT / "ip" / "oscillator.sp").read_text()
    text = text.replace(".subckt oscillator ", ".subckt oscillator_ext ")
    text = text.replace(".ends oscillator", ".ends oscillator_ext")
    if sections == 0:
        return text
    line, count = re.subn(r"(?m)^Xdelay loop ", "Xdelay ext_out ", text)
    if count != 1:
        raise RuntimeError("ip/oscillator.sp: no single 'Xdelay loop' instance to extend")
    chain = ["* EXTENSION"]
    node = "loop"
    for index in range(sections):
        after = "ext_out" if index == sections - 1 else f"ext{index}"
        # 1.1 nH between 54 fF MIMs is a 100 ohm section of about 40 degrees at 2f0
        chain += [f"XCext{index}a {node} vss cap_cmim w=6u l=6u",
                  f"XLext{index} {node} {after} coil l=1.1n f=10.2g rs=0.3",
                  f"XCext{index}b {after} vss cap_cmim w=6u l=6u"]
        node = after
    return line.replace(".ends oscillator_ext", "\n".join(chain) + "\n.ends oscillator_ext")


def view(netlist):
    """'schematic', or the cells that the bench's netlist holds extracted."""
    drawn = re.findall(r"(?m)^\* (\S+), extracted by ", netlist)
    return f"{' and '.join(drawn)} extracted" if drawn else "schematic"


def tree():
    """The commit that was simulated, marked when ip, benches or measure differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                              capture_output=True, text=True).stdout.strip()
        changed = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", "ip", "benches",
                                  "measure"], cwd=ROOT).returncode != 0
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + ("-modified" if changed else "")


def write_table(path, rows, generator):
    with open(path, "w", newline="") as handle:
        handle.write(generator + "\n")
        writer = csv.DictWriter(handle, fieldnames=FIELDS)
        writer.writeheader()
        for row in rows:
            writer.writerow({k: (f"{v:.4g}" if isinstance(v, float) else v)
                             for k, v in row.items()})


def deck(env, code, sections):
    bits = "\n".join(f"Vc{bit} c{bit}_src 0 {{vdd*{(code >> bit) & 1}}}" for bit in range(4))
    kick = (f"pwl(0 0 {T_KICK:g} 0 {T_KICK + 10e-12:g} 5m {T_KICK + 110e-12:g} 5m "
            f"{T_KICK + 120e-12:g} 0)")
    return f"""* stability point
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.include {ROOT / 'ip' / 'delay.sp'}
{extended_macro(sections)}
.include {ROOT / 'benches' / 'pins.sp'}
.include {ROOT / 'benches' / 'startup.sp'}
Ven en_src 0 pwl(0 0 1n 0 1.1n {{vdd}})
Vinj inj_src 0 {{vdd}}
Vtest test_src 0 0
Vq q_src 0 0
{bits}
* 0.5 pC into one tank node moves the tank amplitude by about a third
Ikick 0 xosc.tank_p {kick}
Xosc vdd 0 iref en inj_en test_en pd_q code0 code1 code2 code3 out pd_out oscillator_ext
.tran 2p {STOP:g}
.save v(out) v(xosc.ctap) v(xosc.tail_gate)
.control
set wr_singlescale
set wr_vecnames
run
wrdata point.txt v(out) v(xosc.ctap) v(xosc.tail_gate)
.endc
.end
"""


def run_point(env, folder, point, code, sections):
    row = {"point": point, "code": code, "sections": sections}
    work = folder / f"point_{point:02d}"
    try:
        simulate(work, deck(env, code, sections))
    except BenchError as error:
        return {**row, "status": f"ngspice failed: {error}"}
    try:
        wave = measure.load_wrdata(work / "point.txt", ["v(out)", "v(xosc.ctap)",
                                                        "v(xosc.tail_gate)"])
    except measure.MeasureError as error:
        return {**row, "status": f"no waveform: {error}"}
    t = wave["time"]
    out = wave["v(out)"]
    before = (T_KICK - WINDOW, T_KICK)
    figures = {}
    status = []
    try:
        f2 = measure.frequency(t, out, *before)
        figures["f2_ghz"] = f2 / 1e9
        figures["loop_phase_deg"] = measure.phase_lag_deg(t, wave["v(xosc.ctap)"],
                                                          wave["v(xosc.tail_gate)"], f2, *before)
        figures["tap_2f0_mv"] = 1e3 * abs(measure.dft(t, wave["v(xosc.ctap)"], f2, *before))
        figures["out_2f0_mv"] = 1e3 * abs(measure.dft(t, out, f2, *before))
        figures["tail_gate_2f0_mv"] = 1e3 * abs(measure.dft(t, wave["v(xosc.tail_gate)"], f2,
                                                            *before))
        _, amplitude = measure.envelope(t, out, f2, *before, periods=2)
        figures["ripple_pct"] = 100 * np.ptp(amplitude) / np.mean(amplitude)
    except measure.MeasureError as error:
        status.append(f"before kick: {error}")
    try:
        figures["kick_settle_ns"] = 1e9 * measure.settle_time(
            t, out, figures["f2_ghz"] * 1e9, T_KICK, tol=0.02, settle_window=WINDOW, periods=2)
        figures["kick_phase_shift_deg"] = measure.phase_shift_deg(
            t, out, figures["f2_ghz"] * 1e9, T_KICK, WINDOW, WINDOW, periods=2)
    except (measure.MeasureError, KeyError) as error:
        status.append(f"after kick: {error}")
    return {**row, **figures, "status": "; ".join(status) or "ok"}


def plot(rows, path, corner, netlist_view):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    good = [r for r in rows if "loop_phase_deg" in r]
    phase = np.array([r["loop_phase_deg"] for r in good])
    figure, axes = plt.subplots(3, 1, figsize=(6.5, 7), sharex=True)
    for axis, key, label in ((axes[0], "out_2f0_mv", "2f0 at out (mV)"),
                             (axes[1], "ripple_pct", "envelope ripple (%)"),
                             (axes[2], "kick_settle_ns", "settle after kick (ns)")):
        values = np.array([r.get(key, np.nan) for r in good], dtype=float)
        failed = np.array([r["status"] != "ok" for r in good])
        axis.plot(phase[~failed], values[~failed], "o", color="tab:blue", label="settled")
        axis.plot(phase[failed], values[failed], "x", color="tab:red", label="not settled")
        axis.set_ylabel(label)
        axis.grid(True, alpha=0.3)
    for axis in axes:
        axis.axvspan(0, 90, color="tab:green", alpha=0.08)
    axes[0].legend(fontsize=8)
    axes[2].set_xlabel("loop phase (deg)")
    axes[2].set_xlim(0, 360)
    figure.suptitle(f"Self-injection stability sweep, {corner}, {netlist_view}")
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--points", type=int, nargs="*", help="run only these points")
    args = parser.parse_args()
    try:
        env = environment()
    except BenchError as error:
        print(f"stability: {error}", file=sys.stderr)
        return 2
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        print("stability: not set: SIGNOFF_CORNER", file=sys.stderr)
        return 2
    folder = Path(env["SIGNOFF_DIR"])
    netlist_view = view(Path(env["SIGNOFF_NETLIST"]).read_text())
    points = [(code, 0) for code in range(16)] + [(15, n) for n in SECTIONS]
    chosen = range(len(points)) if args.points is None else args.points
    unknown = [index for index in chosen if not 0 <= index < len(points)]
    if unknown:
        print(f"stability: no point {unknown[0]}, points run from 0 to {len(points) - 1}",
              file=sys.stderr)
        return 2
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        jobs = [pool.submit(run_point, env, folder, index, *points[index]) for index in chosen]
        rows = [job.result() for job in jobs]

    # a partial sweep stays in the run folder, so that it never replaces the recorded one
    record = ROOT / "runs" if args.points is None else folder
    record.mkdir(parents=True, exist_ok=True)
    table = record / f"stability_{corner}.csv"
    only = "" if args.points is None else " --points " + " ".join(map(str, chosen))
    generator = (f"# generated by make stability CORNER={corner} (benches/stability.py{only} "
                 f"through signoff sim, {netlist_view}, tree {tree()})")
    write_table(table, rows, generator)
    plot(rows, record / f"stability_{corner}.png", corner, netlist_view)
    crashed = [r for r in rows if r["status"].startswith("ngspice failed")]
    unsettled = [r for r in rows if r["status"] != "ok"]
    print(f"stability_points = {len(rows)}")
    print(f"stability_unsettled_points = {len(unsettled)}")
    print(f"stability {corner}: table {table}")
    for row in crashed:
        print(f"stability: point {row['point']}: {row['status']}", file=sys.stderr)
    return 1 if crashed else 0


if __name__ == "__main__":
    sys.exit(main())
