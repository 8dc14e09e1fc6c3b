"""The tank and core as a two-port between the collectors (C) and emitters (E)."""
import math

import numpy

from model.spice import ModelError, read_complex

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
TRANSISTOR = numpy.array([[0.0, -1.0], [0.0, 1.0]])


class NoOscillation(ModelError):
    pass


def kelvin(temp_c):
    return temp_c + 273.15


def two_port(collector_run, emitter_run):
    """Frequency and Y(f) from the runs with a unit current into C and then into E.

    Each run holds v(tp), v(tn), v(ep), v(en). The probe current source leaves the + node, so
    the differential port current is -1 A and Z = -v."""
    frequency, (tp, tn, ep, en) = read_complex(collector_run, 4)
    frequency_e, (tp_e, tn_e, ep_e, en_e) = read_complex(emitter_run, 4)
    if not numpy.array_equal(frequency, frequency_e):
        raise ModelError(f"{collector_run} and {emitter_run} have different frequencies")
    impedance = -numpy.array([[tp - tn, tp_e - tn_e], [ep - en, ep_e - en_e]])
    impedance = numpy.moveaxis(impedance, 2, 0)
    if numpy.any(numpy.abs(numpy.linalg.det(impedance)) == 0):
        raise ModelError(f"{collector_run}: the two-port impedance is singular")
    return frequency, numpy.linalg.inv(impedance)


def admittance(path):
    """Frequency and Y(f) from an S-parameter run's Y_1_1, Y_1_2, Y_2_1 and Y_2_2, with C the
    first port and E the second."""
    frequency, (cc, ce, ec, ee) = read_complex(path, 4)
    return frequency, numpy.moveaxis(numpy.array([[cc, ce], [ec, ee]]), 2, 0)


def interpolate(frequency, values, at):
    """Linear interpolation of a complex array (any trailing shape) along frequency."""
    if not frequency[0] <= at <= frequency[-1]:
        raise ModelError(f"{at / 1e9:.4f} GHz lies outside the AC run")
    flat = values.reshape(len(frequency), -1)
    result = numpy.array([numpy.interp(at, frequency, column.real) + 1j * numpy.interp(at, frequency, column.imag)
                          for column in flat.T])
    return result.reshape(values.shape[1:])


def transconductance_step(admittance):
    """Real or complex change of g that makes Y singular at each frequency.

    det(Y + d M) = det(Y) + d (Y_cc + Y_ec), since M has its nonzero entries in column E."""
    determinant = numpy.linalg.det(admittance)
    return -determinant / (admittance[:, 0, 0] + admittance[:, 1, 0])


def oscillation(frequency, admittance):
    """The oscillation point of the two-port, in differential quantities.

    Q1 has its base at RF ground, so its transconductance g enters only as g * M: it takes
    g * v_e from E and gives it to C. In oscillation its fundamental value g* falls below the
    small-signal g0 until Y + (g* - g0) M is singular at one real frequency. Returns that
    frequency, g0, gstar, k = v_e / v_c, and Y and dY/d omega there."""
    step = transconductance_step(admittance)
    candidates = []
    upper = step.imag >= 0
    for index in numpy.nonzero(upper[1:] != upper[:-1])[0]:
        low, high = step.imag[index], step.imag[index + 1]
        share = low / (low - high) if low != high else 0.0
        at = frequency[index] + share * (frequency[index + 1] - frequency[index])
        g0 = -interpolate(frequency, admittance[:, 0, 1], at).real
        change = numpy.interp(at, frequency, step.real)
        # A swing can only compress the transistor, so g* must lie between 0 and g0.
        if g0 > 0 and -g0 < change <= 0:
            candidates.append((abs(change), at, g0, change))
    if not candidates:
        raise NoOscillation("no oscillation: at no frequency of the AC run can the transistor's "
                            "small-signal transconductance hold the swing")
    # Where two modes could oscillate, we take the one that needs the least compression.
    _, at, g0, change = min(candidates)
    point = interpolate(frequency, admittance, at)
    omega = 2 * math.pi * frequency
    derivative = numpy.gradient(admittance, omega, axis=0)
    loaded = point + change * TRANSISTOR
    k = -loaded[1, 0] / loaded[1, 1]
    return {"frequency": at, "g0": g0, "gstar": g0 + change, "k": k, "admittance": point,
            "derivative": interpolate(frequency, derivative, at)}


def tank_loss(point):
    """Loss conductance G (differential, seen at C) and loaded Q at the oscillation point.

    The transistor is taken out of the two-port (its real transfer admittance from E to C is
    its small-signal transconductance). With v = [1, k], the passive part dissipates
    v^H Re(Y) v / 2 per volt squared at C and stores v^H B' v / 4, B' = dB/d omega."""
    passive = point["admittance"] - point["g0"] * TRANSISTOR
    vector = numpy.array([1.0, point["k"]])
    hermitian = (passive + passive.conj().T) / 2
    loss = float(numpy.real(vector.conj() @ hermitian @ vector))
    derivative = point["derivative"]
    susceptance_slope = (derivative - derivative.conj().T) / 2j
    slope = float(numpy.real(vector.conj() @ susceptance_slope @ vector))
    if loss <= 0 or slope <= 0:
        raise ModelError(f"tank loss {loss:.3g} S or susceptance slope {slope:.3g} F is not positive")
    omega = 2 * math.pi * point["frequency"]
    return loss, omega * slope / (2 * loss)


def port_noise_current(frequency, admittance, noise_frequency, noise_density):
    """Noise current density (A/rtHz) into the C port: the open-port noise voltage over |Z_cc|.

    Dividing by the port impedance of the same operating point cancels the core's negative
    conductance, which sets the noise voltage's peak but not the noise current."""
    if not numpy.array_equal(frequency, noise_frequency):
        raise ModelError("the noise and AC runs have different frequencies")
    port_impedance = numpy.abs(numpy.linalg.inv(admittance)[:, 0, 0])
    return noise_density / port_impedance


def noise_factor(noise_current, loss, temp_k):
    """Total noise current power against the thermal noise of the tank's own loss."""
    factor = noise_current ** 2 / (4 * BOLTZMANN * temp_k * loss)
    if not factor >= 0.99:
        raise ModelError(f"noise factor {factor:.3f} below 1: the noise run and the tank loss disagree")
    # a noiseless core reads a hair under 1 from the interpolation of two runs
    return max(factor, 1.0)


def bessel(order, x):
    """Modified Bessel function I_order(x) times exp(-x), by its integral over half a turn."""
    angle = numpy.linspace(0, math.pi, 4001)
    values = numpy.exp(x * (numpy.cos(angle) - 1)) * numpy.cos(order * angle)
    return float(numpy.sum((values[1:] + values[:-1]) * numpy.diff(angle)) / 2 / math.pi)


def compression(x):
    """Fundamental over small-signal transconductance of an exponential junction with fixed
    DC current, driven by a sine of x thermal voltages: 2 I1(x) / (x I0(x))."""
    if x <= 0:
        return 1.0
    return 2 * bessel(1, x) / (x * bessel(0, x))


def describing_amplitude(point, collector_current, temp_k):
    """Single-ended tank amplitude (V) at which Q1 compresses from g0 to g*, from first principles.

    The small-signal g0 (per side 2 g0) is gm = Ic/Vt behind an emitter resistance r_ee. The
    fundamental transconductance of the junction alone follows the Bessel ratio, and the swing
    at E is the junction's drive plus the drop on r_ee."""
    thermal = BOLTZMANN * temp_k / CHARGE
    gm = collector_current / thermal
    g0, gstar = 2 * point["g0"], 2 * point["gstar"]
    resistance = 1 / g0 - 1 / gm
    if resistance <= 0:
        raise ModelError(f"small-signal transconductance {g0 * 1e3:.1f} mS a side exceeds Ic/Vt "
                         f"{gm * 1e3:.1f} mS")
    junction = 1 / (1 / gstar - resistance)
    ratio = junction / gm
    if not 0 < ratio <= 1:
        raise ModelError(f"junction compression {ratio:.3f} outside 0 to 1")
    low, high = 0.0, 200.0
    if compression(high) > ratio:
        raise ModelError(f"junction compression {ratio:.3g} beyond the drive range")
    for _ in range(60):
        middle = (low + high) / 2
        if compression(middle) > ratio:
            low = middle
        else:
            high = middle
    drive = (low + high) / 2 * thermal
    return drive * (1 + junction * resistance) / abs(point["k"])


def varactor_admittance(path, series_resistance=200e6):
    """Differential admittance of the varactor block alone, less its 2 x 100 Mohm DC feed."""
    frequency, (tp, tn) = read_complex(path, 2)
    return frequency, -1 / (tp - tn) - 1 / series_resistance
