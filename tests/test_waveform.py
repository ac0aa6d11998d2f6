# ==============================================================================
# test_waveform.py  Tests of the waveform reader and settling time
# ==============================================================================
import math
import os
import subprocess
import sys
import tempfile
import unittest

from measure import waveform

CASES = os.path.join(os.path.dirname(__file__), "cases")


def exponential(tau, start=1e-6, stop=40e-6, step=1e-9, height=1.0, rising=True):
    time = [index * step for index in range(int(stop / step) + 1)]
    value = []
    for moment in time:
        part = 0.0 if moment < start else height * (1 - math.exp(-(moment - start) / tau))
        value.append(part if rising else height - part)
    return time, value


class SettleTime(unittest.TestCase):
    def test_exponential_known_answer(self):
        time, value = exponential(1e-6)
        expected = 1e-6 * math.log(1 / 1e-3)
        self.assertAlmostEqual(waveform.settle_time(time, value, 1e-6, 1e-3, final=1.0), expected, delta=0.005 * expected)

    def test_twice_the_time_constant(self):
        short = waveform.settle_time(*exponential(1e-6), 1e-6, 1e-3, final=1.0)
        long = waveform.settle_time(*exponential(2e-6), 1e-6, 1e-3, final=1.0)
        self.assertAlmostEqual(long / short, 2.0, delta=0.02)

    def test_falling_step(self):
        time, value = exponential(1e-6, rising=False)
        expected = 1e-6 * math.log(1 / 1e-3)
        self.assertAlmostEqual(waveform.settle_time(time, value, 1e-6, 1e-3, final=0.0), expected, delta=0.005 * expected)

    def test_start_is_subtracted(self):
        early = waveform.settle_time(*exponential(1e-6, start=1e-6), 1e-6, 1e-3, final=1.0)
        late = waveform.settle_time(*exponential(1e-6, start=5e-6), 5e-6, 1e-3, final=1.0)
        self.assertAlmostEqual(early, late, delta=0.01 * early)

    def test_last_excursion_wins_in_both_orders(self):
        time = [index * 1e-7 for index in range(101)]
        for first, second, answer in ((5e-3, 2e-3, 6.0e-6), (2e-3, 5e-3, 6.0e-6)):
            value = [0.0] * 101
            value[20], value[60] = first, second
            self.assertAlmostEqual(waveform.settle_time(time, value, 0.0, 1e-3), answer, delta=0.11e-6)

    def test_never_settled(self):
        time, value = exponential(1e-6, stop=4e-6)
        with self.assertRaises(ValueError):
            waveform.settle_time(time, value, 1e-6, 1e-3, final=1.0)

    def test_step_outside_record(self):
        time, value = exponential(1e-6)
        with self.assertRaises(ValueError):
            waveform.settle_time(time, value, 1.0, 1e-3)


def common_mode(tau=0.5e-6, height=0.2, step=2e-9, stop=31e-6, excursions=()):
    """Common-mode error decaying from height at the end of a 1 us ramp, with square bumps."""
    time = [index * step for index in range(int(round(stop / step)) + 1)]
    value = [height * math.exp(-(moment - 1e-6) / tau) if moment >= 1e-6 else height for moment in time]
    for begin, end, level in excursions:
        value = [level if begin <= moment <= end else part for moment, part in zip(time, value)]
    return time, value


class StartupWindow(unittest.TestCase):
    def settle(self, time, value):
        return waveform.settle_time(time, value, 1e-6, 0.03, final=0.0, stop=11e-6)

    def test_known_answer(self):
        for tau in (0.5e-6, 1e-6):
            with self.subTest(tau=tau):
                expected = tau * math.log(0.2 / 0.03)
                self.assertAlmostEqual(self.settle(*common_mode(tau)), expected, delta=2e-9)

    def test_negative_error(self):
        expected = 0.5e-6 * math.log(0.2 / 0.03)
        self.assertAlmostEqual(self.settle(*common_mode(height=-0.2)), expected, delta=2e-9)

    def test_window_end_honoured(self):
        clean = self.settle(*common_mode())
        late = common_mode(excursions=[(12e-6, 13e-6, 0.05)])
        self.assertAlmostEqual(self.settle(*late), clean, delta=1e-12)
        self.assertAlmostEqual(waveform.settle_time(*late, 1e-6, 0.03, final=0.0), 12e-6, delta=4e-9)

    def test_last_excursion_in_the_row_counts(self):
        time, value = common_mode(excursions=[(6e-6, 6.5e-6, -0.05)])
        self.assertAlmostEqual(self.settle(time, value), 5.5e-6, delta=4e-9)

    def test_never_outside_is_zero(self):
        self.assertEqual(self.settle(*common_mode(height=0.02)), 0.0)

    def test_never_settled(self):
        with self.assertRaises(ValueError):
            self.settle(*common_mode(tau=10e-6))
        with self.assertRaises(ValueError):
            self.settle(*common_mode(excursions=[(10.5e-6, 11.5e-6, 0.04)]))

    def test_window_past_record(self):
        with self.assertRaises(ValueError):
            self.settle(*common_mode(stop=10e-6))

    def test_command_line(self):
        time, value = common_mode(excursions=[(12e-6, 13e-6, 0.05)])
        with tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False) as handle:
            handle.writelines(f"{moment:.10e} {level:.10e}\n" for moment, level in zip(time, value))
        arguments = [sys.executable, "-m", "measure.waveform", handle.name, "--name", "settle_us", "--start", "1e-6",
                     "--stop", "11e-6", "--tolerance", "0.03", "--final", "0"]
        done = subprocess.run(arguments, capture_output=True, text=True)
        os.unlink(handle.name)
        self.assertEqual(done.returncode, 0, done.stderr)
        name, value = done.stdout.split(" = ")
        self.assertEqual(name, "settle_us")
        self.assertAlmostEqual(float(value), 0.5 * math.log(0.2 / 0.03), delta=0.002)

    def test_command_line_never_settled(self):
        time, value = common_mode(tau=10e-6)
        with tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False) as handle:
            handle.writelines(f"{moment:.10e} {level:.10e}\n" for moment, level in zip(time, value))
        done = subprocess.run([sys.executable, "-m", "measure.waveform", handle.name, "--name", "settle_us",
                               "--start", "1e-6", "--stop", "11e-6", "--tolerance", "0.03", "--final", "0"],
                              capture_output=True, text=True)
        os.unlink(handle.name)
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")

    def test_command_line_garbled(self):
        for name in ("wrdata_garbled.txt", "wrdata_missing.txt"):
            with self.subTest(name=name):
                done = subprocess.run([sys.executable, "-m", "measure.waveform", os.path.join(CASES, name),
                                       "--name", "settle_us", "--start", "0", "--stop", "1.5e-6",
                                       "--tolerance", "0.03", "--final", "0"], capture_output=True, text=True)
                self.assertNotEqual(done.returncode, 0)
                self.assertEqual(done.stdout, "")


class Load(unittest.TestCase):
    def test_two_vectors(self):
        with tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False) as handle:
            handle.write("0 1 0 -1\n1e-6 2 1e-6 -2\n")
        time, vectors = waveform.load(handle.name)
        os.unlink(handle.name)
        self.assertEqual(time, [0.0, 1e-6])
        self.assertEqual(vectors, [[1.0, 2.0], [-1.0, -2.0]])

    def test_repeated_time(self):
        with tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False) as handle:
            handle.write("0 1\n1.4e-05 2\n1.4e-05 3\n2e-05 4\n")
        time, vectors = waveform.load(handle.name)
        os.unlink(handle.name)
        self.assertEqual(time, [0.0, 1.4e-05, 1.4e-05, 2e-05])
        self.assertEqual(vectors, [[1.0, 2.0, 3.0, 4.0]])

    def test_complex_vectors(self):
        frequency, vectors = waveform.load(os.path.join(CASES, "loop_two_pole.txt"), complex_values=True)
        self.assertEqual(len(frequency), 181)
        self.assertEqual((frequency[0], frequency[-1]), (1.0, 1e9))
        self.assertEqual(len(vectors), 2)
        self.assertEqual(vectors[0][0], complex(9.99998999e+02, -1.00099900e+00))
        self.assertEqual(vectors[1][0], complex(9.99999000e+02, -1.00049900e+00))

    def test_bad_files_fail(self):
        for name in ("wrdata_garbled.txt", "wrdata_ragged.txt", "wrdata_odd.txt", "wrdata_backwards.txt",
                     "wrdata_empty.txt", "wrdata_scales.txt", "wrdata_missing.txt"):
            with self.subTest(name=name), self.assertRaises(ValueError):
                waveform.load(os.path.join(CASES, name))
        for name in ("loop_garbled.txt", "loop_truncated.txt", "wrdata_ragged.txt", "loop_missing.txt"):
            with self.subTest(name=name), self.assertRaises(ValueError):
                waveform.load(os.path.join(CASES, name), complex_values=True)

    def test_command_line(self):
        time, value = exponential(1e-6)
        with tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False) as handle:
            handle.writelines(f"{moment:.9e} {level:.9e}\n" for moment, level in zip(time, value))
        done = subprocess.run([sys.executable, "-m", "measure.waveform", handle.name, "--name", "settle_us",
                               "--start", "1e-6", "--tolerance", "1e-3"], capture_output=True, text=True)
        os.unlink(handle.name)
        self.assertEqual(done.returncode, 0, done.stderr)
        name, value = done.stdout.split(" = ")
        self.assertEqual(name, "settle_us")
        self.assertAlmostEqual(float(value), math.log(1e3), delta=0.05)

    def test_command_line_fails_on_garbled_file(self):
        done = subprocess.run([sys.executable, "-m", "measure.waveform", os.path.join(CASES, "wrdata_garbled.txt"),
                               "--name", "settle_us", "--start", "0", "--tolerance", "1e-3"], capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")


if __name__ == "__main__":
    unittest.main()
