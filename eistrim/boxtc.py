"""Box-method temperature coefficient."""

import math


def box_tc_ppm(temperatures, volts, vref27):
    """(Vmax - Vmin) / (Vref27 (Tmax - Tmin)) in ppm/C over the sweep points."""
    temperatures, volts = list(temperatures), list(volts)
    if len(temperatures) != len(volts):
        raise ValueError(f"{len(temperatures)} temperatures against {len(volts)} voltages")
    if len(volts) < 2:
        raise ValueError("a box needs at least two temperatures")
    if not all(map(math.isfinite, [*temperatures, *volts, vref27])):
        raise ValueError("the sweep holds a value that is not a finite number")
    if any(high <= low for low, high in zip(temperatures, temperatures[1:])):
        raise ValueError("temperatures must rise strictly")
    if vref27 <= 0:
        raise ValueError(f"VREF at 27 C of {vref27} V can't scale a box")
    return (max(volts) - min(volts)) / (vref27 * (temperatures[-1] - temperatures[0])) * 1e6
