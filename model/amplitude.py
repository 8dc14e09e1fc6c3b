"""Swing against code from the kicked transient, the detector's trip, and the search."""
import math

import numpy

from model.spice import ModelError

# Windows with fewer rising crossings than this in their read time are taken as not oscillating.
MINIMUM_CROSSINGS = 10


def integral(values, time):
    return float(numpy.sum((values[1:] + values[:-1]) * numpy.diff(time)) / 2)


def rising_crossings(time, wave):
    index = numpy.nonzero((wave[:-1] < 0) & (wave[1:] >= 0))[0]
    return time[index] - wave[index] * (time[index + 1] - time[index]) / (wave[index + 1] - wave[index])


def fundamental(time, wave, begin, end, frequency):
    """Amplitude of WAVE's component at FREQUENCY over [BEGIN, END], a whole number of periods.

    A least-squares fit to the simulator's own time points. Integrating the product with a
    sine strays by up to half a percent at 10 ps steps."""
    inside = (time >= begin) & (time <= end)
    x = time[inside]
    omega = 2 * math.pi * frequency
    basis = numpy.column_stack([numpy.cos(omega * x), numpy.sin(omega * x), numpy.ones_like(x)])
    cosine, sine, _ = numpy.linalg.lstsq(basis, wave[inside], rcond=None)[0]
    return float(math.hypot(cosine, sine))


def peak(time, wave):
    """Largest value, refined by a parabola through the top sample and its neighbours."""
    index = int(numpy.argmax(wave))
    if index == 0 or index == len(wave) - 1:
        return float(wave[index])
    t0, t1, t2 = time[index - 1:index + 2]
    y0, y1, y2 = wave[index - 1:index + 2]
    # divided differences of the parabola through the three points
    first = (y1 - y0) / (t1 - t0)
    second = ((y2 - y1) / (t2 - t1) - first) / (t2 - t0)
    if second >= 0:
        return float(y1)
    vertex = (t0 + t1) / 2 - first / (2 * second)
    return float(y0 + first * (vertex - t0) + second * (vertex - t0) * (vertex - t1))


def window(time, tp, tn, begin, end):
    """Frequency, fundamental amplitude of (TP - TN)/2, and the crest of the larger side.

    The crest is the peak above the node's average, which is what the AC-coupled full-wave
    detector holds. A window whose swing still falls by a tenth from its first half to its
    second is dying away, and like a still one it comes back with no frequency."""
    inside = (time >= begin) & (time <= end)
    if numpy.count_nonzero(inside) < 20:
        raise ModelError(f"the transient has too few points between {begin * 1e9:.1f} and {end * 1e9:.1f} ns")
    difference = tp - tn
    crossings = rising_crossings(time[inside], difference[inside])
    if len(crossings) < MINIMUM_CROSSINGS:
        return {"frequency": None, "swing": 0.0, "crest": 0.0}
    first, last = crossings[0], crossings[-1]
    frequency = (len(crossings) - 1) / (last - first)
    swing = fundamental(time, difference / 2, first, last, frequency)
    middle = crossings[(len(crossings) - 1) // 2]
    early = fundamental(time, difference / 2, first, middle, frequency)
    late = fundamental(time, difference / 2, middle, last, frequency)
    span = (time >= first) & (time <= last)
    crests = []
    for node in (tp, tn):
        average = integral(node[span], time[span]) / (time[span][-1] - time[span][0])
        crests.append(peak(time[span], node[span]) - average)
    if late < 0.9 * early:
        return {"frequency": None, "swing": swing, "crest": max(crests)}
    return {"frequency": frequency, "swing": swing, "crest": max(crests)}


def fit_square(currents, amplitudes):
    """Least-squares fit of amplitude squared against the DC current, A^2 = c0 + c1 I + c2 I^2.

    Above the start-up current the square of the swing grows about in proportion to the
    current. Two windows give a straight line (c2 = 0). Outside the windows' currents the
    curve goes on along its tangent, so that a quadratic cannot turn back. Returns the curve
    and the rms residual of the amplitude."""
    currents = numpy.asarray(currents, dtype=float)
    squares = numpy.asarray(amplitudes, dtype=float) ** 2
    if len(currents) < 2:
        raise ModelError(f"{len(currents)} oscillating windows, at least 2 are needed for the fit")
    columns = [numpy.ones_like(currents), currents] + ([currents ** 2] if len(currents) > 2 else [])
    coefficients = list(numpy.linalg.lstsq(numpy.column_stack(columns), squares, rcond=None)[0])
    coefficients += [0.0] * (3 - len(coefficients))
    curve = {"coefficients": tuple(float(value) for value in coefficients),
             "low": float(numpy.min(currents)), "high": float(numpy.max(currents))}
    for end in ("low", "high"):
        if slope(curve, curve[end]) <= 0:
            raise ModelError(f"the fitted swing does not rise with the current at {curve[end] * 1e3:.3f} mA")
    fitted = numpy.array([amplitude_at(curve, current) for current in currents])
    return curve, float(numpy.sqrt(numpy.mean((numpy.sqrt(squares) - fitted) ** 2)))


def slope(curve, current):
    _, c1, c2 = curve["coefficients"]
    return c1 + 2 * c2 * current


def amplitude_at(curve, current):
    c0, c1, c2 = curve["coefficients"]
    edge = min(max(current, curve["low"]), curve["high"])
    square = c0 + c1 * edge + c2 * edge ** 2 + slope(curve, edge) * (current - edge)
    return math.sqrt(max(square, 0.0))


def search(swing_at, trip):
    """The search of sar_cal on a swing curve: bits 5 to 0, a bit kept while the swing stays
    below the trip level, the result plus one, saturating at 63."""
    return search_together([swing_at], trip)[0]


def search_together(curves, trip, prepare=None):
    """The search above on several swing curves side by side. Before each bit, PREPARE gets
    the trial codes of all curves, in the order of CURVES, so they can be simulated together."""
    codes = [0] * len(curves)
    for bit in range(5, -1, -1):
        trials = [code | (1 << bit) for code in codes]
        if prepare is not None:
            prepare(trials)
        codes = [trial if swing_at(trial) < trip else code for swing_at, trial, code in zip(curves, trials, codes)]
    return [min(code + 1, 63) for code in codes]


def detector_trip(time, tp, tn, detp, detm, cmp, frequency, ramp, strobes, logic_high):
    """Swing per side at which DETP crosses DETM, from a run whose swing rises and falls
    linearly over RAMP (begin, peak, end), strobed before the ramp and after its peak.

    DETP lags the swing by the detector's filters. The crossing on the way up and the one on
    the way down give that lag and the trip together, which holds whatever the lag is. The
    comparator must decide 0 before the ramp and 1 after its peak."""
    for start, expected in zip(strobes, (0, 1)):
        read = start + 19.5e-9
        if not time[0] <= read <= time[-1]:
            raise ModelError("the detector run ends before its strobes are read")
        decision = numpy.interp(read, time, cmp) > logic_high / 2
        if decision != expected:
            raise ModelError(f"CMP read {int(decision)} at {read * 1e9:.1f} ns, where the swing is "
                             f"{'below' if expected == 1 else 'above'} the ramp; the trip lies outside it")
    begin, top, end = ramp
    period = 1 / frequency
    difference = detp - detm
    steps = numpy.arange(begin, end, period)
    smooth = numpy.array([numpy.mean(difference[(time >= step - 2 * period) & (time < step + 2 * period)])
                          for step in steps])
    if smooth[0] >= 0:
        raise ModelError("DETP is already above DETM at the start of the swing ramp")
    sign = smooth >= 0
    changes = numpy.nonzero(sign[1:] != sign[:-1])[0]
    if len(changes) != 2:
        raise ModelError(f"DETP crosses DETM {len(changes)} times over the swing ramp, twice expected")
    crossings = []
    for index in changes:
        share = -smooth[index] / (smooth[index + 1] - smooth[index])
        crossings.append(steps[index] + share * period)

    # swing envelope on each slope, in blocks of ten periods, as straight lines in time
    half = (tp - tn) / 2
    lines = []
    for first, last in ((begin, top), (top, end)):
        blocks = numpy.arange(first, last - 10 * period, 10 * period)
        centres = blocks + 5 * period
        amplitudes = numpy.array([fundamental(time, half, start, start + 10 * period, frequency)
                                  for start in blocks])
        slope, intercept = numpy.polyfit(centres, amplitudes, 1)
        scatter = numpy.max(numpy.abs(amplitudes - (slope * centres + intercept)))
        if scatter > 0.002 * numpy.mean(amplitudes):
            raise ModelError(f"the detector input swing strays {scatter * 1e3:.2f} mV from a straight ramp")
        lines.append((slope, intercept))
    (rise, rise_at_zero), (fall, fall_at_zero) = lines
    if not rise > 0 > fall:
        raise ModelError("the detector input swing does not rise and then fall")
    up, down = crossings
    lag = (rise * up - fall * down + rise_at_zero - fall_at_zero) / (rise - fall)
    if not 0 < lag < (top - begin) / 2:
        raise ModelError(f"the detector lags the swing by {lag * 1e9:.1f} ns")
    return rise * (up - lag) + rise_at_zero, lag
