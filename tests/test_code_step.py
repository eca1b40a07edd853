import contextlib
import io
import math
import unittest

from tyrslope import code_step
from tyrslope.measure import MeasureError

# A column whose code is floor(d + p): the error runs from p - 1 just below a step to p just above it.
NA = 1e-9


def column(phase, drift=0.1, lsb_per_na=96.0, jitter=0.0):
    """Rows of a column; jitter adds a sampled-difference error that alternates in sign from row to row."""
    count = [0]

    def convert(current):
        difference = drift + lsb_per_na * current / NA
        result = math.floor(difference + phase)
        sampled = difference + jitter * (-1) ** count[0]
        count[0] += 1
        return {"result": result, "column_diff_lsb": sampled, "error_lsb": result - sampled,
                "analog_error_lsb": 0.066}
    return convert


def row(current_na, result, difference=None):
    difference = current_na * 96.0 if difference is None else difference
    return {"photocurrent": current_na * NA, "result": result, "column_diff_lsb": difference,
            "error_lsb": result - difference, "analog_error_lsb": 0.0}


def figures(found):
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        code_step.report(*found)
    return {name: float(value) for name, value in (line.split(" = ") for line in output.getvalue().splitlines())}


class SearchTest(unittest.TestCase):
    def test_known_answer_above_one_lsb(self):
        # a column whose step lands where the fast_hot table put it: +1.036 LSB just above it
        found = code_step.search(column(1.036), 2.6 * NA, 0.1)
        rows, below, above, width = found
        printed = figures(found)
        self.assertAlmostEqual(printed["error_lsb"], 1.036, delta=0.011)
        self.assertAlmostEqual(printed["below_error_lsb"], 0.036, delta=0.011)
        self.assertAlmostEqual(printed["above_error_lsb"], 1.036, delta=0.011)
        self.assertEqual(above["result"], below["result"] + 1)
        self.assertLessEqual(width, code_step.RESOLUTION_LSB)
        self.assertEqual(printed["rows"], len(rows))
        self.assertLessEqual(len(rows), code_step.MAX_ROWS)

    def test_most_negative_below_a_late_step(self):
        self.assertAlmostEqual(figures(code_step.search(column(0.3), 2.6 * NA, 0.1))["error_lsb"], -0.7, delta=0.011)

    def test_centred_step_reads_half_an_lsb(self):
        found = figures(code_step.search(column(0.5), 2.6 * NA, 0.1))
        self.assertAlmostEqual(abs(found["error_lsb"]), 0.5, delta=0.011)

    def test_sampled_difference_out_of_order_at_the_step(self):
        # rows a few thousandths of an LSB apart whose sampled differences come out in the wrong order
        found = code_step.search(column(0.7, jitter=0.006), 2.6 * NA, 0.1)
        self.assertAlmostEqual(figures(found)["error_lsb"], 0.7, delta=0.02)
        self.assertLessEqual(len(found[0]), code_step.MAX_ROWS)

    def test_no_step_within_the_row_count_fails(self):
        with self.assertRaises(MeasureError):
            code_step.search(lambda current: {"result": 250, "column_diff_lsb": 250.5 + current / NA,
                                              "error_lsb": 0.0, "analog_error_lsb": 0.0}, 1 * NA, 0.1)

    def test_missing_code_fails(self):
        plain = column(0.5)

        def skipping(current):
            found = plain(current)
            if found["result"] >= 251:
                found["result"] += 1
            return found

        with self.assertRaises(MeasureError):
            code_step.search(skipping, 2.6 * NA, 0.1)

    def test_row_lines(self):
        lines = code_step.row_lines(3, row(2.6, 250, 250.4))
        self.assertIn("row3_photocurrent_na = 2.600000", lines)
        self.assertIn("row3_error_lsb = -0.400000", lines)


class BracketTest(unittest.TestCase):
    def test_either_order(self):
        rows = [row(2.5975, 247, 246.943), row(2.5976, 247, 246.953), row(2.5977, 248, 246.964), row(2.5980, 248, 246.991)]
        for ordered in (rows, rows[::-1]):
            below, above = code_step.bracket(ordered)
            self.assertEqual((below["photocurrent"], above["photocurrent"]), (2.5976 * NA, 2.5977 * NA))

    def test_photocurrent_orders_the_rows(self):
        # the sampled differences disagree with the photocurrents; the photocurrents decide
        below, above = code_step.bracket([row(2.5976, 247, 246.960), row(2.5977, 248, 246.955)])
        self.assertEqual((below["result"], above["result"]), (247, 248))

    def test_no_step(self):
        self.assertIsNone(code_step.bracket([row(2.5, 247), row(2.6, 247)]))

    def test_falling_code_fails(self):
        with self.assertRaises(MeasureError):
            code_step.bracket([row(2.5, 248), row(2.6, 247)])

    def test_garbled_row_fails(self):
        with self.assertRaises(MeasureError):
            code_step.bracket([{"column_diff_lsb": 246.2, "result": 247}, row(2.6, 247)])


class CurrentTest(unittest.TestCase):
    def test_one_row_scales_past_the_drift(self):
        self.assertAlmostEqual(code_step.next_above([row(1.0, 100, 100.1)], 0.1), 1.01 * NA)

    def test_slope_carries_on_in_either_order(self):
        rows = [row(1.0, 10, 10.0), row(2.0, 20, 20.0)]
        for ordered in (rows, rows[::-1]):
            self.assertAlmostEqual(code_step.next_above(ordered, 0.0), 2.1 * NA)

    def test_same_photocurrent_fails(self):
        with self.assertRaises(MeasureError):
            code_step.slope(row(1.0, 10, 10.0), row(1.0, 11, 11.0))

    def test_falling_difference_fails(self):
        with self.assertRaises(MeasureError):
            code_step.slope(row(1.0, 10, 10.0), row(2.0, 11, 9.0))

    def test_no_rows_fail(self):
        with self.assertRaises(MeasureError):
            code_step.next_above([], 0.0)


class CommandTest(unittest.TestCase):
    def test_unknown_code_refused(self):
        for arguments in (["bright"], ["full", "mid"]):
            with contextlib.redirect_stderr(io.StringIO()):
                self.assertEqual(code_step.main(arguments), 2)


if __name__ == "__main__":
    unittest.main()
