"""Known-answer tests of the Tian loop-gain and phase-margin measurement."""
import cmath
import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

import numpy

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import loop_margin  # noqa: E402

DECK = os.path.join(HERE, "cases", "two_pole_loop.sp")


def expected_margin(c2):
    """Margin of 100 * 10k/10.1k / ((1 + s/p1)(1 + s/p2)) by bisection on |T| = 1."""
    p1 = 1 / (100e3 * 15.9155e-12)
    p2 = 1 / (1e3 * c2)

    def gain(freq):
        s = 2j * math.pi * freq
        return 100 * 10e3 / 10.1e3 / ((1 + s / p1) * (1 + s / p2))

    low, high = 1e3, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(gain(middle)) > 1:
            low = middle
        else:
            high = middle
    return 180 + math.degrees(cmath.phase(gain(low)))


class TwoPoleLoop(unittest.TestCase):
    def run_deck(self, c2):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        deck = os.path.join(folder, "loop.sp")
        with open(DECK) as source, open(deck, "w") as target:
            target.write(source.read().replace("{c2}", repr(c2)))
        subprocess.run(["ngspice", "-b", deck], cwd=folder, check=True, capture_output=True)
        gains = loop_margin.tian_loop_gain(
            loop_margin.read_run(os.path.join(folder, "voltage_run.txt")),
            loop_margin.read_run(os.path.join(folder, "current_run.txt")))
        return gains, folder

    def test_low_frequency_gain_includes_loading(self):
        gains, _ = self.run_deck(1.59155e-9)
        self.assertAlmostEqual(abs(gains[0][1]), 100 * 10e3 / 10.1e3, delta=0.5)
        self.assertGreater(gains[0][1].real, 0)

    def test_margins_of_two_second_poles(self):
        # second pole at 100 kHz gives about 12 deg, at 10 MHz about 53 deg
        for c2 in (1.59155e-9, 15.9155e-12):
            gains, _ = self.run_deck(c2)
            margin, _ = loop_margin.phase_margin(gains)
            self.assertAlmostEqual(margin, expected_margin(c2), delta=1.0)

    def test_swapped_probe_runs_are_not_accepted(self):
        gains, folder = self.run_deck(15.9155e-12)
        swapped = loop_margin.tian_loop_gain(
            loop_margin.read_run(os.path.join(folder, "current_run.txt")),
            loop_margin.read_run(os.path.join(folder, "voltage_run.txt")))
        with self.assertRaises(loop_margin.MarginError):
            loop_margin.phase_margin(swapped)

    def test_garbled_and_missing_input_fail(self):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        short = os.path.join(folder, "short.txt")
        with open(short, "w") as handle:
            handle.write("1e3 1 0 1e3 1 0 1e3 1\n" * 3)
        text = os.path.join(folder, "text.txt")
        with open(text, "w") as handle:
            handle.write("1e3 1 0 1e3 nan 0 1e3 1 0\n" * 3)
        empty = os.path.join(folder, "empty.txt")
        open(empty, "w").close()
        for path in (short, text, empty, os.path.join(folder, "absent.txt")):
            with self.assertRaises(loop_margin.MarginError):
                loop_margin.read_run(path)
        script = os.path.join(HERE, "..", "benches", "loop_margin.py")
        shutil.copy(empty, os.path.join(folder, "loop_a_voltage.txt"))
        for arguments in ([folder], [os.path.join(folder, "absent")]):
            code = subprocess.run([sys.executable, script] + arguments, capture_output=True).returncode
            self.assertNotEqual(code, 0)


class ToneLoopGain(unittest.TestCase):
    """Synthetic tone windows whose probe responses follow known Tv and Ti."""

    @staticmethod
    def tv(freq):
        return 40 / ((1 + 1j * freq / 1e6) * (1 + 1j * freq / 60e6))

    @staticmethod
    def ti(freq):
        return 300 / (1 + 1j * freq / 5e6)

    def record(self):
        time = numpy.arange(0, 400e-9, 5e-12)
        vb = numpy.zeros_like(time)
        va = numpy.zeros_like(time)
        ia = numpy.zeros_like(time)
        injected = numpy.zeros_like(time)
        voltage = (time > 50e-9) & (time < 200e-9)
        current = (time > 200e-9) & (time < 350e-9)
        for tone in loop_margin.TONES_HZ:
            wave = numpy.exp(2j * numpy.pi * tone * time)
            vb += numpy.where(voltage, 1e-3 * wave.imag, 0)
            va += numpy.where(voltage, (-self.tv(tone) * 1e-3 * wave).imag, 0)
            share = self.ti(tone) / (1 + self.ti(tone))
            injected += numpy.where(current, 0.2e-6 * wave.imag, 0)
            ia += numpy.where(current, (share * 0.2e-6 * wave).imag, 0)
        return time, va, vb, ia, injected

    def test_known_gain_at_each_tone(self):
        time, va, vb, ia, injected = self.record()
        gains = loop_margin.tone_loop_gain(time, va, vb, ia, injected, 200e-9, 350e-9)
        for tone, gain in gains:
            tv, ti = self.tv(tone), self.ti(tone)
            expected = (tv * ti - 1) / (tv + ti + 2)
            self.assertLess(abs(gain - expected) / abs(expected), 0.01, f"{tone:g} Hz")
        exact = [(tone, (self.tv(tone) * self.ti(tone) - 1) / (self.tv(tone) + self.ti(tone) + 2))
                 for tone in loop_margin.TONES_HZ]
        self.assertAlmostEqual(loop_margin.phase_margin(gains)[0], loop_margin.phase_margin(exact)[0],
                               delta=0.5)

    def test_swapped_windows_give_another_answer(self):
        time, va, vb, ia, injected = self.record()
        right = loop_margin.tone_loop_gain(time, va, vb, ia, injected, 200e-9, 350e-9)
        with self.assertRaises(loop_margin.MarginError):
            loop_margin.tone_loop_gain(time, va, vb, ia, injected, 350e-9, 200e-9)
        wrong = loop_margin.tone_loop_gain(time, vb, va, ia, injected, 200e-9, 350e-9)
        self.assertGreater(abs(wrong[0][1] - right[0][1]), 0.5 * abs(right[0][1]))

    def test_repeated_breakpoint_is_read_and_backward_time_fails(self):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        time = numpy.arange(200) * 1e-9
        time = numpy.insert(time, 100, time[100])
        values = numpy.sin(time * 1e7)
        table = numpy.column_stack([column for _ in range(8) for column in (time, values)])
        path = os.path.join(folder, "tran.txt")
        numpy.savetxt(path, table)
        read, columns = loop_margin.read_tran(path, [str(index) for index in range(8)])
        self.assertEqual(read.size, 200)
        self.assertTrue(numpy.all(numpy.diff(read) > 0))
        table[50, 0::2] = table[40, 0]
        numpy.savetxt(path, table)
        with self.assertRaises(loop_margin.MarginError):
            loop_margin.read_tran(path, [str(index) for index in range(8)])


class Settling(unittest.TestCase):
    """First-order steps under the tank's ripple, stepped at 100 ns."""

    @staticmethod
    def record(step, tau, wobble=0.0):
        time = numpy.arange(80001) * 5e-12
        tank = numpy.sin(2 * numpy.pi * 5.4e9 * time)
        after = numpy.clip(time - 100e-9, 0, None)
        base = 0.98 + step * (1 - numpy.exp(-after / tau))
        base += 3e-3 * tank + 1e-3 * numpy.cos(2 * numpy.pi * 10.8e9 * time)
        base += wobble * numpy.sin(2 * numpy.pi * 23e6 * time)
        return time, base, tank

    def settle(self, step, tau, wobble=0.0):
        time, base, tank = self.record(step, tau, wobble)
        return loop_margin.settling_time(time, base, tank, 100e-9, (60e-9, 100e-9), (370e-9, 400e-9))

    def test_first_order_step(self):
        settle, size = self.settle(2e-3, 15e-9)
        self.assertAlmostEqual(settle * 1e9, 15 * math.log(100), delta=0.5)
        self.assertAlmostEqual(size * 1e3, 2.0, delta=0.01)

    def test_step_down(self):
        settle, size = self.settle(-2e-3, 10e-9)
        self.assertAlmostEqual(settle * 1e9, 10 * math.log(100), delta=0.5)
        self.assertAlmostEqual(size * 1e3, -2.0, delta=0.01)

    def test_step_that_never_settles_fails(self):
        with self.assertRaises(loop_margin.MarginError):
            self.settle(2e-3, 150e-9)

    def test_step_lost_in_ripple_fails(self):
        settle, _ = self.settle(20e-3, 15e-9, wobble=50e-6)
        self.assertAlmostEqual(settle * 1e9, 15 * math.log(100), delta=1.5)
        with self.assertRaises(loop_margin.MarginError):
            self.settle(0.5e-3, 15e-9, wobble=50e-6)

    def test_no_step_after_the_edge_fails(self):
        time, base, tank = self.record(2e-3, 15e-9)
        with self.assertRaises(loop_margin.MarginError):
            loop_margin.settling_time(time, base, tank, 200e-9, (60e-9, 100e-9), (370e-9, 400e-9))

    def test_garbled_transient_fails_without_figures(self):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        deck = os.path.join(folder, "loop.sp")
        with open(DECK) as source, open(deck, "w") as target:
            target.write(source.read().replace("{c2}", "15.9155e-12"))
        subprocess.run(["ngspice", "-b", deck], cwd=folder, check=True, capture_output=True)
        shutil.move(os.path.join(folder, "voltage_run.txt"), os.path.join(folder, "loop_a_voltage.txt"))
        shutil.move(os.path.join(folder, "current_run.txt"), os.path.join(folder, "loop_a_current.txt"))
        time, base, tank = self.record(2e-3, 15e-9)
        table = numpy.column_stack([column for _ in range(8) for column in (time, base)])
        path = os.path.join(folder, "tran_loop.txt")
        numpy.savetxt(path, table[:, :-1])
        with open(path, "a") as handle:
            handle.write("1e-9 garbled\n")
        script = os.path.join(HERE, "..", "benches", "loop_margin.py")
        run = subprocess.run([sys.executable, script, folder], capture_output=True, text=True)
        self.assertNotEqual(run.returncode, 0)
        self.assertNotIn("loop_settling_ns", run.stdout)
        with self.assertRaises(loop_margin.MarginError):
            loop_margin.read_tran(path, [str(index) for index in range(8)])


if __name__ == "__main__":
    unittest.main()
