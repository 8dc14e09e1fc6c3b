"""Leeson's estimate of oscillator phase noise.

L(df) = 10 log10[(2 F k T / P) (1 + (f0 / (2 QL df))^2) (1 + fc / df)], after D. B. Leeson,
"A simple model of feedback oscillator noise spectrum", Proc. IEEE 54(2), 1966, in the form of
T. H. Lee and A. Hajimiri, "Oscillator phase noise: a tutorial", IEEE JSSC 35(3), 2000, eq. (1).
"""
import numpy

BOLTZMANN = 1.380649e-23


def phase_noise_dbc(offset_hz, f0_hz, loaded_q, power_w, noise_factor, flicker_corner_hz, temp_k):
    """Single-sideband phase noise in dBc/Hz at OFFSET_HZ (a number or an array).

    NOISE_FACTOR is a ratio, not in dB; POWER_W is the power that the tank dissipates."""
    offset = numpy.asarray(offset_hz, dtype=float)
    if numpy.any(offset <= 0):
        raise ValueError("offsets must be positive")
    for name, value in (("f0_hz", f0_hz), ("loaded_q", loaded_q), ("power_w", power_w),
                        ("temp_k", temp_k)):
        if not value > 0:
            raise ValueError(f"{name} must be positive, got {value}")
    if not noise_factor >= 1:
        raise ValueError(f"noise_factor is a ratio of at least 1, got {noise_factor}")
    if not flicker_corner_hz >= 0:
        raise ValueError(f"flicker_corner_hz must not be negative, got {flicker_corner_hz}")
    white = 2 * noise_factor * BOLTZMANN * temp_k / power_w
    resonator = 1 + (f0_hz / (2 * loaded_q * offset)) ** 2
    flicker = 1 + flicker_corner_hz / offset
    return 10 * numpy.log10(white * resonator * flicker)
