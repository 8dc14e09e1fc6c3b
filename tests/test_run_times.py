import contextlib
import io
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import run_times  # noqa: E402


def write_run(folder, start, end):
    """A run folder whose first file is written at minute START and its last at END."""
    os.makedirs(folder, exist_ok=True)
    for name, minute in (("run.sp", start), ("run.log", end)):
        path = os.path.join(folder, name)
        with open(path, "w") as handle:
            handle.write("x")
        os.utime(path, (minute * 60, minute * 60))


class RunTimes(unittest.TestCase):
    def setUp(self):
        self.top = tempfile.mkdtemp()

    def printed(self):
        out = io.StringIO()
        with contextlib.redirect_stdout(out):
            run_times.main([self.top])
        return out.getvalue()

    def test_span_of_each_run(self):
        write_run(f"{self.top}/spec/calibrate/tt", 100, 121.5)
        write_run(f"{self.top}/spec/calibrate/slow", 100, 125)
        text = self.printed()
        self.assertIn("| run | calibrate | 2 | 21.5 to 25.0 | 46.5 |", text)
        self.assertIn("summed over every run: 46.5 core-minutes", text)

    def test_faults_apart(self):
        write_run(f"{self.top}/spec/model/tt", 0, 4)
        write_run(f"{self.top}/faults/slip/run/spec/model/tt", 10, 13)
        text = self.printed()
        self.assertIn("| run | model | 1 | 4.0 to 4.0 | 4.0 |", text)
        self.assertIn("| fault | model | 1 | 3.0 to 3.0 | 3.0 |", text)

    def test_no_spec_folder_fails(self):
        with self.assertRaises(SystemExit):
            run_times.main([self.top])

    def test_empty_run_folder_fails(self):
        os.makedirs(f"{self.top}/spec/startup/tt")
        with self.assertRaises(SystemExit):
            self.printed()


if __name__ == "__main__":
    unittest.main()
