import json
import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "flow"))
import harden  # noqa: E402


def written(text, suffix=".txt"):
    handle, path = tempfile.mkstemp(suffix=suffix)
    with os.fdopen(handle, "w") as file:
        file.write(text)
    return path


def figures(setup_slow, setup_fast, hold_slow, hold_fast, antenna=0, cells=100):
    return {"setup_slack_slow_ns": setup_slow, "setup_slack_fast_ns": setup_fast,
            "hold_slack_slow_ns": hold_slow, "hold_slack_fast_ns": hold_fast,
            "antenna_violations": antenna, "cell_count": cells}


# TIMING REPORT

class FiguresTest(unittest.TestCase):
    def test_known_report(self):
        read = harden.read_figures(os.path.join(CASES, "flow_figures_good.txt"))
        self.assertEqual(len(read), 6)
        self.assertAlmostEqual(read["setup_slack_slow_ns"], 0.165221)
        self.assertAlmostEqual(read["hold_slack_fast_ns"], 0.141904)
        self.assertEqual(read["antenna_violations"], 2)

    def test_bad_reports_raise(self):
        bad = ["setup_slack_slow_ns = 0.1\nsetup_slack_slow_ns = 0.2\n",
               "setup_slack_slow_ns = nan\n",
               "setup_slack_slow_ns = -inf\n",
               "setup_slack_slow_ns = 0.1ns\n",
               "setup_slack_slow_ns =\n"]
        for text in bad:
            path = written(text)
            try:
                with self.assertRaises(harden.FlowError, msg=text):
                    harden.read_figures(path)
            finally:
                os.remove(path)
        with self.assertRaises(harden.FlowError):
            harden.read_figures(os.path.join(CASES, "flow_figures_garbled.txt"))
        with self.assertRaises(harden.FlowError):
            harden.read_figures(os.path.join(CASES, "flow_figures_missing.txt"))


# ROUTING METRICS

class DrcTest(unittest.TestCase):
    def test_known_metrics(self):
        self.assertEqual(harden.read_drc(os.path.join(CASES, "flow_route_metrics.json")), 3)

    def test_bad_metrics_raise(self):
        bad = [{"detailedroute__route__drc_errors__iter:0": 4},
               {"detailedroute__route__drc_errors": -1},
               {"detailedroute__route__drc_errors": 1.5},
               {"detailedroute__route__drc_errors": None},
               [3]]
        for metrics in bad:
            path = written(json.dumps(metrics), ".json")
            try:
                with self.assertRaises(harden.FlowError, msg=metrics):
                    harden.read_drc(path)
            finally:
                os.remove(path)
        path = written('{"detailedroute__route__drc_errors": 3', ".json")
        try:
            with self.assertRaises(harden.FlowError):
                harden.read_drc(path)
        finally:
            os.remove(path)
        with self.assertRaises(harden.FlowError):
            harden.read_drc(os.path.join(CASES, "flow_route_missing.json"))


# BENCH FIGURES

class SummaryTest(unittest.TestCase):
    def test_worst_corner_both_orders(self):
        slow_worse = dict(harden.summary(figures(0.2, 1.8, 0.3, 0.1), 0))
        fast_worse = dict(harden.summary(figures(1.8, 0.2, 0.1, 0.3), 0))
        for rows in (slow_worse, fast_worse):
            self.assertAlmostEqual(rows["setup_slack_ns"], 0.2)
            self.assertAlmostEqual(rows["hold_slack_ns"], 0.1)
        self.assertAlmostEqual(slow_worse["setup_slack_fast_ns"], 1.8)
        self.assertAlmostEqual(fast_worse["hold_slack_slow_ns"], 0.1)

    def test_negative_slack_kept(self):
        rows = dict(harden.summary(figures(-0.83, 1.8, 0.3, -0.05), 0))
        self.assertAlmostEqual(rows["setup_slack_ns"], -0.83)
        self.assertAlmostEqual(rows["hold_slack_ns"], -0.05)

    def test_violations_add(self):
        rows = dict(harden.summary(figures(0.2, 1.8, 0.3, 0.1, antenna=2), 5))
        self.assertEqual(rows["route_violations"], 7)
        self.assertEqual(rows["drc_violations"], 5)
        self.assertEqual(rows["antenna_violations"], 2)

    def test_first_rows_are_the_limits(self):
        names = [name for name, value in harden.summary(figures(0.2, 1.8, 0.3, 0.1), 0)]
        self.assertEqual(names[:3], ["setup_slack_ns", "hold_slack_ns", "route_violations"])

    def test_incomplete_report_raises(self):
        for name in figures(0, 0, 0, 0):
            partial = figures(0.2, 1.8, 0.3, 0.1)
            del partial[name]
            with self.assertRaises(harden.FlowError, msg=name):
                harden.summary(partial, 0)
        with self.assertRaises(harden.FlowError):
            harden.summary(figures(0.2, 1.8, 0.3, 0.1, antenna=1.5), 0)
        with self.assertRaises(harden.FlowError):
            harden.summary(figures(0.2, 1.8, 0.3, 0.1, antenna=-1), 0)


if __name__ == "__main__":
    unittest.main()
