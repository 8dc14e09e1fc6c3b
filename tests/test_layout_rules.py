"""Known answers of layout/rule_check.py on small generated layouts."""
import json
import os
import subprocess
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CHECK = os.path.join(ROOT, "layout", "rule_check.py")
PYTHON = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python3"

WRITER = """
import json, sys
import klayout.db as db
layout = db.Layout()
cell = layout.create_cell("probe")
for layer, datatype, box in json.loads(sys.argv[2]):
    cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
layout.write(sys.argv[1])
"""

ACTIV, PSD, CONT = (1, 0), (14, 0), (6, 0)
METAL1, METAL2, TOPMETAL2 = (8, 0), (10, 0), (134, 0)


def tie(x, y):
    return [(*ACTIV, (x, y, x + 1, y + 1)), (*PSD, (x - 0.1, y - 0.1, x + 1.1, y + 1.1)),
            (*CONT, (x + 0.42, y + 0.42, x + 0.58, y + 0.58))]


def nplus(x, y):
    return [(*ACTIV, (x, y, x + 2, y + 0.5))]


def lines(layer, width, length, space):
    return [(*layer, (0, 100, width, 100 + length)),
            (*layer, (width + space, 100, 2 * width + space, 100 + length))]


def clean():
    shapes = tie(0, 0) + nplus(12, 0)
    shapes += lines(METAL1, 0.5, 5, 0.22)
    shapes += [(*METAL2, (b[0] + 10, b[1], b[2] + 10, b[3])) for _, _, b in lines(METAL2, 11, 12, 0.6)]
    shapes += [(*TOPMETAL2, (b[0] + 40, b[1], b[2] + 40, b[3])) for _, _, b in lines(TOPMETAL2, 6, 60, 5)]
    return shapes


class RuleCheck(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def write(self, shapes, name="probe.gds"):
        path = os.path.join(self.folder.name, name)
        subprocess.run([PYTHON, "-c", WRITER, path, json.dumps(shapes)], check=True)
        return path

    def check(self, path, cell="probe"):
        result = subprocess.run([PYTHON, CHECK, path, cell], capture_output=True, text=True)
        figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
        return result.returncode, {name: int(value) for name, value in figures.items()}

    def test_clean_layout_passes(self):
        code, figures = self.check(self.write(clean()))
        self.assertEqual(code, 0)
        self.assertEqual(figures, {"lu_b_violations": 0, "wide_spacing_violations": 0})

    def test_far_n_plus_area_fails_lu_b(self):
        code, figures = self.check(self.write(clean() + nplus(19, 30)))
        self.assertEqual(code, 0)
        self.assertEqual(figures["lu_b_violations"], 1)
        self.assertEqual(figures["wide_spacing_violations"], 0)

    def test_uncontacted_tie_does_not_count(self):
        shapes = [shape for shape in clean() if shape[:2] != CONT]
        self.assertEqual(self.check(self.write(shapes))[1]["lu_b_violations"], 1)

    def test_close_wide_lines_fail(self):
        for layer, width, length, space in ((METAL1, 0.5, 5, 0.2), (METAL2, 0.5, 5, 0.22),
                                            (METAL2, 11, 12, 0.5), (TOPMETAL2, 6, 60, 4.5)):
            with self.subTest(layer=layer, width=width):
                shapes = tie(0, 0) + [(*layer, (b[0] + 200, b[1], b[2] + 200, b[3]))
                                      for _, _, b in lines(layer, width, length, space)]
                code, figures = self.check(self.write(shapes))
                self.assertEqual(code, 0)
                self.assertGreater(figures["wide_spacing_violations"], 0)
                self.assertEqual(figures["lu_b_violations"], 0)

    def test_short_parallel_run_passes(self):
        shapes = tie(0, 0) + lines(METAL2, 0.5, 0.9, 0.22)
        self.assertEqual(self.check(self.write(shapes))[1]["wide_spacing_violations"], 0)

    def test_missing_gds_fails(self):
        code, figures = self.check(os.path.join(self.folder.name, "none.gds"))
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_unreadable_gds_fails(self):
        path = os.path.join(self.folder.name, "broken.gds")
        with open(path, "wb") as handle:
            handle.write(b"\x00\x06\x00\x02\x02\x58not a stream file")
        code, figures = self.check(path)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_missing_cell_fails(self):
        code, figures = self.check(self.write(clean()), cell="vco_core")
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})


if __name__ == "__main__":
    unittest.main()
