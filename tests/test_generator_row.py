import unittest

from tyrslope import conversion, generator_row
from tyrslope.measure import MeasureError, START_S, TICK_S


def staircase(step_v, first=100, last=300, start_v=0.2):
    """A line that steps once a count in the clock-low half, with the clock's rising edges."""
    times, levels, rising = [], [], []
    level = start_v
    for count in range(first, last + 1):
        edge = START_S + count * TICK_S
        rising.append(edge)
        times += [edge - 50e-9, edge - 49e-9]
        levels += [level, level + step_v]
        level += step_v
    times.append(rising[-1] + 10e-9)
    levels.append(level)
    return times, levels, rising


def figures(result, reset_v, signal_v, analog):
    return {"result": result, "column_reset_v": reset_v, "column_signal_v": signal_v, "analog_result": analog}


class SlopeTest(unittest.TestCase):
    def test_known_slope(self):
        times, levels, rising = staircase(2e-3)
        self.assertAlmostEqual(generator_row.line_slope(times, levels, rising, (105, 300)), 2e-3, places=9)

    def test_half_slope(self):
        times, levels, rising = staircase(1e-3)
        self.assertAlmostEqual(generator_row.line_slope(times, levels, rising, (105, 300)), 1e-3, places=9)

    def test_falling_line_fails(self):
        times, levels, rising = staircase(-2e-3)
        with self.assertRaises(MeasureError):
            generator_row.line_slope(times, levels, rising, (105, 300))

    def test_too_few_evaluations_fail(self):
        times, levels, rising = staircase(2e-3, last=130)
        with self.assertRaises(MeasureError):
            generator_row.line_slope(times, levels, rising, (105, 300))


class ErrorTest(unittest.TestCase):
    def test_difference_over_the_measured_slope(self):
        # 0.2565 V at 2.052 mV a count is 125.0 counts
        errors = generator_row.generator_error(figures(125, 1.8, 1.5435, 125.1), 2.052e-3)
        self.assertAlmostEqual(errors["column_diff_lsb"], 125.0, places=6)
        self.assertAlmostEqual(errors["observed_error_lsb"], 0.0, places=6)
        self.assertAlmostEqual(errors["analog_error_lsb"], 0.1, places=6)
        self.assertAlmostEqual(errors["error_lsb"], 0.6, places=6)

    def test_sign_of_the_difference(self):
        errors = generator_row.generator_error(figures(128, 1.8, 1.543, 128.2), 2e-3)
        self.assertAlmostEqual(errors["column_diff_lsb"], 128.5, places=6)
        self.assertAlmostEqual(errors["observed_error_lsb"], -0.5, places=6)
        self.assertAlmostEqual(errors["error_lsb"], -0.8, places=6)

    def test_observed_error_over_the_bound(self):
        errors = generator_row.generator_error(figures(130, 1.8, 1.543, 128.6), 2e-3)
        self.assertAlmostEqual(errors["error_lsb"], 1.5, places=6)


class DeckTest(unittest.TestCase):
    def test_column_moves_onto_the_generator(self):
        deck = "* title\nXrow clk clamp rst_n sel floor_raise ramp count_en phase logic_rst_n vddh vdda 0 row_sources\n.end"
        text = generator_row.on_generator(deck, "/project", 1)
        self.assertIn("Xrow clk clamp rst_n sel floor_raise bench_ramp count_en", text)
        self.assertIn("Vgain gain_source 0 {1*vdd}", text)
        self.assertIn("Xline line_near ramp 0 ramp_line", text)

    def test_deck_without_row_sources_fails(self):
        with self.assertRaises(conversion.BenchError):
            generator_row.on_generator("* title\n.end", "/project", 0)


if __name__ == "__main__":
    unittest.main()
