"""Known report excerpts for the reader of the sequencer's flow run."""

import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import seq_flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "seq_flow"
READER = Path(seq_flow.__file__)


def case(name):
    return (CASES / name).read_text()


def swap_corner_names(text):
    return text.replace("slow ", "corner_a ").replace("fast ", "slow ").replace("corner_a ", "fast ")


class RouteViolations(unittest.TestCase):
    def test_clean_route_reads_last_count(self):
        self.assertEqual(seq_flow.route_violations(case("route_clean.log"), ""), 0)

    def test_violations_left(self):
        self.assertEqual(seq_flow.route_violations(case("route_left.log"), case("route_left.rpt")), 3)

    def test_report_that_disagrees_with_log_fails(self):
        with self.assertRaises(ValueError):
            seq_flow.route_violations(case("route_clean.log"), case("route_left.rpt"))
        with self.assertRaises(ValueError):
            seq_flow.route_violations(case("route_left.log"), "")

    def test_unfinished_router_fails(self):
        with self.assertRaises(ValueError):
            seq_flow.route_violations(case("route_unfinished.log"), "")

    def test_log_without_count_fails(self):
        with self.assertRaises(ValueError):
            seq_flow.route_violations("[INFO DRT-0198] Complete detail routing.\n", "")

    def test_garbled_count_fails(self):
        text = case("route_clean.log").replace("Number of violations = 0.", "Number of violations = O.")
        with self.assertRaisesRegex(ValueError, "unparsed"):
            seq_flow.route_violations(text, "")


class CornerSlack(unittest.TestCase):
    def test_known_worst_setup_and_hold(self):
        slack = seq_flow.corner_slack(case("corner_slack.rpt"))
        self.assertEqual(seq_flow.worst_slack(slack, "setup"), 797.1282)
        self.assertEqual(seq_flow.worst_slack(slack, "hold"), 0.1363)

    def test_worst_in_either_corner(self):
        slack = seq_flow.corner_slack(swap_corner_names(case("corner_slack.rpt")))
        self.assertEqual(slack["fast", "setup"], 797.1282)
        self.assertEqual(seq_flow.worst_slack(slack, "setup"), 797.1282)
        self.assertEqual(slack["slow", "hold"], 0.1363)
        self.assertEqual(seq_flow.worst_slack(slack, "hold"), 0.1363)

    def test_line_order_does_not_matter(self):
        lines = case("corner_slack.rpt").splitlines()
        slack = seq_flow.corner_slack("\n".join(reversed(lines)))
        self.assertEqual(seq_flow.worst_slack(slack, "setup"), 797.1282)
        self.assertEqual(seq_flow.worst_slack(slack, "hold"), 0.1363)

    def test_negative_slack_keeps_its_sign(self):
        slack = seq_flow.corner_slack(case("corner_slack_negative.rpt"))
        self.assertEqual(seq_flow.worst_slack(slack, "setup"), -1.25)
        self.assertEqual(seq_flow.worst_slack(slack, "hold"), -0.0421)

    def test_negative_slack_in_either_corner(self):
        slack = seq_flow.corner_slack(swap_corner_names(case("corner_slack_negative.rpt")))
        self.assertEqual(seq_flow.worst_slack(slack, "setup"), -1.25)
        self.assertEqual(seq_flow.worst_slack(slack, "hold"), -0.0421)

    def test_garbled_line_fails(self):
        with self.assertRaises(ValueError):
            seq_flow.corner_slack(case("corner_slack_garbled.rpt"))

    def test_missing_corner_fails(self):
        text = "\n".join(line for line in case("corner_slack.rpt").splitlines() if not line.startswith("fast "))
        with self.assertRaises(ValueError):
            seq_flow.corner_slack(text)

    def test_missing_check_fails(self):
        text = "\n".join(line for line in case("corner_slack.rpt").splitlines() if line.split()[1] != "hold")
        with self.assertRaises(ValueError):
            seq_flow.corner_slack(text)

    def test_repeated_line_fails(self):
        text = case("corner_slack.rpt") + "fast hold 5.0000 ready$_DFFE_PN0P_/D\n"
        with self.assertRaises(ValueError):
            seq_flow.corner_slack(text)

    def test_unknown_corner_fails(self):
        with self.assertRaises(ValueError):
            seq_flow.corner_slack(case("corner_slack.rpt").replace("slow ", "typical "))

    def test_empty_report_fails(self):
        with self.assertRaises(ValueError):
            seq_flow.corner_slack("")


class Metrics(unittest.TestCase):
    def test_known_values(self):
        text = case("metrics.json")
        self.assertEqual(seq_flow.metric(text, "finish__timing__setup__ws"), 797.128)
        self.assertEqual(seq_flow.metric(text, "finish__timing__hold__ws"), 0.136269)

    def test_missing_key_fails(self):
        with self.assertRaises(ValueError):
            seq_flow.metric(case("metrics.json"), "finish__timing__other__ws")

    def test_garbled_json_fails(self):
        with self.assertRaises(ValueError):
            seq_flow.metric(case("metrics.json")[:-3], "finish__timing__hold__ws")

    def test_text_value_fails(self):
        with self.assertRaises(ValueError):
            seq_flow.metric('{"finish__timing__hold__ws": "N/A"}', "finish__timing__hold__ws")


class Agreement(unittest.TestCase):
    def test_rounding_agrees(self):
        self.assertTrue(seq_flow.agree(797.1282, 797.128))
        self.assertTrue(seq_flow.agree(1234.5678, 1234.57))
        self.assertTrue(seq_flow.agree(-0.0421, -0.042087))

    def test_other_corner_or_sign_disagrees(self):
        self.assertFalse(seq_flow.agree(0.3995, 0.136269))
        self.assertFalse(seq_flow.agree(1234.5678, 1234.60))
        self.assertFalse(seq_flow.agree(0.0421, -0.0421))


class FlowFolder(unittest.TestCase):
    """A flow folder laid out as the stock flow leaves it, built from the cases."""

    def setUp(self):
        self.work = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.work)
        self.logs = self.work / "logs" / seq_flow.STAGE_PATH
        self.reports = self.work / "reports" / seq_flow.STAGE_PATH
        self.logs.mkdir(parents=True)
        self.reports.mkdir(parents=True)
        shutil.copy(CASES / "route_clean.log", self.logs / "5_2_route.log")
        (self.reports / "5_route_drc.rpt").write_text("")
        shutil.copy(CASES / "corner_slack.rpt", self.reports / "6_corner_slack.rpt")
        shutil.copy(CASES / "metrics.json", self.logs / "6_report.json")
        (self.work / "elapsed_s").write_text("57\n")

    def run_reader(self, *arguments):
        return subprocess.run(
            [sys.executable, str(READER), *arguments, str(self.work)], capture_output=True, text=True
        )

    def test_figures(self):
        self.assertEqual(
            seq_flow.figures(self.work),
            {"route_violations": 0, "setup_slack_ns": 797.1282, "hold_slack_ns": 0.1363},
        )

    def test_printed_figures(self):
        run = self.run_reader()
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertEqual(
            run.stdout.splitlines(), ["route_violations = 0", "setup_slack_ns = 797.1282", "hold_slack_ns = 0.1363"]
        )

    def test_summary(self):
        run = self.run_reader("--summary")
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertEqual(run.stdout.splitlines()[3:], ["cells = 120", "run_time_s = 57"])

    def test_metrics_that_disagree_fail(self):
        text = case("metrics.json").replace("0.136269", "0.3995")
        (self.logs / "6_report.json").write_text(text)
        with self.assertRaises(ValueError):
            seq_flow.figures(self.work)

    def test_each_missing_report_fails(self):
        for path in (
            self.logs / "5_2_route.log",
            self.reports / "5_route_drc.rpt",
            self.reports / "6_corner_slack.rpt",
            self.logs / "6_report.json",
        ):
            with self.subTest(path=path.name):
                saved = path.read_bytes()
                path.unlink()
                run = self.run_reader()
                path.write_bytes(saved)
                self.assertNotEqual(run.returncode, 0)
                self.assertEqual(run.stdout, "")
                self.assertIn(path.name, run.stderr)

    def test_garbled_report_fails_with_message(self):
        shutil.copy(CASES / "corner_slack_garbled.rpt", self.reports / "6_corner_slack.rpt")
        run = self.run_reader()
        self.assertNotEqual(run.returncode, 0)
        self.assertEqual(run.stdout, "")
        self.assertIn("unparsed line 2", run.stderr)


if __name__ == "__main__":
    unittest.main()
