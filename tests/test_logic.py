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

    def run_row(self, prefix):
        folder = Path(tempfile.mkdtemp(prefix=prefix))
        self.addCleanup(shutil.rmtree, folder)
        vvp = logic.build_cosim(folder)
        deck = CASE.read_text()
        self.assertEqual(deck.count(SUBCIRCUIT_INCLUDE), 1)
        write(folder, "run.sp", deck.replace(SUBCIRCUIT_INCLUDE, logic.counter_subcircuit(vvp)))
        kit = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
        shutil.copy(kit, folder / ".spiceinit")

        # ngspice has been seen to hang when the vvp file is missing, so the run has a time-out.
        environment = dict(os.environ, PDK="ihp-sg13g2")
        run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True,
                             stdin=subprocess.DEVNULL, timeout=60)
        log = run.stdout + run.stderr
        self.assertEqual(run.returncode, 0, log)

        # d_cosim only warns about a node list of the wrong length, so the log is searched for it
        self.assertNotRegex(log, r"(?i)mismatched|cannot open|unable to open|error")
        figures = dict(re.findall(r"(?m)^(cosim_\w+) = (-?\d+)$", log))
        self.assertEqual(len(re.findall(r"(?m)^cosim_failures = ", log)), 1, log)
        self.assertEqual(figures.get("cosim_result_reset"), "-3")
        self.assertEqual(figures.get("cosim_result_end"), "19")
        self.assertEqual(figures.get("cosim_code_end"), "19")
        self.assertEqual(figures.get("cosim_flags_end"), "1")
        self.assertEqual(figures.get("cosim_failures"), "0")

    def test_short_row(self):
        self.run_row("cosim_")

    def test_folder_with_capitals(self):
        # ngspice lowercases the model's sim_args, so a clone under such a folder lost its counter.
        self.run_row("Cosim_Capitals_")

    def test_sim_args_name_only(self):
        text = logic.counter_subcircuit("/work/Some/Folder/column_counter_cosim.vvp")
        self.assertIn('sim_args=["column_counter_cosim.vvp"]', text)
        self.assertNotIn("/work/", text)

    def test_capital_file_name_refused(self):
        with self.assertRaises(logic.LogicError):
            logic.counter_subcircuit("/tmp/Counter.vvp")


if __name__ == "__main__":
    unittest.main()
