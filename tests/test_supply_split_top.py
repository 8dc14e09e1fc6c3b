"""Tests of the generator of the sense-source copy of the top level."""
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import supply_split_top  # noqa: E402

TOY_TOP = """* toy top level
.subckt ccnf_vco VDDA VSS
+ OUT
XL VDDA MID VSS load    ; upper resistor
XS MID VSS sink
XW MID VSS cparasitic c=1f
.ends ccnf_vco
"""
TOY_PORTS = {"load": ["VDDA", "OUT", "VSS"], "sink": ["IN", "VSS"]}
TOY_SENSED = {"load": ["VDDA"], "sink": ["VSS"]}


class SplitTop(unittest.TestCase):
    def test_committed_copy_matches_the_top_level(self):
        with open(os.path.join(ROOT, "benches", "supply_split_top.sp")) as handle:
            committed = handle.read()
        self.assertEqual(committed, supply_split_top.generate(os.path.join(ROOT, "circuit")),
                         "benches/supply_split_top.sp is stale: rerun benches/supply_split_top.py")

    def test_sense_sources_read_known_currents(self):
        text = supply_split_top.split_top(TOY_TOP, TOY_PORTS, TOY_SENSED)
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        deck = os.path.join(folder, "toy.sp")
        with open(deck, "w") as handle:
            handle.write("toy split\n" + text + """
.subckt load VDDA OUT VSS
R1 VDDA OUT 1k
.ends
.subckt sink IN VSS
R1 IN VSS 3k
.ends
.subckt cparasitic a b c=1f
C1 a b {c}
.ends
V1 vdda 0 1
XT vdda 0 out ccnf_vco_split
.control
op
print i(v.xt.vxl_vdda) i(v.xt.vxs_vss)
.endc
.end
""")
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                                env=dict(os.environ, OMP_NUM_THREADS="1"))
        values = {}
        for line in result.stdout.splitlines():
            words = line.split()
            if len(words) == 3 and words[1] == "=":
                values[words[0]] = float(words[2])
        self.assertAlmostEqual(values["i(v.xt.vxl_vdda)"], 0.25e-3, delta=1e-9)
        self.assertAlmostEqual(values["i(v.xt.vxs_vss)"], -0.25e-3, delta=1e-9)

    def test_comment_and_continuation_survive(self):
        text = supply_split_top.split_top(TOY_TOP, TOY_PORTS, TOY_SENSED)
        self.assertIn(".subckt ccnf_vco_split VDDA VSS OUT", text)
        self.assertIn("XL VDDA_XL MID VSS load    ; upper resistor", text)
        self.assertIn("XS MID VSS_XS sink", text)

    def test_supply_pin_without_sense_fails(self):
        with self.assertRaisesRegex(supply_split_top.SplitError, "XL pin VDDA"):
            supply_split_top.split_top(TOY_TOP, TOY_PORTS, {"sink": ["VSS"]})

    def test_foreign_device_on_a_supply_fails(self):
        top = TOY_TOP.replace("XW MID VSS", "XW VDDA VSS")
        with self.assertRaisesRegex(supply_split_top.SplitError, "no block of circuit"):
            supply_split_top.split_top(top, TOY_PORTS, TOY_SENSED)

    def test_device_of_the_top_level_on_a_supply_fails(self):
        top = TOY_TOP.replace("XW MID VSS", "R9 VDDA VSS 1k\nXW MID VSS")
        with self.assertRaisesRegex(supply_split_top.SplitError, "device R9"):
            supply_split_top.split_top(top, TOY_PORTS, TOY_SENSED)

    def test_garbled_top_fails(self):
        with self.assertRaisesRegex(supply_split_top.SplitError, "no .ends"):
            supply_split_top.split_top(TOY_TOP.replace(".ends ccnf_vco", ""), TOY_PORTS, TOY_SENSED)
        with self.assertRaisesRegex(supply_split_top.SplitError, "has 2 nodes"):
            supply_split_top.split_top(TOY_TOP, {"load": TOY_PORTS["load"], "sink": ["IN", "VSS", "X"]},
                                       TOY_SENSED)
        with self.assertRaisesRegex(supply_split_top.SplitError, "no subcircuit"):
            supply_split_top.split_top("* empty\n", TOY_PORTS, TOY_SENSED)


if __name__ == "__main__":
    unittest.main()
