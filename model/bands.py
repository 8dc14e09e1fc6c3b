"""Ends, Kvco and coverage of the coarse bands, from their tuning curves."""
import math

from model.spice import ModelError


def band_figures(vtune, frequency):
    """Lowest and highest frequency, span, mean Kvco (span over the VTUNE range) and the
    largest Kvco between neighbouring points of one tuning curve, in V and Hz."""
    try:
        vtune = [float(value) for value in vtune]
        frequency = [float(value) for value in frequency]
    except (TypeError, ValueError):
        raise ModelError("a tuning curve holds something that is not a number")
    if len(vtune) != len(frequency) or len(vtune) < 2:
        raise ModelError(f"a tuning curve needs two or more (VTUNE, f) pairs, "
                         f"got {len(vtune)} and {len(frequency)} values")
    if not all(math.isfinite(value) for value in vtune + frequency):
        raise ModelError("a tuning curve holds a value that is not finite")
    if any(value <= 0 for value in frequency):
        raise ModelError("a tuning curve holds a frequency that is not positive")
    steps = list(zip(vtune, vtune[1:], frequency, frequency[1:]))
    if any(high <= low for low, high, _, _ in steps):
        raise ModelError("the VTUNE points of a tuning curve do not rise")
    low, high = min(frequency), max(frequency)
    return {"low": low, "high": high, "span": high - low,
            "kvco": (high - low) / (vtune[-1] - vtune[0]),
            "kvco_peak": max(abs(f_next - f_this) / (v_next - v_this) for v_this, v_next, f_this, f_next in steps)}


def coverage(bands):
    """What BANDS, (low, high) pairs in Hz in any order, cover together: the lowest and highest
    frequency, the smallest overlap of neighbours in frequency in percent of the narrower one's
    span (negative for a gap), and the widest gap between the pieces of their union (0 when
    they make one piece)."""
    try:
        bands = [(float(low), float(high)) for low, high in bands]
    except (TypeError, ValueError):
        raise ModelError("a band is not a pair of frequencies")
    if len(bands) < 2:
        raise ModelError(f"coverage needs two or more bands, got {len(bands)}")
    for low, high in bands:
        if not (math.isfinite(low) and math.isfinite(high)) or low <= 0:
            raise ModelError(f"band ends {low:g} and {high:g} Hz are not two positive frequencies")
        if high <= low:
            raise ModelError(f"a band from {low:g} to {high:g} Hz has no span")

    ordered = sorted(bands)
    overlaps = []
    for (low, high), (next_low, next_high) in zip(ordered, ordered[1:]):
        shared = min(high, next_high) - max(low, next_low)
        overlaps.append(100 * shared / min(high - low, next_high - next_low))

    # union, piece by piece from the bottom
    gap, reach = 0.0, ordered[0][1]
    for low, high in ordered[1:]:
        gap = max(gap, low - reach)
        reach = max(reach, high)

    return {"low": ordered[0][0], "high": max(high for _, high in bands),
            "overlap_min_pct": min(overlaps), "gap": gap}
