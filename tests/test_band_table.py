import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "doc"))

import band_table  # noqa: E402


def model_log(bands=range(8), corner_figures=True, low=5.2):
    lines = []
    for band in bands:
        lines += [f"band_index = {band}", f"band_f_low_ghz = {low + 0.1 * band}",
                  f"band_f_high_ghz = {low + 0.1 * band + 0.2}", "band_span_mhz = 200",
                  f"band_kvco_mhz_per_v = {150 + band}", "band_kvco_peak_mhz_per_v = 300",
                  f"band_code = {40 - band}", "band_phase_noise_dbc = -122.5"]
    if corner_figures:
        lines += ["coverage_low_ghz = 5.2", "coverage_high_ghz = 6.1", "overlap_min_pct = 50",
                  "coverage_gap_mhz = 0"]
    return "\n".join(lines) + "\n"


class BandTableTest(unittest.TestCase):
    def spec(self, logs):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        for corner, text in logs.items():
            os.makedirs(os.path.join(folder.name, "model", corner))
            with open(os.path.join(folder.name, "model", corner, "command.log"), "w") as handle:
                handle.write(text)
        return folder.name

    def test_every_band_and_corner(self):
        spec = self.spec({corner: model_log(low=5.0 + index) for index, corner in enumerate(band_table.CORNERS)})
        text = band_table.table(spec, "a test run")
        self.assertIn("| 0 | 5.000 | 5.200 | 200 | 150 | 300 | 40 | -122.5 |", text)
        self.assertIn("| 7 | 7.700 | 7.900 | 200 | 157 | 300 | 33 | -122.5 |", text)
        self.assertEqual(text.count("| band |"), 3)
        self.assertIn("Union of the bands 5.200 to 6.100 GHz", text)
        self.assertIn("a test run", text)

    def test_missing_corner_fails(self):
        spec = self.spec({"tt": model_log(), "slow": model_log()})
        with self.assertRaises(band_table.TableError):
            band_table.table(spec, "run")

    def test_band_missing_fails(self):
        spec = self.spec({corner: model_log(bands=range(7)) for corner in band_table.CORNERS})
        with self.assertRaises(band_table.TableError):
            band_table.table(spec, "run")

    def test_bands_out_of_order_fail(self):
        spec = self.spec({corner: model_log(bands=[1, 0, 2, 3, 4, 5, 6, 7]) for corner in band_table.CORNERS})
        with self.assertRaises(band_table.TableError):
            band_table.table(spec, "run")

    def test_garbled_value_fails(self):
        spec = self.spec({corner: model_log().replace("band_code = 40", "band_code = forty")
                          for corner in band_table.CORNERS})
        with self.assertRaises(band_table.TableError):
            band_table.table(spec, "run")

    def test_corner_figure_missing_fails(self):
        spec = self.spec({corner: model_log(corner_figures=False) for corner in band_table.CORNERS})
        with self.assertRaises(band_table.TableError):
            band_table.table(spec, "run")


if __name__ == "__main__":
    unittest.main()
