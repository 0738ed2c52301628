"""Trim steps and reach from VREF at every code."""

import math
from dataclasses import dataclass

CODES = 32


@dataclass
class Steps:
    step_min_pct: float
    step_max_pct: float
    low_pct: float
    high_pct: float


def trim_steps(volts):
    """Adjacent steps and the end codes in % of the mid value, the mean of codes 15 and 16."""
    volts = list(volts)
    if len(volts) != CODES:
        raise ValueError(f"{len(volts)} values, not one for each of {CODES} codes")
    if not all(map(math.isfinite, volts)):
        raise ValueError("a code's VREF is not a finite number")
    middle = (volts[CODES // 2 - 1] + volts[CODES // 2]) / 2
    if middle <= 0:
        raise ValueError(f"mid value {middle} V can't scale the steps")
    steps = [(high - low) / middle * 100 for low, high in zip(volts, volts[1:])]
    return Steps(min(steps), max(steps), (volts[0] - middle) / middle * 100, (volts[-1] - middle) / middle * 100)
