import contextlib
import io
import unittest

from tyrslope import conversion


def phase(result, reset_position, signal_position, difference):
    analog = signal_position - reset_position
    return {"result": result, "count_result": result, "reset_count": 32, "signal_count": 32 + result,
            "reset_position": reset_position, "signal_position": signal_position, "analog_result": analog,
            "column_diff_lsb": difference, "error_lsb": result - difference, "analog_error_lsb": analog - difference,
            "column_reset_v": 1.8, "column_signal_v": 1.8 - difference * 2e-3}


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
