#!/usr/bin/env python3
"""Loop gain by Tian's method at a loop break, its phase margin, and the loop's settling.

The break has a series voltage probe from the loop's output node A to its input node B
(V(B) - V(A) = Vs) and a shunt current probe into B. An AC run is a wrdata file with the
columns f, Re/Im V(A), f, Re/Im V(B), f, Re/Im I(Vs), where I(Vs) flows from B through the
probe into A. The voltage run drives Vs alone, the current run the current probe alone, both
with unit magnitude. The transient file carries the same probes driven by tones while the core
oscillates, so the same loop gain is read at each tone from the last 100 ns of each window.
Between the tones the tail code steps, and the loop's settling is read on Q1's collector current.
"""
import cmath
import glob
import math
import os
import sys

import numpy


class MarginError(Exception):
    pass


def read_run(path):
    rows = []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                if not line.strip():
                    continue
                fields = line.split()
                if len(fields) != 9:
                    raise MarginError(f"{path}:{number}: expected 9 columns, found {len(fields)}")
                try:
                    values = [float(field) for field in fields]
                except ValueError:
                    raise MarginError(f"{path}:{number}: not a number")
                if not all(math.isfinite(value) for value in values):
                    raise MarginError(f"{path}:{number}: not finite")
                if not values[0] == values[3] == values[6]:
                    raise MarginError(f"{path}:{number}: frequency columns disagree")
                rows.append((values[0], complex(values[1], values[2]),
                             complex(values[4], values[5]), complex(values[7], values[8])))
    except OSError as error:
        raise MarginError(f"{path}: {error.strerror}")
    if len(rows) < 2:
        raise MarginError(f"{path}: fewer than two frequency points")
    return rows


def tian_loop_gain(voltage_run, current_run):
    """Loop gain T(f) for a negative feedback loop, positive at low frequency."""
    if [row[0] for row in voltage_run] != [row[0] for row in current_run]:
        raise MarginError("the two runs have different frequencies")
    gains = []
    for (freq, va, vb, _), (_, _, _, ia) in zip(voltage_run, current_run):
        # voltage injection: the loop answers at A to the drive at B
        tv = -va / vb
        # current injection: of the unit current put into B, ia leaves through the probe into A
        ib = 1 - ia
        ti = ia / ib
        denominator = tv + ti + 2
        if denominator == 0:
            raise MarginError(f"singular probe result at {freq:g} Hz")
        gains.append((freq, (tv * ti - 1) / denominator))
    return gains


def phase_margin(gains):
    """Phase margin in degrees at the first unity-gain crossing, and that frequency."""
    if abs(gains[0][1]) <= 1:
        raise MarginError("loop gain is below one at the lowest frequency")
    phase = 0.0
    previous = None
    for index, (freq, gain) in enumerate(gains):
        angle = math.degrees(cmath.phase(gain))
        if previous is None:
            phase = angle
        else:
            step = angle - previous
            step -= 360 * round(step / 360)
            phase += step
        previous = angle
        if index and abs(gain) <= 1:
            freq0, gain0 = gains[index - 1]
            phase0 = phase - step
            # interpolate in log f against log |T|
            weight = math.log(abs(gain0)) / (math.log(abs(gain0)) - math.log(abs(gain)))
            crossing = math.exp(math.log(freq0) + weight * (math.log(freq) - math.log(freq0)))
            return 180 + phase0 + weight * (phase - phase0), crossing
    raise MarginError("loop gain never falls to one")


TONES_HZ = (10e6, 20e6, 30e6, 40e6, 50e6, 60e6, 80e6)
READ_S = 100e-9
SETTLE_BAND = 0.01
BEFORE_S = 40e-9
FINAL_S = 30e-9
QUIET_S = 50e-9


def read_tran(path, columns):
    """Time and the named columns of a wrdata transient file (time, value pairs)."""
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MarginError(f"{path}: {error}")
    if data.shape[1] != 2 * len(columns) or data.shape[0] < 100:
        raise MarginError(f"{path}: expected {2 * len(columns)} columns and 100 rows or more")
    if not numpy.all(numpy.isfinite(data)):
        raise MarginError(f"{path}: not finite")
    time = data[:, 0]
    steps = numpy.diff(time)
    if numpy.any(steps < 0):
        raise MarginError(f"{path}: time goes back")

    # ngspice writes a breakpoint twice at the same time; keep the later sample
    keep = numpy.append(steps > 0, True)
    if numpy.count_nonzero(keep) < 100:
        raise MarginError(f"{path}: fewer than 100 distinct time points")
    return time[keep], {name: data[keep, 2 * index + 1] for index, name in enumerate(columns)}


def windows(time, signal, gap=20e-9):
    """(start, end) of each burst where the signal is not zero, bursts split by quiet gaps."""
    active = time[numpy.abs(signal) > 1e-3 * numpy.max(numpy.abs(signal))]
    if active.size == 0:
        return []
    breaks = numpy.nonzero(numpy.diff(active) > gap)[0]
    starts = numpy.concatenate(([active[0]], active[breaks + 1]))
    ends = numpy.concatenate((active[breaks], [active[-1]]))
    return list(zip(starts, ends))


def phasors(time, signal, end, tones=TONES_HZ, span=READ_S):
    """Complex amplitude of each tone over [end - span, end], on a uniform 10 ps grid."""
    if end - span < time[0]:
        raise MarginError("a tone window starts before the record")
    grid = numpy.linspace(end - span, end, int(round(span / 10e-12)), endpoint=False)
    samples = numpy.interp(grid, time, signal)
    return [2 * numpy.mean(samples * numpy.exp(-2j * numpy.pi * tone * grid)) for tone in tones]


def tone_loop_gain(time, va, vb, ia, injected, voltage_end, current_end, tones=TONES_HZ):
    """Tian's loop gain at each tone from a voltage window and the current window after it."""
    gains = []
    va_v = phasors(time, va, voltage_end, tones)
    vb_v = phasors(time, vb, voltage_end, tones)
    ia_i = phasors(time, ia, current_end, tones)
    is_i = phasors(time, injected, current_end, tones)
    for tone, a, b, returned, put_in in zip(tones, va_v, vb_v, ia_i, is_i):
        if abs(b) == 0 or abs(put_in) == 0:
            raise MarginError(f"no tone at {tone / 1e6:g} MHz")
        tv = -a / b
        ti = returned / (put_in - returned)
        gains.append((tone, (tv * ti - 1) / (tv + ti + 2)))
    return gains


def cycle_means(time, signal, reference):
    """Start, end and mean of the signal over each whole period of the reference."""
    rising = numpy.nonzero((reference[:-1] < 0) & (reference[1:] >= 0))[0]
    if rising.size < 3:
        raise MarginError("the tank does not oscillate")
    fraction = -reference[rising] / (reference[rising + 1] - reference[rising])
    edges = time[rising] + fraction * (time[rising + 1] - time[rising])

    # exact integral of the piecewise-linear record up to each edge
    widths = numpy.diff(time)
    area = numpy.concatenate(([0.0], numpy.cumsum(0.5 * (signal[1:] + signal[:-1]) * widths)))
    slope = numpy.diff(signal) / widths
    offset = edges - time[rising]
    integral = area[rising] + signal[rising] * offset + 0.5 * slope[rising] * offset ** 2

    periods = numpy.diff(edges)
    if numpy.any(periods < 0.5 * numpy.median(periods)):
        raise MarginError("the tank's zero crossings are not clean")
    return edges[:-1], edges[1:], numpy.diff(integral) / periods


def settling_time(time, sensed, reference, step_time, before, after, band=SETTLE_BAND, cycles=20):
    """Time after a step until the sensed node stays within band times the step of its final value.

    The initial value is the mean over the window before, the final value the mean over the
    window after, both (start, end) in seconds.
    """
    if not time[0] <= before[0] < before[1] <= step_time < after[0] < after[1] <= time[-1]:
        raise MarginError("the settling windows do not fit around the step inside the record")

    # Averaging over whole tank periods removes the RF and its harmonics, and blurs the time by
    # one period (under 0.2 ns).
    span = (time >= before[0]) & (time <= after[1])
    starts, ends, means = cycle_means(time[span], sensed[span], reference[span])
    first = means[(starts >= before[0]) & (ends <= before[1])]
    last = means[(starts >= after[0]) & (ends <= after[1])]
    if first.size < cycles or last.size < cycles:
        raise MarginError(f"fewer than {cycles} tank periods in a settling window")
    initial = numpy.mean(first)
    final = numpy.mean(last)
    tolerance = band * abs(final - initial)

    half = last.size // 2
    drift = abs(numpy.mean(last[half:]) - numpy.mean(last[:half]))
    if drift > 0.5 * tolerance:
        raise MarginError(f"the sensed node still drifts by {100 * drift / abs(final - initial):.2f}% "
                          f"of its step in its final window")
    ripple = max(numpy.max(numpy.abs(first - initial)), numpy.max(numpy.abs(last - final)))
    if ripple > 0.5 * tolerance:
        raise MarginError(f"a step of {final - initial:.3g} is too small to judge against a "
                          f"ripple of {ripple:.3g}")

    inside = (starts >= step_time) & (ends <= after[1])
    middles = 0.5 * (starts + ends)[inside]
    error = numpy.abs(means[inside] - final)
    outside = numpy.nonzero(error > tolerance)[0]
    if outside.size == 0:
        raise MarginError("the sensed node shows no step after the code edge")
    index = outside[-1]
    if ends[inside][index] > after[0]:
        raise MarginError("the sensed node has not settled before its final window")

    # the crossing of the band between the last period outside it and the next
    weight = (error[index] - tolerance) / (error[index] - error[index + 1])
    return middles[index] + weight * (middles[index + 1] - middles[index]) - step_time, final - initial


def transient_figures(path):
    time, columns = read_tran(path, ("va", "vb", "ia", "injected", "collector", "code_bit", "tp", "tn"))
    voltage_windows = windows(time, columns["vb"] - columns["va"])
    current_windows = windows(time, columns["injected"])
    if len(voltage_windows) != 2 or len(current_windows) != 2:
        raise MarginError(f"{path}: expected two voltage and two current tone windows")
    results = []
    for (_, voltage_end), (_, current_end) in zip(voltage_windows, current_windows):
        gains = tone_loop_gain(time, columns["va"], columns["vb"], columns["ia"], columns["injected"],
                               voltage_end, current_end)
        margin, crossing = phase_margin(gains)
        inside = (time > voltage_end - READ_S) & (time < current_end)
        swing = 0.5 * numpy.max(numpy.abs(columns["tp"][inside] - columns["tn"][inside]))
        results.append((swing, crossing, margin))

    # code step in the quiet time between the two pairs of tone windows
    bit = columns["code_bit"]
    level = 0.5 * (bit.min() + bit.max())
    rising = numpy.nonzero((bit[:-1] < level) & (bit[1:] >= level))[0]
    if rising.size != 1 or bit.max() - bit.min() < 0.5:
        raise MarginError(f"{path}: expected one code step")
    step_time = time[rising[0]]
    # The current starts to move before the gate crosses half its swing, so the window before
    # the step ends 5 ns ahead of that edge.
    before = (step_time - BEFORE_S - 5e-9, step_time - 5e-9)
    after = (voltage_windows[1][0] - FINAL_S, voltage_windows[1][0])
    if before[0] < current_windows[0][1] + QUIET_S:
        raise MarginError(f"{path}: the window before the step is too close to the tones")
    settle = settling_time(time, columns["collector"], columns["tp"] - columns["tn"], step_time, before, after)
    return results, settle


def main(argv):
    """Reads every loop_*_voltage.txt with its loop_*_current.txt twin in one folder."""
    if len(argv) > 2:
        print("usage: loop_margin.py [FOLDER]  (default $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR", "")
    names = sorted(glob.glob(os.path.join(folder, "loop_*_voltage.txt")))
    if not folder or not names:
        print(f"error: no loop_*_voltage.txt in '{folder}'", file=sys.stderr)
        return 1
    try:
        results = []
        for name in names:
            label = os.path.basename(name)[len("loop_"):-len("_voltage.txt")]
            twin = name[:-len("_voltage.txt")] + "_current.txt"
            gains = tian_loop_gain(read_run(name), read_run(twin))
            margin, crossing = phase_margin(gains)
            results.append((label, 20 * math.log10(abs(gains[0][1])), crossing, margin))
        oscillating, (settle, step) = transient_figures(os.path.join(folder, "tran_loop.txt"))
    except MarginError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for label, low_db, crossing, margin in results:
        print(f"{label}: low-frequency gain {low_db:.1f} dB, unity gain at {crossing / 1e6:.2f} MHz")
        print(f"loop_gain_low_db = {low_db:.2f}")
        print(f"unity_gain_mhz = {crossing / 1e6:.3f}")
        print(f"phase_margin_deg = {margin:.2f}")
    for index, (swing, crossing, margin) in enumerate(oscillating):
        print(f"oscillating window {index + 1}: {swing * 1e3:.0f} mV peak a side, "
              f"unity gain at {crossing / 1e6:.2f} MHz")
        print(f"unity_gain_mhz = {crossing / 1e6:.3f}")
        print(f"phase_margin_deg = {margin:.2f}")
    print(f"collector current of both sides steps by {step * 1e3:.3f} mA")
    print(f"loop_settling_ns = {settle * 1e9:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
