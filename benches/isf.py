"""Impulse sensitivity and pushing of the whole macro in both loop states."""

import csv
import math
import os
import re
import subprocess
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import measure  # noqa: E402
from tester.bench import BenchError, environment, fill  # noqa: E402

NODES = {
    "tank_p": "xosc.tank_p",
    "tail_gate": "xosc.tail_gate",
    "common": "xosc.common",
    "drain_in": "xosc.xbuffer.drain_in",
    "loop": "xosc.loop",
}
PUSH_NODE = NODES["common"]
# transistors whose drain sits on each kicked node, for the white-noise weighting
DRAINS = {
    "tank_p": ["xosc.xcore.xm2", "xosc.xcore.xm3"],
    "common": ["xosc.xcore.xm1"],
    "drain_in": ["xosc.xbuffer.xm1"],
    "loop": ["xosc.xbuffer.xloop.xm3"],
}
STATES = {"closed": 1, "open": 0}
LOOP_NODES = ["v(xosc.ctap)", "v(xosc.tail_gate)"]
# ISF_NODES=tank_p keeps the kicks of an attempt at the circuit to the tank, with the pushing
SELECTED = [name.strip() for name in os.environ.get("ISF_NODES", "").split(",") if name.strip()]
if SELECTED:
    unknown = sorted(set(SELECTED) - set(NODES))
    if unknown or "tank_p" not in SELECTED:
        raise SystemExit(f"isf: ISF_NODES must name tank_p and known nodes, got {SELECTED}")
    NODES = {name: NODES[name] for name in SELECTED}
    DRAINS = {name: DRAINS[name] for name in SELECTED if name in DRAINS}

# TIMING
T_PERIOD_STOP = 44e-9
PERIOD_WINDOW = 8e-9
T_FIRST = 45e-9
KICKS = 12
SPACING_PERIODS = 40
WINDOW_PERIODS = 10
GUARD = 50e-12
NULL_SHIFT = 7e-12
END_MARGIN = 0.2e-9

# KICKS AND PUSHING
CHARGE = 5e-15
CHARGE_LINEAR = 2.5e-15
KICK_HALF = 10e-12          # triangle of 20 ps
PUSH_CURRENT = 20e-6        # drawn from the common node, so it adds to the tail current
PUSH_EDGE = 100e-12
PUSH_SETTLE = 5e-9
PUSH_BLOCK = 20             # 2f0 periods a block

OFFSET = 1e6
GM_PERIODS = 20
LOOP_WINDOW = 20e-9
WORKERS = 3


# DECKS

def breakpoints(kick_times, shift):
    points = []
    for kick in kick_times:
        points += [kick, kick + KICK_HALF, kick + 2 * KICK_HALF, kick + PUSH_EDGE]
    return [point + shift for point in points]


def pwl(points, values):
    pairs = " ".join(f"{point:.9g} {value:.6g}" for point, value in zip(points, values))
    return f"pwl(0 0 {pairs})"


def sources(kick_times, active=None, charge=CHARGE, push=False, shift=0.0):
    """A kick source on every node and the pushing step, all on the same
    breakpoints, with at most one of them non-zero."""
    points = breakpoints(kick_times, shift)
    peak = charge / KICK_HALF
    lines = []
    for name, node in NODES.items():
        values = [peak if name == active and index % 4 == 1 else 0.0
                  for index in range(len(points))]
        lines.append(f"Ik_{name} 0 {node} {pwl(points, values)}")
    start = points[0]
    values = [PUSH_CURRENT * min(1.0, (point - start) / PUSH_EDGE) if push else 0.0
              for point in points]
    lines.append(f"Ipush {PUSH_NODE} 0 {pwl(points, values)}")
    return "\n".join(lines)


def gm_probe(device):
    return f"@n.{device}.nsg13_lv_nmos[gm]"


def deck(env, code, state, source_text, stop, probes=()):
    save = ["v(xosc.tank_p)", "v(xosc.tank_n)", "v(out)", *probes]
    return fill("isf_run.sp", {
        "HEADER": env["SIGNOFF_HEADER"], "NETLIST": env["SIGNOFF_NETLIST"], "ROOT": ROOT,
        "INJ": STATES[state], **{f"B{bit}": (code >> bit) & 1 for bit in range(4)},
        "SOURCES": source_text, "STOP": f"{stop:.9g}", "SAVE": " ".join(save),
    }), save


def simulate(folder, text, names):
    """Run one deck and return its record and the CPU seconds it took."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    log_text = (folder / "run.log").read_text(errors="replace")
    if process.returncode != 0 or re.search(r"(?m)^\s*Error|simulation\(s\) aborted|"
                                            r"Timestep too small", log_text):
        raise BenchError(f"ngspice failed in {folder}, see {folder / 'run.log'}")
    wave = measure.load_wrdata(folder / "isf.txt", names)
    return wave, usage.ru_utime + usage.ru_stime


def differential(wave):
    return wave["time"], wave["v(xosc.tank_p)"] - wave["v(xosc.tank_n)"]


def output(wave):
    return wave["time"], wave["v(out)"]


# MEASUREMENT

class Plan:
    def __init__(self, f0):
        self.f0 = f0
        period = 1 / f0
        self.spacing = (SPACING_PERIODS + 1 / KICKS) * period
        self.kicks = [T_FIRST + index * self.spacing for index in range(KICKS)]
        self.end = T_FIRST + KICKS * self.spacing
        self.stop = self.end + END_MARGIN
        self.window = WINDOW_PERIODS * period


def shifts(plan, kicked, null):
    """Per-kick shifts in degrees of f0, from the tank and from the output's 2f0."""
    tank = measure.kick_shifts_deg(differential(kicked), differential(null), plan.f0,
                                   plan.kicks, plan.end, plan.window, GUARD)
    doubled = measure.kick_shifts_deg(output(kicked), output(null), 2 * plan.f0,
                                      plan.kicks, plan.end, plan.window, GUARD)
    return tank, doubled / 2


def run_state(pool, env, folder, code, state, f0):
    plan = Plan(f0)
    probes = [gm_probe(device) for devices in DRAINS.values() for device in devices]
    if state == "closed":
        probes += LOOP_NODES
    jobs = {"null": (sources(plan.kicks), probes),
            "null_shifted": (sources(plan.kicks, shift=NULL_SHIFT), ()),
            "push": (sources(plan.kicks, push=True), ()),
            "tank_p_half": (sources(plan.kicks, "tank_p", CHARGE_LINEAR), ())}
    for name in NODES:
        jobs[name] = (sources(plan.kicks, name), ())
    futures = {}
    for name, (text, extra) in jobs.items():
        deck_text, save = deck(env, code, state, text, plan.stop, extra)
        futures[name] = pool.submit(simulate, folder / f"{state}_{name}", deck_text, save)
    return plan, futures


def loop_phase_deg(wave, plan):
    """Lag of the tail gate's 2f0 behind the tap's at the end of the null run, read as the
    tester bench reads it, with 2f0 from the output."""
    t = wave["time"]
    start = plan.end - LOOP_WINDOW
    f2 = measure.frequency(t, wave["v(out)"], start, plan.end)
    return measure.phase_lag_deg(t, *(wave[name] for name in LOOP_NODES), f2, start, plan.end)


def results(env, plan, waves):
    null = waves["null"]
    figures, rows = {}, []

    cycle = measure.cycle_points_deg(differential(null), plan.f0, plan.kicks, plan.window, GUARD)
    kicked = [(name, CHARGE) for name in NODES] + [("tank_p_half", CHARGE_LINEAR)]
    for name, charge in kicked:
        tank, doubled = shifts(plan, waves[name], null)
        sensitivity = measure.sensitivity_deg_per_fc(tank, charge)
        figures[f"{name}_rms_deg_per_fc"] = measure.cycle_rms(sensitivity)
        figures[f"{name}_mean_deg_per_fc"] = measure.cycle_mean(sensitivity)
        figures[f"{name}_rms_2f0_deg_per_fc"] = measure.cycle_rms(
            measure.sensitivity_deg_per_fc(doubled, charge))
        for index in range(KICKS):
            rows.append((name, charge * 1e15, index, cycle[index], tank[index], doubled[index],
                         sensitivity[index]))

    floor, _ = shifts(plan, waves["null_shifted"], null)
    figures["floor_rms_deg"] = measure.cycle_rms(floor)
    figures["floor_deg_per_fc"] = figures["floor_rms_deg"] / (CHARGE * 1e15)
    figures["linearity_ratio"] = (figures["tank_p_half_rms_deg_per_fc"]
                                  / figures["tank_p_rms_deg_per_fc"])

    push_start = plan.kicks[0] + PUSH_SETTLE
    offset = measure.frequency_offset_hz(output(waves["push"]), output(null), 2 * plan.f0,
                                         push_start, plan.end, PUSH_BLOCK)
    figures["pushing_mhz_per_ma"] = measure.pushing_mhz_per_ma(offset, PUSH_CURRENT)
    offset = measure.frequency_offset_hz(differential(waves["push"]), differential(null),
                                         plan.f0, push_start, plan.end, PUSH_BLOCK // 2)
    figures["pushing_f0_x2_mhz_per_ma"] = 2 * measure.pushing_mhz_per_ma(offset, PUSH_CURRENT)

    # white channel noise, 4kT gamma gm with gamma = 1 and gm the mean over the settled cycle
    temperature = float(env["SIGNOFF_TEMP"])
    before = (null["time"] >= plan.kicks[0] - GM_PERIODS / plan.f0) & (null["time"] < plan.kicks[0])
    if before.sum() < 100:
        raise BenchError("too few samples before the first kick to average gm")
    terms = []
    for name, devices in DRAINS.items():
        gm = sum(float(np.trapezoid(null[gm_probe(device)][before], null["time"][before])
                       / np.ptp(null["time"][before])) for device in devices)
        figures[f"{name}_gm_ms"] = 1e3 * gm
        density = measure.channel_noise_a2_per_hz(gm, temperature)
        terms.append((figures[f"{name}_rms_deg_per_fc"], density))
    figures["white_1mhz_2f0_dbc"] = measure.white_phase_noise_dbc(terms, OFFSET) + 20 * math.log10(2)
    return figures, rows


def main():
    try:
        env = environment(extra=("SIGNOFF_TEMP",))
        folder = Path(env["SIGNOFF_DIR"])
        code = int(os.environ.get("ISF_CODE", "5"))
        if not 0 <= code <= 15:
            raise BenchError(f"code {code} is outside 0 to 15")
        started = clock.time()

        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            # f0 in each loop state from a short settled run
            periods = {}
            for state in STATES:
                text, save = deck(env, code, state, "* no kick sources", T_PERIOD_STOP)
                periods[state] = pool.submit(simulate, folder / f"{state}_period", text, save)
            f0, cpu = {}, {}
            for state, future in periods.items():
                wave, cpu[f"{state}_period"] = future.result()
                f0[state] = measure.frequency(*differential(wave), T_PERIOD_STOP - PERIOD_WINDOW,
                                              T_PERIOD_STOP)

            plans, futures = {}, {}
            for state in STATES:
                plans[state], futures[state] = run_state(pool, env, folder, code, state, f0[state])
            waves = {state: {} for state in STATES}
            for state in STATES:
                for name, future in futures[state].items():
                    waves[state][name], cpu[f"{state}_{name}"] = future.result()

        figures = {"loop_phase_deg": loop_phase_deg(waves["closed"]["null"], plans["closed"])}
        rows = []
        for state in STATES:
            state_figures, state_rows = results(env, plans[state], waves[state])
            figures[f"f0_{state}_ghz"] = f0[state] / 1e9
            figures.update({f"{name}_{state}": value for name, value in state_figures.items()})
            rows += [(state, *row) for row in state_rows]

        for name in NODES:
            figures[f"{name}_ratio_db"] = measure.ratio_db(figures[f"{name}_rms_deg_per_fc_closed"],
                                                           figures[f"{name}_rms_deg_per_fc_open"])
        figures["pushing_ratio_db"] = measure.ratio_db(figures["pushing_mhz_per_ma_closed"],
                                                       figures["pushing_mhz_per_ma_open"])
        figures["white_1mhz_change_db"] = (figures["white_1mhz_2f0_dbc_closed"]
                                           - figures["white_1mhz_2f0_dbc_open"])
        figures["cpu_total_s"] = sum(cpu.values())
        figures["cpu_longest_run_s"] = max(cpu.values())
        figures["wall_s"] = clock.time() - started

        bad = [name for name, value in figures.items() if not math.isfinite(value)]
        if bad:
            raise BenchError(f"figures not finite: {', '.join(bad)}")
        record(figures, rows, cpu, code)
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
    except (BenchError, measure.MeasureError, OSError, ValueError) as error:
        print(f"isf bench: {error}", file=sys.stderr)
        return 1
    return 0


def record(figures, rows, cpu, code):
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    patch = os.environ.get("ISF_PATCH", "")
    stem = f"isf_{corner}_code{code}" + (f"_{Path(patch).stem}" if patch else "")
    runs = Path(os.environ.get("ISF_RUNS", ROOT / "runs"))
    (runs / "isf").mkdir(parents=True, exist_ok=True)
    command = f"make isf CORNER={corner} CODE={code}" + (f" PATCH={patch}" if patch else "")
    generator = (f"# generated by {command} (benches/isf.py through signoff sim, schematic, "
                 f"tree {os.environ.get('ISF_COMMIT', 'unknown')})\n")

    with open(runs / f"{stem}.csv", "w", newline="") as handle:
        handle.write(generator)
        writer = csv.writer(handle)
        writer.writerow(["figure", "value"])
        for name, value in figures.items():
            writer.writerow([name, f"{value:.6g}"])
        for name, value in cpu.items():
            writer.writerow([f"cpu_{name}_s", f"{value:.4g}"])

    with open(runs / "isf" / f"{stem}_kicks.csv", "w", newline="") as handle:
        handle.write(generator)
        writer = csv.writer(handle)
        writer.writerow(["loop", "node", "charge_fc", "kick", "cycle_deg", "shift_deg",
                         "shift_2f0_deg", "sensitivity_deg_per_fc"])
        for row in rows:
            writer.writerow([row[0], row[1], f"{row[2]:g}", row[3],
                             *(f"{value:.6g}" for value in row[4:])])


if __name__ == "__main__":
    sys.exit(main())
