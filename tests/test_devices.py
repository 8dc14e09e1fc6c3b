"""Netlist rules of the macro's own circuits: no lv MOS, and no m= on an own subcircuit."""
import glob
import os
import re
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CIRCUITS = sorted(glob.glob(os.path.join(ROOT, "circuit", "*.sp")))
LV_MOS = re.compile(r"\bsg13_lv_(nmos|pmos)\b", re.I)


def instances(path):
    """(line number, joined instance line) of each X line, continuation lines folded in."""
    lines = []
    with open(path) as handle:
        for number, raw in enumerate(handle, 1):
            text = raw.split(";")[0].rstrip()
            if text.startswith("+") and lines:
                lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
            elif text and not text.startswith("*"):
                lines.append((number, text))
    return [(number, text) for number, text in lines if text[0] in "xX"]


def own_subcircuits():
    names = set()
    for path in CIRCUITS:
        with open(path) as handle:
            names.update(match.lower() for match in re.findall(r"(?im)^\.subckt\s+(\S+)", handle.read()))
    return names


class DeviceRules(unittest.TestCase):
    def test_circuits_exist(self):
        self.assertGreaterEqual(len(CIRCUITS), 9)

    def test_no_lv_mos(self):
        found = [f"{os.path.basename(path)}:{number}" for path in CIRCUITS
                 for number, text in instances(path) if LV_MOS.search(text)]
        self.assertEqual(found, [], "lv MOS in circuit/")

    def test_no_multiplier_on_own_subcircuits(self):
        own = own_subcircuits()
        found = []
        for path in CIRCUITS:
            for number, text in instances(path):
                words = [word for word in text.split() if "=" not in word]
                if words[-1].lower() in own and re.search(r"(?i)\bm\s*=", text):
                    found.append(f"{os.path.basename(path)}:{number}")
        self.assertEqual(found, [], "m= on an own subcircuit")

    def test_the_rules_see_a_planted_line(self):
        lines = "XM1 d g s b sg13_lv_nmos w=1u l=0.13u\nXA a b vco_core m=2\n"
        path = os.path.join(ROOT, "build", "planted_rules.sp")
        os.makedirs(os.path.dirname(path), exist_ok=True)
        with open(path, "w") as handle:
            handle.write(lines)
        self.addCleanup(os.remove, path)
        found = instances(path)
        self.assertTrue(LV_MOS.search(found[0][1]))
        self.assertTrue(re.search(r"(?i)\bm\s*=", found[1][1]))


if __name__ == "__main__":
    unittest.main()
