# ==============================================================================
# test_model_bench.py  Model bench's deck writer and log reading
# ==============================================================================
import os
import sys
import tempfile
import unittest
from pathlib import Path

from model import bench


class Figure(unittest.TestCase):
    def test_known_value(self):
        log = "out_held            =  -2.009620e-06\ngain                =  3.97372e+00\n"
        self.assertAlmostEqual(bench.figure(log, "gain", "log"), 3.97372, places=6)
        self.assertAlmostEqual(bench.figure(log, "out_held", "log"), -2.00962e-06, places=12)

    def test_missing_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.figure("swing = 0.99\n", "gain", "log")

    def test_repeated_fails(self):
        # a transient run twice prints every measure twice
        with self.assertRaises(bench.BenchError):
            bench.figure("gain = 3.97\ngain = 3.96\n", "gain", "log")

    def test_garbled_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.figure("gain = 3.9x7\n", "gain", "log")


class Run(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def script(self, text, status=0):
        return [sys.executable, "-c", f"print({text!r}); raise SystemExit({status})"]

    def test_clean_log_returned(self):
        log = bench.run(self.script("gain = 3.97"), self.folder, "clean.log")
        self.assertIn("gain = 3.97", log)
        self.assertTrue((Path(self.folder) / "clean.log").is_file())

    def test_exit_status_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.run(self.script("gain = 3.97", 1), self.folder, "status.log")

    def test_error_lines_fail(self):
        for text in ["Error: unknown subckt: xdut", "doAnalyses: TRAN:  Timestep too small",
                     "meas tran out_read find failed!", "Error: Could not find include file x.sp"]:
            with self.subTest(text=text), self.assertRaises(bench.BenchError):
                bench.run(self.script(text), self.folder, "error.log")

    def test_error_figure_name_passes(self):
        log = bench.run(self.script("error_mv = 0.5"), self.folder, "figure.log")
        self.assertIn("error_mv", log)


class Compose(unittest.TestCase):
    def test_includes_written_out_and_header_last(self):
        folder = tempfile.mkdtemp()
        os.environ["SIGNOFF_CORNER"] = "tt"
        path = bench.compose(folder, "transfer", "benches/ota_transfer.sp", ["levra_tgate"],
                             "/run/header.spice", "/run/cells.spice")
        lines = path.read_text().splitlines()
        self.assertTrue(lines[0].startswith("* transfer at tt"))
        self.assertEqual(lines[-2:], [".include /run/header.spice", ".end"])
        self.assertIn(f".include {bench.ROOT / 'cells' / 'levra_tgate.sp'}", lines)
        self.assertIn(".include /run/cells.spice", lines)

        # the servo fixture and the cells that it includes are written out
        relative = [line for line in lines if line.startswith(".include") and not line.split()[1].startswith("/")]
        self.assertEqual(relative, [])
        self.assertTrue(any(line.startswith(".subckt levra_bias") for line in lines))
        self.assertEqual(sum(line.split()[:1] == [".end"] for line in lines), 1)

    def test_missing_deck_fails(self):
        os.environ["SIGNOFF_CORNER"] = "tt"
        with self.assertRaises(OSError):
            bench.compose(tempfile.mkdtemp(), "none", "benches/missing.sp", [], "h", "n")


if __name__ == "__main__":
    unittest.main()
