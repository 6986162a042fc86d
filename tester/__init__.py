from .procedure import (
    CODES,
    PINS,
    Choice,
    DetectorCal,
    Schedule,
    Step,
    TesterError,
    check_settled,
    code_phases,
    fit_and_choose,
    step_levels,
)

__all__ = [
    "CODES",
    "PINS",
    "Choice",
    "DetectorCal",
    "Schedule",
    "Step",
    "TesterError",
    "check_settled",
    "code_phases",
    "fit_and_choose",
    "step_levels",
]
