"""Flicker corner of the emitter noise, for Leeson's (1 + fc/df) term."""
import numpy

from model.spice import ModelError


def flicker_corner(frequency, density, offset):
    """Corner where the 1/f line through the lowest frequency meets the white floor.

    The floor is the lowest power density between the lowest frequency and OFFSET. For a
    spectrum W (1 + fc/f) with fc well below OFFSET this returns fc."""
    frequency = numpy.asarray(frequency, dtype=float)
    power = numpy.asarray(density, dtype=float) ** 2
    band = frequency <= offset
    if numpy.count_nonzero(band) < 3:
        raise ModelError(f"fewer than three noise points at or below {offset:g} Hz")
    if numpy.any(power[band] <= 0):
        raise ModelError("the emitter noise density is zero somewhere in the band")
    floor = numpy.min(power[band])
    return float(frequency[0] * (power[0] / floor - 1))


def worst_corner(corners):
    """The higher corner of the two sides: the noisier emitter sets the upconverted noise."""
    if len(corners) != 2:
        raise ModelError("one flicker corner a side is expected")
    return max(corners)
