"""Tests of the merge of an extracted netlist's parallel transistor fingers."""
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, os.path.join(ROOT, "layout"))
import merge_fingers  # noqa: E402

TOY = """* toy, extracted
.subckt toy A B VDD VSS
X0 A B VSS rppd l=3.6u w=1u b=0
X1 VDD G A VDD sg13_hv_pmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=1u pre_layout=0
X2 A G VDD VDD sg13_hv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
X3 A VSS cap_cmim l=10u w=10u
X4 VDD G A VDD sg13_hv_pmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
X5 B G VDD VDD sg13_hv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
C0 A VSS 1f
.ends toy
"""


class MergeFingers(unittest.TestCase):
    def test_parallel_fingers_become_one_device(self):
        text, fingers, devices = merge_fingers.merge(TOY)
        self.assertEqual((fingers, devices), (4, 2))
        lines = text.splitlines()
        mos = [line for line in lines if "sg13_hv_pmos" in line]
        self.assertEqual(len(mos), 2)
        # X1, X2 and X4 share A, G, VDD and VDD: the one on A's side takes A's diffusion as ad
        first = mos[0].split()
        self.assertEqual(first[:6], ["X1", "A", "G", "VDD", "VDD", "sg13_hv_pmos"])
        params = dict(word.split("=") for word in first[6:])
        self.assertEqual(params["ng"], "3")
        self.assertAlmostEqual(float(params["w"]), 15e-6)
        self.assertAlmostEqual(float(params["ad"]), 1.7e-12 + 0.95e-12 + 0.95e-12)
        self.assertAlmostEqual(float(params["as"]), 0.95e-12 + 0.95e-12 + 1.7e-12)
        self.assertAlmostEqual(float(params["pd"]), 10.68e-6 + 5.38e-6 + 5.38e-6)
        self.assertEqual(params["l"], "1u")
        self.assertEqual(params["pre_layout"], "0")
        self.assertTrue(mos[1].startswith("X5 B G VDD VDD sg13_hv_pmos w=5e-06 l=1u ng=1"))

    def test_every_other_line_stays(self):
        text, _, _ = merge_fingers.merge(TOY)
        kept = [line for line in TOY.splitlines() if "sg13_hv_pmos" not in line]
        self.assertEqual([line for line in text.splitlines() if "sg13_hv_pmos" not in line], kept)
        self.assertLess(text.index("X1 "), text.index("X3 "))

    def test_a_device_of_several_fingers_is_refused(self):
        with self.assertRaises(merge_fingers.MergeError):
            merge_fingers.merge(TOY.replace("w=5u l=1u pre_layout=0\nX2", "w=5u l=1u ng=2 pre_layout=0\nX2"))

    def test_a_finger_without_its_diffusion_is_refused(self):
        with self.assertRaises(merge_fingers.MergeError):
            merge_fingers.merge(TOY.replace(" as=1.7p ps=10.68u", " ps=10.68u", 1))

    def test_a_netlist_without_transistors_fails(self):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        source = os.path.join(folder, "in.spice")
        with open(source, "w") as handle:
            handle.write("* no transistor\n.subckt r A B\nR1 A B 1k\n.ends r\n")
        result = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "merge_fingers.py"), source,
                                 os.path.join(folder, "out.spice")], capture_output=True, text=True)
        self.assertEqual(result.returncode, 1)
        self.assertIn("no kit transistor", result.stderr)
        self.assertFalse(os.path.exists(os.path.join(folder, "out.spice")))


if __name__ == "__main__":
    unittest.main()
