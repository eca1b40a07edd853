import contextlib
import io
import os
import unittest

from tests.test_measure import VDD, synthetic_row
from tyrslope import row


def whole_row(reset_count, signal_count, column_reset, column_signal, result, code, over=0, under=0, **options):
    """A synthetic row named as the conversion deck writes it, with the code and flags held at the end."""
    table = synthetic_row(reset_count, signal_count, column_reset, column_signal, result, **options)
    for probe, name in (("v(col)", "v(xcol.col)"), ("v(inp)", "v(xcol.xcore.inp)"), ("v(inn)", "v(xcol.xcore.inn)")):
        table[name] = table.pop(probe)
    length = len(table["time"])
    for index in range(8):
        table[f"v(code{index})"] = [VDD if (code >> index) & 1 else 0.0] * length
    for name, bit in (("over", over), ("under", under)):
        table[f"v({name})"] = [VDD if bit else 0.0] * length
    return table


class ExposureTest(unittest.TestCase):
    def test_default_near_mid_scale(self):
        self.assertEqual(row.exposure_na(None), row.DEFAULT_EXPOSURE_NA)
        self.assertEqual(row.exposure_na(" "), row.DEFAULT_EXPOSURE_NA)

    def test_stated_exposure(self):
        self.assertEqual(row.exposure_na("2.5"), 2.5)
        self.assertEqual(row.exposure_na("0"), 0.0)

    def test_garbled_or_negative_fails(self):
        for text in ("1.2nA", "mid", "-0.5", "nan", "inf"):
            with self.subTest(text=text), self.assertRaises(row.RowError):
                row.exposure_na(text)


class FiguresTest(unittest.TestCase):
    def test_mid_scale_known_answer(self):
        # Decisions at counts 53 and 266 with 257 mV between the two samples of the column line
        figures = row.figures_of(whole_row(53, 266, 1.700, 1.700 - 0.257, 129, 129), VDD)
        self.assertEqual((figures["code"], figures["result"]), (129, 129))
        self.assertEqual((figures["over"], figures["under"]), (0, 0))
        self.assertEqual((figures["reset_decided"], figures["signal_decided"]), (1, 1))
        self.assertAlmostEqual(figures["column_diff_lsb"], 128.5, places=6)
        self.assertAlmostEqual(figures["error_lsb"], 0.5, places=6)

    def test_negative_result_with_under(self):
        figures = row.figures_of(whole_row(53, 134, 1.6, 1.606, -3, 0, under=1), VDD)
        self.assertEqual((figures["code"], figures["result"], figures["under"], figures["over"]), (0, -3, 1, 0))
        self.assertAlmostEqual(figures["column_diff_lsb"], -3.0, places=6)

    def test_flags_are_not_swapped(self):
        figures = row.figures_of(whole_row(53, 134, 1.6, 1.606, -3, 0, over=1), VDD)
        self.assertEqual((figures["over"], figures["under"]), (1, 0))

    def test_no_signal_decision_reports_code_and_flags_only(self):
        table = whole_row(53, 440, 1.6, 1.0, 320, 255, over=1, last_count=426)
        figures = row.figures_of(table, VDD)
        self.assertEqual((figures["code"], figures["result"], figures["over"]), (255, 320, 1))
        self.assertEqual((figures["reset_decided"], figures["signal_decided"]), (1, 0))
        self.assertNotIn("column_diff_lsb", figures)
        with contextlib.redirect_stdout(io.StringIO()) as printed:
            row.report(30e-9, figures)
        self.assertIn("signal window ended with no decision", printed.getvalue())
        self.assertNotIn("column_diff_lsb", printed.getvalue())

    def test_missing_probe_fails(self):
        table = whole_row(53, 266, 1.700, 1.443, 129, 129)
        del table["v(over)"]
        with self.assertRaises(row.RowError):
            row.figures_of(table, VDD)
        table = whole_row(53, 266, 1.700, 1.443, 129, 129)
        del table["v(xcol.col)"]
        with self.assertRaises(row.RowError):
            row.figures_of(table, VDD)

    def test_floating_flag_fails(self):
        table = whole_row(53, 266, 1.700, 1.443, 129, 129)
        table["v(under)"][-1] = VDD / 2
        with self.assertRaises(row.measure.MeasureError):
            row.figures_of(table, VDD)

    def test_printed_figures(self):
        figures = row.figures_of(whole_row(53, 266, 1.700, 1.443, 129, 129), VDD)
        with contextlib.redirect_stdout(io.StringIO()) as printed:
            row.report(1.27e-9, figures)
        lines = dict(line.split(" = ") for line in printed.getvalue().splitlines())
        self.assertEqual(lines["photocurrent_na"], "1.270000")
        self.assertEqual(lines["code"], "129")
        self.assertEqual(lines["column_diff_lsb"], "128.500000")


class DeckTest(unittest.TestCase):
    def test_tolerance_ahead_of_the_control_section(self):
        deck = row.loosened("* title\nR1 a 0 1k\n.control\ntran 1n 1u\n.endc\n.end\n")
        self.assertEqual(deck.split("\n")[2:4], [row.TOLERANCE, ".control"])

    def test_deck_without_one_control_section_fails(self):
        for deck in ("* title\nR1 a 0 1k\n.end\n", "* title\n.control\n.endc\n.control\n.endc\n.end\n"):
            with self.subTest(deck=deck), self.assertRaises(row.RowError):
                row.loosened(deck)

    def test_conversion_deck_takes_the_tolerance(self):
        environment = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
        deck = row.conversion.conversion_deck(environment, "/project", "counter.vvp", 1e-9, row.STOP_MARGIN_S, 1.2,
                                              row.conversion.MAX_STEP_S, probes=row.CODE_BITS + row.FLAGS)
        lines = row.loosened(deck).split("\n")
        self.assertEqual(lines.index(row.TOLERANCE) + 1, lines.index(".control"))


class CommandTest(unittest.TestCase):
    def test_fails_outside_signoff_or_with_a_garbled_exposure(self):
        saved = {name: os.environ.pop(name) for name in list(os.environ) if name.startswith("SIGNOFF_")}
        self.addCleanup(os.environ.update, saved)
        for exposure in (None, "lots"):
            if exposure is not None:
                os.environ["SIGNOFF_EXPOSURE_NA"] = exposure
            with self.subTest(exposure=exposure), contextlib.redirect_stdout(io.StringIO()) as printed, \
                    contextlib.redirect_stderr(io.StringIO()):
                self.assertEqual(row.main([]), 1)
            self.assertNotIn("code", printed.getvalue())
        os.environ.pop("SIGNOFF_EXPOSURE_NA", None)

    def test_arguments_refused(self):
        with contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(row.main(["1.27"]), 2)


if __name__ == "__main__":
    unittest.main()
