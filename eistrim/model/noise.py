"""The model's noise at VREF, put together from the block benches' densities.

In the core loop the amplifier's input-referred noise e_ea and the taps' difference noise e_tap
(VTOP held) both stand at the amplifier's input, so VTOP carries
    e_top = sqrt(e_tap^2 + e_ea^2) / |S - 1/A|
where the loop gain is high. The loop's crossover is near 100 kHz (`ea_stab` prints it), so toward
the top of the band VTOP's noise departs from this; the reference filter's pole, some kHz, takes
most of that part off before VREF, and the model bench's ratio to the noise deck shows what is left
in the sum. The output path passes e_top with its transfer H(f) from VTOP to VREF and adds its own
e_path:
    e_ref^2 = |H|^2 e_top^2 + e_path^2.
The model keeps only the total over the band, as a flat density up to the band's top,
NOISE_BAND_HZ (rms / sqrt(NOISE_BAND_HZ)).
"""

import math

from .numerics import ModelError, integrate


def vref_rms(core, amplifier, divider, setting):
    """(rms noise at VREF, rms noise at VTOP) over the noise band, in volts, of one RNG setting."""
    frequencies = core.frequencies
    if amplifier.frequencies != frequencies or divider.frequencies != frequencies:
        raise ModelError("the block benches' noise runs have different frequencies")
    gain = core.noise_balance.slope - amplifier.noise_offset.inverse_gain
    top = [math.hypot(tap, ea) / abs(gain) for tap, ea in zip(core.tap_noise, amplifier.referred_noise)]
    power = [(h * e) ** 2 + own ** 2 for h, e, own in zip(divider.transfer[setting], top, divider.own_noise[setting])]
    return math.sqrt(integrate(frequencies, power)), math.sqrt(integrate(frequencies, [e * e for e in top]))

