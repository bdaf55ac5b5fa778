#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# test_rules.py    layout rule script against typed layouts
# ---------------------------------------------------------------------------

import concurrent.futures
import json
import os
import pathlib
import re
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "rules.py"
WRAPPER = ROOT / "benches" / "rules.sh"

FIGURE = re.compile(r"^(lu_b_violations|wide_space_violations) = (\d+)$")

# The kit's layer table, typed here apart from the script so that a wrong
# number in either one shows up as a wrong count.
LAYERS = {
    "Activ":       (1, 0),
    "pSD":         (14, 0),
    "nSD":         (7, 0),
    "nSD.block":   (7, 21),
    "NWell":       (31, 0),
    "PWell.block": (46, 21),
    "Cont":        (6, 0),
    "Metal1":      (8, 0),
    "Metal1.pin":  (8, 2),
    "Metal2":      (10, 0),
    "Metal3":      (30, 0),
    "Metal4":      (50, 0),
    "Metal5":      (67, 0),
    "TopMetal1":   (126, 0),
    "TopMetal2":   (134, 0),
}

# The test runs under the system python3, which need not have klayout.db,
# so the layouts are written by $PYTHON_EXE from a list of boxes.
WRITER = """
import json, sys
import klayout.db as db
cases = json.load(sys.stdin)
for path, case in cases.items():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    holder = top
    if case["placements"]:
        holder = layout.create_cell("UNIT")
        for x, y, angle in case["placements"]:
            place = db.DCplxTrans(1.0, angle, False, x, y)
            top.insert(db.DCellInstArray(holder.cell_index(), place))
    for layer, datatype, x1, y1, x2, y2 in case["boxes"]:
        box = db.DBox(x1, y1, x2, y2)
        holder.shapes(layout.layer(layer, datatype)).insert(box)
    for layer, datatype, x1, y1, x2, y2 in case["top"]:
        top.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(path)
"""

NARROW = {"Metal1": 0.16, "Metal1.pin": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2,
          "Metal5": 0.2, "TopMetal1": 2.0, "TopMetal2": 2.0}

# Far enough apart that no two copies in one layout see each other.
PITCH = 100.0

# ---------------------------------------------------------------------------
# Shapes
# ---------------------------------------------------------------------------


def line_pair(layer, width, space, run, wide_first, y=0.0):
    # The wide line overhangs the narrow one by 1 um at both ends, so the
    # parallel run is exactly the narrow line's length.
    narrow = NARROW[layer]
    if wide_first:
        wide_x, narrow_x = 0.0, width + space
    else:
        narrow_x, wide_x = 0.0, narrow + space
    return [(layer, wide_x, y - 1.0, wide_x + width, y + run + 1.0),
            (layer, narrow_x, y, narrow_x + narrow, y + run)]


def copies(count, layer, width, space, run, wide_first):
    boxes = []
    for index in range(count):
        boxes += line_pair(layer, width, space, run, wide_first, y=index * PITCH)
    return boxes


def tie(x1, y1, x2, y2, contact=True):
    boxes = [("Activ", x1, y1, x2, y2), ("pSD", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)]
    if contact:
        boxes.append(("Cont", x1 + 0.3, y1 + 0.3, x1 + 0.46, y1 + 0.46))
    return boxes


def nplus(x1, y1, x2, y2):
    return [("Activ", x1, y1, x2, y2)]


# ---------------------------------------------------------------------------
# Cases: name, boxes, expected lu_b_violations, expected wide_space_violations
# ---------------------------------------------------------------------------
# Distances for LU.b are to the far edge of the N+ box, since every part of
# it must be within reach of a tie.

LATCHUP_CASES = [
    ("lu_inside_right",    tie(0, 0, 1, 1) + nplus(2, 0, 20.95, 1),                     0, 0),
    ("lu_outside_right",   tie(0, 0, 1, 1) + nplus(2, 0, 21.05, 1),                     1, 0),
    ("lu_inside_left",     tie(0, 0, 1, 3) + nplus(-19.95, 0, -1, 1)
                           + nplus(-19.95, 2, -1, 3),                                   0, 0),
    ("lu_outside_left",    tie(0, 0, 1, 3) + nplus(-20.05, 0, -1, 1)
                           + nplus(-20.05, 2, -1, 3),                                   2, 0),
    ("lu_diagonal_inside", tie(0, 0, 1, 1) + nplus(6, 6, 15.1, 15.1),                   0, 0),
    ("lu_diagonal_outside", tie(0, 0, 1, 1) + nplus(6, 6, 15.2, 15.2),                  1, 0),
    ("lu_two_ties_cover",  tie(0, 0, 1, 1) + tie(40, 0, 41, 1) + nplus(2, 0, 39, 1),    0, 0),
    ("lu_two_ties_gap",    tie(0, 0, 1, 1) + tie(44, 0, 45, 1) + nplus(2, 0, 43, 1),    1, 0),
    ("lu_no_tie",          nplus(0, 0, 1, 1) + nplus(0, 30, 1, 31) + nplus(30, 0, 31, 1), 3, 0),
    ("lu_tie_without_contact", tie(0, 0, 1, 1, contact=False) + nplus(2, 0, 3, 1),      1, 0),
    ("lu_tie_in_nwell",    tie(0, 0, 1, 1) + [("NWell", -1, -1, 2, 2)]
                           + nplus(3, 0, 4, 1),                                         1, 0),
    ("lu_nplus_in_nwell",  tie(0, 0, 1, 1) + nplus(30, 0, 31, 1)
                           + [("NWell", 29, -1, 32, 2)],                                0, 0),
    ("lu_nplus_under_pwell_block", tie(0, 0, 1, 1) + nplus(30, 0, 31, 1)
                           + [("PWell.block", 29, -1, 32, 2)],                          0, 0),
    ("lu_nplus_under_nsd_block", tie(0, 0, 1, 1) + nplus(30, 0, 31, 1)
                           + [("nSD.block", 29, -1, 32, 2)],                            0, 0),
    ("lu_nplus_under_nsd", tie(0, 0, 1, 1) + nplus(30, 0, 31, 1) + nplus(30, 5, 31, 6)
                           + [("nSD", 29, -1, 32, 7)],                                  2, 0),
]

WIDE_CASES = [
    # Metal1, 0.22 um beside lines wider than 0.3 um over a run above 1 um
    ("m1_inside_wide_left",    copies(1, "Metal1", 0.31, 0.21, 2.0, True),   0, 1),
    ("m1_inside_wide_right",   copies(2, "Metal1", 0.31, 0.21, 2.0, False),  0, 2),
    ("m1_outside_wide_left",   copies(2, "Metal1", 0.31, 0.23, 2.0, True),   0, 0),
    ("m1_outside_wide_right",  copies(1, "Metal1", 0.31, 0.23, 2.0, False),  0, 0),
    ("m1_at_limit",            copies(1, "Metal1", 0.31, 0.22, 2.0, True),   0, 0),
    ("m1_width_below_left",    copies(1, "Metal1", 0.29, 0.21, 2.0, True),   0, 0),
    ("m1_width_below_right",   copies(1, "Metal1", 0.29, 0.21, 2.0, False),  0, 0),
    ("m1_run_above_left",      copies(3, "Metal1", 0.31, 0.21, 1.05, True),  0, 3),
    ("m1_run_above_right",     copies(1, "Metal1", 0.31, 0.21, 1.05, False), 0, 1),
    ("m1_run_below_left",      copies(1, "Metal1", 0.31, 0.21, 0.95, True),  0, 0),
    ("m1_run_below_right",     copies(2, "Metal1", 0.31, 0.21, 0.95, False), 0, 0),
    ("m1_run_at_limit",        copies(1, "Metal1", 0.31, 0.21, 1.0, True),   0, 0),
    ("m1_width_at_limit",      copies(1, "Metal1", 0.30, 0.21, 2.0, False),  0, 0),
    ("m1_narrow_pair_apart",   copies(1, "Metal1", 0.29, 0.21, 2.0, True)
                               + [("Metal1", 0.0, 50.0, 0.31, 55.0)],        0, 0),
    ("m1_both_wide",           line_pair("Metal1", 0.31, 0.21, 2.0, True)
                               + [("Metal1", 0.52, -1.0, 0.83, 3.0)],        0, 1),

    # Metal2 to Metal5, 0.24 um beside lines wider than 0.39 um
    ("m2_inside_wide_left",    copies(1, "Metal2", 0.40, 0.23, 2.0, True),   0, 1),
    ("m2_inside_wide_right",   copies(2, "Metal2", 0.40, 0.23, 2.0, False),  0, 2),
    ("m2_outside_wide_left",   copies(1, "Metal2", 0.40, 0.25, 2.0, True),   0, 0),
    ("m2_outside_wide_right",  copies(2, "Metal2", 0.40, 0.25, 2.0, False),  0, 0),
    ("m2_width_below_left",    copies(1, "Metal2", 0.38, 0.23, 2.0, True),   0, 0),
    ("m2_width_below_right",   copies(1, "Metal2", 0.38, 0.23, 2.0, False),  0, 0),
    ("m2_run_above",           copies(2, "Metal2", 0.40, 0.23, 1.05, True),  0, 2),
    ("m2_run_below",           copies(1, "Metal2", 0.40, 0.23, 0.95, False), 0, 0),
    ("m3_inside",              copies(3, "Metal3", 0.40, 0.23, 2.0, True),   0, 3),
    ("m3_outside",             copies(1, "Metal3", 0.40, 0.25, 2.0, False),  0, 0),
    ("m4_inside",              copies(1, "Metal4", 0.40, 0.23, 2.0, False),  0, 1),
    ("m4_outside",             copies(1, "Metal4", 0.40, 0.25, 2.0, True),   0, 0),
    ("m5_inside",              copies(2, "Metal5", 0.40, 0.23, 2.0, True),   0, 2),
    ("m5_outside",             copies(1, "Metal5", 0.40, 0.25, 2.0, False),  0, 0),

    # Each layer's own thresholds: Metal1 geometry passes on Metal2 and back
    ("m1_geometry_on_m2",      copies(2, "Metal2", 0.35, 0.21, 2.0, True),   0, 0),
    ("m2_geometry_on_m1",      copies(2, "Metal1", 0.40, 0.23, 2.0, True),   0, 0),
    ("pin_datatype_ignored",   copies(1, "Metal1.pin", 0.31, 0.21, 2.0, True), 0, 0),
    ("layers_mixed",           copies(1, "Metal1", 0.31, 0.21, 2.0, True)
                               + copies(2, "Metal2", 0.40, 0.23, 2.0, False)
                               + copies(3, "Metal3", 0.40, 0.25, 2.0, True)
                               + copies(4, "Metal4", 0.40, 0.23, 2.0, True)
                               + copies(1, "Metal5", 0.31, 0.21, 2.0, False), 0, 7),

    # 0.6 um beside lines wider than 10 um over a run above 10 um
    ("m1_wide10_inside_left",  copies(1, "Metal1", 10.1, 0.55, 10.5, True),  0, 1),
    ("m1_wide10_inside_right", copies(2, "Metal1", 10.1, 0.55, 10.5, False), 0, 2),
    ("m1_wide10_outside_left", copies(1, "Metal1", 10.1, 0.65, 10.5, True),  0, 0),
    ("m1_wide10_outside_right", copies(1, "Metal1", 10.1, 0.65, 10.5, False), 0, 0),
    ("m1_wide10_width_below",  copies(1, "Metal1", 9.9, 0.55, 10.5, True),   0, 0),
    ("m1_wide10_run_below",    copies(1, "Metal1", 10.1, 0.55, 9.9, False),  0, 0),
    ("m1_wide10_both_levels",  copies(2, "Metal1", 10.1, 0.21, 10.5, True),  0, 2),
    ("m1_wide10_through_line", line_pair("Metal1", 10.1, 0.22, 10.5, True)
                               + [("Metal1", 10.69, 0.0, 10.85, 10.5)],      0, 1),
    ("m1_wide10_run_cut",      line_pair("Metal1", 10.1, 0.59, 10.5, True)
                               + [("Metal1", 10.29, 5.0, 10.45, 5.5)],       0, 1),
    ("m3_wide10_inside_left",  copies(2, "Metal3", 10.1, 0.55, 10.5, True),  0, 2),
    ("m3_wide10_inside_right", copies(1, "Metal3", 10.1, 0.55, 10.5, False), 0, 1),
    ("m3_wide10_outside",      copies(1, "Metal3", 10.1, 0.65, 10.5, True),  0, 0),
    ("m5_wide10_width_below",  copies(1, "Metal5", 9.9, 0.55, 10.5, False),  0, 0),
    ("m5_wide10_run_below",    copies(1, "Metal5", 10.1, 0.55, 9.9, True),   0, 0),

    # TopMetal2, 5 um beside lines wider than 5 um over a run above 50 um
    ("tm2_inside_wide_left",   copies(1, "TopMetal2", 5.1, 4.9, 51.0, True),  0, 1),
    ("tm2_inside_wide_right",  copies(2, "TopMetal2", 5.1, 4.9, 51.0, False), 0, 2),
    ("tm2_outside_wide_left",  copies(1, "TopMetal2", 5.1, 5.1, 51.0, True),  0, 0),
    ("tm2_outside_wide_right", copies(1, "TopMetal2", 5.1, 5.1, 51.0, False), 0, 0),
    ("tm2_width_below",        copies(1, "TopMetal2", 4.9, 4.9, 51.0, True),  0, 0),
    ("tm2_run_below",          copies(1, "TopMetal2", 5.1, 4.9, 49.0, False), 0, 0),
    ("tm2_geometry_on_tm1",    copies(1, "TopMetal1", 5.1, 4.9, 51.0, True),  0, 0),
]

CASES = LATCHUP_CASES + WIDE_CASES

# Name, boxes of a subcell, its placements (x, y, angle), boxes of the top
# cell, expected counts. The subcell is placed rotated as well.
HIERARCHY_CASES = [
    ("hierarchy_wide_space", line_pair("Metal2", 0.40, 0.23, 2.0, True),
     [(0, 0, 0), (50, 0, 90), (0, 50, 180)], [], 0, 3),
    ("hierarchy_latchup",    nplus(0, 0, 1, 1),
     [(10, 0, 0), (30, 0, 0), (0, 30, 90)], tie(0, 0, 1, 1), 2, 0),
]

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------


def python_exe():
    path = os.environ.get("PYTHON_EXE", "")
    if not path or not os.access(path, os.X_OK):
        raise AssertionError(f"PYTHON_EXE ({path or 'unset'}) is no executable interpreter")
    return path


def typed(boxes):
    return [[*LAYERS[layer], x1, y1, x2, y2] for layer, x1, y1, x2, y2 in boxes]


def write_layouts(folder, cases, hierarchy_cases=()):
    table = {}
    for name, boxes, *_ in cases:
        table[str(folder / f"{name}.gds")] = {"boxes": typed(boxes), "placements": [],
                                              "top": []}
    for name, boxes, placements, top_boxes, *_ in hierarchy_cases:
        table[str(folder / f"{name}.gds")] = {"boxes": typed(boxes), "placements": placements,
                                              "top": typed(top_boxes)}
    result = subprocess.run([python_exe(), "-c", WRITER], input=json.dumps(table),
                            capture_output=True, text=True, timeout=60)
    if result.returncode != 0:
        raise AssertionError(f"the case writer failed:\n{result.stderr}")


def run_rules(*paths, cwd=ROOT):
    return subprocess.run([python_exe(), str(SCRIPT), *map(str, paths)], cwd=cwd,
                          capture_output=True, text=True, timeout=60)


def figures(result):
    found = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if not match:
            raise AssertionError(f"unparsed line on stdout: {line!r}")
        if match.group(1) in found:
            raise AssertionError(f"{match.group(1)} printed twice")
        found[match.group(1)] = int(match.group(2))
    return found


class RuleCases(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.path = pathlib.Path(cls.folder.name)
        write_layouts(cls.path, CASES, HIERARCHY_CASES)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def counts(self, *names):
        result = run_rules(*(self.path / f"{name}.gds" for name in names))
        self.assertEqual(result.returncode, 0, result.stderr)
        found = figures(result)
        self.assertEqual(set(found), {"lu_b_violations", "wide_space_violations"})
        return found["lu_b_violations"], found["wide_space_violations"]

    def test_cases(self):
        # Two at a time, to keep within two cores.
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            results = pool.map(lambda case: run_rules(self.path / f"{case[0]}.gds"), CASES)
            for (name, _, latchup, wide_space), result in zip(CASES, results):
                with self.subTest(case=name):
                    self.assertEqual(result.returncode, 0, result.stderr)
                    found = figures(result)
                    self.assertEqual((found.get("lu_b_violations"), found.get("wide_space_violations")),
                                     (latchup, wide_space))

    def test_hierarchy(self):
        for name, _, _, _, latchup, wide_space in HIERARCHY_CASES:
            with self.subTest(case=name):
                self.assertEqual(self.counts(name), (latchup, wide_space))

    def test_files_add_up(self):
        self.assertEqual(self.counts("lu_no_tie", "m1_inside_wide_right", "tm2_inside_wide_left"),
                         (3, 3))

    def test_places_on_stderr(self):
        result = run_rules(self.path / "lu_outside_right.gds", self.path / "m2_inside_wide_left.gds")
        self.assertIn("(21.000, 0.000) to (21.050, 1.000)", result.stderr)
        self.assertIn("Metal2 space 0.230 um", result.stderr)


# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------


class RuleFailures(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = pathlib.Path(self.folder.name)
        write_layouts(self.path, [("good", tie(0, 0, 1, 1), 0, 0)])

    def tearDown(self):
        self.folder.cleanup()

    def assertFails(self, result, message):
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn(message, result.stderr)

    def test_missing_file(self):
        self.assertFails(run_rules(self.path / "good.gds", self.path / "absent.gds"),
                         "absent.gds")

    def test_default_files_missing(self):
        self.assertFails(run_rules(cwd=self.path), "build/layout/preamp.gds")

    def test_garbled_file(self):
        garbled = self.path / "garbled.gds"
        garbled.write_bytes(bytes(range(256)) * 4)
        self.assertFails(run_rules(garbled), "not a GDS file")

    def test_truncated_file(self):
        whole = (self.path / "good.gds").read_bytes()
        truncated = self.path / "truncated.gds"
        truncated.write_bytes(whole[:len(whole) // 2])
        self.assertFails(run_rules(truncated), "unreadable GDS")

    def test_empty_top_cell(self):
        write_layouts(self.path, [("empty", [], 0, 0)])
        self.assertFails(run_rules(self.path / "empty.gds"), "top cell TOP is empty")

    def test_wrapper_without_python_exe(self):
        environment = {key: value for key, value in os.environ.items() if key != "PYTHON_EXE"}
        result = subprocess.run(["bash", str(WRAPPER), str(self.path / "good.gds")], cwd=ROOT,
                                env=environment, capture_output=True, text=True, timeout=60)
        self.assertFails(result, "PYTHON_EXE is not set")

    def test_wrapper_passes_figures(self):
        result = subprocess.run(["bash", str(WRAPPER), str(self.path / "good.gds")], cwd=ROOT,
                                capture_output=True, text=True, timeout=60)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(figures(result), {"lu_b_violations": 0, "wide_space_violations": 0})


if __name__ == "__main__":
    unittest.main()
