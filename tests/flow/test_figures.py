"""Known answers and broken reports for the sequencer flow's figures."""

import contextlib
import io
import pathlib
import shutil
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "flow"))
import figures  # noqa: E402

CASES = ROOT / "tests/cases/flow"


def case(name):
    return (CASES / name).read_text()


def reordered(text):
    """The same path report with its path groups in reverse order."""
    head, *paths = text.split("Startpoint:")
    return head + "".join("Startpoint:" + path for path in reversed(paths))


class Slack(unittest.TestCase):
    def test_known_answer(self):
        # groups at 4.3326, 0.6122 and 17.8626 ns
        self.assertEqual(figures.worst_slack(case("slack_max.rpt"), "case"), 0.6122)

    def test_worst_in_both_orders(self):
        text = reordered(case("slack_max.rpt"))
        self.assertLess(text.index("17.8626"), text.index("0.6122"))
        self.assertEqual(figures.worst_slack(text, "case"), 0.6122)

    def test_negative_slack_keeps_its_sign(self):
        text = case("slack_violated.rpt")
        self.assertEqual(figures.worst_slack(text, "case"), -0.1234)
        self.assertEqual(figures.worst_slack(reordered(text), "case"), -0.1234)

    def test_garbled_number_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.worst_slack(case("slack_max.rpt").replace("0.6122   slack", "0.6l22   slack"), "case")

    def test_sign_against_status_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.worst_slack(case("slack_violated.rpt").replace("-0.1234   slack", "0.1234   slack"), "case")

    def test_no_path_fails(self):
        text = case("slack_max.rpt").split("Startpoint:")[0] + "No paths found.\n"
        with self.assertRaises(figures.FigureError):
            figures.worst_slack(text, "case")

    def test_other_time_unit_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.worst_slack(case("slack_max.rpt").replace(" time 1ns", " time 1ps"), "case")


class Constraints(unittest.TestCase):
    def test_switch_registers_pass(self):
        figures.check_setup(case("check_setup.rpt"), "case")

    def test_unclocked_register_fails(self):
        text = case("check_setup.rpt") + "Warning: There are 3 unclocked register/latch pins.\n  div5[0]$_DFF_PN0_/CLK\n"
        with self.assertRaises(figures.FigureError):
            figures.check_setup(text, "case")

    def test_limit_violators_fail(self):
        figures.within_limits("", "case")
        with self.assertRaises(figures.FigureError):
            figures.within_limits(case("limits_violated.rpt"), "case")


class Route(unittest.TestCase):
    def test_clean_route(self):
        # iterations leave 52, 5, 9 and then 0 violations
        self.assertEqual(figures.route_violations(case("route_log.txt"), "", "case"), 0)

    def test_two_violations(self):
        self.assertEqual(figures.route_violations(case("route_two_log.txt"), case("route_two_drc.rpt"), "case"), 2)

    def test_count_against_report_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.route_violations(case("route_log.txt"), case("route_two_drc.rpt"), "case")
        with self.assertRaises(figures.FigureError):
            figures.route_violations(case("route_two_log.txt"), "", "case")

    def test_unfinished_route_fails(self):
        text = case("route_log.txt").replace("[INFO DRT-0198] Complete detail routing.", "")
        with self.assertRaises(figures.FigureError):
            figures.route_violations(text, "", "case")

    def test_garbled_report_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.route_violations(case("route_log.txt"), "Error: DRT-0000 report truncated\n", "case")


class Power(unittest.TestCase):
    def test_known_answer(self):
        # Total 5.776808e-05 W
        self.assertAlmostEqual(figures.total_power_uw(case("power.rpt"), "case"), 57.76808, places=6)

    def test_missing_total_fails(self):
        text = "".join(line for line in case("power.rpt").splitlines(True) if not line.startswith("Total"))
        with self.assertRaises(figures.FigureError):
            figures.total_power_uw(text, "case")

    def test_parts_against_total_fail(self):
        with self.assertRaises(figures.FigureError):
            figures.total_power_uw(case("power.rpt").replace("5.776808e-05", "5.776808e-06"), "case")

    def test_activity_from_the_simulation(self):
        figures.annotated(case("activity.rpt"), "case")
        with self.assertRaises(figures.FigureError):
            figures.annotated(case("activity.rpt").replace("unannotated     0", "unannotated    12"), "case")


class Folder(unittest.TestCase):
    FILES = {
        "slow.max.rpt": "slack_max.rpt", "slow.min.rpt": "slack_max.rpt",
        "fast.max.rpt": "slack_max.rpt", "fast.min.rpt": "slack_violated.rpt",
        "slow.check.rpt": "check_setup.rpt", "fast.check.rpt": "check_setup.rpt",
        "route.log": "route_log.txt", "low.power.rpt": "power.rpt", "high.power.rpt": "power.rpt",
        "low.activity.rpt": "activity.rpt", "high.activity.rpt": "activity.rpt",
    }

    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())
        for name, source in self.FILES.items():
            shutil.copy(CASES / source, self.folder / name)
        for name in ("slow.limits.rpt", "fast.limits.rpt", "route_drc.rpt"):
            (self.folder / name).write_text("")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def run_main(self):
        out, err = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            status = figures.main(["figures.py", str(self.folder)])
        return status, out.getvalue()

    def test_every_figure(self):
        status, out = self.run_main()
        self.assertEqual(status, 0)
        self.assertEqual(out.splitlines(), [
            "setup_slack_slow_ns = 0.6122", "hold_slack_slow_ns = 0.6122",
            "setup_slack_fast_ns = 0.6122", "hold_slack_fast_ns = -0.1234",
            "route_violations = 0", "power_low_uw = 57.77", "power_high_uw = 57.77",
        ])

    def test_missing_report_prints_nothing(self):
        (self.folder / "high.power.rpt").unlink()
        status, out = self.run_main()
        self.assertEqual(status, 1)
        self.assertEqual(out, "")


if __name__ == "__main__":
    unittest.main()
