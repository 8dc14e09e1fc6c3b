"""Known answers for the measurement scripts in benches/measure, run in ngspice on made-up signals."""
import os
import re
import subprocess
import tempfile
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

# A 5.5 GHz sine of 300 mV peak on 1.2 V, a collector-like and an emitter-like wave in phase, and a
# code bus that shows 41 (101001) until 20 ns and 22 (010110) after, with 100 ps edges.
SIGNALS = """
VSINE sine 0 sin(1.2 0.3 5.5g)
VDIFF diff 0 sin(0 0.6 5.5g)
VC c 0 sin(1.4 0.2 5.5g)
VE e 0 sin(0.15 0.05 5.5g)
VB5 code5 0 pwl(0 1.2 20n 1.2 20.1n 0)
VB4 code4 0 pwl(0 0 20n 0 20.1n 1.2)
VB3 code3 0 pwl(0 1.2 20n 1.2 20.1n 0)
VB2 code2 0 pwl(0 0 20n 0 20.1n 1.2)
VB1 code1 0 pwl(0 0 20n 0 20.1n 1.2)
VB0 code0 0 pwl(0 1.2 20n 1.2 20.1n 0)
VDONE done 0 pwl(0 1.2 5n 1.2 5.1n 0 25n 0 25.1n 1.2)
"""


def run(calls):
    """Run the signals for 40 ns, then each control line of calls; return the exit code and output."""
    with tempfile.TemporaryDirectory() as folder:
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
        deck = os.path.join(folder, "known.sp")
        with open(deck, "w") as handle:
            handle.write("* known answers for the measurement scripts\n" + SIGNALS
                         + ".control\nset noaskquit\ntran 1p 40n 0 1p\n" + "\n".join(calls) + "\nquit 0\n.endc\n.end\n")
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=120,
                              env=dict(os.environ, SPICE_USERINIT_DIR=folder, OMP_NUM_THREADS="1"))
    return done.returncode, done.stdout + done.stderr


def value(output, name):
    found = re.findall(rf"(?m)^{name} = (\S+)$", output)
    if len(found) != 1:
        raise AssertionError(f"no single '{name} = ' line in:\n{output[-2000:]}")
    return float(found[0])


class Measures(unittest.TestCase):
    def measure(self, call, result, name):
        code, output = run([call, f'echo "{name} = ${result}"'.replace("$", "$&")])
        self.assertEqual(code, 0, output[-2000:])
        return value(output, name)

    def fails(self, call):
        code, output = run([call, 'echo "reached = 1"'])
        self.assertNotEqual(code, 0, output[-2000:])
        self.assertIn("error", output.lower())
        self.assertNotIn("reached = 1", output)

    # swing
    def test_swing_of_a_known_sine(self):
        self.assertAlmostEqual(self.measure("benches/measure/swing sine 10n 30n", "swing_mv", "swing"), 300, delta=0.5)

    def test_swing_keeps_the_deck_circuit(self):
        code, output = run(["benches/measure/swing sine 10n 30n", "alter vsine sin = [ 1.2 0.15 5.5g ]",
                            "tran 1p 40n 0 1p", "benches/measure/swing sine 10n 30n", 'echo "swing = $&swing_mv"'])
        self.assertEqual(code, 0, output[-2000:])
        self.assertAlmostEqual(value(output, "swing"), 150, delta=0.5)

    def test_swing_fails_on_a_missing_node(self):
        self.fails("benches/measure/swing nowhere 10n 30n")

    def test_swing_fails_on_a_window_past_the_run(self):
        self.fails("benches/measure/swing sine 10n 50n")

    def test_swing_fails_on_a_garbled_time(self):
        self.fails("benches/measure/swing sine ten 30n")

    def test_swing_fails_on_a_missing_argument(self):
        self.fails("benches/measure/swing sine 10n")

    # frequency
    def test_frequency_of_a_known_sine(self):
        self.assertAlmostEqual(self.measure("benches/measure/frequency diff 2n 30n 100", "frequency_ghz", "f"),
                               5.5, delta=0.0005)

    # Rising crossings of the sine fall on multiples of its period, 100 of them after 2.05 ns end at
    # 20.364 ns, and the falling ones half a period earlier. A window to 20.32 ns only fits the latter.
    def test_frequency_counts_rising_crossings(self):
        self.assertAlmostEqual(self.measure("benches/measure/frequency diff 2.05n 20.40n 100", "frequency_ghz", "f"),
                               5.5, delta=0.0005)
        self.fails("benches/measure/frequency diff 2.05n 20.32n 100")

    def test_frequency_fails_when_the_count_overruns_its_window(self):
        self.fails("benches/measure/frequency diff 2n 10n 100")

    def test_frequency_fails_on_a_missing_node(self):
        self.fails("benches/measure/frequency nowhere 2n 30n 100")

    def test_frequency_fails_on_a_garbled_count(self):
        self.fails("benches/measure/frequency diff 2n 30n many")

    # code
    def test_code_before_and_after_its_edge(self):
        self.assertEqual(self.measure("benches/measure/code code 19n 0.6", "code_value", "code"), 41)
        self.assertEqual(self.measure("benches/measure/code code 21n 0.6", "code_value", "code"), 22)

    def test_code_fails_on_a_missing_bus(self):
        self.fails("benches/measure/code bus 19n 0.6")

    def test_code_fails_on_a_read_past_the_run(self):
        self.fails("benches/measure/code code 41n 0.6")

    def test_logic_level_on_both_sides_of_an_edge(self):
        self.assertEqual(self.measure("benches/measure/logic_level done 4n 0.6", "logic_value", "level"), 1)
        self.assertEqual(self.measure("benches/measure/logic_level done 10n 0.6", "logic_value", "level"), 0)

    def test_logic_level_fails_on_a_missing_node(self):
        self.fails("benches/measure/logic_level nowhere 4n 0.6")

    # rise time: the first rising edge, not the earlier falling one
    def test_rise_time_takes_the_rising_edge(self):
        self.assertAlmostEqual(self.measure("benches/measure/rise_time done 0.6", "rise_at", "rise") * 1e9,
                               25.05, delta=0.01)

    def test_rise_time_fails_when_nothing_rises(self):
        self.fails("benches/measure/rise_time code5 0.6")

    # peak difference: VCE of a known collector and emitter, and its sign
    def test_peak_difference_of_known_waves(self):
        self.assertAlmostEqual(self.measure("benches/measure/peak_difference c e 10n 30n", "peak_v", "vce"),
                               1.40, delta=0.001)
        self.assertAlmostEqual(self.measure("benches/measure/peak_difference e c 10n 30n", "peak_v", "vce"),
                               -1.10, delta=0.001)

    def test_peak_difference_fails_on_a_missing_node(self):
        self.fails("benches/measure/peak_difference c nowhere 10n 30n")

    def test_peak_difference_fails_on_a_window_past_the_run(self):
        self.fails("benches/measure/peak_difference c e 10n 50n")


if __name__ == "__main__":
    unittest.main()
