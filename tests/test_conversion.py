import contextlib
import io
import os
import re
import tempfile
import unittest
from unittest import mock

from tyrslope import conversion, spice


def phase(result, reset_position, signal_position, difference, residual=0.02):
    analog = signal_position - reset_position
    return {"result": result, "count_result": result, "reset_count": 32, "signal_count": 32 + result,
            "reset_position": reset_position, "signal_position": signal_position, "analog_result": analog,
            "column_diff_lsb": difference, "error_lsb": result - difference, "analog_error_lsb": analog - difference,
            "column_reset_v": 1.8, "column_signal_v": 1.8 - difference * 2e-3, "release_residual_mv": residual}


def printed(kind, phases):
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        conversion.report(kind, phases)
    figures = {}
    for line in output.getvalue().splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return figures


class ReportTest(unittest.TestCase):
    def test_release_residual_takes_the_worse_phase_in_either_order(self):
        for residuals in ((0.03, 1.4), (1.4, 0.03)):
            figures = printed("mid", [phase(129, 31.5, 160.2, 128.5, residuals[0]),
                                      phase(128, 31.0, 159.7, 128.5, residuals[1])])
            self.assertAlmostEqual(figures["release_residual_mv"], 1.4)

    def test_code_error_takes_the_worse_phase(self):
        figures = printed("mid", [phase(129, 31.5, 160.2, 128.5), phase(128, 31.0, 159.7, 128.5)])
        self.assertAlmostEqual(figures["analog_error_lsb"], 0.2)
        self.assertAlmostEqual(figures["error_lsb"], 0.7)
        self.assertAlmostEqual(figures["phase1_error_lsb"], -0.5)

    def test_observed_error_over_the_bound(self):
        figures = printed("full", [phase(249, 30.0, 280.2, 250.5), phase(250, 30.5, 280.6, 250.5)])
        self.assertAlmostEqual(figures["error_lsb"], -1.5)
        self.assertAlmostEqual(figures["analog_error_lsb"], -0.4)

    def test_dark_offset_is_unquantized(self):
        figures = printed("dark_offset", [phase(1, 30.8, 31.1, 0.25)])
        self.assertAlmostEqual(figures["code_lsb"], 0.3)
        self.assertEqual(figures["result"], 1)
        self.assertEqual(figures["reset_margin_low_counts"], 32)
        self.assertEqual(figures["reset_margin_high_counts"], 31)
        self.assertNotIn("error_lsb", figures)

    def test_code_error_needs_two_phases(self):
        with self.assertRaises(conversion.MeasureError):
            printed("dark", [phase(0, 31.0, 31.5, 0.5)])


class DeckTest(unittest.TestCase):
    ENV = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}

    def lines(self, probes):
        deck = conversion.conversion_deck(self.ENV, "/project", "counter.vvp", 1e-9, 3e-7, 1.2, 1e-8, probes=probes)
        return [line for line in deck.split("\n") if line.startswith(("save ", "wrdata "))]

    def test_probes_added_once(self):
        save, write = self.lines(["out", "pd"])
        self.assertEqual(save.split().count("v(out)"), 1)
        self.assertEqual(save.split().count("v(pd)"), 1)
        self.assertEqual(write.split()[2:], save.split()[3:])

    def test_ramp_shift_reaches_the_row_drive(self):
        deck = conversion.conversion_deck(self.ENV, "/project", "counter.vvp", 0.0, 3e-7, 1.2, 1e-8, ramp_shift=1e-3)
        self.assertIn("row_sources ramp_shift=1.000000e-03", deck)

    def test_plain_row_keeps_its_margin(self):
        deck = conversion.conversion_deck(self.ENV, "/project", "counter.vvp", 0.0, 3e-7, 1.2, 1e-8)
        self.assertNotIn("while", deck)
        self.assertIn("let end_at = decided_at + 3.000000e-07", deck)

    def test_crossing_stop_checks_each_edge_up_to_the_margin(self):
        deck = conversion.conversion_deck(self.ENV, "/project", "counter.vvp", 0.0, 24e-7, 1.2, 1e-8, until_crossed=True)
        control = deck[deck.index(".control"):]
        self.assertIn("while checks lt 24", control)
        # samples 1 ns before the next rising edge, edges at 5.1 us + k x 100 ns
        self.assertIn("let sample_at = 5.100000e-06 + (floor((decided_at - 5.100000e-06) / 1.000000e-07) + 1) "
                      "* 1.000000e-07 - 1.000000e-09", control)
        self.assertIn("let inputs = v(xcol.xcore.inp)[last] - v(xcol.xcore.inn)[last]", control)
        self.assertIn("let end_at = sample_at + 2.000000e-07", control)
        # the final stop and the waveform come after the loop
        self.assertLess(control.index("\nend\n"), control.index("stop when time > $&end_at\nresume\nwrdata"))


def fake_calibration(response, runs):
    """spice.run stand-in: prints each calibration column's levels for a drop of response(current)."""
    def run(text, folder, name):
        runs.append(text)
        currents = [float(value) for value in re.findall(r"photodiode iph=(\S+)", text)]
        counts = sorted({int(count) for count in re.findall(r"meas tran col0_(\d+) ", text)})
        path = os.path.join(folder, f"{name}.log")
        with open(path, "w") as handle:
            for index, current in enumerate(currents):
                handle.write(f"col{index}_{counts[0]} = 1.9\n")
                handle.write(f"col{index}_{counts[1]} = {1.9 - response(current):.12e}\n")
        return path
    return run


class CalibrationTest(unittest.TestCase):
    ENV = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
    ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

    def calibrate(self, response, code):
        runs = []
        with tempfile.TemporaryDirectory() as folder, mock.patch.object(spice, "run", fake_calibration(response, runs)):
            found = conversion.calibrate(self.ENV, self.ROOT, folder, code)
        return found, runs

    def test_quadratic_known_answer(self):
        # drop = 0.2 V/nA x I - 0.002 V/nA^2 x I^2 reaches 0.2 V at 1.0102 nA and 0.6 V at 3.0958 nA,
        # within 3e-14 A (6 uV of drop) through three points
        points = [(index * 1e-9, 0.2 * index - 0.002 * index ** 2) for index in range(1, 8)]
        self.assertAlmostEqual(conversion.quadratic_current(points, 0.2), 1.0102051e-9, delta=1e-14)
        self.assertAlmostEqual(conversion.quadratic_current(points, 0.6), 3.0958424e-9, delta=3e-14)

    def test_quadratic_in_either_order(self):
        points = [(1e-9, 0.1), (2e-9, 0.21), (3e-9, 0.33), (4e-9, 0.46)]
        forward = conversion.quadratic_current(points, 0.3)
        self.assertAlmostEqual(forward, conversion.quadratic_current(list(reversed(points)), 0.3), delta=1e-20)
        self.assertTrue(2e-9 < forward < 3e-9)

    def test_quadratic_outside_or_flat_fails(self):
        points = [(1e-9, 0.1), (2e-9, 0.2), (3e-9, 0.3)]
        with self.assertRaises(conversion.BenchError):
            conversion.quadratic_current(points, 0.31)
        with self.assertRaises(conversion.BenchError):
            conversion.quadratic_current([(1e-9, 0.1), (2e-9, 0.2), (3e-9, 0.2)], 0.15)
        with self.assertRaises(conversion.BenchError):
            conversion.quadratic_current(points[:2], 0.15)

    def test_one_run_when_the_target_is_bracketed(self):
        # 0.2 V/nA with 0.3 mV of dark drift: code 128 needs (0.257 - 0.0003) / 0.2 nA
        (current, drift), runs = self.calibrate(lambda current: 0.3e-3 + 0.2e9 * current, 128)
        self.assertEqual(len(runs), 1)
        self.assertAlmostEqual(current, (0.257 - 0.3e-3) / 0.2e9, delta=1e-15)
        self.assertAlmostEqual(drift, 0.3e-3, delta=1e-12)

    def test_second_run_around_a_missed_target(self):
        # a column three times as sensitive as a typical one misses the first set of columns
        (current, _), runs = self.calibrate(lambda current: 0.6e9 * current, 250)
        self.assertEqual(len(runs), 2)
        self.assertAlmostEqual(current, 0.501 / 0.6e9, delta=1e-15)

    def test_dark_drift_past_the_target_fails(self):
        with self.assertRaises(conversion.BenchError):
            self.calibrate(lambda current: 2e-3 + 0.2e9 * current, 0)

    def test_deck_has_no_comparator_core(self):
        deck = conversion.calibration_deck(self.ENV, self.ROOT, [0.0, 1e-9], (53, 265))
        self.assertNotIn(" comparator_core", deck)
        self.assertEqual(len(re.findall(r"^Xcol\d .* column_pixel_side$", deck, re.M)), 2)
        self.assertIn("pixel_row_sources", deck)
        self.assertNotIn(" row_sources", deck)

    def test_pixel_side_needs_exactly_one_core(self):
        with tempfile.TemporaryDirectory() as root:
            os.makedirs(os.path.join(root, "cells"))
            with open(os.path.join(root, "cells/column.sp"), "w") as handle:
                handle.write(".subckt column col vss\nXwire col vss cparasitic c=1p\n.ends column\n")
            with self.assertRaises(conversion.BenchError):
                conversion.pixel_side(root)
