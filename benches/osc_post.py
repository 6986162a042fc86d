"""Figures of the whole-macro bench, read from the waveforms that benches/osc.sp writes."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import measure  # noqa: E402

SETTLE_WINDOW = 10e-9           # about 100 periods of 2f0
STARTUP_WINDOW = 20e-9          # the envelope must hold within 1% over it for a start-up time
# Stop time of the record that benches/osc.sp runs (a test reads it from the deck): a record
# that ends short of it is refused, since its settled window would sit earlier
CLOSED_STOP = 70e-9
STOP_SLACK = 1e-12
LOAD_OHM = 50.0
AGREEMENT = 0.005               # output frequency against twice the tank's f0
THIN_OXIDE = ("sg13_lv_nmos", "sg13_lv_pmos")

TAIL_IDS = "@n.xmtail.nsg13_lv_nmos[ids]"
TAIL_VDSAT = "@n.xmtail.nsg13_lv_nmos[vdss]"
SETTLE_GM = "@n.xmsettle.nsg13_lv_nmos[gm]"
SETTLE_IDS = "@n.xmsettle.nsg13_lv_nmos[ids]"
SETTLE = ["v(xosc.xbias.tail_ref)", "v(xosc.xbias.tail_filt)", SETTLE_GM, SETTLE_IDS]
CLOSED = ["v(out)", "v(en)", "v(xosc.ctap)", "v(xosc.tail_gate)", "v(xosc.tank_p)",
          "v(xosc.tank_n)", "v(xosc.common)", "i(vdd)", "i(vbench)", TAIL_IDS, TAIL_VDSAT] + SETTLE
SETTLE_SPAN = 1e-9              # averaged at the start of the settled window, about 10 2f0 periods
SETTLE_TOL_PCT = 1.0
SETTLE_STEP = 0.5e-9            # the tail line's settling time is read every half nanosecond


class PostError(Exception):
    pass


class Unsettled(measure.MeasureError):
    pass


class NoCurrent(measure.MeasureError):
    pass


# WINDOWS AND FREQUENCY

def settled_window(wave):
    t_stop = wave["time"][-1]
    return t_stop - SETTLE_WINDOW, t_stop


def enable_time(t, en, vdd):
    """Time at which en crosses half the supply on its way up."""
    above = np.nonzero(en > vdd / 2)[0]
    if len(above) == 0 or above[0] == 0:
        raise measure.MeasureError("en never rises through vdd/2 after the start of the record")
    k = above[0]
    return t[k - 1] + (vdd / 2 - en[k - 1]) * (t[k] - t[k - 1]) / (en[k] - en[k - 1])


def tank_voltage(wave):
    return wave["v(xosc.tank_p)"] - wave["v(xosc.tank_n)"]


def second_harmonic(wave, t_start, t_stop):
    """2f0 as twice the differential tank's f0. The output must run at the same frequency, so a
    fundamental-dominated output is refused rather than measured at f0."""
    t = wave["time"]
    f2 = 2 * measure.frequency(t, tank_voltage(wave), t_start, t_stop)
    f_out = measure.frequency(t, wave["v(out)"], t_start, t_stop)
    if abs(f_out / f2 - 1) > AGREEMENT:
        raise measure.MeasureError(
            f"the output runs at {f_out / 1e9:.5g} GHz, twice the tank's f0 is "
            f"{f2 / 1e9:.5g} GHz (more than {AGREEMENT:.1%} apart)")
    return f2


# OUTPUT AND SUPPLY

def output_power_dbm(wave, f2, t_start, t_stop):
    amplitude = abs(measure.dft(wave["time"], wave["v(out)"], f2, t_start, t_stop))
    return measure.power_dbm(amplitude, LOAD_OHM)


def rejection_db(wave, f2, t_start, t_stop):
    return measure.rejection_db(wave["time"], wave["v(out)"], f2 / 2, f2, t_start, t_stop)


def supply_power_mw(wave, vdd, t_start, t_stop):
    """Power into the macro's vdd and iref pins. Vdd also feeds the bench's reference diodes,
    whose current Vbench carries, so it is taken off."""
    return measure.supply_power_mw(wave["time"], vdd, wave["i(vdd)"] + wave["i(vbench)"],
                                   t_start, t_stop)


# LOOP AND TAIL

def loop_phase_deg(wave, f2, t_start, t_stop):
    """Lag of the tail gate's 2f0 behind the tap's."""
    return measure.phase_lag_deg(wave["time"], wave["v(xosc.ctap)"], wave["v(xosc.tail_gate)"],
                                 f2, t_start, t_stop)


def amplitude_mv(wave, name, f2, t_start, t_stop):
    return 1e3 * abs(measure.dft(wave["time"], wave[name], f2, t_start, t_stop))


def tail_headroom_mv(wave, t_start, t_stop):
    """Least V_DS minus V_DSAT of the tail copy, whose drain follows common and source is vss."""
    t = wave["time"]
    keep = (t >= t_start) & (t <= t_stop)
    if np.count_nonzero(keep) < measure.waveform.MIN_ROWS:
        raise measure.MeasureError("too few samples in the settled window")
    return 1e3 * float(np.min(wave["v(xosc.common)"][keep] - wave[TAIL_VDSAT][keep]))


def tail_current_ma(t, ids, t_start, t_stop):
    keep = (t >= t_start) & (t <= t_stop)
    return 1e3 * np.trapezoid(ids[keep], t[keep]) / (t[keep][-1] - t[keep][0])


def tail_settle_pct(wave, t_start):
    """Tail current that the filtered tail line owes against its replica, in percent: the settle
    copy's gm times the line's offset from the replica over its current, averaged over the
    first nanosecond of the window."""
    t = wave["time"]
    keep = (t >= t_start) & (t <= t_start + SETTLE_SPAN)
    if np.count_nonzero(keep) < measure.waveform.MIN_ROWS:
        raise measure.MeasureError("too few samples at the start of the settled window")

    def mean(name):
        return np.trapezoid(wave[name][keep], t[keep]) / (t[keep][-1] - t[keep][0])
    current = mean(SETTLE_IDS)
    if current <= 0.0:
        raise NoCurrent("the settle copy carries no current")
    offset = mean("v(xosc.xbias.tail_filt)") - mean("v(xosc.xbias.tail_ref)")
    return 100.0 * mean(SETTLE_GM) * offset / current


def tail_settled_ns(wave, t_enable, t_until, step=SETTLE_STEP):
    """Time from enable after which the tail line stays within SETTLE_TOL_PCT of its replica,
    read as tail_settle_pct reads it, over SETTLE_SPAN every step up to t_until. A span in which
    the settle copy carries no current counts as unsettled."""
    starts = np.arange(t_enable, t_until - SETTLE_SPAN + step / 2, step)
    if len(starts) < 2:
        raise measure.MeasureError("no room between enable and the settled window to read settling")
    last = None
    for start in starts:
        try:
            outside = abs(tail_settle_pct(wave, start)) > SETTLE_TOL_PCT
        except NoCurrent:
            outside = True
        if outside:
            last = start
    if last is None:
        return 0.0
    if last == starts[-1]:
        raise Unsettled(f"the tail line is still outside {SETTLE_TOL_PCT:g}% of its replica at "
                        f"{last * 1e9:.4g} ns")
    return 1e9 * (last + SETTLE_SPAN - t_enable)


def check_window_clear(settled_ns, t_enable, t_start):
    """Refuse a settled window that the tail line leaves after its start. settled_ns is the
    figure of tail_settled_ns read up to the record's end."""
    if t_enable + 1e-9 * settled_ns > t_start:
        raise Unsettled(f"the tail line is outside {SETTLE_TOL_PCT:g}% of its replica until "
                        f"{settled_ns:.4g} ns from enable, inside the settled window from "
                        f"{t_start * 1e9:.4g} ns, so the record is refused")


def check_settled(pct, where):
    if abs(pct) > SETTLE_TOL_PCT:
        raise Unsettled(f"the tail line is {pct:+.3g}% off its replica at the start of the "
                        f"{where} settled window (limit {SETTLE_TOL_PCT:g}%), so the record is refused")


def trough_margin_mv(wave, t_start, t_stop):
    """Least drain-to-common voltage of the conducting pair device: at each instant the lower
    tank node is the drain of the device that conducts."""
    t = wave["time"]
    keep = (t >= t_start) & (t <= t_stop)
    if np.count_nonzero(keep) < measure.waveform.MIN_ROWS:
        raise measure.MeasureError("too few samples in the settled window")
    low = np.minimum(wave["v(xosc.tank_p)"][keep], wave["v(xosc.tank_n)"][keep])
    return 1e3 * float(np.min(low - wave["v(xosc.common)"][keep]))


def locked(wave, names, f2, t_start, t_stop):
    """2f0 phasors of the named records, referred to the square of the tank's f0 phase."""
    t = wave["time"]
    tank = measure.dft(t, tank_voltage(wave), f2 / 2, t_start, t_stop)
    turn = np.exp(-2j * np.angle(tank))
    return tuple(turn * measure.dft(t, wave[name], f2, t_start, t_stop) for name in names)


def injection_ratios(closed, opened, tail_dc_a):
    """Injected tail 2f0 current over the DC tail current, and its bound V_own / |Z| over the
    same, each a (tap, tail current) pair of locked phasors in V and A. V_own is the tap's own
    2f0 with the loop open, and Z the transimpedance from the tail current to the tap."""
    (tap_closed, tail_closed), (tap_open, tail_open) = closed, opened
    injected = tail_closed - tail_open
    if abs(injected) == 0.0 or tail_dc_a <= 0.0:
        raise measure.MeasureError("no injected tail current or no DC tail current")
    transimpedance = abs((tap_closed - tap_open) / injected)
    if transimpedance == 0.0:
        raise measure.MeasureError("closing the loop left the tap unchanged")
    return abs(injected) / tail_dc_a, abs(tap_open) / transimpedance / tail_dc_a


def tail_phasors(wave, f2, t_start, t_stop):
    """2f0 phasors of the tap and the tail current, locked to the tank."""
    return locked(wave, ("v(xosc.ctap)", TAIL_IDS), f2, t_start, t_stop)


# DEVICE STRESS

def deck_text(folder):
    """The deck of the run and every file it includes that signoff put in the run folder."""
    deck = Path(folder) / "run.sp"
    try:
        text = deck.read_text()
    except OSError as error:
        raise PostError(f"cannot read the deck {deck}: {error.strerror}") from None
    parts = [text]
    for name in re.findall(r"(?im)^\.include\s+(\S+)", text):
        path = Path(folder) / name
        if path.is_file():
            parts.append(path.read_text())
    return "\n".join(parts)


def stress(wave, devices, t_start, t_stop):
    """Worst terminal pair of the devices over the window: (device, pair, volts)."""
    peaks = measure.terminal_stress(wave, devices, t_start, t_stop)
    named = {f"{path} {pair}": volts for (path, pair), volts in peaks.items()}
    name, volts = measure.worst(named, "max")
    return name, volts


# REPORT

def refused(named_figures, error):
    """The same figures, each refused with the error."""
    def fail():
        raise error
    for name, _ in named_figures:
        yield name, fail


def check_complete(wave, stop, name):
    """Refuse a record that ends short of its stop time."""
    end = float(wave["time"][-1])
    if not end >= stop - STOP_SLACK:
        raise PostError(f"the {name} record ends at {end * 1e9:.4g} ns, short of its stop time "
                        f"{stop * 1e9:.4g} ns")


def figures(folder, vdd):
    closed = measure.load_wrdata(folder / "closed.txt", CLOSED)
    t = closed["time"]
    check_complete(closed, CLOSED_STOP, "closed-loop")
    t_start, t_stop = settled_window(closed)

    settle = tail_settle_pct(closed, t_start)
    yield "tail_settle_pct", lambda: settle
    t_enable = enable_time(t, closed["v(en)"], vdd)
    others = closed_figures(folder, closed, vdd, t_start, t_stop)
    try:
        settled_ns = tail_settled_ns(closed, t_enable, t_stop)
    except measure.MeasureError as error:
        yield from refused([("tail_settled_ns", None), *others], error)
        return
    yield "tail_settled_ns", lambda: settled_ns
    try:
        check_settled(settle, "closed-loop")
        check_window_clear(settled_ns, t_enable, t_start)
    except Unsettled as error:
        yield from refused(others, error)
        return
    yield from others


def closed_figures(folder, closed, vdd, t_start, t_stop):
    t = closed["time"]
    f2 = {}

    def frequency():
        if not f2:
            f2["value"] = second_harmonic(closed, t_start, t_stop)
        return f2["value"]
    yield "f2_ghz", lambda: frequency() / 1e9
    t_enable = enable_time(t, closed["v(en)"], vdd)

    # periods=2 makes each envelope block a whole f0 period, so the f0 residual does not ripple it
    yield "startup_ns", lambda: 1e9 * measure.startup_time(t, closed["v(out)"], frequency(),
                                                           t_enable, STARTUP_WINDOW, periods=2)
    yield "output_power_dbm", lambda: output_power_dbm(closed, frequency(), t_start, t_stop)
    yield "fundamental_rejection_db", lambda: rejection_db(closed, frequency(), t_start, t_stop)
    yield "supply_power_mw", lambda: supply_power_mw(closed, vdd, t_start, t_stop)
    yield "tap_2f0_mv", lambda: amplitude_mv(closed, "v(xosc.ctap)", frequency(), t_start, t_stop)
    yield "tail_gate_2f0_mv", lambda: amplitude_mv(closed, "v(xosc.tail_gate)", frequency(),
                                                   t_start, t_stop)
    yield "trough_margin_mv", lambda: trough_margin_mv(closed, t_start, t_stop)
    yield "loop_phase_deg", lambda: loop_phase_deg(closed, frequency(), t_start, t_stop)
    yield "tail_headroom_mv", lambda: tail_headroom_mv(closed, t_start, t_stop)

    # terminal stress of every thin-oxide device of the macro, settled and from enable on
    record = {}

    def device_stress(window):
        if not record:
            record["devices"] = measure.devices(deck_text(folder), THIN_OXIDE, under="xosc.")
            record["wave"] = measure.load_raw(folder / "stress.raw")
        name, volts = stress(record["wave"], record["devices"], *window)
        print(f"osc_post: largest terminal voltage {volts:.4g} V at {name}, "
              f"{window[0] * 1e9:.4g} to {window[1] * 1e9:.4g} ns")
        return volts
    yield "device_stress_v", lambda: device_stress((t_start, t_stop))
    yield "device_stress_startup_v", lambda: device_stress((t_enable, t_stop))
    yield "core_current_closed_ma", lambda: tail_current_ma(t, closed[TAIL_IDS], t_start, t_stop)


def settings():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_VDD") if not os.environ.get(name)]
    if missing:
        raise PostError(f"not set: {', '.join(missing)}")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise PostError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}") from None
    if not (math.isfinite(vdd) and vdd > 0):
        raise PostError(f"SIGNOFF_VDD must be a positive voltage, got {vdd}")
    return Path(os.environ["SIGNOFF_DIR"]), vdd


def report(named_figures):
    """Print every figure that can be measured. Returns the count of those that cannot or that
    are not finite."""
    failed = 0
    for name, compute in named_figures:
        try:
            value = float(compute())
        except (measure.MeasureError, PostError) as error:
            failed += 1
            print(f"osc_post: {name} not measured: {error}", file=sys.stderr)
            continue
        if not math.isfinite(value):
            failed += 1
            print(f"osc_post: {name} is {value}", file=sys.stderr)
            continue
        print(f"{name} = {value:.6g}")
    return failed


def main():
    try:
        folder, vdd = settings()
        failed = report(figures(folder, vdd))
    except (measure.MeasureError, PostError) as error:
        print(f"osc_post: {error}", file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
