import os
import tempfile
import unittest

from tyrslope import measure

VDD = 1.2
BITS = [f"v(result{index})" for index in range(10)]


def edge_time(count, late=0.0):
    return measure.START_S + count * measure.TICK_S + late


def synthetic_row(reset_count, signal_count, column_reset, column_signal, result, out_delay=20e-9, last_count=None,
                  reset_crossing=None, signal_crossing=None, slope=1e-3):
    """A clocked row whose comparator output rises out_delay after its deciding edge and falls at the next clock.

    The comparator inputs step once a count, on the clock's low half, so the difference sampled before the
    edge of count k is (k - crossing) * slope, with the crossing half a count ahead of the decision by default.
    """
    last_count = last_count or signal_count + 3
    reset_crossing = reset_count - 0.5 if reset_crossing is None else reset_crossing
    signal_crossing = signal_count - 0.5 if signal_crossing is None else signal_crossing
    times, clock, out, column, positive = [], [], [], [], []
    for count in range(0, last_count + 1):
        base = edge_time(count)
        for offset, level in ((0.0, 0.0), (1e-9, VDD), (50e-9, VDD), (51e-9, 0.0), (98e-9, 0.0)):
            times.append(base + offset)
            clock.append(level)
    times.append(edge_time(last_count + 1))
    clock.append(0.0)

    for when in times:
        count = measure.count_of(when)
        decided = (measure.RESET_WINDOW[0] <= reset_count <= count <= measure.RESET_WINDOW[1]) or count >= signal_count
        if count == reset_count or count == signal_count:
            decided = when >= edge_time(count, out_delay)
        out.append(VDD if decided else 0.0)
        column.append(column_reset if count < 90 else column_signal)
        held = count + 1 if when - edge_time(count) > 60e-9 else count
        positive.append(0.4 + (held - (reset_crossing if count < 90 else signal_crossing)) * slope)

    table = {"time": times, "v(clk)": clock, "v(out)": out, "v(col)": column,
             "v(inp)": positive, "v(inn)": [0.4] * len(times)}
    code = result & 0x3FF
    for index, name in enumerate(BITS):
        table[name] = [VDD if (code >> index) & 1 else 0.0] * len(times)
    return table


def write_table(folder, table, name="row.txt"):
    path = os.path.join(folder, name)
    names = list(table)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(table[key] for key in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


class ConversionTest(unittest.TestCase):
    def test_mid_scale_known_answer(self):
        table = synthetic_row(53, 266, 1.700, 1.700 - 0.257, 129)
        figures = measure.conversion(table, VDD, BITS)
        self.assertEqual(figures["reset_count"], 32)
        self.assertEqual(figures["signal_count"], 161)
        self.assertEqual(figures["count_result"], 129)
        self.assertAlmostEqual(figures["analog_result"], 129.0, places=6)
        self.assertAlmostEqual(figures["analog_error_lsb"], 0.5, places=6)
        self.assertAlmostEqual(figures["column_diff_lsb"], 128.5, places=6)
        self.assertAlmostEqual(figures["error_lsb"], 0.5, places=6)

    def test_bright_pixel_gives_positive_difference(self):
        table = synthetic_row(53, 137 + 10, 1.6, 1.58, 10)
        figures = measure.conversion(table, VDD, BITS)
        self.assertAlmostEqual(figures["column_diff_lsb"], 10.0, places=6)

    def test_negative_result(self):
        table = synthetic_row(53, 134, 1.6, 1.606, -3)
        figures = measure.conversion(table, VDD, BITS)
        self.assertEqual(figures["result"], -3)
        self.assertEqual(figures["count_result"], -3)
        self.assertAlmostEqual(figures["error_lsb"], 0.0, places=6)

    def test_unquantized_crossings(self):
        # Reset crossing 0.7 of a count before its decision, signal crossing 0.1 before: 0.6 LSB more than the count says.
        table = synthetic_row(53, 266, 1.700, 1.700 - 0.257, 129, reset_crossing=52.3, signal_crossing=265.9)
        figures = measure.conversion(table, VDD, BITS)
        self.assertAlmostEqual(figures["reset_position"], 31.3, places=6)
        self.assertAlmostEqual(figures["signal_position"], 160.9, places=6)
        self.assertAlmostEqual(figures["analog_result"], 129.6, places=6)
        self.assertAlmostEqual(figures["analog_error_lsb"], 1.1, places=6)
        self.assertAlmostEqual(figures["error_lsb"], 0.5, places=6)

    def test_missing_input_probe_fails(self):
        table = synthetic_row(53, 266, 1.700, 1.700 - 0.257, 129)
        del table["v(inn)"]
        with self.assertRaises(measure.MeasureError):
            measure.conversion(table, VDD, BITS)

    def test_decision_read_on_falling_edge(self):
        # An output that rises 60 ns after the evaluating edge misses that count's falling edge.
        table = synthetic_row(53, 266, 1.7, 1.443, 129, out_delay=60e-9)
        figures = measure.conversion(table, VDD, BITS)
        self.assertEqual(figures["reset_count"], 33)
        self.assertEqual(figures["signal_count"], 162)

    def test_window_with_no_decision_fails(self):
        table = synthetic_row(53, 300, 1.7, 1.2, 0, last_count=250)
        with self.assertRaises(measure.MeasureError):
            measure.conversion(table, VDD, BITS)

    def test_floating_bit_fails(self):
        table = synthetic_row(53, 266, 1.7, 1.443, 129)
        table[BITS[3]][-1] = 0.62
        with self.assertRaises(measure.MeasureError):
            measure.conversion(table, VDD, BITS)


class ReleaseResidualTest(unittest.TestCase):
    RELEASE = measure.START_S + measure.RELEASE_COUNT * measure.TICK_S

    def clamped(self, inp, inn):
        """Inputs that settle to their levels 10 ns before the clamp falls, then jump away after it."""
        times = [0.0, self.RELEASE - 10e-9, self.RELEASE - 0.5e-9, self.RELEASE + 5e-9]
        return {"time": times, "v(inp)": [0.96, inp, inp, inp + 0.2], "v(inn)": [0.445, inn, inn, inn - 0.2]}

    def test_known_answer_before_the_release(self):
        self.assertAlmostEqual(measure.release_residual(self.clamped(0.597, 0.487)), 0.110)

    def test_sign_follows_the_inputs(self):
        self.assertAlmostEqual(measure.release_residual(self.clamped(0.4455, 0.4425)), 3.0e-3)
        self.assertAlmostEqual(measure.release_residual(self.clamped(0.4425, 0.4455)), -3.0e-3)

    def test_release_of_a_later_row(self):
        table = self.clamped(0.5, 0.4)
        table["time"] = [time + 20e-6 for time in table["time"]]
        self.assertAlmostEqual(measure.release_residual(table, self.RELEASE + 20e-6), 0.1)

    def test_missing_input_or_short_waveform_fails(self):
        table = self.clamped(0.5, 0.445)
        del table["v(inn)"]
        with self.assertRaises(measure.MeasureError):
            measure.release_residual(table)
        table = self.clamped(0.5, 0.445)
        table["time"] = [0.0, 1e-6, 2e-6, 3e-6]
        with self.assertRaises(measure.MeasureError):
            measure.release_residual(table)


class ReadTableTest(unittest.TestCase):
    def test_round_trip(self):
        table = synthetic_row(53, 140, 1.7, 1.68, 10)
        with tempfile.TemporaryDirectory() as folder:
            read = measure.read_table(write_table(folder, table))
        self.assertEqual(read["time"][-1], table["time"][-1])
        self.assertEqual(len(read["v(out)"]), len(table["v(out)"]))

    def test_missing_file_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_table("/nonexistent/row.txt")

    def assert_unreadable(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "row.txt")
            with open(path, "w") as handle:
                handle.write(text)
            with self.assertRaises(measure.MeasureError):
                measure.read_table(path)

    def test_garbled_line_fails(self):
        self.assert_unreadable("time v(col)\n0 1.0\n1e-9 1.0\n2e-9 nan?\n")

    def test_short_line_fails(self):
        self.assert_unreadable("time v(col)\n0 1.0\n1e-9\n2e-9 1.0\n")

    def test_missing_header_fails(self):
        self.assert_unreadable("0 1.0\n1e-9 1.0\n2e-9 1.0\n")

    def test_time_running_backwards_fails(self):
        self.assert_unreadable("time v(col)\n0 1.0\n2e-9 1.0\n1e-9 1.0\n")


class CrossingTest(unittest.TestCase):
    def test_rise_and_fall_are_told_apart(self):
        times = [0.0, 1.0, 2.0, 3.0]
        values = [0.0, 1.0, 1.0, 0.0]
        self.assertEqual(measure.crossings(times, values, 0.5, "rise"), [0.5])
        self.assertEqual(measure.crossings(times, values, 0.5, "fall"), [2.5])

    def test_value_at_interpolates(self):
        self.assertAlmostEqual(measure.value_at([0.0, 2.0], [1.0, 3.0], 0.5), 1.5)

    def test_value_outside_span_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.value_at([0.0, 2.0], [1.0, 3.0], 2.5)

    def test_signed_result(self):
        self.assertEqual(measure.signed_result([1, 0, 1, 0, 0, 0, 0, 0, 0, 0]), 5)
        self.assertEqual(measure.signed_result([1] * 10), -1)
        self.assertEqual(measure.signed_result([0] * 6 + [0, 0, 1, 0]), 256)


if __name__ == "__main__":
    unittest.main()


class CalibrationTest(unittest.TestCase):
    def test_interpolation_known_answer(self):
        from tyrslope import conversion
        points = [(1e-9, 0.1), (2e-9, 0.2), (4e-9, 0.4)]
        self.assertAlmostEqual(conversion.interpolate(points, 0.257), 2.57e-9, delta=1e-15)

    def test_interpolation_in_either_order(self):
        from tyrslope import conversion
        points = [(1e-9, 0.1), (2e-9, 0.22), (4e-9, 0.40)]
        forward = conversion.interpolate(points, 0.3)
        backward = conversion.interpolate(list(reversed(points)), 0.3)
        self.assertAlmostEqual(forward, backward, delta=1e-18)
        self.assertAlmostEqual(forward, 2e-9 + 0.08 / 0.18 * 2e-9, delta=1e-15)

    def test_flat_response_fails(self):
        from tyrslope import conversion
        with self.assertRaises(conversion.BenchError):
            conversion.interpolate([(1e-9, 0.1), (2e-9, 0.1)], 0.3)

    def test_garbled_figure_fails(self):
        from tyrslope import spice
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "calibration.log")
            with open(path, "w") as handle:
                handle.write("col0_53 = 2.07\ncol0_265 = 1.8x\n")
            with self.assertRaises(spice.SpiceError):
                spice.figures(path)


class CrossingTest(unittest.TestCase):
    def test_known_crossing(self):
        self.assertAlmostEqual(measure.crossing_position({10: -3e-3, 11: -1e-3, 12: 3e-3, 13: 7e-3}), 11.25)

    def test_crossing_on_a_sample(self):
        self.assertAlmostEqual(measure.crossing_position({20: -2e-3, 21: 0.0, 22: 2e-3}), 21.0)

    def test_falling_difference_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.crossing_position({10: -1e-3, 11: -2e-3, 12: -3e-3})

    def test_difference_positive_from_the_start_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.crossing_position({10: 1e-3, 11: 2e-3})

    def test_gap_in_counts_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.crossing_position({10: -1e-3, 12: 1e-3})

    def test_samples_just_before_each_edge(self):
        times = [0.0, edge_time(30) - 2e-9, edge_time(30), edge_time(31) - 2e-9, edge_time(31), edge_time(32)]
        values = [0.0, -1.0, -1.0, 2.0, 2.0, 2.0]
        rising = [edge_time(30), edge_time(31)]
        samples = measure.input_samples(times, values, rising, (30, 31))
        self.assertEqual(samples, {30: -1.0, 31: 2.0})


class WorstErrorTest(unittest.TestCase):
    def phases(self, first, second):
        return [{"error_lsb": first[0], "analog_error_lsb": first[1]},
                {"error_lsb": second[0], "analog_error_lsb": second[1]}]

    def test_bound_beats_observed_errors(self):
        error, analog = measure.worst_error(self.phases((0.5, 0.02), (-0.48, -0.01)))
        self.assertAlmostEqual(error, 0.52)
        self.assertAlmostEqual(analog, 0.02)

    def test_either_order(self):
        for order in ((( 0.5, -0.3), (-0.5, 0.1)), ((-0.5, 0.1), (0.5, -0.3))):
            error, analog = measure.worst_error(self.phases(*order))
            self.assertAlmostEqual(error, -0.8)
            self.assertAlmostEqual(analog, -0.3)

    def test_observed_error_beats_bound(self):
        error, _ = measure.worst_error(self.phases((-1.2, 0.1), (0.4, 0.05)))
        self.assertAlmostEqual(error, -1.2)

    def test_one_phase_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.worst_error([{"error_lsb": 0.5, "analog_error_lsb": 0.0}])

    def test_largest_in_both_orders(self):
        self.assertEqual(measure.largest([0.3, -0.7]), -0.7)
        self.assertEqual(measure.largest([-0.7, 0.3]), -0.7)
