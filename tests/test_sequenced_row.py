import contextlib
import io
import os
import unittest

from tyrslope import sequenced_row
from tyrslope.logic import LogicError


def sequenced_table(row_start, vdd, vddh, changes=None, step=5e-9):
    """Ideal row lines sampled every step, with changes[name](count, value) applied to each sample."""
    tick = sequenced_row.TICK_S
    table = {name: [] for name in ("time", "v(clamp)", "v(rst_n)", "v(sel)", "v(ramp)", "v(count_en_d)",
                                   "v(phase_d)", "v(floor_raise)")}
    when = row_start - 3 * tick
    while when <= row_start + 427 * tick:
        count = int((when - row_start) // tick)
        lines = sequenced_row.expected_lines(count)
        values = {
            "v(clamp)": vdd if lines["clamp"] else 0.0,
            "v(rst_n)": vddh if lines["rst_n"] else vddh - 3.0,
            "v(sel)": vddh if lines["sel"] else 0.0,
            "v(count_en_d)": vdd if lines["count_en"] else 0.0,
            "v(phase_d)": vdd if lines["phase"] else 0.0,
            "v(floor_raise)": vddh - 0.6 if lines["floor_raise"] else vddh - 3.0,
        }
        ramp = 0.364 if lines["ramp_clamp"] else 0.300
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
        return sequenced_row.line_failures(table, 1.2, 3.3, self.ROW_START, range(-2, 426))

    def test_ideal_row(self):
        self.assertEqual(self.failures(), [])

    def test_clamp_released_early(self):
        found = self.failures({"v(clamp)": lambda count, value: 0.0 if count == 18 else value})
        self.assertEqual(len(found), 1)
        self.assertIn("count 18: clamp", found[0])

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
        with self.assertRaises(LogicError):
            sequenced_row.line_failures(table, 1.2, 3.3, self.ROW_START, range(0, 10))

    def test_short_waveform(self):
        table = sequenced_table(self.ROW_START, 1.2, 3.3)
        with self.assertRaises(LogicError):
            sequenced_row.line_failures(table, 1.2, 3.3, self.ROW_START, range(0, 500))

    def test_line_edges(self):
        table = sequenced_table(self.ROW_START, 1.2, 3.3)
        edges = sequenced_row.line_edges(table, 1.2, 3.3, self.ROW_START)
        self.assertEqual(edges, {"reset_release": 10, "clamp_release": 19, "clamp_return": 425,
                                 "reset_window_open": 21, "reset_window_close": 85, "signal_window_open": 105,
                                 "signal_window_close": 425, "phase_rise": 95, "select_fall": 425})

    def test_line_edges_missing(self):
        table = sequenced_table(self.ROW_START, 1.2, 3.3)
        table["v(count_en_d)"] = [0.0] * len(table["time"])
        with self.assertRaises(LogicError):
            sequenced_row.line_edges(table, 1.2, 3.3, self.ROW_START)

    def test_rise_time(self):
        times = [index * 1e-9 for index in range(100)]
        rising = [min(max((when - 30e-9) / 20e-9, 0.0), 1.0) * 3.0 + 0.3 for when in times]
        self.assertAlmostEqual(sequenced_row.rise_time(times, rising, 0.3, 3.3), 16e-9, delta=0.05e-9)
        falling = list(reversed(rising))
        with self.assertRaises(LogicError):
            sequenced_row.rise_time(times, falling, 0.3, 3.3)
        with self.assertRaises(LogicError):
            sequenced_row.rise_time(times, rising, 3.3, 0.3)


class Command(unittest.TestCase):
    def test_arguments_refused(self):
        self.assertEqual(sequenced_row.main(["mid"]), 2)

    def test_fails_outside_signoff(self):
        saved = {name: os.environ.pop(name) for name in list(os.environ) if name.startswith("SIGNOFF_")}
        self.addCleanup(os.environ.update, saved)
        with contextlib.redirect_stdout(io.StringIO()) as printed, contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(sequenced_row.main([]), 1)
        self.assertNotIn("failures", printed.getvalue())


if __name__ == "__main__":
    unittest.main()
