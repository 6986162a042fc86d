from .settling import settle_time, startup_time
from .spectral import (LinearTrend, PhaseTrack, dft, envelope, phase_lag_deg,
                       phase_shift_deg, phase_track, rejection_db)
from .waveform import (MeasureError, NotSettledError, frequency, load_wrdata,
                       power_dbm, supply_power_mw, worst)

__all__ = [
    "LinearTrend",
    "MeasureError",
    "NotSettledError",
    "PhaseTrack",
    "dft",
    "envelope",
    "frequency",
    "load_wrdata",
    "phase_lag_deg",
    "phase_shift_deg",
    "phase_track",
    "power_dbm",
    "rejection_db",
    "settle_time",
    "startup_time",
    "supply_power_mw",
    "worst",
]
