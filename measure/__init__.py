from .netlist import devices, parse_netlist
from .rawfile import load_raw
from .settling import settle_time, startup_time
from .spectral import (LinearTrend, PhaseTrack, dft, envelope, phase_lag_deg,
                       phase_shift_deg, phase_track, rejection_db)
from .stress import terminal_stress
from .waveform import (MeasureError, NotSettledError, frequency, load_wrdata,
                       power_dbm, supply_power_mw, worst)

__all__ = [
    "LinearTrend",
    "MeasureError",
    "NotSettledError",
    "PhaseTrack",
    "devices",
    "dft",
    "envelope",
    "frequency",
    "load_raw",
    "load_wrdata",
    "parse_netlist",
    "phase_lag_deg",
    "phase_shift_deg",
    "phase_track",
    "power_dbm",
    "rejection_db",
    "settle_time",
    "startup_time",
    "supply_power_mw",
    "terminal_stress",
    "worst",
]
