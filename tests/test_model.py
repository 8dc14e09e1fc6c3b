"""Known-answer tests of the model: the tank two-port, Leeson, the search and its inputs."""
import math
import os
import shutil
import subprocess
import sys
import tempfile
import types
import unittest

import numpy

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, ROOT)
from model import amplitude, bands, decks, flicker, tank  # noqa: E402
from model.leeson import BOLTZMANN, phase_noise_dbc  # noqa: E402
from model.run import nearest_window  # noqa: E402
from model.spice import (DONE_MARK, NODES_BEGIN, NODES_END, ModelError, check_log, read_complex,  # noqa: E402
                         read_nodes, read_real)

CASES = os.path.join(HERE, "cases")

# elements of tests/cases/model_tank.sp, one side
L_SIDE, CT, RP, C1, C2 = 0.6e-9, 0.8e-12, 600.0, 0.8e-12, 2.1e-12


def exact_tank(emitter_conductance):
    """Oscillation of the test tank by hand: frequency, g* a side, k, and Q from stored energy."""
    def needed(omega):
        collector = 1 / (1j * omega * L_SIDE) + 1j * omega * (CT + C1) + 1 / RP
        coupling = 1j * omega * C1
        emitter = 1j * omega * (C1 + C2) + emitter_conductance
        return (coupling ** 2 - collector * emitter) / (collector - coupling)

    low, high = 2 * math.pi * 5e9, 2 * math.pi * 6e9
    for _ in range(100):
        middle = (low + high) / 2
        if needed(low).imag * needed(middle).imag <= 0:
            high = middle
        else:
            low = middle
    omega = (low + high) / 2
    g = needed(omega).real
    k = 1j * omega * C1 / (1j * omega * (C1 + C2) + emitter_conductance + g)
    stored = (CT + C1 * abs(1 - k) ** 2 + C2 * abs(k) ** 2 + 1 / (omega ** 2 * L_SIDE)) / 4
    lost = (1 / RP + emitter_conductance * abs(k) ** 2) / 2
    return omega / (2 * math.pi), g, k, lost, omega * stored / lost


class KnownTank(unittest.TestCase):
    def run_tank(self, emitter_resistance):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        with open(os.path.join(CASES, "model_tank.sp")) as source:
            text = source.read().replace("{re}", repr(emitter_resistance))
        deck = os.path.join(folder, "tank.sp")
        with open(deck, "w") as target:
            target.write(text)
        subprocess.run(["ngspice", "-b", deck], cwd=folder, check=True, capture_output=True)
        return folder

    def test_oscillation_loss_and_q(self):
        for resistance in (1e12, 200.0):
            folder = self.run_tank(resistance)
            frequency, admittance = tank.two_port(os.path.join(folder, "tank_c.txt"),
                                                  os.path.join(folder, "tank_e.txt"))
            point = tank.oscillation(frequency, admittance)
            loss, loaded_q = tank.tank_loss(point)
            f0, g, k, lost, q = exact_tank(1 / resistance)
            # differential quantities are half of a side's
            self.assertAlmostEqual(point["frequency"] / f0, 1, delta=1e-4)
            self.assertAlmostEqual(point["g0"], 0.05 / 2, delta=1e-6)
            self.assertAlmostEqual(point["gstar"] / (g / 2), 1, delta=1e-3)
            self.assertLess(abs(point["k"] - k), 1e-3)
            self.assertAlmostEqual(loss / lost, 1, delta=1e-3)
            self.assertAlmostEqual(loaded_q / q, 1, delta=1e-3)

    def test_s_parameter_ports_give_the_same_two_port(self):
        folder = self.run_tank(200.0)
        with open(os.path.join(CASES, "model_tank.sp")) as source:
            circuit = source.read().replace("{re}", "200.0").split(".control")[0]
        deck = os.path.join(folder, "ports.sp")
        with open(deck, "w") as target:
            target.write(circuit + "VP1 tp tn dc 0 ac 1 portnum 1 z0 100\nVP2 ep en dc 0 ac 0 portnum 2 z0 100\n"
                         ".control\nsp lin 101 4.5e9 6.5e9\nwrdata tank_y.txt Y_1_1 Y_1_2 Y_2_1 Y_2_2\nquit 0\n"
                         ".endc\n.end\n")
        subprocess.run(["ngspice", "-b", deck], cwd=folder, check=True, capture_output=True)
        frequency, admittance = tank.two_port(os.path.join(folder, "tank_c.txt"), os.path.join(folder, "tank_e.txt"))
        port_frequency, port_admittance = tank.admittance(os.path.join(folder, "tank_y.txt"))
        self.assertTrue(numpy.array_equal(frequency, port_frequency))
        self.assertLess(numpy.max(numpy.abs(port_admittance - admittance)), 1e-6 * numpy.max(numpy.abs(admittance)))
        self.assertAlmostEqual(tank.oscillation(port_frequency, port_admittance)["frequency"],
                               tank.oscillation(frequency, admittance)["frequency"], delta=1e3)

    def test_noise_factor_of_a_noiseless_core_is_one(self):
        folder = self.run_tank(1e12)
        frequency, admittance = tank.two_port(os.path.join(folder, "tank_c.txt"),
                                              os.path.join(folder, "tank_e.txt"))
        point = tank.oscillation(frequency, admittance)
        loss, _ = tank.tank_loss(point)
        noise_frequency, (density,) = read_real(os.path.join(folder, "tank_rf.txt"), 1)
        current = tank.port_noise_current(frequency, admittance, noise_frequency, density)
        at = numpy.interp(point["frequency"], frequency, current)
        self.assertAlmostEqual(at ** 2 / (4 * BOLTZMANN * 300.15 * loss), 1, delta=0.005)
        self.assertEqual(tank.noise_factor(at, loss, 300.15), 1.0)
        with self.assertRaises(ModelError):
            tank.noise_factor(at, 2 * loss, 300.15)

    def test_swapped_probe_runs_give_no_oscillation(self):
        folder = self.run_tank(200.0)
        frequency, admittance = tank.two_port(os.path.join(folder, "tank_e.txt"),
                                              os.path.join(folder, "tank_c.txt"))
        with self.assertRaises(ModelError):
            tank.tank_loss(tank.oscillation(frequency, admittance))


class Leeson(unittest.TestCase):
    def test_known_value(self):
        # 2 F k T / P times (f0 / 2 Q df)^2 times (1 + fc/df), worked out by hand
        expected = 10 * math.log10(2 * 10 * 1.380649e-23 * 300 / 0.45e-3 * (1 + (5.4e9 / (2 * 8 * 6e6)) ** 2) * 1.1)
        value = phase_noise_dbc(6e6, 5.4e9, 8, 0.45e-3, 10, 0.6e6, 300)
        self.assertAlmostEqual(value, expected, places=6)
        self.assertAlmostEqual(value, -121.93, delta=0.01)
        self.assertAlmostEqual(phase_noise_dbc(6e6, 5.4e9, 8, 0.9e-3, 10, 0.6e6, 300), value - 3.0103, delta=1e-3)
        self.assertAlmostEqual(phase_noise_dbc(6e6, 5.4e9, 16, 0.45e-3, 10, 0.6e6, 300), value - 6.0, delta=0.03)

    def test_array_of_offsets(self):
        offsets = numpy.array([1e5, 1e6, 6e6])
        values = phase_noise_dbc(offsets, 5.4e9, 8, 0.45e-3, 10, 0.6e6, 300)
        self.assertEqual(values.shape, (3,))
        self.assertAlmostEqual(values[2], phase_noise_dbc(6e6, 5.4e9, 8, 0.45e-3, 10, 0.6e6, 300))
        self.assertTrue(numpy.all(numpy.diff(values) < 0))

    def test_bad_inputs(self):
        for arguments in ((0, 5.4e9, 8, 1e-3, 10, 0, 300), (6e6, 5.4e9, -8, 1e-3, 10, 0, 300),
                          (6e6, 5.4e9, 8, 1e-3, 0.5, 0, 300), (6e6, 5.4e9, 8, 1e-3, 10, -1, 300),
                          (6e6, 5.4e9, 8, float("nan"), 10, 0, 300)):
            with self.assertRaises(ValueError):
                phase_noise_dbc(*arguments)


class RootChoice(unittest.TestCase):
    """Two-ports built so that the needed change of g is -Y_ee, with two candidate roots."""

    @staticmethod
    def two_port(first, second):
        frequency = numpy.linspace(4.5e9, 6.5e9, 201)
        low, high = 5.0e9, 6.0e9
        imaginary = (frequency - low) * (frequency - high) / 1e18
        real = first + (second - first) * (frequency - low) / (high - low)
        admittance = numpy.zeros((len(frequency), 2, 2), complex)
        admittance[:, 0, 0] = 1e-3 + 1j * frequency * 1e-13
        admittance[:, 0, 1] = -0.05
        admittance[:, 1, 1] = -(real + 1j * imaginary)
        return frequency, admittance

    def test_the_compressed_root_in_either_place(self):
        frequency, admittance = self.two_port(-0.01, 0.02)
        self.assertAlmostEqual(tank.oscillation(frequency, admittance)["frequency"], 5.0e9, delta=1e6)
        frequency, admittance = self.two_port(0.02, -0.01)
        self.assertAlmostEqual(tank.oscillation(frequency, admittance)["frequency"], 6.0e9, delta=1e6)

    def test_the_least_compressed_of_two(self):
        frequency, admittance = self.two_port(-0.01, -0.03)
        self.assertAlmostEqual(tank.oscillation(frequency, admittance)["gstar"], 0.04, delta=1e-4)
        frequency, admittance = self.two_port(-0.03, -0.01)
        self.assertAlmostEqual(tank.oscillation(frequency, admittance)["frequency"], 6.0e9, delta=1e6)

    def test_no_root_within_the_transistor(self):
        frequency, admittance = self.two_port(0.01, -0.06)
        with self.assertRaises(tank.NoOscillation):
            tank.oscillation(frequency, admittance)


class DescribingFunction(unittest.TestCase):
    def test_bessel_ratio(self):
        # I0(1) = 1.2660659, I1(1) = 0.5651591 from tables
        self.assertAlmostEqual(tank.compression(1.0), 2 * 0.5651591 / 1.2660659, places=5)
        self.assertEqual(tank.compression(0.0), 1.0)
        self.assertAlmostEqual(tank.compression(100.0), 2 / 100 * (1 - 1 / 200), delta=1e-5)

    def test_amplitude_of_a_known_drive(self):
        thermal = BOLTZMANN * 300.0 / 1.602176634e-19
        current, resistance, drive = 2e-3, 5.0, 2.0
        gm = current / thermal
        junction = gm * tank.compression(drive)
        point = {"g0": gm / (1 + gm * resistance) / 2, "gstar": junction / (1 + junction * resistance) / 2,
                 "k": 0.2 + 0.05j}
        expected = drive * thermal * (1 + junction * resistance) / abs(point["k"])
        self.assertAlmostEqual(tank.describing_amplitude(point, current, 300.0) / expected, 1, delta=1e-4)
        point["g0"] = gm
        with self.assertRaises(ModelError):
            tank.describing_amplitude(point, current, 300.0)


class FlickerCorner(unittest.TestCase):
    def spectrum(self, corner):
        frequency = 10 ** numpy.arange(3, 7.01, 0.1)
        return frequency, numpy.sqrt(1e-16 * (1 + corner / frequency))

    def test_known_corner(self):
        frequency, density = self.spectrum(300e3)
        band = frequency[frequency <= 6e6]
        expected = 1e3 * ((1 + 300e3 / 1e3) / (1 + 300e3 / band[-1]) - 1)
        value = flicker.flicker_corner(frequency, density, 6e6)
        self.assertAlmostEqual(value, expected, delta=1)
        self.assertAlmostEqual(value / 300e3, 1, delta=0.07)

    def test_worst_side_either_way(self):
        self.assertEqual(flicker.worst_corner([1e5, 3e5]), 3e5)
        self.assertEqual(flicker.worst_corner([3e5, 1e5]), 3e5)
        with self.assertRaises(ModelError):
            flicker.worst_corner([1e5])


class Windows(unittest.TestCase):
    def wave(self, second_p, second_n):
        time = numpy.arange(0, 20e-9, 4e-12)
        omega = 2 * math.pi * 5.4e9
        tp = 1.3 + 0.3 * numpy.sin(omega * time) + second_p * numpy.cos(2 * omega * time)
        tn = 1.3 - 0.3 * numpy.sin(omega * time) + second_n * numpy.cos(2 * omega * time)
        return time, tp, tn

    def test_frequency_fundamental_and_crest(self):
        time, tp, tn = self.wave(0.0, 0.0)
        measured = amplitude.window(time, tp, tn, 10e-9, 20e-9)
        self.assertAlmostEqual(measured["frequency"] / 5.4e9, 1, delta=1e-5)
        self.assertAlmostEqual(measured["swing"], 0.3, delta=1e-4)
        self.assertAlmostEqual(measured["crest"], 0.3, delta=1e-4)

    def test_crest_of_the_larger_side_either_way(self):
        # a second harmonic of 0.03 V in cosine flattens the crest to 0.27 V
        for second_p, second_n in ((0.03, 0.0), (0.0, 0.03)):
            time, tp, tn = self.wave(second_p, second_n)
            measured = amplitude.window(time, tp, tn, 10e-9, 20e-9)
            self.assertAlmostEqual(measured["crest"], 0.3, delta=2e-4)
            self.assertAlmostEqual(measured["swing"], 0.3, delta=2e-4)
        time, tp, tn = self.wave(0.03, 0.03)
        self.assertAlmostEqual(amplitude.window(time, tp, tn, 10e-9, 20e-9)["crest"], 0.27, delta=2e-4)

    def test_still_and_dying_windows(self):
        time = numpy.arange(0, 20e-9, 4e-12)
        flat = numpy.full_like(time, 1.3)
        self.assertIsNone(amplitude.window(time, flat, flat, 10e-9, 20e-9)["frequency"])
        dying = 0.1 * numpy.exp(-time / 20e-9) * numpy.sin(2 * math.pi * 5.4e9 * time)
        self.assertIsNone(amplitude.window(time, 1.3 + dying, 1.3 - dying, 10e-9, 20e-9)["frequency"])
        steady = 0.1 * numpy.exp(-time / 200e-9) * numpy.sin(2 * math.pi * 5.4e9 * time)
        self.assertIsNotNone(amplitude.window(time, 1.3 + steady, 1.3 - steady, 10e-9, 20e-9)["frequency"])


class CurveAndSearch(unittest.TestCase):
    def test_fit_of_the_square_against_current(self):
        currents = [2.1e-3, 2.5e-3, 2.9e-3, 3.4e-3]
        coefficients = (-0.2, 120.0, 2000.0)
        exact = {"coefficients": coefficients, "low": 2.1e-3, "high": 3.4e-3}
        swings = [amplitude.amplitude_at(exact, current) for current in currents]
        fit, rms = amplitude.fit_square(currents, swings)
        for got, wanted in zip(fit["coefficients"], coefficients):
            self.assertAlmostEqual(got / wanted, 1, places=6)
        self.assertLess(rms, 1e-9)
        line, _ = amplitude.fit_square(currents[:2], swings[:2])
        self.assertEqual(line["coefficients"][2], 0.0)
        self.assertAlmostEqual(amplitude.amplitude_at(line, currents[1]), swings[1], places=9)
        with self.assertRaises(ModelError):
            amplitude.fit_square(currents[:1], swings[:1])
        with self.assertRaises(ModelError):
            amplitude.fit_square(currents, [0.3 - 2e4 * (current - 2.7e-3) ** 2 for current in currents])

    def test_curve_goes_on_along_its_tangent(self):
        # convex with its bottom below the lowest window, where a plain quadratic would rise again
        curve = {"coefficients": (0.25, -300.0, 1e5), "low": 2.0e-3, "high": 3.0e-3}
        square = lambda current: amplitude.amplitude_at(curve, current) ** 2
        self.assertAlmostEqual(square(2.5e-3), 0.125, places=12)
        self.assertAlmostEqual(square(1.9e-3), 0.04, places=12)
        self.assertEqual(amplitude.amplitude_at(curve, 1.0e-3), 0.0)
        self.assertAlmostEqual(square(3.1e-3), 0.28, places=12)
        values = [amplitude.amplitude_at(curve, current) for current in numpy.linspace(0, 5e-3, 101)]
        self.assertTrue(numpy.all(numpy.diff(values) >= 0))

    def test_search_finds_the_smallest_code_over_the_trip(self):
        generator = numpy.random.default_rng(5)
        for _ in range(200):
            curve = numpy.cumsum(generator.uniform(0.001, 0.01, 64))
            trip = generator.uniform(curve[0], curve[-1] * 1.2)
            reaching = [code for code in range(64) if curve[code] >= trip]
            expected = min(reaching[0], 63) if reaching else 63
            if expected == 0:
                expected = 1
            self.assertEqual(amplitude.search(lambda code: curve[code], trip), expected)

    def test_search_ends(self):
        self.assertEqual(amplitude.search(lambda code: 0.0, 0.3), 63)
        self.assertEqual(amplitude.search(lambda code: 1.0, 0.3), 1)
        self.assertEqual(amplitude.search(lambda code: 0.29 if code < 63 else 0.31, 0.3), 63)
        self.assertEqual(amplitude.search(lambda code: 0.29 if code < 62 else 0.31, 0.3), 62)

    def test_searches_side_by_side(self):
        generator = numpy.random.default_rng(11)
        for _ in range(100):
            curves = [numpy.cumsum(generator.uniform(0.001, 0.01, 64)) for _ in range(2)]
            trip = generator.uniform(0.01, 0.5)
            prepared, read = [], []

            def swing_at(curve, index):
                def at(code):
                    read.append((index, code))
                    return curve[code]
                return at

            codes = amplitude.search_together([swing_at(curve, index) for index, curve in enumerate(curves)], trip,
                                              lambda trials: prepared.append(list(trials)))
            self.assertEqual(codes, [amplitude.search(lambda code: curve[code], trip) for curve in curves])
            # each bit's trials are handed over before either curve is read at them
            self.assertEqual(len(prepared), 6)
            self.assertEqual(read, [(index, trials[index]) for trials in prepared for index in (0, 1)])

    def test_frequency_check_window_either_way(self):
        self.assertEqual(nearest_window([52, 42, 34, 26], 30), 34)
        self.assertEqual(nearest_window([26, 34, 42, 52], 30), 34)
        self.assertEqual(nearest_window([52, 42, 34, 26], 29), 26)
        self.assertEqual(nearest_window([26, 34, 42, 52], 29), 26)


class DetectorTrip(unittest.TestCase):
    """A detector that follows the swing after a pure delay, with a known trip level."""

    def record(self, trip, lag, late=False):
        frequency = 5.4e9
        time = numpy.arange(0, 380e-9, 10e-12)
        begin, top, end = 60e-9, 210e-9, 360e-9
        slope = 0.048 / 150e-9

        def swing(at):
            return 0.276 + slope * (numpy.clip(at - begin, 0, top - begin) - numpy.maximum(at - top, 0))

        sine = numpy.sin(2 * math.pi * frequency * time)
        tp = 1.34 + swing(time) * sine
        tn = 1.34 - swing(time) * sine
        detp = 0.3 + 0.9 * (swing(time - lag) - trip)
        detm = numpy.full_like(time, 0.3)
        cmp = numpy.where((time > 230e-9) & (time < 260e-9), 1.2, 0.0)
        if late:
            cmp = numpy.where(time > 50e-9, 1.2, 0.0)
        return time, tp, tn, detp, detm, cmp, frequency, (begin, top, end), (35e-9, 220e-9), 1.2

    def test_known_trip_and_lag(self):
        for trip, lag in ((0.304, 20e-9), (0.295, 12e-9), (0.31, 28e-9)):
            found, measured_lag = amplitude.detector_trip(*self.record(trip, lag))
            self.assertAlmostEqual(found, trip, delta=2e-4)
            self.assertAlmostEqual(measured_lag, lag, delta=0.5e-9)

    def test_comparator_that_trips_early_fails(self):
        with self.assertRaises(ModelError):
            amplitude.detector_trip(*self.record(0.304, 20e-9, late=True))

    def test_trip_beyond_the_ramp_fails(self):
        with self.assertRaises(ModelError):
            amplitude.detector_trip(*self.record(0.33, 20e-9))


class Bands(unittest.TestCase):
    def test_figures_of_a_known_curve(self):
        vtune = [0.15, 0.25, 0.35, 0.45]
        frequency = [5.30e9, 5.33e9, 5.38e9, 5.40e9]
        figures = bands.band_figures(vtune, frequency)
        self.assertEqual((figures["low"], figures["high"]), (5.30e9, 5.40e9))
        self.assertAlmostEqual(figures["span"], 100e6, delta=1)
        self.assertAlmostEqual(figures["kvco"], 100e6 / 0.3, delta=1)
        self.assertAlmostEqual(figures["kvco_peak"], 500e6, delta=1)

    def test_known_ends_and_overlap(self):
        # 5.0-5.3, 5.2-5.5, 5.4-5.7 GHz: each pair shares 100 of its 300 MHz
        covered = bands.coverage([(5.0e9, 5.3e9), (5.2e9, 5.5e9), (5.4e9, 5.7e9)])
        self.assertEqual((covered["low"], covered["high"]), (5.0e9, 5.7e9))
        self.assertAlmostEqual(covered["overlap_min_pct"], 100 / 3, places=6)
        self.assertEqual(covered["gap"], 0.0)

    def test_gap(self):
        covered = bands.coverage([(5.0e9, 5.3e9), (5.35e9, 5.6e9), (5.5e9, 5.9e9)])
        self.assertAlmostEqual(covered["overlap_min_pct"], -50e6 / 250e6 * 100, places=6)
        self.assertAlmostEqual(covered["gap"], 50e6, delta=1)
        self.assertEqual(covered["high"], 5.9e9)

    def test_bands_out_of_order(self):
        ordered = [(5.0e9, 5.3e9), (5.2e9, 5.5e9), (5.45e9, 5.8e9), (5.9e9, 6.1e9)]
        expected = bands.coverage(ordered)
        for shuffled in (ordered[::-1], [ordered[2], ordered[0], ordered[3], ordered[1]]):
            self.assertEqual(bands.coverage(shuffled), expected)
        self.assertAlmostEqual(expected["gap"], 100e6, delta=1)
        self.assertAlmostEqual(expected["overlap_min_pct"], -50.0, places=6)

    def test_narrower_band_of_unequal_spans_either_way(self):
        # 50 MHz shared by a 300 MHz and a 100 MHz band is half of the narrower one
        for pair in ([(5.0e9, 5.3e9), (5.25e9, 5.35e9)], [(5.0e9, 5.1e9), (5.05e9, 5.35e9)]):
            for order in (pair, pair[::-1]):
                self.assertAlmostEqual(bands.coverage(order)["overlap_min_pct"], 50.0, places=6)

    def test_garbled_or_empty_input_fails(self):
        for garbled in ([], [(5.0e9, 5.3e9)], [(5.3e9, 5.0e9), (5.2e9, 5.5e9)], [(5.0e9, 5.0e9), (5.2e9, 5.5e9)],
                        [(5.0e9, float("nan")), (5.2e9, 5.5e9)], [(5.0e9,), (5.2e9, 5.5e9)], [("x", 5.3e9), (5.2e9, 5.5e9)],
                        None):
            with self.assertRaises(ModelError, msg=repr(garbled)):
                bands.coverage(garbled)
        for vtune, frequency in (([], []), ([0.15], [5.3e9]), ([0.15, 0.25], [5.3e9]),
                                 ([0.15, 0.15], [5.3e9, 5.4e9]), ([0.25, 0.15], [5.3e9, 5.4e9]),
                                 ([0.15, 0.25], [5.3e9, float("inf")]), ([0.15, 0.25], [5.3e9, "x"]),
                                 ([0.15, 0.25], [0.0, 5.4e9]), (None, None)):
            with self.assertRaises(ModelError, msg=repr((vtune, frequency))):
                bands.band_figures(vtune, frequency)


class BadOutputs(unittest.TestCase):
    def test_nan_short_missing_and_empty_files(self):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        empty = os.path.join(folder, "empty.txt")
        open(empty, "w").close()
        text = os.path.join(folder, "text.txt")
        with open(text, "w") as handle:
            handle.write("4.5e9 1 0 4.5e9 x 0 4.5e9 1 0 4.5e9 1 0\n" * 3)
        for path in (os.path.join(CASES, "model_ac_nan.txt"), os.path.join(CASES, "model_ac_short.txt"),
                     empty, text, os.path.join(folder, "absent.txt")):
            with self.assertRaises(ModelError, msg=path):
                read_complex(path, 4)

    def test_failed_operating_point_and_missing_end_mark(self):
        with open(os.path.join(CASES, "model_op_failed.log")) as handle:
            log = handle.read()
        with self.assertRaises(ModelError):
            check_log(log, "model_op_failed.log")
        with self.assertRaises(ModelError):
            check_log(log + "\n" + DONE_MARK + "\n", "model_op_failed.log")
        check_log("Note: Starting dynamic gmin stepping\n" + DONE_MARK + "\n", "clean.log")
        with self.assertRaises(ModelError):
            check_log("Note: Starting dynamic gmin stepping\n", "cut.log")

    def test_small_signal_points_with_and_without_the_two_port(self):
        setup = types.SimpleNamespace(header="header.spice", netlist="cells.spice", vdd=1.4, vddd=1.2, band=5)
        points = [{"index": 0, "code": 26, "vtune": 0.7, "ac": False},
                  {"index": 1, "code": 63, "vtune": 0.7},
                  {"index": 2, "code": 30, "vtune": 0.15, "rf_noise": True, "lf_noise": True}]
        lines = decks.small_signal_deck(setup, "top.sp", "ccnf_vco_closed", "closed1_", points).splitlines()
        # the .op values of a two-port point come from the operating point that its first .ac keeps
        self.assertEqual(lines.count("op"), 1)
        self.assertEqual(sum(line.startswith("ac ") for line in lines), 4)
        self.assertEqual(sum(line.startswith("noise ") for line in lines), 3)
        self.assertIn(".options noopiter itl1=1000 keepopinfo", lines)
        for index in range(3):
            echo = next(number for number, line in enumerate(lines) if line.startswith(f'echo "closed1_{index} '))
            self.assertIn("let op_idd = -i(vdda)", lines[echo - 6:echo])
        first_ac = next(number for number, line in enumerate(lines) if line.startswith("ac "))
        self.assertTrue(lines[first_ac + 1].startswith("wrdata closed1_1_c.txt "))
        self.assertEqual(lines[first_ac + 2], "setplot previous")
        self.assertFalse(any("closed1_0_c.txt" in line for line in lines))
        self.assertFalse(any(line.startswith(("alter vb", ".nodeset")) for line in lines))
        # each point drops its plots before the next one
        self.assertEqual(lines.count("destroy all"), 3)
        self.assertEqual(lines[lines.index("* point 1: code 63, VTUNE 0.7000 V") - 2], "destroy all")
        self.assertIn("VB0 b0s 0 dc 1.2", lines)
        self.assertIn("VB1 b1s 0 dc 0", lines)

    def test_band_points_and_nodesets(self):
        setup = types.SimpleNamespace(header="header.spice", netlist="cells.spice", vdd=1.4, vddd=1.2, band=5)
        points = [{"index": 0, "code": 26, "vtune": 0.7, "band": 6},
                  {"index": 1, "code": 30, "vtune": 0.7, "band": 1, "ac": False}]
        lines = decks.small_signal_deck(setup, "top.sp", "ccnf_vco_closed", "bands1_", points,
                                        {"xvco.ep": 0.14, "xvco.tp": 1.3}).splitlines()
        # the first point's band is in the sources, and every point alters all three bits
        self.assertIn("VB0 b0s 0 dc 0", lines)
        self.assertIn("VB2 b2s 0 dc 1.2", lines)
        second = lines.index("* point 1: code 30, band 1, VTUNE 0.7000 V")
        self.assertEqual(lines[second + 8:second + 11], ["alter vb0 dc = 1.2", "alter vb1 dc = 0", "alter vb2 dc = 0"])
        self.assertIn(".nodeset v(xvco.ep)=0.14", lines)
        self.assertIn(".options itl1=1000 keepopinfo", lines)
        self.assertFalse(any("noopiter" in line for line in lines))
        with self.assertRaises(ModelError):
            decks.small_signal_deck(setup, "top.sp", "ccnf_vco_closed", "bands1_", [dict(points[0], band=8)])

    def test_ports_hold_two_ports_alone(self):
        setup = types.SimpleNamespace(header="header.spice", netlist="cells.spice", vdd=1.4, vddd=1.2, band=5)
        lines = decks.small_signal_deck(setup, "top.sp", "ccnf_vco_closed", "bands2_",
                                        [{"index": 0, "code": 26, "vtune": 0.7, "band": 0}], ports=True).splitlines()
        self.assertEqual(sum(line.startswith("sp lin ") for line in lines), 1)
        self.assertFalse(any(line.startswith(("ac ", "noise ")) for line in lines))
        self.assertIn("wrdata bands2_0_y.txt Y_1_1 Y_1_2 Y_2_1 Y_2_2", lines)
        for flag in ({"rf_noise": True}, {"lf_noise": True}, {"ac": False}, {"nodes": True}):
            with self.assertRaises(ModelError):
                decks.small_signal_deck(setup, "top.sp", "ccnf_vco_closed", "bands2_",
                                        [dict({"index": 0, "code": 26, "vtune": 0.7}, **flag)], ports=True)
        # noise alone, without an .op of its own
        lines = decks.small_signal_deck(setup, "top.sp", "ccnf_vco_closed", "bandnoise1_",
                                        [{"index": 0, "code": 26, "vtune": 0.7, "ac": False, "rf_noise": True}]).splitlines()
        self.assertFalse(any(line in ("op", "ac") or line.startswith(("ac ", "sp ")) for line in lines))
        self.assertEqual(sum(line.startswith("noise ") for line in lines), 1)

    def test_node_voltages_for_nodesets(self):
        output = "\n".join(["bands1_0 ep=0.14", f"bands1_0 {NODES_BEGIN}", "b0s = 1.2000000000e+00",
                            "xvco.ep = 1.3973539156e-01", "xvco.tp = 1.3398e+00", "vdda#branch = -6.9e-03",
                            "n.xvco.x1.nsg13_hv_nmos#gp = 1.0", f"bands1_0 {NODES_END}", "xvco.late = 9"])
        nodes = read_nodes(output, "bands1_0", "xvco.", "bands1.log")
        self.assertEqual(nodes, {"xvco.ep": 0.13973539156, "xvco.tp": 1.3398})
        for broken in (output.replace(NODES_END, "gone"), output.replace("1.3398e+00", "nan"),
                       output.replace("1.3398e+00", "x"), output.replace("xvco.", "xdut.")):
            with self.assertRaises(ModelError):
                read_nodes(broken, "bands1_0", "xvco.", "bands1.log")

    def test_loop_rewrite_needs_the_core_line(self):
        with open(os.path.join(ROOT, "circuit", "ccnf_vco.sp")) as handle:
            text = handle.read()
        name, rewritten = decks.loop_break_top(text, True)
        self.assertEqual(name, "ccnf_vco_open")
        self.assertIn("LSP LFP LSN LFN", rewritten)
        with self.assertRaises(ModelError):
            decks.loop_break_top(text.replace("LSP LSP LSN LSN", "LSP LSP LSN LFN"), False)

    def test_command_fails_without_its_corner_or_with_a_broken_header(self):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        finished = subprocess.run([sys.executable, "-m", "model"], cwd=ROOT, env=environment,
                                  capture_output=True, text=True)
        self.assertNotEqual(finished.returncode, 0)
        self.assertEqual(finished.stdout, "")
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        header = os.path.join(folder, "header.spice")
        with open(header, "w") as handle:
            handle.write("* not a header\n.lib /nonexistent/models.lib typical\n")
        netlist = os.path.join(folder, "cells.spice")
        open(netlist, "w").close()
        environment.update(SIGNOFF_DIR=folder, SIGNOFF_HEADER=header, SIGNOFF_NETLIST=netlist, SIGNOFF_SEED="",
                           SIGNOFF_CORNER="tt", SIGNOFF_TEMP="27", SIGNOFF_VDD="1.4", SIGNOFF_VDDD="1.2")
        finished = subprocess.run([sys.executable, "-m", "model"], cwd=ROOT, env=environment,
                                  capture_output=True, text=True)
        self.assertNotEqual(finished.returncode, 0)
        self.assertNotIn(" = ", finished.stdout)


if __name__ == "__main__":
    unittest.main()
