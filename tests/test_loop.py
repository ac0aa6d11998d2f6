# ==============================================================================
# test_loop.py  Tests of the phase-margin search
# ==============================================================================
import cmath
import math
import os
import subprocess
import sys
import tempfile
import unittest

from measure import loop

CASES = os.path.join(os.path.dirname(__file__), "cases")

# 20 points a decade from 1 Hz to 1 GHz, as the stability bench sweeps
FREQUENCY = [10 ** (index / 20) for index in range(181)]


def two_pole(gain, first, second, sign=1):
    return [sign * gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second)) for frequency in FREQUENCY]


def two_pole_answer(gain, first, second):
    """Phase margin and unity-gain frequency, solved from |T| = 1 as a quadratic in f squared."""
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - gain ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second)), unity


def piecewise(x, points):
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 <= x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    raise ValueError(x)


def notch(first_phase, second_phase):
    """A loop that falls through unity at 10^(10/3) Hz and rises back through it at 10 MHz.

    Gain in dB and phase are straight lines in log frequency between grid points,
    so the interpolated phase at each crossing is exact: first_phase at the
    first, second_phase at the second.
    """
    magnitude = [(0, 40), (5, -20), (9, 20)]
    phase = [(0, 0), (4, first_phase * 6 / 5), (7, second_phase), (9, second_phase)]
    gain = []
    for frequency in FREQUENCY:
        x = math.log10(frequency)
        gain.append(cmath.rect(10 ** (piecewise(x, magnitude) / 20), math.radians(piecewise(x, phase))))
    return gain


def write_wrdata(path, vectors):
    with open(path, "w") as handle:
        for index, frequency in enumerate(FREQUENCY):
            handle.write("".join(f" {frequency:.10e} {vector[index].real: .10e} {vector[index].imag: .10e}"
                                 for vector in vectors) + "\n")


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "measure.loop", *arguments], capture_output=True, text=True)


def figures(stdout):
    return {name: float(value) for name, value in (line.split(" = ") for line in stdout.splitlines())}


class Margin(unittest.TestCase):
    def test_two_pole_known_answer(self):
        for first, second in ((1e3, 1e6), (1e3, 2e6), (1e3, 5e5), (2e3, 1e6)):
            with self.subTest(first=first, second=second):
                expected, unity = two_pole_answer(1000, first, second)
                margin, ugf = loop.margin(FREQUENCY, two_pole(1000, first, second))
                self.assertAlmostEqual(margin, expected, delta=0.05)
                self.assertAlmostEqual(ugf / unity, 1, delta=0.002)

    def test_peak_is_dc_gain(self):
        peak_db, at_peak = loop.peak(two_pole(1000, 1e3, 1e6))
        self.assertAlmostEqual(peak_db, 60.0, delta=1e-3)
        self.assertGreater(at_peak.real, 0)

    def test_worst_crossing_in_both_orders(self):
        for first, second in ((-130, -145), (-145, -130)):
            with self.subTest(first=first, second=second):
                gain = notch(first, second)
                found = loop.crossings(FREQUENCY, gain)
                self.assertEqual(len(found), 2)
                self.assertAlmostEqual(found[0][0], 10 ** (10 / 3), delta=0.1)
                self.assertAlmostEqual(found[1][0], 1e7, delta=1)
                self.assertAlmostEqual(found[0][1], 180 + first, delta=1e-6)
                self.assertAlmostEqual(found[1][1], 180 + second, delta=1e-6)
                margin, ugf = loop.margin(FREQUENCY, gain)
                self.assertAlmostEqual(margin, 35.0, delta=1e-6)
                self.assertAlmostEqual(ugf, 10 ** (10 / 3), delta=0.1)

    def test_positive_feedback_has_no_margin(self):
        with self.assertRaises(ValueError):
            loop.margin(FREQUENCY, two_pole(1000, 1e3, 1e6, sign=-1))

    def test_no_crossing_has_no_margin(self):
        with self.assertRaises(ValueError):
            loop.margin(FREQUENCY, two_pole(0.5, 1e3, 1e6))

    def test_phase_unwraps_past_180(self):
        gain = two_pole(1000, 1e3, 1e6)
        gain = [point / (1 + 1j * frequency / 1e6) ** 2 for point, frequency in zip(gain, FREQUENCY)]
        phase = loop.phase_deg(gain)
        self.assertAlmostEqual(phase[-1], -360, delta=1.0)
        self.assertTrue(all(later < earlier for earlier, later in zip(phase, phase[1:])))


class CommandLine(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def path(self, name, *vectors):
        path = os.path.join(self.folder.name, name)
        write_wrdata(path, vectors)
        return path

    def test_ngspice_file_known_answer(self):
        done = run(f"gain={os.path.join(CASES, 'loop_two_pole.txt')}", "--loops", "dm", "cm")
        self.assertEqual(done.returncode, 0, done.stderr)
        printed = figures(done.stdout)
        self.assertAlmostEqual(printed["dc_loop_gain_dm_gain_db"], 60.0, delta=1e-3)
        self.assertAlmostEqual(printed["pm_dm_deg"], two_pole_answer(1000, 1e3, 1e6)[0], delta=0.05)
        self.assertAlmostEqual(printed["pm_cm_deg"], two_pole_answer(1000, 1e3, 2e6)[0], delta=0.05)
        self.assertAlmostEqual(printed["ugf_dm_gain_mhz"], two_pole_answer(1000, 1e3, 1e6)[1] / 1e6, delta=0.002)

    def test_worse_phase_in_both_orders(self):
        low = self.path("low.txt", two_pole(1000, 1e3, 1e6))
        high = self.path("high.txt", two_pole(1000, 1e3, 2e6))
        expected = two_pole_answer(1000, 1e3, 1e6)[0]
        for gain, az in ((low, high), (high, low)):
            with self.subTest(gain=os.path.basename(gain)):
                done = run(f"gain={gain}", f"az={az}", "--loops", "dm")
                self.assertEqual(done.returncode, 0, done.stderr)
                printed = figures(done.stdout)
                self.assertAlmostEqual(printed["pm_dm_deg"], expected, delta=0.05)
                self.assertEqual(min(printed["pm_dm_gain_deg"], printed["pm_dm_az_deg"]), printed["pm_dm_deg"])

    def test_positive_feedback_fails(self):
        good = self.path("good.txt", two_pole(1000, 1e3, 1e6), two_pole(1000, 1e3, 1e6))
        bad = self.path("bad.txt", two_pole(1000, 1e3, 1e6), two_pole(1000, 1e3, 1e6, sign=-1))
        done = run(f"gain={good}", f"az={bad}", "--loops", "dm", "cm")
        self.assertNotEqual(done.returncode, 0)
        printed = figures(done.stdout)
        self.assertNotIn("pm_cm_az_deg", printed)
        self.assertNotIn("pm_cm_deg", printed)
        self.assertIn("pm_dm_deg", printed)

    def test_no_crossing_fails(self):
        flat = self.path("flat.txt", two_pole(0.5, 1e3, 1e6))
        done = run(f"gain={flat}", "--loops", "dm")
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("pm_dm_deg", figures(done.stdout))

    def test_bad_files_fail(self):
        for name in ("loop_missing.txt", "loop_garbled.txt", "loop_truncated.txt"):
            with self.subTest(name=name):
                done = run(f"gain={os.path.join(CASES, 'loop_two_pole.txt')}", f"az={os.path.join(CASES, name)}",
                           "--loops", "dm", "cm")
                self.assertNotEqual(done.returncode, 0)
                printed = figures(done.stdout)
                self.assertNotIn("pm_dm_deg", printed)
                self.assertNotIn("pm_cm_deg", printed)
                self.assertIn("error", done.stderr)

    def test_wrong_vector_count_fails(self):
        done = run(f"gain={os.path.join(CASES, 'loop_two_pole.txt')}", "--loops", "dm")
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")


if __name__ == "__main__":
    unittest.main()
