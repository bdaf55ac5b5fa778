#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# test_measurements.py    bench measurements against known answers
# ---------------------------------------------------------------------------

import math
import os
import pathlib
import re
import shutil
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "measurements"
STANDINS = CASES / "standins"

NUMBER = r"-?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?"

# ---------------------------------------------------------------------------
# Deck runs
# ---------------------------------------------------------------------------


def bench_on_standin(bench, standin):
    lines = (ROOT / "benches" / bench).read_text().splitlines()
    replacements = {
        ".include spice/riobulkcomp.spice": f".include {standin}",
        ".include spice/wireloads.spice": ".include shared.spice",
    }
    for old, new in replacements.items():
        if lines.count(old) != 1:
            raise AssertionError(f"{bench} has no single line '{old}'")
        lines[lines.index(old)] = new
    return "\n".join(lines) + "\n"


def cells_from_standin(bench, standin):
    # The deck names its cells, as sign-off supplies them, and includes only
    # schematic netlists from build/xschem/ as fixtures, which the stand-in
    # replaces.
    lines = (ROOT / "benches" / bench).read_text().splitlines()
    fixtures = [line for line in lines if line.lower().startswith(".include build/xschem/")]
    lines = [line for line in lines if line not in fixtures]
    if any(line.lower().startswith(".include") for line in lines):
        raise AssertionError(f"{bench} includes a file of its own")
    return "\n".join([lines[0], f".include {standin}"] + lines[1:]) + "\n"


def trim_on_standin(standin):
    # Same order as trim.sh: title, vdd from the header, cells, then the deck.
    header = ["* trim run on a stand-in", ".param vdd = 1.2",
              f".include {standin}", ".include shared.spice"]
    return "\n".join(header) + "\n" + (ROOT / "benches" / "trim.sp").read_text()


def glitch_on_standin(standin, vdd=1.2, celsius=27):
    # Same order as glitch.sh: title, vdd from the header, cells, then the
    # corner's temperature and the deck.
    header = ["* glitch run on a stand-in", f".param vdd = {vdd}",
              f".include {standin}", ".include shared.spice", f".param celsius = {celsius}"]
    return "\n".join(header) + "\n" + (ROOT / "benches" / "glitch.sp").read_text()


def simulate(deck, standin):
    if shutil.which("ngspice") is None:
        raise AssertionError("ngspice is not on PATH")
    with tempfile.TemporaryDirectory() as folder:
        for name in (standin, "shared.spice"):
            shutil.copy(STANDINS / name, folder)
        pathlib.Path(folder, "deck.sp").write_text(deck)

        # HOME is moved so that no user spiceinit is read.
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                                env=dict(os.environ, HOME=folder),
                                capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


class DeckTestCase(unittest.TestCase):

    def run_bench(self, bench, standin):
        status, log = simulate(bench_on_standin(bench, standin), standin)
        self.assertEqual(status, 0, log)
        return log

    def figure(self, log, name):
        values = [line.split(" = ", 1)[1] for line in log.splitlines()
                  if line.startswith(name + " = ")]
        self.assertEqual(len(values), 1, f"{name}: expected one line, got {values}")
        self.assertRegex(values[0], f"^{NUMBER}$", f"{name} is not a number")
        return float(values[0])

    def assertNoFigure(self, log, name):
        pattern = re.compile(f"^{name} = {NUMBER}$")
        printed = [line for line in log.splitlines() if pattern.match(line)]
        self.assertEqual(printed, [], f"{name} was printed")

    def assertNoErrors(self, log, allowed=None):
        for line in log.splitlines():
            if line.startswith("Error") and not (allowed and allowed.search(line)):
                self.fail(f"ngspice: {line}")

# ---------------------------------------------------------------------------
# delay.sp
# ---------------------------------------------------------------------------


class DelayDeckTest(DeckTestCase):

    def run_delay(self, standin):
        return self.run_bench("delay.sp", standin)

    def test_trip_and_stage_probes(self):
        log = self.run_delay("rise25_fall40.spice")
        self.assertNoErrors(log)
        self.assertAlmostEqual(self.figure(log, "trip_mv"), 3.0, delta=0.1)
        self.assertAlmostEqual(self.figure(log, "m5_vds_v"), 0.5, delta=1e-6)
        self.assertAlmostEqual(self.figure(log, "m5_m6_vds_mv"), 300.0, delta=1e-3)

    def test_slow_fall_sets_delay(self):
        log = self.run_delay("rise25_fall40.spice")
        self.assertNoErrors(log)
        rise = self.figure(log, "rise_ns")
        fall = self.figure(log, "fall_ns")
        self.assertAlmostEqual(rise, 25.0, delta=0.5)
        self.assertAlmostEqual(fall, 40.0, delta=0.5)
        self.assertEqual(self.figure(log, "delay_ns"), fall)

    def test_slow_rise_sets_delay(self):
        log = self.run_delay("rise40_fall25.spice")
        self.assertNoErrors(log)
        rise = self.figure(log, "rise_ns")
        fall = self.figure(log, "fall_ns")
        self.assertAlmostEqual(rise, 40.0, delta=0.5)
        self.assertAlmostEqual(fall, 25.0, delta=0.5)
        self.assertEqual(self.figure(log, "delay_ns"), rise)

    def test_stuck_output_gets_the_whole_window(self):
        log = self.run_delay("stuck.spice")
        self.assertNoErrors(log)
        self.assertNoFigure(log, "trip_mv")
        self.assertEqual(self.figure(log, "trip_found"), 0)
        self.assertEqual(self.figure(log, "rise_ns"), 1000)
        self.assertEqual(self.figure(log, "delay_ns"), 1000)

    def test_inverted_output_gets_the_whole_window(self):
        log = self.run_delay("inverted.spice")
        self.assertNoErrors(log)
        self.assertEqual(self.figure(log, "trip_found"), 0)
        self.assertEqual(self.figure(log, "rise_ns"), 1000)
        self.assertEqual(self.figure(log, "fall_ns"), 1000)
        self.assertEqual(self.figure(log, "delay_ns"), 1000)

# ---------------------------------------------------------------------------
# commonmode.sp
# ---------------------------------------------------------------------------


class CommonModeDeckTest(DeckTestCase):

    def run_commonmode(self, standin):
        return self.run_bench("commonmode.sp", standin)

    def test_right_decisions(self):
        log = self.run_commonmode("rise25_fall40.spice")
        self.assertNoErrors(log)
        self.assertAlmostEqual(self.figure(log, "trip_mv"), 3.0, delta=0.1)
        self.assertEqual(self.figure(log, "errors"), 0)

    def test_edges_inside_the_short_holds(self):
        log = self.run_commonmode("rise40_fall25.spice")
        self.assertNoErrors(log)
        self.assertAlmostEqual(self.figure(log, "rise_ns"), 40.0, delta=0.5)
        self.assertAlmostEqual(self.figure(log, "fall_ns"), 25.0, delta=0.5)
        self.assertEqual(self.figure(log, "errors"), 0)

    def test_inverted_output_is_wrong_four_times(self):
        log = self.run_commonmode("inverted.spice")
        self.assertEqual(self.figure(log, "errors"), 4)

    def test_stuck_low_output_is_wrong_twice(self):
        log = self.run_commonmode("stuck.spice")
        self.assertEqual(self.figure(log, "errors"), 2)

# ---------------------------------------------------------------------------
# source.sp and rippleod.sp
# ---------------------------------------------------------------------------


class SourceDeckTest(DeckTestCase):

    def test_delay_follows_the_input_rc(self):
        status, log = simulate(bench_on_standin("source.sp", "input_rc.spice"), "input_rc.spice")
        self.assertEqual(status, 0, log)
        self.assertNoErrors(log)
        self.assertAlmostEqual(self.figure(log, "cin_ff"), 200.0, delta=2.0)

        # the well crosses the trip RC ln(11) after the 110 mV step
        for name, resistance in (("10k", 10e3), ("100k", 100e3), ("1meg", 1e6)):
            expected = 1e9 * resistance * 200e-15 * math.log(11)
            self.assertAlmostEqual(self.figure(log, f"delay_{name}_ns"), expected,
                                   delta=0.01 * expected + 0.5, msg=name)


class RippleOverdriveDeckTest(DeckTestCase):

    def test_smallest_overdrive_that_holds(self):
        status, log = simulate(bench_on_standin("rippleod.sp", "supply_shift.spice"),
                               "supply_shift.spice")
        self.assertEqual(status, 0, log)
        self.assertNoErrors(log)
        self.assertGreater(self.figure(log, "margin_1000uv_mv"), 0)
        self.assertLess(self.figure(log, "margin_500uv_mv"), 0)
        self.assertLess(self.figure(log, "margin_200uv_mv"), 0)
        self.assertEqual(self.figure(log, "min_overdrive_mv"), 1.0)

    def test_stuck_output_gives_no_figure(self):
        status, log = simulate(bench_on_standin("rippleod.sp", "stuck.spice"), "stuck.spice")
        self.assertNoFigure(log, "min_overdrive_mv")

# ---------------------------------------------------------------------------
# supply.sp
# ---------------------------------------------------------------------------


class SupplyDeckTest(DeckTestCase):

    def run_supply(self, standin):
        return self.run_bench("supply.sp", standin)

    def test_peak_at_the_trip(self):
        log = self.run_supply("supply_bump.spice")
        self.assertNoErrors(log)
        self.assertAlmostEqual(self.figure(log, "trip_mv"), 3.0, delta=0.01)
        self.assertAlmostEqual(self.figure(log, "sweep_peak_ua"), 60.0, delta=0.05)
        self.assertAlmostEqual(self.figure(log, "sweep_peak_at_mv"), 3.0, delta=0.03)
        self.assertAlmostEqual(self.figure(log, "held_ua"), 60.0, delta=0.05)
        self.assertAlmostEqual(self.figure(log, "idd_ua"), 60.0, delta=0.05)
        self.assertLess(self.figure(log, "rail_peak_ua"), 60.05)

    def test_load_is_not_counted(self):
        log = self.run_supply("supply_bump.spice")
        self.assertLess(abs(self.figure(log, "sweep_load_ua")), 1e-3)

    def test_points_between_the_rails_are_counted(self):
        # 10 to 90 percent of a 0.5 mV tanh is 0.549 mV either side of the
        # trip: 21 points of 0.05 mV in each of the two sweeps.
        log = self.run_supply("supply_bump.spice")
        self.assertEqual(self.figure(log, "mid_points"), 42)
        self.assertLess(abs(self.figure(log, "regen_width_mv")), 0.01)

    def test_stuck_output_voids_the_run(self):
        status, log = simulate(bench_on_standin("supply.sp", "stuck.spice"), "stuck.spice")
        self.assertTrue(any(line.startswith("Error") for line in log.splitlines()), log)

# ---------------------------------------------------------------------------
# standby.sp
# ---------------------------------------------------------------------------


class StandbyDeckTest(DeckTestCase):

    def run_standby(self, standin):
        return self.run_bench("standby.sp", standin)

    def test_worst_at_the_top_of_the_range(self):
        log = self.run_standby("standby_rising.spice")
        self.assertNoErrors(log)
        self.assertEqual(self.figure(log, "points"), 33)
        self.assertAlmostEqual(self.figure(log, "idd_na"), 90.0, delta=0.01)
        self.assertAlmostEqual(self.figure(log, "idd_low_na"), 20.0, delta=0.01)
        self.assertAlmostEqual(self.figure(log, "pin_mv"), -200.0, delta=0.01)
        self.assertLess(abs(self.figure(log, "out_v")), 1e-6)

    def test_worst_at_the_bottom_of_the_range(self):
        log = self.run_standby("standby_falling.spice")
        self.assertNoErrors(log)
        self.assertAlmostEqual(self.figure(log, "idd_na"), 90.0, delta=0.01)
        self.assertAlmostEqual(self.figure(log, "idd_low_na"), 20.0, delta=0.01)
        self.assertAlmostEqual(self.figure(log, "out_v"), 0.01, delta=1e-6)

# ---------------------------------------------------------------------------
# enable.sp
# ---------------------------------------------------------------------------


class EnableDeckTest(DeckTestCase):

    def run_enable(self, standin):
        return self.run_bench("enable.sp", standin)

    def test_release_after_the_enable_delay(self):
        log = self.run_enable("enable_rc.spice")
        self.assertNoErrors(log)
        self.assertAlmostEqual(self.figure(log, "trip_mv"), 3.0, delta=0.05)
        self.assertLess(self.figure(log, "off_out_v"), 1e-3)
        self.assertAlmostEqual(self.figure(log, "enable_us"), 0.6931, delta=0.005)

    def test_output_high_before_enable_gets_the_window(self):
        log = self.run_enable("enable_ignored.spice")
        self.assertNoErrors(log)
        self.assertGreater(self.figure(log, "off_out_v"), 0.6)
        self.assertEqual(self.figure(log, "enable_us"), 5.8)

    def test_stuck_output_gets_the_window(self):
        log = self.run_enable("stuck.spice")
        self.assertNoErrors(log)
        self.assertEqual(self.figure(log, "trip_found"), 0)
        self.assertNoFigure(log, "trip_mv")
        self.assertEqual(self.figure(log, "enable_us"), 5.8)

# ---------------------------------------------------------------------------
# glitch.sp
# ---------------------------------------------------------------------------


class GlitchDeckTest(DeckTestCase):

    def run_glitch(self, standin, vdd=1.2, celsius=27):
        status, log = simulate(glitch_on_standin(standin, vdd, celsius), standin)
        self.assertEqual(status, 0, log)
        self.assertNoErrors(log)
        return log

    def test_clean_wake(self):
        log = self.run_glitch("trim_cold_low.spice")
        self.assertNotIn("glitch: ", log)
        self.assertEqual(self.figure(log, "code"), 37)
        self.assertAlmostEqual(self.figure(log, "trip_mv"), 0.1, delta=0.01)
        self.assertLess(self.figure(log, "out_peak_v"), 1e-3)
        self.assertEqual(self.figure(log, "edges"), 0)

    def test_trip_at_the_corner_after_the_search_at_27c(self):
        # 0.1 mV + 10 mV/V * 0.12 V + 40 uV/C * 78 C
        log = self.run_glitch("trim_cold_low.spice", vdd=1.32, celsius=105)
        self.assertEqual(self.figure(log, "code"), 37)
        self.assertAlmostEqual(self.figure(log, "trip_mv"), 4.42, delta=0.01)
        self.assertEqual(self.figure(log, "edges"), 0)

    def test_pulse_on_enable_is_two_edges(self):
        log = self.run_glitch("glitch_pulse.spice")
        self.assertEqual(self.figure(log, "code"), 37)
        self.assertAlmostEqual(self.figure(log, "out_peak_v"), 1.2, delta=0.01)
        self.assertEqual(self.figure(log, "edges"), 2)

    def test_stuck_output_gives_no_edges(self):
        status, log = simulate(glitch_on_standin("stuck.spice"), "stuck.spice")
        self.assertEqual(status, 0, log)
        self.assertIn("glitch: 0 output edges in the trip sweep", log)
        self.assertNoFigure(log, "trip_mv")
        self.assertNoFigure(log, "edges")

# ---------------------------------------------------------------------------
# trim.sp
# ---------------------------------------------------------------------------


def expected_trips(supply_slope, temperature_slope, step=0.2):
    """Trip points in mV of a trim stand-in at code 37, in the deck's order."""
    trips = {}
    for celsius in (-40, 27, 105):
        for vdd, label in ((1.0, "1v0"), (1.2, "1v2"), (1.32, "1v32")):
            temperature = f"m{-celsius}" if celsius < 0 else str(celsius)
            trips[f"trip_{label}_{temperature}c_mv"] = (
                0.5 * step + supply_slope * (vdd - 1.2) + temperature_slope * (celsius - 27))
    return trips


class TrimDeckTest(DeckTestCase):

    def check_trim(self, standin, trips, untrimmed):
        status, log = simulate(trim_on_standin(standin), standin)
        self.assertEqual(status, 0, log)
        self.assertNoErrors(log)
        self.assertNotIn("trim: ", log)
        self.assertEqual(self.figure(log, "code"), 37)
        self.assertAlmostEqual(self.figure(log, "untrimmed_mv"), untrimmed, delta=0.01)

        printed = [line.split(" = ")[0] for line in log.splitlines() if line.startswith("trip_")]
        self.assertEqual(printed, list(trips))
        for name, trip in trips.items():
            self.assertAlmostEqual(self.figure(log, name), trip, delta=0.01, msg=name)

        worst = max(abs(trip) for trip in trips.values())
        self.assertAlmostEqual(self.figure(log, "offset_mv"), worst, delta=0.01)

    def test_worst_trip_first_and_negative(self):
        # -4.58 mV at 1.0 V and -40 C, against +4.42 mV at 1.32 V and 105 C
        self.check_trim("trim_cold_low.spice", expected_trips(10.0, 0.04), 1.1)

    def test_worst_trip_last_and_positive(self):
        # +4.60 mV at 1.32 V and 105 C, against -4.25 mV at 1.0 V and -40 C
        self.check_trim("trim_hot_high.spice", expected_trips(5.0, 0.05), 1.1)

    def test_trips_outside_the_window(self):
        # +55 mV untrimmed, -15.1 mV at -40 C and +28.4 mV at 105 C
        self.check_trim("trim_coarse_dac.spice", expected_trips(0.0, 0.3, step=10.0), 55.0)

    def test_stuck_output_gives_no_offset(self):
        status, log = simulate(trim_on_standin("stuck.spice"), "stuck.spice")
        self.assertEqual(status, 0, log)
        self.assertIn("trim: a trip point is missing, no offset", log)
        self.assertNoFigure(log, "offset_mv")

# ---------------------------------------------------------------------------
# trimdac.sp
# ---------------------------------------------------------------------------


class TrimdacDeckTest(DeckTestCase):

    def run_trimdac(self, standin):
        status, log = simulate(cells_from_standin("trimdac.sp", standin), standin)
        self.assertEqual(status, 0, log)
        self.assertNoErrors(log)
        return log

    def test_binary_steps(self):
        log = self.run_trimdac("trimdac_binary.spice")
        self.assertAlmostEqual(self.figure(log, "fullscale_ua"), 1.89, delta=1e-4)
        self.assertAlmostEqual(self.figure(log, "lsb_na"), 30.0, delta=1e-3)
        self.assertLess(self.figure(log, "step_error_lsb"), 1e-4)
        self.assertAlmostEqual(self.figure(log, "g1_zero_v"), 0.13, delta=1e-6)
        self.assertAlmostEqual(self.figure(log, "g1_full_v"), 0.13 + 1.89e-6 * 7e3, delta=1e-6)

    def test_heavy_top_bit_sets_step_error(self):
        log = self.run_trimdac("trimdac_heavy_msb.spice")
        self.assertAlmostEqual(self.figure(log, "fullscale_ua"), 1.905, delta=1e-4)
        self.assertAlmostEqual(self.figure(log, "lsb_na"), 1905 / 63, delta=1e-3)
        self.assertAlmostEqual(self.figure(log, "step_error_lsb"), 1.5 * 63 / 63.5 - 1, delta=1e-4)

# ---------------------------------------------------------------------------
# Command benches on a fake ngspice
# ---------------------------------------------------------------------------
# The scripts take the working folder as the repository root, so they run in
# a temporary copy of the files that they check for, with a dummy controller
# build.

TREE = ["benches/search.sh", "benches/search.sp", "benches/noise.sp", "benches/trim.sh", "benches/trim.sp",
        "benches/glitch.sh", "benches/glitch.sp",
        "spice/riobulkcomp.spice", "spice/wireloads.spice", "spice/trim_controller.spice"]


class ScriptTestCase(unittest.TestCase):

    def setUp(self):
        self.assertTrue(os.environ.get("PDK_ROOT"), "PDK_ROOT is not set")
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = pathlib.Path(folder.name)

        # repository copy
        self.root = self.folder / "root"
        for name in TREE:
            (self.root / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(ROOT / name, self.root / name)
        (self.root / "build").mkdir()
        (self.root / "build" / "trim_controller.vvp").write_text("dummy controller build\n")

        # fake ngspice
        tools = self.folder / "bin"
        tools.mkdir()
        shutil.copy(CASES / "fake_ngspice.sh", tools / "ngspice")
        (tools / "ngspice").chmod(0o755)

        # sign-off environment
        run = self.folder / "run"
        run.mkdir()
        for name in ("header.spice", "netlist.spice"):
            (self.folder / name).write_text(f"* dummy {name}\n")
        self.environment = dict(os.environ,
                                PATH=f"{tools}{os.pathsep}{os.environ.get('PATH', '')}",
                                SIGNOFF_DIR=str(run),
                                SIGNOFF_HEADER=str(self.folder / "header.spice"),
                                SIGNOFF_NETLIST=str(self.folder / "netlist.spice"))
        self.environment.pop("FAKE_NGSPICE_STATUS", None)

    def run_script(self, script, logs, status=None):
        environment = dict(self.environment, FAKE_NGSPICE_LOGS=str(logs))
        if status is not None:
            environment["FAKE_NGSPICE_STATUS"] = str(status)
        return subprocess.run(["bash", f"benches/{script}"], cwd=self.root, env=environment,
                              capture_output=True, text=True, timeout=60)

    def assertPasses(self, result, lines):
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stderr, "")
        self.assertEqual(result.stdout.splitlines(), lines)

    def assertFails(self, result, message):
        self.assertNotEqual(result.returncode, 0, result.stdout)
        self.assertIn(message, result.stderr)
        self.assertNotIn("fake ngspice", result.stderr)

# ---------------------------------------------------------------------------
# search.sh
# ---------------------------------------------------------------------------


NOISE = ["noise_gain = 7.59837", "noise_1meg_nv = 160.89", "noise_uv = 618.4"]


def searches(codes):
    names = ["at_ref", "apart_10k", "apart_100k", "apart_1meg", "divider", "hyst_high", "hyst_low", "noisy"]
    pins = ["0", "200", "200", "199.999", "-549.99", "200", "-200", "0"]
    lines = []
    for name, pin, code in zip(names, pins, codes):
        lines += [f"{name}_pins_mv = {pin}", f"{name}_code = {code}"]
    return lines


class SearchScriptTest(ScriptTestCase):

    def search(self, case, status=None):
        return self.run_script("search.sh", CASES / "search" / case, status)

    def test_worst_shift_down_and_noise_up(self):
        self.assertPasses(self.search("shift_down"), NOISE + searches([33, 33, 32, 30, 31, 33, 34, 34]) + [
            "code_shift_lsb = 3", "hyst_shift_lsb = 1", "noise_shift_lsb = 1"])

    def test_worst_shift_up_and_noise_down(self):
        self.assertPasses(self.search("shift_up"), NOISE + searches([30, 31, 33, 30, 32, 30, 30, 29]) + [
            "code_shift_lsb = 3", "hyst_shift_lsb = 0", "noise_shift_lsb = 1"])

    def test_divider_is_among_the_sources(self):
        self.assertPasses(self.search("divider_worst"), NOISE + searches([32, 32, 32, 32, 37, 32, 32, 32]) + [
            "code_shift_lsb = 5", "hyst_shift_lsb = 0", "noise_shift_lsb = 0"])

    def test_noise_search_has_the_noise_source(self):
        result = self.search("shift_down")
        self.assertEqual(result.returncode, 0, result.stderr)
        run = self.folder / "run"
        noisy = (run / "noisy.sp").read_text()
        self.assertIn("vnoise      wpn wp dc 0 trrandom(2 31n 0 {noise} 0)", noisy)
        self.assertIn(".param noise = 618.4e-6", noisy)
        self.assertNotIn("vnoise", (run / "at_ref.sp").read_text())
        self.assertIn(".param vp    = 0", (run / "divider.sp").read_text())
        self.assertIn(".param rp    = 1meg", (run / "apart_1meg.sp").read_text())
        self.assertIn(".param hyst  = 1", (run / "hyst_low.sp").read_text())
        self.assertIn(".param hyst  = 0", (run / "at_ref.sp").read_text())

    def test_missing_code_fails(self):
        self.assertFails(self.search("missing_code"), "no single search_code line")

    def test_garbled_code_fails(self):
        self.assertFails(self.search("garbled_code"), "no single search_code line")

    def test_unfinished_search_fails(self):
        self.assertFails(self.search("unfinished"), "search divider did not finish")

    def test_missing_noise_fails(self):
        self.assertFails(self.search("missing_noise"), "no single noise_uv line")

    def test_ngspice_exit_status_fails(self):
        self.assertFails(self.search("shift_down", status=1), "ngspice failed")

# ---------------------------------------------------------------------------
# trim.sh
# ---------------------------------------------------------------------------


NINE_TRIPS = [
    "trip_1v0_m40c_mv = -4.57987", "trip_1v2_m40c_mv = -2.57987", "trip_1v32_m40c_mv = -1.37987",
    "trip_1v0_27c_mv = -1.9", "trip_1v2_27c_mv = 0.1", "trip_1v32_27c_mv = 1.3",
    "trip_1v0_105c_mv = 1.22013", "trip_1v2_105c_mv = 3.22013", "trip_1v32_105c_mv = 4.42013",
]


class TrimScriptTest(ScriptTestCase):

    def trim(self, case):
        return self.run_script("trim.sh", CASES / "trim" / case)

    def test_nine_trips_pass(self):
        self.assertPasses(self.trim("nine_trips"),
                          ["code = 37", "untrimmed_mv = 1.1"] + NINE_TRIPS + ["offset_mv = 4.57987"])

    def test_eight_trips_fail(self):
        self.assertFails(self.trim("eight_trips"), "not nine trip points")

    def test_garbled_offset_fails(self):
        self.assertFails(self.trim("garbled_offset"), "no single offset_mv line")

    def test_error_line_fails(self):
        self.assertFails(self.trim("error_line"), "simulation error")

    def test_deck_message_fails(self):
        self.assertFails(self.trim("deck_message"), "simulation error")

    # ngspice prints a trip below 1e-4 mV with an upper-case exponent
    def test_tiny_trip_in_ngspice_format_passes(self):
        trips = [line.replace("= 0.1", "= 5E-05") for line in NINE_TRIPS]
        self.assertPasses(self.trim("tiny_trip"),
                          ["code = 37", "untrimmed_mv = 1.1"] + trips + ["offset_mv = 4.57987"])

    def test_doubled_point_offset_fails(self):
        self.assertFails(self.trim("doubled_point"), "no single offset_mv line")

    def test_missing_untrimmed_fails(self):
        self.assertFails(self.trim("missing_untrimmed"), "no single untrimmed_mv line")

    def test_garbled_untrimmed_fails(self):
        self.assertFails(self.trim("garbled_untrimmed"), "no single untrimmed_mv line")

# ---------------------------------------------------------------------------
# glitch.sh
# ---------------------------------------------------------------------------


class GlitchScriptTest(ScriptTestCase):

    def glitch(self, case, status=None, celsius="27"):
        if celsius is None:
            self.environment.pop("SIGNOFF_TEMP", None)
        else:
            self.environment["SIGNOFF_TEMP"] = celsius
        return self.run_script("glitch.sh", CASES / "glitch" / case, status)

    def test_clean_wake_passes(self):
        self.assertPasses(self.glitch("clean"),
                          ["code = 31", "trip_mv = 0.35", "out_peak_v = 2.42e-07", "edges = 0"])

    def test_edges_are_printed(self):
        self.assertPasses(self.glitch("two_edges"),
                          ["code = 44", "trip_mv = -0.45", "out_peak_v = 1.2", "edges = 2"])

    def test_temperature_goes_in_the_deck(self):
        result = self.glitch("clean", celsius="-40")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn(".param celsius = -40", (self.folder / "run" / "glitch_run.sp").read_text())

    def test_missing_temperature_fails(self):
        self.assertFails(self.glitch("clean", celsius=None), "SIGNOFF_TEMP is not set")

    def test_missing_edges_fails(self):
        self.assertFails(self.glitch("missing_edges"), "no single edges line")

    def test_garbled_edges_fails(self):
        self.assertFails(self.glitch("garbled_edges"), "no single edges line")

    def test_missing_trip_fails(self):
        self.assertFails(self.glitch("missing_trip"), "no single trip_mv line")

    def test_deck_message_fails(self):
        self.assertFails(self.glitch("deck_message"), "simulation error")

    def test_error_line_fails(self):
        self.assertFails(self.glitch("error_line"), "simulation error")

    def test_ngspice_exit_status_fails(self):
        self.assertFails(self.glitch("clean", status=1), "ngspice failed")


if __name__ == "__main__":
    unittest.main()
