# ==============================================================================
# test_model_extract.py  Tests of the channel model parameter extraction
# ==============================================================================
import math
import os
import tempfile
import unittest

from model import extract

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def transfer_log(points, noise="Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"):
    lines = []
    for vod, vid, cm_error in points:
        lines += [noise, "No. of Data Rows : 1", f"transfer {vod!r} {vid!r} {cm_error!r}"]
    return "\n".join(lines) + "\n"


def offset_transfer(order=None):
    """Nine levels with a 3 mV offset, a gain of 800 and a cubic term."""
    levels = [index / 4 for index in range(-4, 5)]
    points = [(vod, 3e-3 + vod / 800 + 2e-4 * vod ** 3, 1e-4 * vod) for vod in levels]
    if order:
        points = [points[index] for index in order]
    return points


# ------------------------------------------------------------------------------
# Static transfer
# ------------------------------------------------------------------------------

class Transfer(unittest.TestCase):
    def test_known_log(self):
        points = extract.transfer(case("ota_transfer_ss_hot.log"))
        self.assertEqual(len(points), 9)
        self.assertEqual(points[0], (-0.999999, -0.00149972))
        self.assertEqual(points[2], (-0.5, -0.00047889))
        self.assertEqual(points[-1], (0.999999, 0.00149972))
        self.assertAlmostEqual(points[4][1], -5.68434e-13, delta=1e-18)

    def test_common_mode_error(self):
        points = extract.transfer_points(case("ota_transfer_ss_hot.log"))
        self.assertEqual([point[2] for point in points[:2]], [0.00025153, 0.000108703])

    def test_offset_and_order(self):
        expected = [(vod, vid) for vod, vid, _ in offset_transfer()]
        for order in (None, [8, 7, 6, 5, 4, 3, 2, 1, 0], [4, 0, 8, 2, 6, 1, 7, 3, 5]):
            with self.subTest(order=order):
                self.assertEqual(extract.transfer(transfer_log(offset_transfer(order))), expected)

    def test_swapped_input_sign_fails(self):
        swapped = [(vod, -vid, cm_error) for vod, vid, cm_error in offset_transfer()]
        with self.assertRaises(ValueError):
            extract.transfer(transfer_log(swapped))

    def test_swapped_columns_fail(self):
        swapped = [(vid, vod, cm_error) for vod, vid, cm_error in offset_transfer()]
        with self.assertRaises(ValueError):
            extract.transfer(transfer_log(swapped))

    def test_short_span_fails(self):
        narrow = [(vod * 0.9, vid, cm_error) for vod, vid, cm_error in offset_transfer()]
        with self.assertRaises(ValueError):
            extract.transfer(transfer_log(narrow))
        high_end_missing = offset_transfer()[:-1] + [(0.9, 0.5, 0.0)]
        with self.assertRaises(ValueError):
            extract.transfer(transfer_log(high_end_missing))

    def test_repeated_level_fails(self):
        points = offset_transfer()
        with self.assertRaises(ValueError):
            extract.transfer(transfer_log(points + [points[3]]))

    def test_too_few_points(self):
        with self.assertRaises(ValueError):
            extract.transfer(transfer_log(offset_transfer([0, 1, 2, 4, 6, 7, 8])))

    def test_missing_log(self):
        with self.assertRaises(ValueError):
            extract.transfer("Note: Simulation executed from .control section\n")

    def test_garbled_lines(self):
        with self.assertRaises(ValueError):
            extract.transfer(case("ota_transfer_short_line.log"))
        text = transfer_log(offset_transfer()).replace("transfer 0.5 ", "transfer 0.5x ")
        with self.assertRaises(ValueError):
            extract.transfer(text)
        with self.assertRaises(ValueError):
            extract.transfer(transfer_log(offset_transfer()[:-1] + [(1.0, float("nan"), 0.0)]))


# ------------------------------------------------------------------------------
# Capacitor ratios
# ------------------------------------------------------------------------------

class CapacitorRatios(unittest.TestCase):
    def test_known_log(self):
        ratios = extract.capacitor_ratios(case("cds_caps_ss_hot.log"))
        self.assertAlmostEqual(ratios["cs_cf_sig"], 1.133960175382e-12 / 2.836226633731e-13, delta=1e-12)
        self.assertAlmostEqual(ratios["cin_cf_sig"], 7.189077675205e-14 / 2.836226633731e-13, delta=1e-12)
        self.assertAlmostEqual(ratios["cs_cf_ref"], 1.133960175381e-12 / 2.836176920605e-13, delta=1e-12)
        self.assertAlmostEqual(ratios["cin_cf_ref"], 7.080442768273e-14 / 2.836176920605e-13, delta=1e-12)
        self.assertAlmostEqual(ratios["cs_cf_sig"], 3.99813, delta=1e-5)

    def test_sides_kept_apart(self):
        text = "\n".join(["cs_sig = 1e-12", "cf_sig = 5e-13", "cin_sig = 5e-14",
                          "cs_ref = 1e-12", "cf_ref = 2.5e-13", "cin_ref = 2e-14"])
        ratios = extract.capacitor_ratios(text)
        self.assertEqual(ratios, {"cs_cf_sig": 2.0, "cin_cf_sig": 0.1, "cs_cf_ref": 4.0, "cin_cf_ref": 0.08})

    def test_missing_figure(self):
        text = case("cds_caps_ss_hot.log").replace("cin_ref = ", "cin_reference = ")
        with self.assertRaises(ValueError):
            extract.capacitor_ratios(text)
        with self.assertRaises(ValueError):
            extract.capacitor_ratios("")

    def test_complex_figure_fails(self):
        with self.assertRaises(ValueError):
            extract.capacitor_ratios(case("cds_caps_complex.log"))

    def test_negative_figure_fails(self):
        text = case("cds_caps_ss_hot.log").replace("cf_ref = 2.836", "cf_ref = -2.836")
        with self.assertRaises(ValueError):
            extract.capacitor_ratios(text)

    def test_repeated_figure_fails(self):
        text = case("cds_caps_ss_hot.log") + "cs_sig = 1e-12\n"
        with self.assertRaises(ValueError):
            extract.capacitor_ratios(text)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def response(slew=5e6, tau=100e-9, height=1.0, start=4e-6, level=0.3, step=1e-9, stop=11e-6,
             ramps=None, kick=0.0):
    """A slew-limited step into a single-pole tail, sampled every step seconds.

    The ramp runs at slew until the remaining step equals slew * tau, where the
    exponential's own slope matches it. ramps replaces the single ramp by
    (rate, end of ramp as share of the step) pairs. kick is a dip against the
    step over its first 2 ns, as the input edge gives through the capacitors,
    from which the ramp then starts.
    """
    direction = 1 if height > 0 else -1
    size = abs(height)
    if ramps is None:
        ramps = [(slew, 1 - min(slew * tau, size) / size)]
    delay = 2e-9 if kick else 0.0
    time, value = [], []
    for index in range(int(round(stop / step)) + 1):
        moment = index * step
        elapsed = moment - start
        if elapsed <= 0:
            moved = 0.0
        elif elapsed < delay:
            moved = -kick * elapsed / delay
        else:
            moved, left_time = -kick, elapsed - delay
            for rate, end in ramps:
                span = (end * size - moved) / rate
                if left_time <= span:
                    moved += rate * left_time
                    left_time = 0.0
                    break
                moved, left_time = end * size, left_time - span
            if left_time > 0:
                moved = size - (size - moved) * math.exp(-left_time / tau)
        time.append(moment)
        value.append(level + direction * moved)
    return time, value


class Settling(unittest.TestCase):
    def test_known_answer_rising(self):
        tau, slew = extract.settling(*response(), 4e-6, 10.3e-6)
        self.assertAlmostEqual(tau, 100e-9, delta=0.5e-9)
        self.assertAlmostEqual(slew, 5e6, delta=0.01e6)

    def test_known_answer_falling(self):
        tau, slew = extract.settling(*response(height=-1.0, level=1.2), 4e-6, 10.3e-6)
        self.assertAlmostEqual(tau, 100e-9, delta=0.5e-9)
        self.assertAlmostEqual(slew, 5e6, delta=0.01e6)

    def test_twice_the_time_constant(self):
        tau, slew = extract.settling(*response(slew=2e6, tau=200e-9), 4e-6, 10.3e-6)
        self.assertAlmostEqual(tau, 200e-9, delta=1e-9)
        self.assertAlmostEqual(slew, 2e6, delta=0.01e6)

    def test_pure_exponential(self):
        tau, slew = extract.settling(*response(slew=1e9, tau=150e-9), 4e-6, 10.3e-6)
        self.assertAlmostEqual(tau, 150e-9, delta=0.75e-9)
        self.assertGreater(slew, 4e6)

    def test_kick_against_the_step_is_left_out(self):
        for height, level in ((1.0, 0.3), (-1.0, 1.2)):
            with self.subTest(height=height):
                tau, slew = extract.settling(*response(height=height, level=level, kick=0.1), 4e-6, 10.3e-6)
                self.assertAlmostEqual(slew, 5e6, delta=0.01e6)
                self.assertAlmostEqual(tau, 100e-9, delta=0.5e-9)

    def test_fastest_ramp_in_both_orders(self):
        for ramps in (((3e6, 0.2), (6e6, 0.5)), ((6e6, 0.2), (3e6, 0.5))):
            with self.subTest(ramps=ramps):
                tau, slew = extract.settling(*response(tau=200e-9, ramps=ramps), 4e-6, 10.3e-6)
                self.assertAlmostEqual(slew, 6e6, delta=0.01e6)
                self.assertAlmostEqual(tau, 200e-9, delta=1e-9)

    def test_final_value_at_read_time(self):
        time, value = response()
        value = [part + (0.5 if moment > 10.5e-6 else 0.0) for moment, part in zip(time, value)]
        tau, slew = extract.settling(time, value, 4e-6, 10.3e-6)
        self.assertAlmostEqual(tau, 100e-9, delta=0.5e-9)

    def test_uneven_samples(self):
        time, value = response(step=0.2e-9)
        keep = [index for index in range(len(time)) if index % 10 == 0 or 4.20e-6 < time[index] < 4.25e-6]
        tau, slew = extract.settling([time[index] for index in keep], [value[index] for index in keep],
                                     4e-6, 10.3e-6)
        self.assertAlmostEqual(tau, 100e-9, delta=1e-9)

    def test_no_step(self):
        time = [index * 1e-9 for index in range(11001)]
        with self.assertRaises(ValueError):
            extract.settling(time, [0.8] * len(time), 4e-6, 10.3e-6)

    def test_no_tail_samples(self):
        time, value = response(step=100e-9)
        with self.assertRaises(ValueError):
            extract.settling(time, value, 4e-6, 10.3e-6)

    def test_times_outside_record(self):
        time, value = response(stop=10e-6)
        with self.assertRaises(ValueError):
            extract.settling(time, value, 4e-6, 10.3e-6)
        with self.assertRaises(ValueError):
            extract.settling(*response(), 10.3e-6, 4e-6)

    def test_garbled_samples(self):
        time, value = response()
        with self.assertRaises(ValueError):
            extract.settling(time, value[:-1], 4e-6, 10.3e-6)
        value[5000] = float("nan")
        with self.assertRaises(ValueError):
            extract.settling(time, value, 4e-6, 10.3e-6)


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

RATIOS = {"cs_cf_sig": 3.998, "cin_cf_sig": 0.274, "cs_cf_ref": 4.011, "cin_cf_ref": 0.27}


class ParameterFile(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "tt.txt")

    def tearDown(self):
        self.folder.cleanup()

    def write_text(self, text):
        with open(self.path, "w") as handle:
            handle.write(text)

    def test_round_trip(self):
        points = [(vod, vid) for vod, vid, _ in offset_transfer([8, 0, 4, 2, 6, 1, 3, 5, 7])]
        extract.write_parameters(self.path, "tt", RATIOS, points, 7.9e-8, 8.6e6)
        read = extract.read_parameters(self.path)
        self.assertEqual(read, dict(RATIOS, tau=7.9e-8, slew=8.6e6, transfer=sorted(points)))

    def test_written_layout(self):
        extract.write_parameters(self.path, "ss_hot", RATIOS, offset_transfer(), 9.6e-8, 7.7e6)
        with open(self.path) as handle:
            lines = handle.read().splitlines()
        self.assertEqual(lines[0], "# levra_channel model parameters, corner ss_hot, written by model/bench.py")
        self.assertEqual([line.split()[0] for line in lines[1:7]], list(extract.SCALARS))
        self.assertEqual(lines[5].split(), ["tau", "9.6e-08"])
        transfer_lines = [line.split() for line in lines[7:]]
        self.assertEqual(len(transfer_lines), 9)
        self.assertTrue(all(len(words) == 3 and words[0] == "transfer" for words in transfer_lines))
        self.assertEqual(float(transfer_lines[0][1]), -1.0)

    def test_documented_example(self):
        read = extract.read_parameters(os.path.join(CASES, "extract_documented_parameters.txt"))
        self.assertEqual(read["cs_cf_sig"], 4.0012)
        self.assertEqual(read["cin_cf_ref"], 0.2301)
        self.assertEqual(read["tau"], 1.85e-7)
        self.assertEqual(read["slew"], 6.2e6)
        self.assertEqual(read["transfer"][0], (-1.0, -7.1e-3))
        self.assertEqual(read["transfer"][-1], (1.0, 7.5e-3))
        self.assertEqual(len(read["transfer"]), 9)

    def test_any_order(self):
        lines = case("extract_documented_parameters.txt").splitlines()
        self.write_text("\n".join(reversed(lines)) + "\n")
        self.assertEqual(extract.read_parameters(self.path),
                         extract.read_parameters(os.path.join(CASES, "extract_documented_parameters.txt")))

    def test_unknown_name(self):
        self.write_text(case("extract_documented_parameters.txt").replace("slew ", "slew_rate "))
        with self.assertRaises(ValueError):
            extract.read_parameters(self.path)

    def test_missing_name(self):
        for name in extract.SCALARS:
            with self.subTest(name=name):
                lines = [line for line in case("extract_documented_parameters.txt").splitlines() if not line.startswith(name + " ")]
                self.write_text("\n".join(lines) + "\n")
                with self.assertRaises(ValueError):
                    extract.read_parameters(self.path)

    def test_not_a_number(self):
        for old, new in (("tau          1.85e-07", "tau          1.85e-07s"),
                         ("transfer     0.5    2.8e-03", "transfer     0.5    2.8e-O3"),
                         ("cs_cf_ref    4.00080", "cs_cf_ref    nan")):
            with self.subTest(new=new):
                self.write_text(case("extract_documented_parameters.txt").replace(old, new))
                with self.assertRaises(ValueError):
                    extract.read_parameters(self.path)

    def test_too_few_transfer_lines(self):
        lines = case("extract_documented_parameters.txt").splitlines()
        kept = [line for line in lines if not line.startswith("transfer")] + \
               [line for line in lines if line.startswith("transfer")][:3]
        self.write_text("\n".join(kept) + "\n")
        with self.assertRaises(ValueError):
            extract.read_parameters(self.path)

    def test_missing_file(self):
        with self.assertRaises(ValueError):
            extract.read_parameters(os.path.join(self.folder.name, "absent.txt"))

    def test_writer_refuses_bad_values(self):
        with self.assertRaises(ValueError):
            extract.write_parameters(self.path, "tt", RATIOS, offset_transfer()[:3], 1e-7, 1e7)
        with self.assertRaises(ValueError):
            extract.write_parameters(self.path, "tt", RATIOS, offset_transfer(), -1e-7, 1e7)
        with self.assertRaises(ValueError):
            extract.write_parameters(self.path, "tt", dict(RATIOS, cs_cf_sig=math.inf), offset_transfer(), 1e-7, 1e7)
        with self.assertRaises(ValueError):
            extract.write_parameters(self.path, "tt", RATIOS, offset_transfer() + offset_transfer()[:1], 1e-7, 1e7)
        partial = dict(RATIOS)
        del partial["cin_cf_ref"]
        with self.assertRaises(ValueError):
            extract.write_parameters(self.path, "tt", partial, offset_transfer(), 1e-7, 1e7)


if __name__ == "__main__":
    unittest.main()
