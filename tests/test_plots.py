import math
import os
import shutil
import tempfile
import unittest

from tyrslope import plots
from tyrslope.plots import RecordError

HERE = os.path.dirname(os.path.abspath(__file__))
TRANSFER_CASE = os.path.join(HERE, "cases", "plots_transfer_example.txt")


def bench_record(bench, corner, printed, summary=None, command=None):
    """A record as the make targets write it: command, signoff's output, then the bench's printed lines."""
    command = command or f"$ signoff sim records/sweeps.toml {bench} --corner {corner} --out build/sweeps/{bench}_{corner}"
    if summary is None:
        items = [f"{name}={value:.5g}" for name, value in list(printed.items())[:12]]
        more = len(printed) - len(items)
        summary = ", ".join(items) + (f" and {more} more" if more > 0 else "")
    lines = [command, f"{bench} {corner}: {summary}", "Not a sign-off. Configured netlists; runs in build/sweeps"]
    lines += [f"{name} = {value:g}" for name, value in printed.items()]
    return "\n".join(lines) + "\n"


def kickback_figures(points):
    figures = {"decides": 1}
    for count, (gates, ramp, column) in enumerate(points, start=25):
        figures[f"gates_mv_{count}"] = gates
    for count, (gates, ramp, column) in enumerate(points, start=25):
        figures[f"ramp_fc_{count}"] = ramp
        figures[f"column_fc_{count}"] = column
    figures["ramp_fc"] = max(point[1] for point in points)
    figures["column_fc"] = max(point[2] for point in points)
    return figures


def delay_figures(points):
    figures = {}
    for number, (up, down, rise, fall) in enumerate(points, start=1):
        figures[f"overdrive_up_mv_{number}"] = up
        figures[f"overdrive_down_mv_{number}"] = down
        figures[f"delay_rise_ns_{number}"] = rise
        figures[f"delay_fall_ns_{number}"] = fall
    figures["failed_measures"] = 0
    return figures


KICKBACK_POINTS = [(0.05, 0.60, 0.61), (2.7, 0.61, 0.60), (-2.8, 0.58, 0.60), (92.1, 0.57, 0.68), (-274.9, 0.68, 0.56)]
DELAY_POINTS = [(0.5, -0.5, 11.0, 12.0), (1.0, -1.0, 9.5, 10.2), (50.0, -50.0, 4.0, 4.5)]
NOISE_FIGURES = {"alpha": 0.47, "chain_mv": 0.30, "integration_mv": 0.40, "latch_reset_mv": 0.0, "read_noise_mv": 0.50}


class RecordTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)

    def write(self, name, text):
        path = os.path.join(self.folder, name)
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def case_lines(self):
        with open(TRANSFER_CASE) as handle:
            return handle.read().splitlines()


class TransferTest(RecordTest):
    def test_case_gives_known_codes(self):
        record = plots.read_transfer(TRANSFER_CASE)
        self.assertEqual(len(record["width_lsb"]), 256)
        self.assertAlmostEqual(record["width_lsb"][100], 1.3)
        self.assertAlmostEqual(record["dnl_lsb"][101], -0.3)
        self.assertAlmostEqual(record["inl_lsb"][101], 0.3)
        self.assertAlmostEqual(record["inl_lsb"][201], -0.2)
        self.assertAlmostEqual(record["dnl_max_lsb"], 0.3)
        self.assertEqual(record["corner"], "typical")

    def test_code_edges(self):
        self.assertEqual(plots.code_edges([1.0, 2.0, 0.5]), [0.0, 1.0, 3.0, 3.5])
        edges = plots.code_edges(plots.read_transfer(TRANSFER_CASE)["width_lsb"])
        self.assertAlmostEqual(edges[101], 101.3)
        self.assertAlmostEqual(edges[201], 200.8)
        self.assertAlmostEqual(edges[256], 255.8)

    def test_missing_record_fails(self):
        with self.assertRaisesRegex(RecordError, "cannot read"):
            plots.read_transfer(os.path.join(self.folder, "model_transfer_typical.txt"))

    def test_missing_code_fails(self):
        lines = self.case_lines()
        del lines[58]
        with self.assertRaisesRegex(RecordError, "code 58 where code 57"):
            plots.read_transfer(self.write("record.txt", "\n".join(lines)))

    def test_codes_out_of_order_fail(self):
        lines = self.case_lines()
        lines[11], lines[12] = lines[12], lines[11]
        with self.assertRaises(RecordError):
            plots.read_transfer(self.write("record.txt", "\n".join(lines)))

    def test_garbled_width_fails(self):
        lines = self.case_lines()
        lines[101] = lines[101].replace("1.300", "1.3OO")
        with self.assertRaisesRegex(RecordError, "not a number"):
            plots.read_transfer(self.write("record.txt", "\n".join(lines)))

    def test_summary_lines_are_required(self):
        for dropped in ("dnl_max_lsb", "source"):
            lines = [line for line in self.case_lines() if not line.startswith(dropped)]
            with self.assertRaisesRegex(RecordError, dropped):
                plots.read_transfer(self.write("record.txt", "\n".join(lines)))

    def test_command_line_is_required(self):
        with self.assertRaisesRegex(RecordError, "command"):
            plots.read_transfer(self.write("record.txt", "\n".join(self.case_lines()[1:])))

    def test_record_of_another_corner_fails(self):
        for corner in plots.CORNERS:
            shutil.copy(TRANSFER_CASE, os.path.join(self.folder, f"model_transfer_{corner}.txt"))
        with self.assertRaisesRegex(RecordError, "slow_cold.*fitted at typical"):
            plots.transfer_records(self.folder)


class KickbackTest(RecordTest):
    def test_points_sorted_by_gate_difference(self):
        path = self.write("kick.txt", bench_record("sweep_kickback", "typical", kickback_figures(KICKBACK_POINTS)))
        points = plots.read_kickback(path, "typical")
        self.assertEqual([point[0] for point in points], [-274.9, -2.8, 0.05, 2.7, 92.1])
        self.assertEqual(points[0], (-274.9, 0.68, 0.56))
        self.assertEqual(points[-1], (92.1, 0.57, 0.68))

    def test_largest_in_both_orders(self):
        self.assertEqual(plots.largest([0.2, 0.7]), 0.7)
        self.assertEqual(plots.largest([0.7, 0.2]), 0.7)
        with self.assertRaises(RecordError):
            plots.largest([])

    def test_stated_peak_must_be_the_largest(self):
        figures = kickback_figures(KICKBACK_POINTS)
        figures["column_fc"] = 0.61
        path = self.write("kick.txt", bench_record("sweep_kickback", "typical", figures))
        with self.assertRaisesRegex(RecordError, "column_fc"):
            plots.read_kickback(path, "typical")

    def test_failed_run_fails(self):
        text = bench_record("sweep_kickback", "typical", {"decides": 1},
                            summary="ngspice: vector wrong is not available or has zero length.; see run.log")
        with self.assertRaisesRegex(RecordError, "failed"):
            plots.read_kickback(self.write("kick.txt", text), "typical")

    def test_exit_status_fails(self):
        text = bench_record("sweep_kickback", "typical", kickback_figures(KICKBACK_POINTS)) + "exit status 1\n"
        with self.assertRaisesRegex(RecordError, "exit status 1"):
            plots.read_kickback(self.write("kick.txt", text), "typical")

    def test_undecided_comparator_fails(self):
        figures = kickback_figures(KICKBACK_POINTS)
        figures["decides"] = 0
        with self.assertRaisesRegex(RecordError, "did not decide"):
            plots.read_kickback(self.write("kick.txt", bench_record("sweep_kickback", "typical", figures)), "typical")

    def test_printed_line_against_result_line(self):
        figures = kickback_figures(KICKBACK_POINTS)
        text = bench_record("sweep_kickback", "typical", figures).replace("gates_mv_25 = 0.05", "gates_mv_25 = 0.5")
        with self.assertRaisesRegex(RecordError, "gates_mv_25"):
            plots.read_kickback(self.write("kick.txt", text), "typical")

    def test_record_of_another_corner_fails(self):
        path = self.write("kick.txt", bench_record("sweep_kickback", "fast_hot", kickback_figures(KICKBACK_POINTS)))
        with self.assertRaisesRegex(RecordError, "at typical"):
            plots.read_kickback(path, "typical")

    def test_missing_record_fails(self):
        with self.assertRaisesRegex(RecordError, "cannot read"):
            plots.per_corner(self.folder, "kickback_sweep", plots.read_kickback)


class DelayTest(RecordTest):
    def read(self, points, figures=None):
        figures = figures or delay_figures(points)
        return plots.read_delay(self.write("delay.txt", bench_record("sweep_delay", "slow_cold", figures)), "slow_cold")

    def test_rising_and_falling_by_overdrive(self):
        sweep = self.read(list(reversed(DELAY_POINTS)))
        self.assertEqual(sweep["rise"], [(0.5, 11.0), (1.0, 9.5), (50.0, 4.0)])
        self.assertEqual(sweep["fall"], [(0.5, 12.0), (1.0, 10.2), (50.0, 4.5)])

    def test_worst_delay_in_both_orders(self):
        slower_fall = self.read([(1.0, -1.0, 9.0, 11.0), (2.0, -2.0, 8.0, 8.0), (5.0, -5.0, 6.0, 6.0)])
        slower_rise = self.read([(1.0, -1.0, 11.0, 9.0), (2.0, -2.0, 8.0, 8.0), (5.0, -5.0, 6.0, 6.0)])
        self.assertEqual(plots.worst_delay(slower_fall, 1.0), 11.0)
        self.assertEqual(plots.worst_delay(slower_rise, 1.0), 11.0)

    def test_undecided_point(self):
        sweep = self.read([(0.5, -0.5, 999.0, 12.0), (1.0, -1.0, 9.5, 10.2), (50.0, -50.0, 4.0, 4.5)])
        self.assertEqual(sweep["rise"][0], (0.5, None))
        self.assertEqual(plots.worst_delay(sweep, 0.5), math.inf)

    def test_swapped_sign_fails(self):
        with self.assertRaisesRegex(RecordError, "sign"):
            self.read([(0.5, -0.5, 11.0, 12.0), (-1.0, 1.0, 9.5, 10.2), (50.0, -50.0, 4.0, 4.5)])

    def test_failed_measure_fails(self):
        figures = delay_figures(DELAY_POINTS)
        figures["failed_measures"] = 1
        with self.assertRaisesRegex(RecordError, "measures failed"):
            self.read(None, figures)

    def test_missing_falling_point_fails(self):
        figures = delay_figures(DELAY_POINTS)
        del figures["delay_fall_ns_2"]
        with self.assertRaisesRegex(RecordError, "matching"):
            self.read(None, figures)


class NoiseTest(RecordTest):
    def read(self, figures):
        text = bench_record("noise", "fast_hot", figures, command="$ signoff sim signoff/column.toml noise --corner fast_hot --out x")
        return plots.read_noise(self.write("noise.txt", text), "fast_hot")

    def test_terms(self):
        terms = self.read(NOISE_FIGURES)
        self.assertEqual(terms["chain_mv"], 0.30)
        self.assertEqual(terms["integration_mv"], 0.40)
        self.assertEqual(terms["read_noise_mv"], 0.50)

    def test_total_must_be_root_sum_of_parts(self):
        figures = dict(NOISE_FIGURES, read_noise_mv=0.70)
        with self.assertRaisesRegex(RecordError, "root sum"):
            self.read(figures)

    def test_missing_term_fails(self):
        figures = dict(NOISE_FIGURES)
        del figures["latch_reset_mv"]
        with self.assertRaisesRegex(RecordError, "latch_reset_mv"):
            self.read(figures)


if __name__ == "__main__":
    unittest.main()
