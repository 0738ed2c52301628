"""Successive-approximation search of the trim code whose VREF lies nearest a target."""

import math
from dataclasses import dataclass, field

BITS = 5


class SearchError(RuntimeError):
    pass


@dataclass
class Result:
    code: int
    volts: float
    measured: dict = field(default_factory=dict)


def search(measure, target, bits=BITS):
    """Search codes 0 .. 2**bits - 1 of a VREF that rises with the code.

    measure(code) returns VREF in volts. Each code is measured at most once. The target must lie
    within the codes' reach, widened by half an end step, so the chosen code is never more than
    half a step away. Every measured pair must rise with the code, or the search is refused.
    """
    if not math.isfinite(target):
        raise SearchError(f"target {target!r} is not a number")
    top = 2 ** bits - 1
    measured = {}

    def value(code):
        if code not in measured:
            volts = measure(code)
            if not isinstance(volts, (int, float)) or not math.isfinite(volts):
                raise SearchError(f"code {code} measured {volts!r}")
            measured[code] = float(volts)
            rising()
        return measured[code]

    def rising():
        codes = sorted(measured)
        for low, high in zip(codes, codes[1:]):
            if not measured[high] > measured[low]:
                raise SearchError(f"VREF does not rise with the code: code {low} gives {measured[low]:.6g} V, "
                                  f"code {high} gives {measured[high]:.6g} V")

    # largest code at or below the target, one bit at a time from the MSB
    code = 0
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        if value(trial) <= target:
            code = trial

    below, above = value(code), value(code + 1) if code < top else None
    if code == 0 and below > target:
        step = value(1) - below
        if target < below - step / 2:
            raise SearchError(f"target {target:.6g} V lies below code 0 ({below:.6g} V) by more than half a step")
        return Result(0, below, measured)
    if above is None:
        step = below - value(top - 1)
        if target > below + step / 2:
            raise SearchError(f"target {target:.6g} V lies above code {top} ({below:.6g} V) by more than half a step")
        return Result(top, below, measured)

    # nearer of the two codes around the target, the lower on a tie
    if above - target < target - below:
        return Result(code + 1, above, measured)
    return Result(code, below, measured)
