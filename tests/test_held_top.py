"""Tests of the generator of the top level with the comparator held in reset."""
import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import held_top  # noqa: E402
from supply_split_top import SplitError  # noqa: E402

TOY_TOP = """* toy top level
.subckt ccnf_vco A B VSS
XDET A B DP DM VSS detector    ; taps
XCMP DP DM S E C V D VSS strongarm
XW DP VSS cparasitic c=5f
.ends ccnf_vco
"""


class HeldTop(unittest.TestCase):
    def test_committed_copy_matches_the_top_level(self):
        with open(os.path.join(ROOT, "benches", "ccnf_vco_held.sp")) as handle:
            committed = handle.read()
        self.assertEqual(committed, held_top.generate(os.path.join(ROOT, "circuit")),
                         "benches/ccnf_vco_held.sp is stale: rerun benches/held_top.py")

    def test_only_the_comparator_changes(self):
        text = held_top.held_top(TOY_TOP)
        lines = text.splitlines()
        self.assertEqual(lines[0], ".subckt ccnf_vco_held A B VSS")
        self.assertIn("XDET A B DP DM VSS detector    ; taps", lines)
        self.assertIn("XW DP VSS cparasitic c=5f", lines)
        held = [line for line in lines if line.startswith("XCMP")]
        self.assertEqual(len(held), 1)
        self.assertTrue(held[0].startswith("XCMP DP DM S E C V D VSS strongarm_held"))
        self.assertIn(".subckt strongarm_held INP INM STROBE DETEN CMP VDDA VDDD VSS", lines)
        self.assertNotIn(" strongarm\n", text)

    def test_a_top_without_its_comparator_is_refused(self):
        with self.assertRaises(SplitError):
            held_top.held_top(TOY_TOP.replace("XCMP DP DM S E C V D VSS strongarm\n", ""))

    def test_a_comparator_with_other_pins_is_refused(self):
        with self.assertRaises(SplitError):
            held_top.held_top(TOY_TOP.replace("XCMP DP DM S E C V D VSS", "XCMP DP DM S E C VSS"))


if __name__ == "__main__":
    unittest.main()
