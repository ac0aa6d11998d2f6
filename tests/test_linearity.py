# ==============================================================================
# test_linearity.py  Tests of the INL measure and the linearity bench
# ==============================================================================
import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

from measure import linearity
from model import extract

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")

# 256 steps from -0.25 to +0.25 V, as the bench takes them
INPUTS = [0.5 * (index / 255 - 0.5) for index in range(256)]
LSB = 2.0 / 255


def line(gain=4.0, offset=0.01):
    return [offset - gain * value for value in INPUTS]


def bowed(height, gain=4.0):
    """A line with a parabola on it that is zero at the ends and height at the centre."""
    return [output + height * (1 - (value / 0.25) ** 2) for value, output in zip(INPUTS, line(gain, 0.0))]


def write(directory, name, text):
    path = os.path.join(directory, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


class EndPointInl(unittest.TestCase):
    def test_straight_line(self):
        inl, lsb = linearity.end_point_inl(INPUTS, line())
        self.assertAlmostEqual(lsb, LSB * 1.0, delta=1e-12)
        self.assertLess(max(map(abs, inl)), 1e-9)

    def test_bow_known_answer(self):
        # 10 mV at the centre on a 2 V span of 255 steps is 1.275 LSB
        inl, _ = linearity.end_point_inl(INPUTS, bowed(0.01))
        self.assertAlmostEqual(linearity.worst(inl), 1.275, delta=1e-4)

    def test_bow_of_twice_the_height(self):
        single = linearity.worst(linearity.end_point_inl(INPUTS, bowed(0.01))[0])
        double = linearity.worst(linearity.end_point_inl(INPUTS, bowed(0.02))[0])
        self.assertAlmostEqual(double / single, 2.0, delta=1e-6)

    def test_sign_of_a_sagging_bow(self):
        inl, _ = linearity.end_point_inl(INPUTS, bowed(-0.01))
        self.assertAlmostEqual(linearity.worst(inl), -1.275, delta=1e-4)

    def test_lsb_follows_the_span(self):
        _, lsb = linearity.end_point_inl(INPUTS, line(gain=8.0))
        self.assertAlmostEqual(lsb, 2 * LSB, delta=1e-12)

    def test_unequal_peaks_in_both_orders(self):
        for first, second, answer in ((0.6, -0.9, -0.9), (-0.9, 0.6, -0.9), (0.9, -0.6, 0.9), (-0.6, 0.9, 0.9)):
            with self.subTest(first=first, second=second):
                outputs = line(offset=0.0)
                outputs[60] += first * LSB
                outputs[190] += second * LSB
                inl, _ = linearity.end_point_inl(INPUTS, outputs)
                self.assertAlmostEqual(linearity.worst(inl), answer, delta=1e-6)

    def test_flat_output(self):
        with self.assertRaises(ValueError):
            linearity.end_point_inl(INPUTS, [0.3] * len(INPUTS))


class Gain(unittest.TestCase):
    def test_known_answer(self):
        self.assertAlmostEqual(linearity.gain(INPUTS, line(gain=3.97)), 3.97, delta=1e-9)

    def test_twice_the_gain(self):
        self.assertAlmostEqual(linearity.gain(INPUTS, line(gain=7.94)), 7.94, delta=1e-9)

    def test_end_points_only(self):
        # a bow leaves the end-point slope alone
        self.assertAlmostEqual(linearity.gain(INPUTS, bowed(0.05)), 4.0, delta=1e-9)

    def test_sign(self):
        self.assertAlmostEqual(linearity.gain(INPUTS, line(gain=-4.0)), -4.0, delta=1e-9)


class Load(unittest.TestCase):
    def setUp(self):
        self.directory = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.directory)

    def load(self, text):
        return linearity.load(write(self.directory, "linearity.txt", text))

    def test_reads_pairs_and_skips_comments(self):
        inputs, outputs = self.load("# input_v output_v\n-0.25 1.0\n\n0.0 0.01\n0.25 -0.98\n")
        self.assertEqual(inputs, [-0.25, 0.0, 0.25])
        self.assertEqual(outputs, [1.0, 0.01, -0.98])

    def test_missing_file(self):
        with self.assertRaises(ValueError):
            linearity.load(os.path.join(self.directory, "absent.txt"))

    def test_garbled_number(self):
        with self.assertRaises(ValueError):
            self.load("-0.25 1.0\n0.0 0.0x1\n0.25 -0.98\n")

    def test_ragged_line(self):
        with self.assertRaises(ValueError):
            self.load("-0.25 1.0\n0.0 0.01 7\n0.25 -0.98\n")

    def test_not_finite(self):
        with self.assertRaises(ValueError):
            self.load("-0.25 1.0\n0.0 nan\n0.25 -0.98\n")

    def test_empty(self):
        with self.assertRaises(ValueError):
            self.load("# input_v output_v\n")

    def test_too_few_rows(self):
        with self.assertRaises(ValueError):
            self.load("-0.25 1.0\n0.25 -0.98\n")

    def test_input_not_rising(self):
        with self.assertRaises(ValueError):
            self.load("-0.25 1.0\n0.25 -0.98\n0.0 0.01\n")


class ReadCsv(unittest.TestCase):
    def setUp(self):
        self.directory = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.directory)

    def read(self, text):
        return linearity.read_csv(write(self.directory, "corner.csv", text))

    def test_round_trip(self):
        outputs = bowed(0.5 * LSB)
        inl, _ = linearity.end_point_inl(INPUTS, outputs)
        path = os.path.join(self.directory, "corner.csv")
        linearity.write_csv(path, INPUTS, outputs, inl)
        inputs, read_outputs, read_inl = linearity.read_csv(path)
        self.assertEqual(len(inputs), 256)
        self.assertAlmostEqual(read_outputs[0], outputs[0], places=8)
        self.assertAlmostEqual(max(read_inl), 0.5, places=4)

    def test_missing_file(self):
        with self.assertRaises(ValueError):
            linearity.read_csv(os.path.join(self.directory, "absent.csv"))

    def test_other_header(self):
        with self.assertRaises(ValueError):
            self.read("output_v,input_v,inl_lsb\n0,0,0\n1,1,0\n")

    def test_garbled_row(self):
        with self.assertRaises(ValueError):
            self.read("input_v,output_v,inl_lsb\n0,0,0\n1,1x,0\n")

    def test_short_row(self):
        with self.assertRaises(ValueError):
            self.read("input_v,output_v,inl_lsb\n0,0,0\n1,1\n")

    def test_one_row(self):
        with self.assertRaises(ValueError):
            self.read("input_v,output_v,inl_lsb\n0,0,0\n")


class Main(unittest.TestCase):
    def setUp(self):
        self.directory = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.directory)

    def run_main(self, *arguments):
        return subprocess.run([sys.executable, "-m", "measure.linearity", *arguments],
                              cwd=ROOT, capture_output=True, text=True)

    def test_figures_and_csv(self):
        text = "".join(f"{value:.12e} {output:.12e}\n" for value, output in zip(INPUTS, bowed(0.01)))
        source = write(self.directory, "linearity.txt", "# input_v output_v\n" + text)
        table = os.path.join(self.directory, "linearity.csv")
        result = self.run_main(source, "--csv", table)
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = dict(line.split(" = ") for line in result.stdout.splitlines())
        self.assertAlmostEqual(float(figures["inl_lsb"]), 1.275, delta=1e-4)
        self.assertAlmostEqual(float(figures["inl_pct"]), 0.5, delta=1e-4)
        self.assertAlmostEqual(float(figures["gain"]), 4.0, delta=1e-5)
        with open(table) as handle:
            rows = handle.read().splitlines()
        self.assertEqual(rows[0], "input_v,output_v,inl_lsb")
        self.assertEqual(len(rows), 257)
        self.assertAlmostEqual(float(rows[128].split(",")[2]), 1.275, delta=1e-3)

    def test_garbled_file_fails(self):
        source = write(self.directory, "linearity.txt", "-0.25 1.0\n0.0 x\n0.25 -0.98\n")
        table = os.path.join(self.directory, "linearity.csv")
        result = self.run_main(source, "--csv", table)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("inl_lsb", result.stdout)
        self.assertFalse(os.path.exists(table))

    def test_missing_file_fails(self):
        result = self.run_main(os.path.join(self.directory, "absent.txt"))
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("inl_lsb", result.stdout)


# ------------------------------------------------------------------------------
# The bench on the model, against the charge balance solved here
# ------------------------------------------------------------------------------
def transfer(points, level):
    segment = 0
    while segment < len(points) - 2 and level > points[segment + 1][0]:
        segment += 1
    (vod0, vid0), (vod1, vid1) = points[segment], points[segment + 1]
    return vid0 + (vid1 - vid0) * (level - vod0) / (vod1 - vod0)


def root(function, low=-4.0, high=4.0):
    """Root of a falling function by bisection."""
    for _ in range(200):
        middle = (low + high) / 2
        if function(middle) > 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def reference_outputs(path, inputs):
    """VOD change for each TESTP - TESTN step, from the two charge balances."""
    scalars = extract.read_parameters(path)
    points = scalars["transfer"]
    share_sig = 1 / (scalars["cs_cf_sig"] + 1 + scalars["cin_cf_sig"])
    share_ref = 1 / (scalars["cs_cf_ref"] + 1 + scalars["cin_cf_ref"])
    vod_az = root(lambda vod: -vod - transfer(points, vod))
    outputs = []
    for step in inputs:
        d_inp = lambda change: (scalars["cs_cf_ref"] * -step / 2 - change / 2) * share_ref
        d_inn = lambda change: (scalars["cs_cf_sig"] * step / 2 + change / 2) * share_sig
        outputs.append(root(lambda change: -vod_az + d_inp(change) - d_inn(change)
                            - transfer(points, vod_az + change)))
    return outputs


class Bench(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise RuntimeError(f"{tool} is not installed, so the linearity bench cannot run")
        cls.directory = tempfile.mkdtemp()
        cls.binary = os.path.join(cls.directory, "linearity_model.vvp")
        subprocess.run(["iverilog", "-g2012", "-o", cls.binary, "model/levra_channel.sv",
                        "benches/linearity_model.sv"], cwd=ROOT, check=True)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.directory)

    def test_bowed_transfer(self):
        parameters = os.path.join(CASES, "model_parameters_bow.txt")
        table = os.path.join(self.directory, "bow.txt")
        result = subprocess.run(["vvp", self.binary, f"+levra_params={parameters}", f"+linearity_out={table}"],
                                cwd=ROOT, capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        inputs, outputs = linearity.load(table)
        self.assertEqual(len(inputs), 256)
        self.assertAlmostEqual(inputs[0], -0.25, delta=1e-9)
        self.assertAlmostEqual(inputs[-1], 0.25, delta=1e-9)

        # The read is 2.5 us less half an edge after the step, and slew x tau
        # (1.15 V) is above every step, so each output is short of its charge
        # balance by exp(-2.4975 us / tau) of it.
        tau = extract.read_parameters(parameters)["tau"]
        share = 1 - math.exp(-2.4975e-6 / tau)
        expected = [share * output for output in reference_outputs(parameters, inputs)]
        self.assertLess(max(abs(got - want) for got, want in zip(outputs, expected)), 1e-6)
        got_inl = linearity.worst(linearity.end_point_inl(inputs, outputs)[0])
        want_inl = linearity.worst(linearity.end_point_inl(inputs, expected)[0])
        self.assertGreater(abs(want_inl), 0.1)
        self.assertAlmostEqual(got_inl, want_inl, delta=1e-3)
        self.assertAlmostEqual(linearity.gain(inputs, outputs), linearity.gain(inputs, expected), delta=1e-5)


if __name__ == "__main__":
    unittest.main()
