# ==============================================================================
# test_model_sv.py  Channel model testbench and parameter-file errors
# ==============================================================================
import math
import os
import re
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join("tests", "cases")


def compile_model(directory, name, *sources):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not installed, so the model cannot be checked")
    binary = os.path.join(directory, name + ".vvp")
    result = subprocess.run(["iverilog", "-g2012", "-o", binary, "model/levra_channel.sv", *sources],
                            cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0 or result.stderr.strip():
        raise RuntimeError(f"iverilog failed on {' '.join(sources)}:\n{result.stderr}")
    return binary


def run(binary, *plusargs):
    return subprocess.run(["vvp", binary, *plusargs], cwd=ROOT, capture_output=True, text=True)


def unsettled(step, tau=2.0e-7, slew=2.0e6, after=2.5e-6, update=1.0e-9):
    """What the model's output still lacks of a step, the read coming after the step.

    The output slews by slew x update a step until it is within
    slew x update / (1 - decay) of its target, then closes by decay a step.
    """
    decay = math.exp(-update / tau)
    near = slew * update / (1 - decay)
    slewing = max(step - near, 0.0) / (slew * update)
    return min(step, near) * decay ** (after / update - slewing)


class Model(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.directory = tempfile.mkdtemp()
        cls.testbench = compile_model(cls.directory, "levra_channel_tb", "tests/levra_channel_tb.sv")
        cls.bench = compile_model(cls.directory, "cds_gain_model", "benches/cds_gain_model.sv")

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.directory)

    def test_testbench_passes(self):
        result = run(self.testbench)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        count = re.search(r"^model testbench: (\d+) passed, (\d+) failed$", result.stdout, re.M)
        self.assertIsNotNone(count, result.stdout)
        self.assertGreaterEqual(int(count.group(1)), 18)
        self.assertEqual(int(count.group(2)), 0)

    def test_cds_gain_figures(self):
        # linear OTA of gain 500, Cs/Cf 4 and Cin/Cf 0.2345 a side:
        # VOD rises by 1 / (1 + 5.2345/500) V for the 0.25 V step
        result = run(self.bench, f"+levra_params={CASES}/model_parameters_linear.txt")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        lines = result.stdout.splitlines()
        self.assertEqual([line.split(" = ")[0] for line in lines],
                         ["out_held", "out_read", "in_held", "in_read", "gain"])
        figures = {name: float(value) for name, value in (line.split(" = ") for line in lines)}
        swing = 1 / (1 + 5.2345 / 500)
        swing -= unsettled(swing)
        self.assertAlmostEqual(figures["out_held"], 0.0, delta=1e-9)
        self.assertAlmostEqual(figures["out_read"], swing, delta=1e-6)
        self.assertAlmostEqual(figures["in_held"], 0.0, delta=1e-12)
        self.assertAlmostEqual(figures["in_read"], -0.25, delta=1e-12)
        self.assertAlmostEqual(figures["gain"], 4 * swing, delta=4e-6)

    def test_cds_gain_of_the_faulted_feedback(self):
        result = run(self.bench, f"+levra_params={CASES}/model_parameters_fault.txt")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        gain = float(re.search(r"^gain = (\S+)$", result.stdout, re.M).group(1))
        self.assertAlmostEqual(gain, 2.725193 - unsettled(2.725193 * 0.25) / 0.25, delta=1e-5)

    def test_bad_parameter_files_stop_the_run(self):
        for case in ("garbled", "unknown", "missing", "twice", "no_value", "short", "bare_transfer", "falling"):
            with self.subTest(case=case):
                result = run(self.bench, f"+levra_params={CASES}/model_parameters_{case}.txt")
                self.assertNotEqual(result.returncode, 0, result.stdout)
                self.assertIn("FATAL", result.stdout + result.stderr)
                self.assertNotIn("gain =", result.stdout)

    def test_missing_plusarg_stops_the_run(self):
        result = run(self.bench)
        self.assertNotEqual(result.returncode, 0, result.stdout)
        self.assertNotIn("gain =", result.stdout)

    def test_missing_file_stops_the_run(self):
        result = run(self.bench, f"+levra_params={CASES}/model_parameters_absent.txt")
        self.assertNotEqual(result.returncode, 0, result.stdout)
        self.assertNotIn("gain =", result.stdout)


if __name__ == "__main__":
    unittest.main()
