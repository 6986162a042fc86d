from .netlist import devices, parse_netlist
from .rawfile import load_raw
from .kick import (channel_noise_a2_per_hz, cycle_mean, cycle_points_deg, cycle_rms,
                   frequency_offset_hz, kick_shifts_deg, phase_difference_deg,
                   pushing_mhz_per_ma, ratio_db, sensitivity_deg_per_fc, white_phase_noise_dbc)
from .settling import settle_time, startup_time
from .spectral import (LinearTrend, PhaseTrack, dft, envelope, phase_lag_deg,
                       phase_shift_deg, phase_track, rejection_db)
from .stress import terminal_stress
from .waveform import (MeasureError, NotSettledError, frequency, load_wrdata,
                       power_dbm, supply_power_mw, window_mean, worst)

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
    "channel_noise_a2_per_hz",
    "cycle_mean",
    "cycle_points_deg",
    "cycle_rms",
    "frequency_offset_hz",
    "kick_shifts_deg",
    "phase_difference_deg",
    "phase_lag_deg",
    "phase_shift_deg",
    "phase_track",
    "power_dbm",
    "pushing_mhz_per_ma",
    "ratio_db",
    "rejection_db",
    "sensitivity_deg_per_fc",
    "settle_time",
    "startup_time",
    "supply_power_mw",
    "window_mean",
    "terminal_stress",
    "white_phase_noise_dbc",
    "worst",
]
