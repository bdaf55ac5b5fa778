#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# test_plots.py    datasheet plot generator on typed logs
# ---------------------------------------------------------------------------

import pathlib
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUN  = ROOT / "tests" / "cases" / "plots" / "run"


def draw(run, out):
    return subprocess.run([sys.executable, str(ROOT / "doc" / "plots.py"), "--run", str(run),
                           "--out", str(out)], capture_output=True, text=True, timeout=120)


class PlotTest(unittest.TestCase):

    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = pathlib.Path(folder.name)

    def test_typed_logs_give_every_curve(self):
        result = draw(RUN, self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        for name in ("overdrive_delay", "trim_transfer", "source_delay", "ripple_overdrive",
                     "hysteresis_trips"):
            picture = self.folder / f"{name}.png"
            self.assertTrue(picture.is_file(), name)
            self.assertEqual(picture.read_bytes()[:8], b"\x89PNG\r\n\x1a\n")

    def test_missing_log_fails(self):
        run = self.folder / "run"
        shutil.copytree(RUN, run)
        shutil.rmtree(run / "spec" / "source")
        result = draw(run, self.folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no log of source", result.stderr)

    def test_missing_figure_fails(self):
        run = self.folder / "run"
        shutil.copytree(RUN, run)
        log = run / "spec" / "trimrange" / "slow_hot" / "run.log"
        log.write_text(log.read_text().replace("trip40_mv = ", "trip40_mv = garbled "))
        result = draw(run, self.folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("trip40_mv is missing", result.stderr)


if __name__ == "__main__":
    unittest.main()
