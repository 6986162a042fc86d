"""Loop-phase search at tester conditions, then normal mode at the chosen code."""

import math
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
from benches.osc_post import SETTLE, TAIL_IDS, injection_ratios, tail_phasors  # noqa: E402
from benches.osc_post import check_settled as check_bias_settled  # noqa: E402
from benches.osc_post import check_window_clear, tail_settle_pct, tail_settled_ns  # noqa: E402
from tester.calibration import DETECTOR  # noqa: E402
from tester.procedure import (CODES, FIT_WINDOW_DEG, Schedule,  # noqa: E402
                              TesterError, check_settled, code_vectors, fit_and_choose,
                              step_levels, vector_phases)

TESTER_VDD = 1.2
TESTER_TEMP = 27.0
REQUIRED = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")

T_ENABLE = 1e-9
T_SEARCH = 60e-9          # start-up budget is 25 ns, the envelope check below guards it
HOLD = 5e-9
TURN_HOLD = 8e-9
AVG_FRACTION = 0.4
SETTLE_CHECK_WINDOW = 10e-9
SETTLE_CHECK_TOL = 0.02
# the transient runs on past the last window, so that the deck's 6-digit stop time never cuts it
RECORD_TAIL = 1e-9

KICK_ENABLE = 1e-9
T_KICK = 70e-9
KICK_WIDTH = 100e-12
# the kick settles within a few ns, and the envelope's final value is read over the last 20 ns
KICK_STOP = 100e-9
SETTLE_WINDOW = 20e-9
# the tail line is within 1% of its replica from 52 ns at slow_cold
PRE_KICK = 15e-9


class BenchError(Exception):
    pass


def environment(extra=()):
    names = REQUIRED + tuple(extra)
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def tester_header(header, folder):
    """The corner's header with supply and temperature moved to tester conditions."""
    text = Path(header).read_text()
    text, temps = re.subn(r"(?im)^\.temp[ \t]+\S+[ \t]*$", f".temp {TESTER_TEMP:g}", text)
    text, vdds = re.subn(r"(?im)^\.param[ \t]+vdd[ \t]*=[ \t]*\S+[ \t]*$", f".param vdd={TESTER_VDD:g}", text)
    if temps != 1 or vdds != 1:
        raise BenchError(f"header {header} has {temps} .temp and {vdds} '.param vdd' lines, "
                         "expected one of each")
    path = folder / "tester_header.spice"
    path.write_text(text)
    return path


def fill(template, values):
    text = (ROOT / "benches" / template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z0-9_]+@", text)
    if left:
        raise BenchError(f"{template}: placeholders left unfilled: {', '.join(sorted(set(left)))}")
    return text


def simulate(folder, deck_text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck_text)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0 or re.search(r"(?m)^\s*Error|simulation\(s\) aborted|"
                                           r"Timestep too small", text):
        raise BenchError(f"ngspice failed in {folder}, see {folder / 'run.log'}")


def refuse_unsettled(wave, t_enable, t_start, t_until, where):
    """The tail line's share against its replica at the start of a settled window, once the
    line is within 1% there and stays within it up to t_until."""
    settle = tail_settle_pct(wave, t_start)
    check_bias_settled(settle, where)
    check_window_clear(tail_settled_ns(wave, t_enable, t_until), t_enable, t_start)
    return settle


def settled_before_search(t, tap, tail_gate):
    """2f0, once the tap's envelope has settled before the search starts.

    2f0 is counted on the tail gate, behind the pi's low-pass: at fast_cold the tap carries
    4f0 at over half its 2f0, and its crossings read about 16 GHz."""
    f2 = measure.frequency(t, tail_gate, T_SEARCH - SETTLE_CHECK_WINDOW, T_SEARCH)
    t_env, amplitude = measure.envelope(t, tap, f2, T_ENABLE, T_SEARCH, periods=2)
    # envelope blocks are centred, so the last one ends half a block before the search
    if T_SEARCH - t_env[-1] > 2 / f2:
        raise BenchError(f"envelope stops at {t_env[-1]:.4g} s, short of the search at {T_SEARCH:.4g} s")
    check_settled(t_env, amplitude, t_env[-1], SETTLE_CHECK_WINDOW, SETTLE_CHECK_TOL)
    return f2


def search_schedule():
    """The search schedule at tester conditions: the 16 codes, then the offsets, after one
    power-up, as a tester runs it."""
    return Schedule(T_ENABLE, T_SEARCH, HOLD, TURN_HOLD, AVG_FRACTION, TESTER_VDD)


def search_record(env, folder):
    """The search's pd_out, tap and tail gate at tester conditions, as (wave, schedule, f2)."""
    header = tester_header(env["SIGNOFF_HEADER"], folder)
    schedule = search_schedule()
    sources = schedule.sources()
    deck = fill("tester_search.sp", {
        "HEADER": header,
        "NETLIST": env["SIGNOFF_NETLIST"],
        "ROOT": ROOT,
        "EN": sources["en"], "INJ_EN": sources["inj_en"], "TEST_EN": sources["test_en"],
        "PD_Q": sources["pd_q"], "CODE0": sources["code0"], "CODE1": sources["code1"],
        "CODE2": sources["code2"], "CODE3": sources["code3"],
        "STOP": f"{schedule.stop + RECORD_TAIL:.6g}",
    })
    run = folder / "search"
    simulate(run, deck)
    return stored_record(run)


def stored_record(run):
    """The search record in a run folder (search.txt), as (wave, schedule, f2) once its
    start-up has settled."""
    path = Path(run) / "search.txt"
    if not path.is_file():
        raise BenchError(f"no search record {path}")
    wave = measure.load_wrdata(path, ["v(pd_out)", "v(xosc.ctap)", "v(xosc.tail_gate)"] + SETTLE)
    schedule = search_schedule()
    end = float(wave["time"][-1])
    if end < schedule.stop:
        raise BenchError(f"the search record ends at {end * 1e9:.4g} ns, before the schedule's "
                         f"last step at {schedule.stop * 1e9:.4g} ns")
    refuse_unsettled(wave, T_ENABLE, T_SEARCH, schedule.stop, "search's")
    f2 = settled_before_search(wave["time"], wave["v(xosc.ctap)"], wave["v(xosc.tail_gate)"])
    return wave, schedule, f2


def code_windows(record):
    """The I and Q averaging windows of every code, the loop-open steps left out."""
    _, schedule, _ = record
    found = {}
    for step, window in zip(schedule.steps, schedule.windows):
        if step.inj_en:
            found.setdefault(step.code, []).append(window)
    missing = [code for code in CODES if code not in found]
    if missing:
        raise BenchError(f"no window for code(s) {', '.join(map(str, missing))}")
    return [found[code] for code in CODES]


def code_products(record):
    """The tail gate's 2f0 times the conjugate of the tap's, the product that the detector's
    mixers form, for every code in code order, each the mean over its I and Q windows."""
    wave, _, f2 = record
    t = wave["time"]
    products = []
    for windows in code_windows(record):
        values = [measure.dft(t, wave["v(xosc.tail_gate)"], f2, start, end)
                  * np.conj(measure.dft(t, wave["v(xosc.ctap)"], f2, start, end))
                  for start, end in windows]
        products.append(complex(np.mean(values)))
    return products


def true_phases(record):
    """Loop phase of every code measured directly, the lag of the tail gate's 2f0 behind the
    tap's, from the same products, in code order."""
    return [float(-np.degrees(np.angle(product))) % 360.0 for product in code_products(record)]


def search_vectors(record):
    """The I/Q vector of every code against the offset steps."""
    wave, schedule, _ = record
    return code_vectors(step_levels(wave["time"], wave["v(pd_out)"], schedule), schedule)


def search(env, folder, cal=DETECTOR):
    record = search_record(env, folder)
    codes, phases = vector_phases(search_vectors(record), cal)
    choice = fit_and_choose(codes, phases, window_deg=FIT_WINDOW_DEG)
    return choice, record


def kick(env, folder, code, closed):
    bits = {f"B{bit}": (code >> bit) & 1 for bit in range(4)}
    deck = fill("tester_kick.sp", {
        "HEADER": env["SIGNOFF_HEADER"], "NETLIST": env["SIGNOFF_NETLIST"], "ROOT": ROOT,
        "INJ": 1 if closed else 0, **bits,
        "EN0": f"{KICK_ENABLE:.6g}", "EN1": f"{KICK_ENABLE + 100e-12:.6g}",
        "KICK": f"{T_KICK:.6g}", "KICK1": f"{T_KICK + 10e-12:.6g}",
        "KICK2": f"{T_KICK + 10e-12 + KICK_WIDTH:.6g}",
        "KICK3": f"{T_KICK + 20e-12 + KICK_WIDTH:.6g}",
        "STOP": f"{KICK_STOP:.6g}",
    })
    run = folder / ("kick_closed" if closed else "kick_open")
    simulate(run, deck)
    wave = measure.load_wrdata(run / "kick.txt", ["v(out)", "v(xosc.ctap)", "v(xosc.tail_gate)",
                                                  "v(xosc.tank_p)", "v(xosc.tank_n)", TAIL_IDS]
                               + SETTLE)
    return kick_figures(wave, closed)


def kick_figures(wave, closed):
    t = wave["time"]
    out = wave["v(out)"]
    settle = refuse_unsettled(wave, KICK_ENABLE, T_KICK - PRE_KICK, T_KICK, "pre-kick")
    f2 = measure.frequency(t, out, T_KICK - PRE_KICK, T_KICK)
    figures = {
        "tail_settle_pct": settle,
        "settle_ns": 1e9 * measure.settle_time(t, out, f2, T_KICK, tol=0.02,
                                               settle_window=SETTLE_WINDOW, periods=2),
        "phase_shift_deg": measure.phase_shift_deg(t, out, f2, T_KICK, PRE_KICK, SETTLE_WINDOW,
                                                   periods=2),
    }
    # the tap and tail current before the kick, for the injection ratio
    window = (T_KICK - PRE_KICK, T_KICK)
    figures["tap_phasor"], figures["tail_phasor"] = tail_phasors(wave, f2, *window)
    figures["tail_dc_a"] = measure.window_mean(t, wave[TAIL_IDS], *window)
    if closed:
        figures["loop_phase_deg"] = measure.phase_lag_deg(
            t, wave["v(xosc.ctap)"], wave["v(xosc.tail_gate)"], f2, T_KICK - PRE_KICK, T_KICK)
        figures["tail_gate_2f0_mv"] = 1e3 * abs(measure.dft(t, wave["v(xosc.tail_gate)"], f2,
                                                             T_KICK - PRE_KICK, T_KICK))
    return figures


def rectification_pct(closed_a, open_a):
    """Mean tail current with the loop closed against the loop open, in percent."""
    if not (math.isfinite(closed_a) and math.isfinite(open_a)) or closed_a <= 0 or open_a <= 0:
        raise BenchError(f"tail currents must be positive, got {closed_a} and {open_a} A")
    return 100.0 * (closed_a / open_a - 1.0)


def report(name, value):
    value = float(value)
    if not math.isfinite(value):
        raise BenchError(f"{name} is {value}")
    print(f"{name} = {value:.6g}")


def main():
    try:
        env = environment()
        folder = Path(env["SIGNOFF_DIR"])
        choice, record = search(env, folder)
        wave, _, f2_tester = record
        report("tester_settle_pct", tail_settle_pct(wave, T_SEARCH))
        report("code", choice.code)
        report("tester_fit_slope_deg", choice.slope)
        report("tester_fit_residual_deg", choice.residual)
        report("tester_fitted_phase_deg", choice.fitted)
        report("tester_f2_ghz", f2_tester / 1e9)

        # closed and open loop side by side, one ngspice thread each
        with ThreadPoolExecutor(max_workers=2) as pool:
            closed = pool.submit(kick, env, folder, choice.code, True)
            opened = pool.submit(kick, env, folder, choice.code, False)
            closed, opened = closed.result(), opened.result()
        report("kick_tail_settle_pct", closed["tail_settle_pct"])
        report("kick_tail_settle_open_pct", opened["tail_settle_pct"])
        report("loop_phase_deg", closed["loop_phase_deg"])
        # the procedure's estimate against the phase measured directly at the corner
        miss = (closed["loop_phase_deg"] - choice.fitted + 180.0) % 360.0 - 180.0
        report("trim_error_deg", miss)
        report("kick_settle_ns", closed["settle_ns"])
        report("kick_phase_shift_closed_deg", closed["phase_shift_deg"])
        report("kick_phase_shift_open_deg", opened["phase_shift_deg"])
        report("kick_settle_open_ns", opened["settle_ns"])
        report("tail_gate_2f0_mv", closed["tail_gate_2f0_mv"])
        ratio, bound = injection_ratios((closed["tap_phasor"], closed["tail_phasor"]),
                                        (opened["tap_phasor"], opened["tail_phasor"]),
                                        closed["tail_dc_a"])
        report("injection_ratio", ratio)
        report("injection_bound_ratio", bound)
        # mean tail current closed against open loop, both settled before their kick
        report("tail_rectification_pct", rectification_pct(closed["tail_dc_a"], opened["tail_dc_a"]))
    except (BenchError, TesterError, measure.MeasureError, OSError) as error:
        print(f"tester bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
