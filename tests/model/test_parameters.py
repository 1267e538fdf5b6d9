"""Known answers and broken inputs for the channel model's parameter extraction."""

import pathlib
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))
import parameters  # noqa: E402

CASES = ROOT / "tests/cases/model"


def case(name):
    return (CASES / name).read_text()


class FrontEnd(unittest.TestCase):
    def test_known_answer(self):
        values = parameters.front_end(case("front_end.txt"))
        # low: the step takes 101 nA for 100 nA more I_P, so the mirror gives 1% too much
        self.assertAlmostEqual(values["gain_error_low"], 0.01, places=9)
        self.assertAlmostEqual(values["offset_low"], 5.1e-9, places=15)
        # high: 1000 nA step moves X by 1000 nA, no gain error, 2 nA of offset
        self.assertAlmostEqual(values["gain_error_high"], 0.0, places=9)
        self.assertAlmostEqual(values["offset_high"], 2.0e-9, places=15)

    def test_missing_figure_fails(self):
        text = case("front_end.txt").replace("high_step_na = -998\n", "")
        with self.assertRaises(parameters.ParameterError):
            parameters.front_end(text)

    def test_garbled_number_fails(self):
        text = case("front_end.txt").replace("-101", "-1O1")
        with self.assertRaises(parameters.ParameterError):
            parameters.front_end(text)

    def test_two_different_values_fail(self):
        with self.assertRaises(parameters.ParameterError):
            parameters.front_end(case("front_end.txt") + "low_mid_na = 3\n")


class TrimDac(unittest.TestCase):
    def test_known_answer(self):
        values = parameters.trim_dac(case("trim_dac.txt"))
        self.assertAlmostEqual(values["lsb_low"], 6.0e-9, places=15)
        self.assertAlmostEqual(values["trim_zero_low"], 0.5e-9, places=15)
        self.assertAlmostEqual(values["lsb_high"], 66.0e-9, places=15)
        self.assertAlmostEqual(values["trim_zero_high"], -2.0e-9, places=15)

    def test_missing_code_fails(self):
        text = "\n".join(line for line in case("trim_dac.txt").splitlines() if line != "trim_high 7 460")
        with self.assertRaises(parameters.ParameterError):
            parameters.trim_dac(text)

    def test_repeated_code_fails(self):
        with self.assertRaises(parameters.ParameterError):
            parameters.trim_dac(case("trim_dac.txt") + "trim_low 3 18.5\n")


class Integration(unittest.TestCase):
    def test_known_answer(self):
        # 60 nA more into X raises its slope by 50 kV/s: 1.2 pF
        values = parameters.integration("slope_plus = 30000\nslope_minus = -20000\n")
        self.assertAlmostEqual(values["c_int"], 1.2e-12, places=18)

    def test_swapped_slopes_fail(self):
        with self.assertRaises(parameters.ParameterError):
            parameters.integration("slope_plus = -20000\nslope_minus = 30000\n")

    def test_missing_slope_fails(self):
        with self.assertRaises(parameters.ParameterError):
            parameters.integration("slope_plus = 30000\n")


class Channel(unittest.TestCase):
    def test_known_answer(self):
        thresholds = parameters.channel_thresholds(case("channel.txt"), (-8, 0, 8))
        self.assertEqual(thresholds, {-8: -47.5, 0: 1.25, 8: 49.0})

    def test_wrong_order_fails(self):
        with self.assertRaises(parameters.ParameterError):
            parameters.channel_thresholds(case("channel.txt"), (8, 0, -8))

    def test_missing_threshold_fails(self):
        text = case("channel.txt").replace("offset_na = 1.25\n", "")
        with self.assertRaises(parameters.ParameterError):
            parameters.channel_thresholds(text, (-8, 0, 8))


class WorstDifference(unittest.TestCase):
    def test_worst_keeps_its_sign_in_both_orders(self):
        transistors = {-8: 0.0, 0: 0.0, 8: 0.0}
        self.assertEqual(parameters.worst_difference({-8: 2.5, 0: 0.1, 8: -3.0}, transistors), -3.0)
        self.assertEqual(parameters.worst_difference({-8: -3.0, 0: 0.1, 8: 2.5}, transistors), -3.0)
        self.assertEqual(parameters.worst_difference({-8: 3.0, 0: 0.1, 8: -2.5}, transistors), 3.0)

    def test_model_minus_transistors(self):
        self.assertEqual(parameters.worst_difference({0: 1.0}, {0: 3.0}), -2.0)

    def test_codes_must_match(self):
        with self.assertRaises(parameters.ParameterError):
            parameters.worst_difference({0: 1.0, 8: 2.0}, {0: 1.0})


if __name__ == "__main__":
    unittest.main()
