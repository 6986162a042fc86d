"""Figures of the whole-macro bench, read from the waveforms that benches/osc.sp writes."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import measure  # noqa: E402

SETTLE_WINDOW = 20e-9
LOAD_OHM = 50.0

CLOSED = ["v(out)", "v(en)", "v(xosc.ctap)", "v(xosc.tail_gate)", "v(xosc.tank_p)",
          "v(xosc.tank_n)", "v(xosc.common)", "v(xosc.xbuffer.drain_in)",
          "v(xosc.xbuffer.drain_out)", "v(xosc.loop)", "i(vdd)", "i(vref)",
          "@n.xosc.xcore.xm1.nsg13_lv_nmos[ids]", "@n.xosc.xcore.xm1.nsg13_lv_nmos[vdss]"]
OPEN = ["v(out)", "v(xosc.ctap)", "v(xosc.tail_gate)", "v(xosc.tank_p)", "v(xosc.tank_n)",
        "@n.xosc.xcore.xm1.nsg13_lv_nmos[ids]"]


def enable_time(t, en, vdd):
    """Time at which en crosses half the supply on its way up."""
    above = np.nonzero(en > vdd / 2)[0]
    if len(above) == 0 or above[0] == 0:
        raise measure.MeasureError("en never rises through vdd/2 after the start of the record")
    k = above[0]
    return t[k - 1] + (vdd / 2 - en[k - 1]) * (t[k] - t[k - 1]) / (en[k] - en[k - 1])


def tail_current_ma(t, ids, t_start, t_stop):
    keep = (t >= t_start) & (t <= t_stop)
    return 1e3 * np.trapezoid(ids[keep], t[keep]) / (t[keep][-1] - t[keep][0])


def locked_phasors(wave, f2, t_start, t_stop):
    """2f0 phasors of the tap and the tail gate, referred to the square of the tank's f0 phase."""
    t = wave["time"]
    tank = measure.dft(t, wave["v(xosc.tank_p)"] - wave["v(xosc.tank_n)"], f2 / 2, t_start, t_stop)
    turn = np.exp(-2j * np.angle(tank))
    return (turn * measure.dft(t, wave["v(xosc.ctap)"], f2, t_start, t_stop),
            turn * measure.dft(t, wave["v(xosc.tail_gate)"], f2, t_start, t_stop))


def figures(folder, vdd):
    closed = measure.load_wrdata(folder / "closed.txt", CLOSED)
    t = closed["time"]
    t_stop = t[-1]
    t_start = t_stop - SETTLE_WINDOW
    out = closed["v(out)"]

    f2 = measure.frequency(t, out, t_start, t_stop)
    yield "f2_ghz", lambda: f2 / 1e9
    t_enable = enable_time(t, closed["v(en)"], vdd)

    # periods=2 makes each envelope block a whole f0 period, so the f0 residual does not ripple it
    yield "startup_ns", lambda: 1e9 * measure.startup_time(t, out, f2, t_enable, SETTLE_WINDOW,
                                                           periods=2)
    yield "output_power_dbm", lambda: measure.power_dbm(
        abs(measure.dft(t, out, f2, t_start, t_stop)), LOAD_OHM)
    yield "fundamental_rejection_db", lambda: measure.rejection_db(t, out, f2 / 2, f2,
                                                                    t_start, t_stop)
    yield "supply_power_mw", lambda: (
        measure.supply_power_mw(t, vdd, closed["i(vdd)"], t_start, t_stop)
        + measure.supply_power_mw(t, vdd, closed["i(vref)"], t_start, t_stop))

    tap = closed["v(xosc.ctap)"]
    gate = closed["v(xosc.tail_gate)"]
    yield "tap_2f0_mv", lambda: 1e3 * abs(measure.dft(t, tap, f2, t_start, t_stop))
    yield "tail_gate_2f0_mv", lambda: 1e3 * abs(measure.dft(t, gate, f2, t_start, t_stop))
    yield "loop_phase_deg", lambda: measure.phase_lag_deg(t, tap, gate, f2, t_start, t_stop)

    # tail headroom over whole 2f0 cycles of the settled record
    keep = (t >= t_start) & (t <= t_stop)
    vds = closed["v(xosc.common)"][keep]
    vdsat = closed["@n.xosc.xcore.xm1.nsg13_lv_nmos[vdss]"][keep]
    yield "tail_headroom_mv", lambda: 1e3 * float(np.min(vds - vdsat))

    # largest voltage across any two terminals of the thin-oxide devices on the swinging nodes
    tank_p = closed["v(xosc.tank_p)"]
    tank_n = closed["v(xosc.tank_n)"]
    common = closed["v(xosc.common)"]
    pairs = {
        "pair gate-drain": tank_p - tank_n,
        "pair drain-source p": tank_p - common,
        "pair drain-source n": tank_n - common,
        "pair drain-bulk p": tank_p,
        "pair drain-bulk n": tank_n,
        "input stage drain": closed["v(xosc.xbuffer.drain_in)"],
        "output driver drain": closed["v(xosc.xbuffer.drain_out)"],
        "loop driver drain": closed["v(xosc.loop)"],
    }
    peaks = {name: float(np.max(np.abs(v[t >= t_enable]))) for name, v in pairs.items()}
    yield "device_stress_v", lambda: measure.worst(peaks, "max")[1]

    core_closed = tail_current_ma(t, closed["@n.xosc.xcore.xm1.nsg13_lv_nmos[ids]"], t_start, t_stop)
    yield "core_current_closed_ma", lambda: core_closed

    opened = measure.load_wrdata(folder / "open.txt", OPEN)
    t_open = opened["time"]
    o_stop = t_open[-1]
    o_start = o_stop - SETTLE_WINDOW
    core_open = tail_current_ma(t_open, opened["@n.xosc.xcore.xm1.nsg13_lv_nmos[ids]"],
                                o_start, o_stop)
    yield "core_current_open_ma", lambda: core_open
    yield "tail_rectification_pct", lambda: 100.0 * (core_closed / core_open - 1.0)
    f2_open = measure.frequency(t_open, opened["v(out)"], o_start, o_stop)
    yield "tail_gate_2f0_open_mv", lambda: 1e3 * abs(
        measure.dft(t_open, opened["v(xosc.tail_gate)"], f2_open, o_start, o_stop))

    # Large-signal core transfer: what closing the loop added at the tap over what it added at
    # the tail gate. The path inverts, so the excess phase is the lag beyond 180 degrees.
    def core_phase():
        tap_closed, gate_closed = locked_phasors(closed, f2, t_start, t_stop)
        tap_open, gate_open = locked_phasors(opened, f2_open, o_start, o_stop)
        lag = -np.degrees(np.angle((tap_closed - tap_open) / (gate_closed - gate_open))) - 180.0
        return (lag + 180.0) % 360.0 - 180.0
    yield "core_phase_deg", core_phase


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(vdd):
        print("osc_post: SIGNOFF_VDD is not set", file=sys.stderr)
        return 2
    failed = 0
    try:
        for name, compute in figures(folder, vdd):
            try:
                print(f"{name} = {compute():.6g}")
            except measure.MeasureError as error:
                failed += 1
                print(f"osc_post: {name} not measured: {error}", file=sys.stderr)
    except measure.MeasureError as error:
        print(f"osc_post: {error}", file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
