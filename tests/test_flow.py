#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# test_flow.py    flow script and its report reading
# ---------------------------------------------------------------------------

import os
import pathlib
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
READER = ROOT / "benches" / "flow_figures.py"


def read_case(case):
    folder = CASES / case
    return subprocess.run([sys.executable, str(READER), "--reports", str(folder),
                           "--logs", str(folder)],
                          capture_output=True, text=True, timeout=60)


def run_flow_script(case):
    # The script works in build/flow under the folder it starts in, so it
    # runs in a scratch copy of the files it needs.
    with tempfile.TemporaryDirectory() as folder:
        scratch = pathlib.Path(folder)
        for name in ("flow/config.mk", "flow/constraint.sdc", "rtl/trim_controller.sv",
                     "benches/flow.sh", "benches/flow_figures.py"):
            (scratch / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(ROOT / name, scratch / name)
        environment = dict(os.environ, FLOW_HOME=str(CASES / "fake_orfs"),
                           FAKE_CASE=str(CASES / case))
        environment.pop("SIGNOFF_DIR", None)
        return subprocess.run(["bash", "benches/flow.sh"], cwd=scratch, env=environment,
                              capture_output=True, text=True, timeout=60)


# ---------------------------------------------------------------------------
# Report reading
# ---------------------------------------------------------------------------


class ReportReadingTest(unittest.TestCase):

    def test_clean_run(self):
        result = read_case("clean")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.splitlines(),
                         ["setup_slack_ns = 12.3456", "hold_slack_ns = 0.0912",
                          "violations = 0"])

    def test_worst_corner_and_violation_sum(self):
        result = read_case("violations")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.splitlines(),
                         ["setup_slack_ns = 3.5000", "hold_slack_ns = -0.0420",
                          "violations = 5"])

    def test_bad_reports_give_no_figure(self):
        reasons = {
            "empty": "missing",
            "no_corner_report": "missing",
            "one_corner": "corners",
            "garbled_slack": "not a number",
            "extra_line": "unparsed line",
            "disagreeing": "disagrees",
            "no_drc_count": "has no detailedroute__route__drc_errors",
            "truncated_metrics": "does not parse",
        }
        for case, reason in reasons.items():
            with self.subTest(case=case):
                result = read_case(case)
                self.assertNotEqual(result.returncode, 0)
                self.assertEqual(result.stdout, "")
                self.assertIn(reason, result.stderr)


# ---------------------------------------------------------------------------
# Flow script
# ---------------------------------------------------------------------------


class FlowScriptTest(unittest.TestCase):

    def test_figures_printed(self):
        result = run_flow_script("clean")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.splitlines(),
                         ["setup_slack_ns = 12.3456", "hold_slack_ns = 0.0912",
                          "violations = 0"])

    def test_failed_flow(self):
        result = run_flow_script("fail")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn("the flow failed", result.stderr)

    def test_flow_without_reports(self):
        result = run_flow_script("empty")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn("missing", result.stderr)


if __name__ == "__main__":
    unittest.main()
