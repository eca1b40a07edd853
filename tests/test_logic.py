import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

from tyrslope import logic

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "counter_cosim.sp"
SUBCIRCUIT_INCLUDE = ".include $ROOT/benches/column_counter.sp"


def write(folder, name, text):
    path = Path(folder) / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


class Summary(unittest.TestCase):
    def test_known(self):
        text = "FAIL row 3 (dark) count 53: result = 1, expected 0\nfailures = 1\n"
        self.assertEqual(logic.summary(text, "failures"), 1)
        self.assertEqual(logic.summary("unknown_outputs = 0\n", "unknown_outputs"), 0)

    def test_garbled(self):
        for text in ("failures = 3x\n", "failures = \n", "failures: 3\n", "failures = -1\n", "failures=0\n"):
            with self.subTest(text=text), self.assertRaises(logic.LogicError):
                logic.summary(text, "failures")

    def test_missing(self):
        with self.assertRaises(logic.LogicError):
            logic.summary("unknown_outputs = 0\n", "failures")
        with self.assertRaises(logic.LogicError):
            logic.summary("", "failures")

    def test_duplicated(self):
        with self.assertRaises(logic.LogicError):
            logic.summary("failures = 0\nfailures = 0\n", "failures")


class Runs(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="logic_"))
        self.addCleanup(shutil.rmtree, self.folder)

    def test_compile_failure(self):
        write(self.folder, "broken.sv", "module broken; initial $display(\"failures = 0\") endmodule\n")
        with self.assertRaises(logic.LogicError):
            logic.run_check("broken", ["broken.sv"], "failures", self.folder / "work", root=self.folder)

    def test_missing_source(self):
        with self.assertRaises(logic.LogicError):
            logic.run_check("absent", ["absent.sv"], "failures", self.folder / "work", root=self.folder)

    def test_summary_from_simulation(self):
        bodies = {
            "known": ('$display("failures = 2");', 2),
            "duplicated": ('$display("failures = 0"); $display("failures = 0");', None),
            "garbled": ('$display("failures = none");', None),
            "missing": ('$display("done");', None),
            "fatal": ('$display("failures = 0"); $fatal(1, "stopped");', None),
        }
        for name, (body, expected) in bodies.items():
            write(self.folder, f"{name}.sv", f"module {name}; initial begin {body} $finish; end endmodule\n")
            with self.subTest(name=name):
                if expected is None:
                    with self.assertRaises(logic.LogicError):
                        logic.run_check(name, [f"{name}.sv"], "failures", self.folder / "work", root=self.folder)
                else:
                    figure = logic.run_check(name, [f"{name}.sv"], "failures", self.folder / "work", root=self.folder)
                    self.assertEqual(figure, expected)

    def test_command_prints_no_figure_on_failure(self):
        copy = self.folder / "project"
        for part in ("tyrslope", "rtl", "tests/rtl"):
            shutil.copytree(ROOT / part, copy / part, ignore=shutil.ignore_patterns("__pycache__"))
        counter = copy / "rtl" / "column_counter.sv"
        counter.write_text(counter.read_text().replace("endmodule", "endmodul"))
        environment = dict(os.environ, SIGNOFF_DIR=str(self.folder / "work"))
        for check, figure in (("bench", "failures"), ("reset", "unknown_outputs")):
            with self.subTest(check=check):
                run = subprocess.run([sys.executable, "-m", "tyrslope.logic", check], cwd=copy, env=environment,
                                     capture_output=True, text=True)
                self.assertNotEqual(run.returncode, 0)
                self.assertNotIn(figure, run.stdout)


class Cosim(unittest.TestCase):
    """One short row through benches/column_counter.sp, d_cosim and Icarus in ngspice."""

    def test_short_row(self):
        folder = Path(tempfile.mkdtemp(prefix="cosim_"))
        self.addCleanup(shutil.rmtree, folder)
        vvp = logic.build_cosim(folder)
        deck = CASE.read_text()
        self.assertEqual(deck.count(SUBCIRCUIT_INCLUDE), 1)
        write(folder, "run.sp", deck.replace(SUBCIRCUIT_INCLUDE, logic.counter_subcircuit(vvp)))
        kit = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
        shutil.copy(kit, folder / ".spiceinit")

        environment = dict(os.environ, PDK="ihp-sg13g2")
        run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True)
        log = run.stdout + run.stderr
        self.assertEqual(run.returncode, 0, log)

        # d_cosim only warns about a node list of the wrong length, so the log is searched for it
        self.assertNotRegex(log, r"(?i)mismatched|cannot open|error")
        figures = dict(re.findall(r"(?m)^(cosim_\w+) = (-?\d+)$", log))
        self.assertEqual(len(re.findall(r"(?m)^cosim_failures = ", log)), 1, log)
        self.assertEqual(figures.get("cosim_result_reset"), "-3")
        self.assertEqual(figures.get("cosim_result_end"), "19")
        self.assertEqual(figures.get("cosim_code_end"), "19")
        self.assertEqual(figures.get("cosim_flags_end"), "1")
        self.assertEqual(figures.get("cosim_failures"), "0")


def sequenced_table(row_start, vdd, vddh, changes=None, step=5e-9):
    """Ideal row lines sampled every step, with changes[name](count, value) applied to each sample."""
    tick = logic.TICK_S
    table = {name: [] for name in ("time", "v(clamp)", "v(rst_n)", "v(sel)", "v(ramp)", "v(count_en_d)",
                                   "v(phase_d)", "v(floor_raise)")}
    when = row_start - 3 * tick
    while when <= row_start + 427 * tick:
        count = int((when - row_start) // tick)
        lines = logic.expected_lines(count)
        values = {
            "v(clamp)": vdd if lines["clamp"] else 0.0,
            "v(rst_n)": vddh if lines["rst_n"] else vddh - 3.0,
            "v(sel)": vddh if lines["sel"] else 0.0,
            "v(count_en_d)": vdd if lines["count_en"] else 0.0,
            "v(phase_d)": vdd if lines["phase"] else 0.0,
            "v(floor_raise)": vddh - 0.5 if lines["floor_raise"] else vddh - 3.0,
        }
        ramp = 0.364 if lines["clamp"] else 0.300
        for first, last in ((21, 84), (105, 424)):
            start = row_start + (first - 0.5) * tick
            if start <= when < row_start + (last + 0.5) * tick:
                ramp = 0.300 + 2e-3 * (when - start) / tick
        values["v(ramp)"] = ramp
        for name, change in (changes or {}).items():
            values[name] = change(count, values[name])
        table["time"].append(when)
        for name, value in values.items():
            table[name].append(value)
        when += step
    return table


class SequencedRow(unittest.TestCase):
    ROW_START = 300e-9

    def failures(self, changes=None):
        table = sequenced_table(self.ROW_START, 1.2, 3.3, changes)
        return logic.line_failures(table, 1.2, 3.3, self.ROW_START, range(-2, 426))

    def test_ideal_row(self):
        self.assertEqual(self.failures(), [])

    def test_clamp_released_early(self):
        found = self.failures({"v(clamp)": lambda count, value: 0.0 if count == 19 else value})
        self.assertEqual(len(found), 1)
        self.assertIn("count 19: clamp", found[0])

    def test_reset_inverted(self):
        found = self.failures({"v(rst_n)": lambda count, value: 6.3 - 3.0 - value if 0 <= count <= 9 else value})
        self.assertEqual(len(found), 10)
        self.assertTrue(all("rst_n" in message for message in found))

    def test_floor_raise_dropped(self):
        found = self.failures({"v(floor_raise)": lambda count, value: 0.3 if count == 15 else value})
        self.assertEqual(len(found), 1)
        self.assertIn("count 15: floor_raise", found[0])

    def test_signal_window_late(self):
        found = self.failures({"v(count_en_d)": lambda count, value: 0.0 if count == 105 else value})
        self.assertEqual(found, [found[0]])
        self.assertIn("count 105: count_en", found[0])

    def test_ramp_slope_doubled(self):
        def doubled(count, value):
            return 0.300 + 2 * (value - 0.300) if 21 <= count <= 84 else value
        found = self.failures({"v(ramp)": doubled})
        self.assertGreater(len(found), 50)
        self.assertTrue(all("ramp" in message for message in found))

    def test_ramp_offset_within_tolerance(self):
        self.assertEqual(self.failures({"v(ramp)": lambda count, value: value - 0.4e-3}), [])
        # The ramp is read 1 ns before the edge that starts a count, so in the count before.
        found = self.failures({"v(ramp)": lambda count, value: value - 0.6e-3 if count == 29 else value})
        self.assertEqual(len(found), 1)
        self.assertIn("count 30: ramp", found[0])

    def test_ramp_window_a_count_late(self):
        def late(count, value):
            return value - 2e-3 if 20 <= count <= 83 else value
        found = self.failures({"v(ramp)": late})
        # The last count of the window is read between a changed and an unchanged sample.
        self.assertGreaterEqual(len(found), 63)
        self.assertTrue(all(": ramp at" in message for message in found))

    def test_missing_line(self):
        table = sequenced_table(self.ROW_START, 1.2, 3.3)
        del table["v(sel)"]
        with self.assertRaises(logic.LogicError):
            logic.line_failures(table, 1.2, 3.3, self.ROW_START, range(0, 10))

    def test_short_waveform(self):
        table = sequenced_table(self.ROW_START, 1.2, 3.3)
        with self.assertRaises(logic.LogicError):
            logic.line_failures(table, 1.2, 3.3, self.ROW_START, range(0, 500))

    def test_line_edges(self):
        table = sequenced_table(self.ROW_START, 1.2, 3.3)
        edges = logic.line_edges(table, 1.2, 3.3, self.ROW_START)
        self.assertEqual(edges, {"reset_release": 10, "clamp_release": 20, "clamp_return": 425,
                                 "reset_window_open": 21, "reset_window_close": 85, "signal_window_open": 105,
                                 "signal_window_close": 425, "phase_rise": 95, "select_fall": 425})

    def test_line_edges_missing(self):
        table = sequenced_table(self.ROW_START, 1.2, 3.3)
        table["v(count_en_d)"] = [0.0] * len(table["time"])
        with self.assertRaises(logic.LogicError):
            logic.line_edges(table, 1.2, 3.3, self.ROW_START)

    def test_rise_time(self):
        times = [index * 1e-9 for index in range(100)]
        rising = [min(max((when - 30e-9) / 20e-9, 0.0), 1.0) * 3.0 + 0.3 for when in times]
        self.assertAlmostEqual(logic.rise_time(times, rising, 0.3, 3.3), 16e-9, delta=0.05e-9)
        falling = list(reversed(rising))
        with self.assertRaises(logic.LogicError):
            logic.rise_time(times, falling, 0.3, 3.3)
        with self.assertRaises(logic.LogicError):
            logic.rise_time(times, rising, 3.3, 0.3)


if __name__ == "__main__":
    unittest.main()
