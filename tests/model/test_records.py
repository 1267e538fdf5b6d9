"""Known answers and broken inputs for the model's 200-die record."""

import pathlib
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))
import block_conditions  # noqa: E402
import dies  # noqa: E402

HEADER = "* tt\n.option seed=1\n.temp 27\n.param vdd=1.8\n"


def samples_with_offsets(trim_offsets, other_offsets, condition):
    samples = []
    for trim, other in zip(trim_offsets, other_offsets):
        sample = {(block_conditions.CONDITIONS[0], "low", "offset"): trim, (condition, "low", "offset"): other}
        samples.append(sample)
    return samples


class ConditionHeader(unittest.TestCase):
    def test_known_answer(self):
        text = block_conditions.condition_header(HEADER, 70, 1.62)
        self.assertIn(".temp 70\n", text)
        self.assertIn(".param vdd=1.62\n", text)
        self.assertNotIn(".temp 27", text)
        self.assertIn(".option seed=1", text)

    def test_missing_temperature_fails(self):
        with self.assertRaises(SystemExit):
            block_conditions.condition_header(HEADER.replace(".temp 27\n", ""), 0, 1.98)

    def test_repeated_supply_fails(self):
        with self.assertRaises(SystemExit):
            block_conditions.condition_header(HEADER + ".param vdd=1.8\n", 0, 1.98)


class DriftFactor(unittest.TestCase):
    condition = (70, 1.98)

    def test_known_answer(self):
        # the other condition doubles each sample's deviation and adds 5 nA to all
        samples = samples_with_offsets([-2e-9, 0.0, 4e-9], [1e-9, 5e-9, 13e-9], self.condition)
        self.assertAlmostEqual(dies.drift_factor(samples, self.condition, "low"), 2.0, places=9)

    def test_sign_is_kept(self):
        samples = samples_with_offsets([-2e-9, 0.0, 4e-9], [1e-9, 0.0, -2e-9], self.condition)
        self.assertAlmostEqual(dies.drift_factor(samples, self.condition, "low"), -0.5, places=9)

    def test_equal_samples_fail(self):
        samples = samples_with_offsets([1e-9, 1e-9], [2e-9, 3e-9], self.condition)
        with self.assertRaises(SystemExit):
            dies.drift_factor(samples, self.condition, "low")


class Summary(unittest.TestCase):
    def lines(self):
        result = []
        for die in range(dies.DIES):
            for scale in ("low", "high"):
                for condition in range(len(block_conditions.CONDITIONS)):
                    result.append(f"die {die} range {scale} code -3 condition {condition} residual_na 1.500 wrong 0")
        return result

    def test_known_answer(self):
        records = dies.summary("\n".join(self.lines()))
        self.assertEqual(records[1]["scale"], "low")
        self.assertEqual(records[1]["condition"], 1)
        self.assertEqual(records[1]["code"], -3)
        self.assertAlmostEqual(records[1]["residual"], 1.5e-9, places=15)

    def test_missing_line_fails(self):
        with self.assertRaises(SystemExit):
            dies.summary("\n".join(self.lines()[:-1]))

    def test_garbled_line_fails(self):
        lines = self.lines()
        lines[3] = "die 0 range low code -3 condition 3 residual_na"
        with self.assertRaises(SystemExit):
            dies.summary("\n".join(lines))


if __name__ == "__main__":
    unittest.main()
