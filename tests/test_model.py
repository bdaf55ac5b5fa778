#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# test_model.py    comparator model and model bench on known inputs
# ---------------------------------------------------------------------------

import importlib.util
import math
import os
import pathlib
import shutil
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
MODEL = ROOT / "model" / "riobulkcomp_model.sv"

# mismatch of the model's devices, from the kit's coefficients and areas
PAIR_SIGMA = 2.2e-3 / math.sqrt(12.8) * math.sqrt(2.0)
LOAD_MISMATCH = math.sqrt(2.0 * ((3.9e-3 / 2.0) ** 2 + (3.9e-3 / math.sqrt(8.0)) ** 2))


def figure(text, name):
    values = [line.split(" = ", 1)[1] for line in text.splitlines()
              if line.startswith(name + " = ")]
    if len(values) != 1:
        raise AssertionError(f"{name}: expected one line, got {values}")
    return float(values[0])


# ---------------------------------------------------------------------------
# Model in Icarus
# ---------------------------------------------------------------------------


class ModelTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise AssertionError(f"{tool} is not on PATH")
        cls.folder = tempfile.TemporaryDirectory()
        folder = pathlib.Path(cls.folder.name)
        cls.step_program = folder / "step.vvp"
        cls.split_program = folder / "split.vvp"
        cls.test_mode_program = folder / "test_mode.vvp"
        cls.hysteresis_program = folder / "hysteresis.vvp"
        cls.enable_program = folder / "enable.vvp"
        cls.bench = folder / "bench.vvp"
        for output, sources in ((cls.step_program, [MODEL, CASES / "step_tb.sv"]),
                                (cls.split_program, [MODEL, CASES / "split_tb.sv"]),
                                (cls.test_mode_program, [MODEL, CASES / "test_mode_tb.sv"]),
                                (cls.hysteresis_program, [MODEL, CASES / "hysteresis_tb.sv"]),
                                (cls.enable_program, [MODEL, CASES / "enable_tb.sv"]),
                                (cls.bench, [MODEL, ROOT / "rtl" / "trim_controller.sv",
                                             ROOT / "benches" / "model_tb.sv"])):
            result = subprocess.run(["iverilog", "-g2012", "-o", str(output)] + [str(s) for s in sources],
                                    capture_output=True, text=True, timeout=60)
            if result.returncode != 0:
                raise AssertionError(result.stdout + result.stderr)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def run_vvp(self, program, *arguments):
        return subprocess.run(["vvp", "-n", str(program)] + list(arguments),
                              capture_output=True, text=True, timeout=60)

    def step(self, params, overdrive):
        result = self.run_vvp(self.step_program, f"+model_params={CASES / params}", f"+step={overdrive}")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertNotIn("ERROR", result.stdout + result.stderr)
        return result.stdout

    # outa is a 100 fF node with 100 kOhm to g78 and 50 uS from the input, so
    # from 50 mV below the trip it crosses g78 after 10 ns * ln(1 + 50 mV / od),
    # and the 1 ns buffer follows. Stage 2 is fast and the input has no RC.
    def test_delay_follows_the_equation(self):
        for overdrive in (0.01, 0.05):
            log = self.step("linear.params", overdrive)
            self.assertEqual(figure(log, "out_before"), 0)
            self.assertEqual(figure(log, "out_after"), 1)
            expected = 10.0 * math.log(1.0 + 0.05 / overdrive) + 1.0
            self.assertAlmostEqual(figure(log, "delay_ns"), expected, delta=0.03 * expected)

    # A 10 mV pulse of 15 ns is shorter than the 18.9 ns delay, and one of
    # 25 ns is not.
    def test_short_pulse_does_not_toggle(self):
        for pulse, edges in ((15, 0), (25, 2)):
            result = self.run_vvp(self.step_program, f"+model_params={CASES / 'linear.params'}",
                                  "+step=0.01", f"+pulse={pulse}")
            self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
            self.assertEqual(figure(result.stdout, "edges"), edges, pulse)

    def test_trip_follows_the_weights(self):
        log = self.step("linear.params", 0.01)
        self.assertAlmostEqual(figure(log, "trip_16_v"), 0.016, delta=1e-9)
        self.assertAlmostEqual(figure(log, "trip_32_v"), 0.0, delta=1e-9)
        self.assertAlmostEqual(figure(log, "trip_48_v"), -0.016, delta=1e-9)

    def test_swapped_top_bits_move_the_trip(self):
        log = self.step("swapped_top_bits.params", 0.01)
        self.assertAlmostEqual(figure(log, "trip_16_v"), -0.016, delta=1e-9)
        self.assertAlmostEqual(figure(log, "trip_48_v"), -0.032, delta=1e-9)

    # With 0.2 uA of source current into outa only the rising edge is slow.
    def test_rising_and_falling_are_not_swapped(self):
        result = self.run_vvp(self.bench, "+mode=delay", f"+model_params={CASES / 'weak_source.params'}",
                              "+trip=0")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        for overdrive in (10, 50):
            rise = figure(result.stdout, f"model_rise_{overdrive}mv_ns")
            fall = figure(result.stdout, f"model_fall_{overdrive}mv_ns")
            self.assertGreater(rise, 5 * fall)

        result = self.run_vvp(self.bench, "+mode=delay", f"+model_params={CASES / 'linear.params'}",
                              "+trip=0")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        rise = figure(result.stdout, "model_rise_50mv_ns")
        fall = figure(result.stdout, "model_fall_50mv_ns")
        self.assertAlmostEqual(rise, fall, delta=0.05 * fall)

    # In test mode the wells see the pins' difference times the feedthrough:
    # all of it at 1, none at 0, where the bare test trip of 0.5 mV is never
    # reached.
    def test_test_mode_follows_the_feedthrough(self):
        for params, above in (("feedthrough.params", 1), ("linear.params", 0)):
            result = self.run_vvp(self.test_mode_program, f"+model_params={CASES / params}")
            self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
            self.assertAlmostEqual(figure(result.stdout, "test_trip_v"), 0.5e-3, delta=1e-9)
            self.assertEqual(figure(result.stdout, "out_below"), 0, params)
            self.assertEqual(figure(result.stdout, "out_above"), above, params)

    # The trips sit half the width either side of the trimmed trip, which is
    # 0 at code 32 here, and 0.5 mV up in test mode, where the width is 0.
    # The walk finds each within its 0.1 mV step.
    def test_hysteresis_is_centred_on_the_trip(self):
        result = self.run_vvp(self.hysteresis_program, f"+model_params={CASES / 'feedthrough.params'}")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        log = result.stdout
        for setting, width in enumerate((0.0, 5e-3, 10e-3, 20e-3)):
            self.assertAlmostEqual(figure(log, f"width_{setting}_v"), width, delta=1e-9)
            self.assertAlmostEqual(figure(log, f"setting{setting}_rise_v"), width / 2, delta=0.15e-3)
            self.assertAlmostEqual(figure(log, f"setting{setting}_fall_v"), -width / 2, delta=0.15e-3)
        self.assertEqual(figure(log, "width_test_v"), 0.0)
        self.assertAlmostEqual(figure(log, "test_rise_v"), 0.5e-3, delta=0.15e-3)
        self.assertAlmostEqual(figure(log, "test_fall_v"), 0.5e-3, delta=0.15e-3)

    # OUT falls with EN at once and rises 3 us after EN does, counted from
    # the last rise when EN drops during the wake. Below the trip EN makes
    # no edge.
    def test_enable_holds_out_low(self):
        result = self.run_vvp(self.enable_program, f"+model_params={CASES / 'linear.params'}")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        log = result.stdout
        self.assertEqual(figure(log, "out_at_start"), 1)
        self.assertEqual(figure(log, "out_disabled"), 0)
        self.assertAlmostEqual(figure(log, "wake_ns"), 3000.0, delta=1.0)
        self.assertAlmostEqual(figure(log, "rewake_ns"), 3000.0, delta=1.0)
        self.assertEqual(figure(log, "out_below"), 0)
        self.assertEqual(figure(log, "edges_below"), 0)

    def test_bad_parameter_files_stop_the_model(self):
        for params, message in (("garbled_value.params", "does not parse"),
                                ("missing_line.params", "119 values, 120 expected"),
                                ("missing_grid.params", "119 values, 120 expected"),
                                ("garbled_grid.params", "unknown name nmos_gm_1v0_106c_s"),
                                ("unknown_name.params", "unknown name outa_capacitance"),
                                ("no_such.params", "cannot open")):
            result = self.run_vvp(self.step_program, f"+model_params={CASES / params}", "+step=0.01")
            self.assertNotEqual(result.returncode, 0, params)
            self.assertIn(message, result.stdout + result.stderr, params)
            self.assertNotIn("delay_ns", result.stdout, params)

    def test_runs_without_a_file(self):
        result = self.run_vvp(self.step_program, "+step=0.01")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertEqual(figure(result.stdout, "out_after"), 1)

    # load_drift.params: weights of 1 mV per LSB, no PMOS mirror gm, the
    # NMOS gm 20 percent up and the weights 10 percent up at 105 C. Code 42
    # cancels 10 mV at 27 C.
    def split(self, *arguments):
        result = self.run_vvp(self.split_program, f"+model_params={CASES / 'load_drift.params'}",
                              *arguments)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        return result.stdout

    def test_sigmas_follow_the_coefficients(self):
        log = self.split()
        self.assertAlmostEqual(figure(log, "pair_sigma_v"), 5.0 * PAIR_SIGMA, delta=1e-9)
        self.assertAlmostEqual(figure(log, "load_sigma_v"), 100e-6 * LOAD_MISMATCH / 50e-6, delta=1e-9)

    def test_load_share_drifts_with_its_gm_over_gmb(self):
        log = self.split("+load=0.01", "+code=42")
        self.assertAlmostEqual(figure(log, "trip_1v2_27c_v"), 0.0, delta=1e-9)
        self.assertAlmostEqual(figure(log, "trip_1v2_m40c_v"), 0.0, delta=1e-9)
        self.assertAlmostEqual(figure(log, "trip_1v2_105c_v"), 1.0e-3, delta=1e-9)
        self.assertAlmostEqual(figure(log, "trip_1v0_105c_v"), 1.0e-3, delta=1e-9)
        self.assertAlmostEqual(figure(log, "trip_1v2_66c_v"), 0.5e-3, delta=1e-9)

    def test_pair_share_drifts_with_the_weight(self):
        log = self.split("+pair=0.01", "+code=42")
        self.assertAlmostEqual(figure(log, "trip_1v2_105c_v"), 0.0, delta=1e-9)
        log = self.split("+pair=0.01", "+code=32")
        self.assertAlmostEqual(figure(log, "trip_1v2_105c_v"), 11.0e-3, delta=1e-9)

    def test_total_offset_is_split_by_variance(self):
        pair = (5.0 * PAIR_SIGMA) ** 2
        load = (100e-6 * LOAD_MISMATCH / 50e-6) ** 2
        share = pair / (pair + load)
        log = self.split("+total=0.01", "+code=42")
        expected = 1.1 * (-0.01 + share * 0.01) + 1.2 * (1.0 - share) * 0.01
        self.assertAlmostEqual(figure(log, "trip_1v2_105c_v"), expected, delta=1e-9)
        self.assertAlmostEqual(figure(log, "trip_1v2_27c_v"), 0.0, delta=1e-9)

    # With the NMOS gm doubled at 105 C the load share doubles there, so a
    # part trimmed at 27 C keeps its whole load share, within an LSB.
    def yield_run(self, params):
        result = self.run_vvp(self.bench, "+mode=yield", f"+model_params={CASES / params}",
                              "+parts=20", "+seed=5")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        parts = []
        for line in result.stdout.splitlines():
            if line.startswith("part "):
                fields = line.split()
                parts.append((float(fields[3]), float(fields[5]), float(fields[9])))
        self.assertEqual(len(parts), 20)
        return result.stdout, parts

    def test_yield_carries_the_load_drift(self):
        log, parts = self.yield_run("load_doubling.params")
        for pair, load, trimmed in parts:
            self.assertAlmostEqual(trimmed, abs(load), delta=1.0)
        failed = sum(1 for _, _, trimmed in parts if trimmed > 6.0)
        self.assertGreater(failed, 0)
        self.assertAlmostEqual(figure(log, "trim_yield_pct"), 100.0 * (20 - failed) / 20, delta=1e-6)

    def test_yield_without_drift_and_the_drawn_sigma(self):
        log, parts = self.yield_run("linear.params")
        for _, _, trimmed in parts:
            self.assertLessEqual(trimmed, 1.0)
        self.assertEqual(figure(log, "trim_yield_pct"), 100.0)
        totals = [pair + load for pair, load, _ in parts]
        mean = sum(totals) / len(totals)
        sigma = math.sqrt(sum((t - mean) ** 2 for t in totals) / (len(totals) - 1))
        self.assertAlmostEqual(figure(log, "untrimmed_sigma_mv"), sigma, delta=1e-3)
        mirror = 2.0 * (2.2e-3 / math.sqrt(8.0)) ** 2
        load = 100e-6 * math.sqrt(LOAD_MISMATCH ** 2 + mirror) / 50e-6
        self.assertAlmostEqual(figure(log, "load_sigma_mv"), 1e3 * load, delta=1e-3)

# ---------------------------------------------------------------------------
# Bench measurement code
# ---------------------------------------------------------------------------


class CompareTest(unittest.TestCase):

    def compare(self, model):
        return subprocess.run(["python3", str(ROOT / "benches" / "model.py"), "compare",
                               str(CASES / "compare" / "tran.log"), str(CASES / "compare" / model)],
                              capture_output=True, text=True, timeout=60)

    def test_worst_error_and_its_edge(self):
        result = self.compare("model.log")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figure(result.stdout, "delay_error_pct"), 25.0, delta=1e-6)
        self.assertEqual(figure(result.stdout, "delay_error_worst_overdrive_mv"), 50)
        self.assertEqual(figure(result.stdout, "delay_error_worst_rising"), 0)
        self.assertEqual(figure(result.stdout, "tran_rise_2mv_ns"), 40)
        self.assertEqual(figure(result.stdout, "model_rise_2mv_ns"), 44)

    def test_missing_delay_fails(self):
        result = self.compare("model_missing.log")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no model_rise_20mv_ns", result.stderr)
        self.assertNotIn("delay_error_pct", result.stdout)

    def test_garbled_delay_fails(self):
        result = self.compare("model_garbled.log")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no model_fall_5mv_ns", result.stderr)

    def test_missing_trip_fails_the_parameters(self):
        with tempfile.TemporaryDirectory() as folder:
            shutil.copy(CASES / "trips_short" / "model_trips.log", folder)
            result = subprocess.run(["python3", str(ROOT / "benches" / "model.py"), "params", folder,
                                     str(pathlib.Path(folder) / "model.params"), "1.2", "27"],
                                    capture_output=True, text=True, timeout=60)
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("no trip_c0_v1v32_tm40", result.stderr)
            self.assertFalse((pathlib.Path(folder) / "model.params").exists())


# ---------------------------------------------------------------------------
# Grid parameters
# ---------------------------------------------------------------------------


def load_bench_module():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


class GridTest(unittest.TestCase):

    SUPPLIES = ("v1v0", "v1v2", "v1v32")
    TEMPS = ("tm40", "t27", "t105")

    # A well gain of (10 + 2 i + j) uS and a tail of (10 + j) uA at supply i
    # and temperature j, and diodes of exactly 100 uS (NMOS) and 50 uS
    # (PMOS) times (1 + j). Each grid file is three input sweeps at
    # -40, 0 and 40 uA of steering, as ngspice writes a nested sweep.
    def write(self, folder):
        for i, supply in enumerate(self.SUPPLIES):
            for j, celsius in enumerate(self.TEMPS):
                gain = (10 + 2 * i + j) * 1e-6
                tail = (10 + j) * 1e-6
                rows = []
                for steer in (-1, 0, 1):
                    for k in (-1, 0, 1):
                        current = 2 * tail * steer + (gain * k * 10e-3 if steer == 0 else 0.0)
                        rows.append(f"{0.55 + k * 10e-3:.6e} {current:.6e} "
                                    f"{0.55 + k * 10e-3:.6e} {k * 10e-3:.6e}")
                (folder / f"model_grid_{supply}_{celsius}.txt").write_text("\n".join(rows) + "\n")
        for j, celsius in enumerate(self.TEMPS):
            for kind, gm in (("nmos", 100e-6), ("pmos", 50e-6)):
                rows = [f"{(2 + k * 0.5) * 1e-6:.6e} {0.3 + (2 + k * 0.5) * 1e-6 / (gm * (1 + j)):.9e}"
                        for k in range(77)]
                (folder / f"model_{kind}_{celsius}.txt").write_text("\n".join(rows) + "\n")

    def setUp(self):
        self.bench = load_bench_module()
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = pathlib.Path(folder.name)
        self.write(self.folder)

    def test_known_grid(self):
        params = self.bench.grid_parameters(self.folder)
        self.assertEqual(len(params), 27)
        for i, supply in enumerate(("1v0", "1v2", "1v32")):
            for j, celsius in enumerate(("m40c", "27c", "105c")):
                name = f"{supply}_{celsius}"
                self.assertAlmostEqual(params[f"well_gain_{name}_s"], (10 + 2 * i + j) * 1e-6, delta=1e-12)
                self.assertAlmostEqual(params[f"nmos_gm_{name}_s"], 100e-6 * (1 + j), delta=1e-10)
                self.assertAlmostEqual(params[f"pmos_gm_{name}_s"], 50e-6 * (1 + j), delta=1e-10)

    def test_missing_grid_file_fails(self):
        (self.folder / "model_grid_v1v32_t105.txt").unlink()
        with self.assertRaisesRegex(self.bench.BenchError, "missing data .*model_grid_v1v32_t105"):
            self.bench.grid_parameters(self.folder)

    def test_garbled_grid_file_fails(self):
        path = self.folder / "model_grid_v1v0_tm40.txt"
        lines = path.read_text().splitlines()
        lines[5] = lines[5].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
        with self.assertRaisesRegex(self.bench.BenchError, "line 6 does not parse"):
            self.bench.grid_parameters(self.folder)

    def test_short_grid_file_fails(self):
        path = self.folder / "model_grid_v1v2_t27.txt"
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[:6]) + "\n")
        with self.assertRaisesRegex(self.bench.BenchError, "holds 6 rows, not 9"):
            self.bench.grid_parameters(self.folder)

    def test_tail_outside_the_diode_sweep_fails(self):
        path = self.folder / "model_nmos_t105.txt"
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[:10]) + "\n")
        with self.assertRaisesRegex(self.bench.BenchError, "outside the diode sweep"):
            self.bench.grid_parameters(self.folder)


# The script takes the working folder as the repository root, so it runs in
# a temporary copy of the files that it checks for, on a fake ngspice.
TREE = ["benches/model.sh", "benches/model.py", "benches/model_tb.sv", "model/riobulkcomp_model.sv",
        "rtl/trim_controller.sv", "spice/riobulkcomp.spice", "spice/wireloads.spice"] + [
        f"benches/model_{deck}.sp" for deck in
        ("fixture", "trips", "preamp", "stage2", "drive", "supply", "buffer", "switch",
         "devices", "delay")]


class ScriptTest(unittest.TestCase):

    def setUp(self):
        self.assertTrue(os.environ.get("PDK_ROOT"), "PDK_ROOT is not set")
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = pathlib.Path(folder.name)
        self.root = self.folder / "root"
        for name in TREE:
            (self.root / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(ROOT / name, self.root / name)
        tools = self.folder / "bin"
        tools.mkdir()
        shutil.copy(ROOT / "tests" / "cases" / "measurements" / "fake_ngspice.sh", tools / "ngspice")
        (tools / "ngspice").chmod(0o755)
        run = self.folder / "run"
        run.mkdir()
        for name in ("header.spice", "netlist.spice"):
            (self.folder / name).write_text(f"* dummy {name}\n")
        self.environment = dict(os.environ,
                                PATH=f"{tools}{os.pathsep}{os.environ.get('PATH', '')}",
                                SIGNOFF_DIR=str(run), SIGNOFF_CORNER="typ",
                                SIGNOFF_VDD="1.2", SIGNOFF_TEMP="27",
                                SIGNOFF_HEADER=str(self.folder / "header.spice"),
                                SIGNOFF_NETLIST=str(self.folder / "netlist.spice"))
        self.environment.pop("FAKE_NGSPICE_STATUS", None)

    def run_script(self, logs, status=None):
        environment = dict(self.environment, FAKE_NGSPICE_LOGS=str(CASES / logs))
        if status is not None:
            environment["FAKE_NGSPICE_STATUS"] = str(status)
        return subprocess.run(["bash", "benches/model.sh"], cwd=self.root, env=environment,
                              capture_output=True, text=True, timeout=60)

    def assertFails(self, result, message):
        self.assertNotEqual(result.returncode, 0, result.stdout)
        self.assertIn(message, result.stderr)
        self.assertNotIn("fake ngspice", result.stderr)
        self.assertNotIn("delay_error_pct", result.stdout)
        self.assertNotIn("trim_yield_pct", result.stdout)

    def test_missing_trip_fails(self):
        self.assertFails(self.run_script("trips_short"), "not 26 trips")

    def test_error_line_fails(self):
        self.assertFails(self.run_script("trips_error"), "simulation error in model_trips")

    def test_ngspice_exit_status_fails(self):
        self.assertFails(self.run_script("trips_error", status=1), "ngspice failed on model_trips")

    def test_core_without_a_probed_net_fails(self):
        top = self.root / "spice" / "riobulkcomp.spice"
        text = top.read_text()
        core = text[text.index(".subckt riobulkcomp_core "):text.index(".ends", text.index(".subckt riobulkcomp_core "))]
        top.write_text(text.replace(core, core.replace(" out2 ", " out3 ")))
        self.assertFails(self.run_script("trips_short"), "the core has no net out2")

    # A port list continued on a second line keeps its order in the probe.
    def test_continued_core_header(self):
        top = self.root / "spice" / "riobulkcomp.spice"
        text = top.read_text()
        header = next(line for line in text.splitlines() if line.startswith(".subckt riobulkcomp_core "))
        top.write_text(text.replace(header, header.replace(" TRIM0 ", "\n+ TRIM0 ")))
        self.assertFails(self.run_script("trips_short"), "not 26 trips")
        probe = (self.folder / "run" / "model_probe.spice").read_text().splitlines()[0]
        self.assertEqual(probe.split(), header.replace("riobulkcomp_core", "riobulkcomp_probe").split()
                         + ["outa", "g78", "out2", "g1", "g2", "dac_test"])

    def test_missing_deck_fails(self):
        (self.root / "benches" / "model_drive.sp").unlink()
        self.assertFails(self.run_script("trips_error"), "missing benches/model_drive.sp")


if __name__ == "__main__":
    unittest.main()
