import unittest

from tyrslope import startup
from tyrslope.measure import MeasureError, TICK_S

VDD = 1.2


def dark_row(row_start, reset_count, signal_count, last_count=startup.LAST_COUNT + 1):
    """Clock and decision of one row; the decision rises 20 ns into its count and stays up to the window's end."""
    times, clock, out = [0.0], [0.0], [0.0]
    for count in range(-1, last_count + 1):
        base = startup.instant(row_start, count)
        for offset, level in ((0.5e-9, 0.0), (1.5e-9, VDD), (50e-9, VDD), (51e-9, 0.0)):
            times.append(base + offset)
            clock.append(level)
            decided = reset_count <= count <= 84 or count >= signal_count
            if count in (reset_count, signal_count):
                decided = offset > 20e-9
            out.append(VDD if decided else 0.0)
    return {"time": times, "v(clk)": clock, "v(out)": out}


class Decisions(unittest.TestCase):
    def test_counts_of_a_shifted_row(self):
        table = dark_row(12e-6, 52, 137)
        self.assertEqual(startup.decisions(table, 12e-6, VDD), [52, 137])

    def test_missing_signal_decision(self):
        table = dark_row(0.0, 50, 999)
        self.assertEqual(startup.decisions(table, 0.0, VDD), [50, None])

    def test_dark_row_judgement(self):
        self.assertEqual(startup.wrong_decisions([53, 137], None), 0)
        self.assertEqual(startup.wrong_decisions([53, 139], None), 1)
        self.assertEqual(startup.wrong_decisions([62, 146], None), 1)
        self.assertEqual(startup.wrong_decisions([44, 128], None), 1)
        self.assertEqual(startup.wrong_decisions([None, 137], None), 1)
        self.assertEqual(startup.wrong_decisions([None, None], None), 2)

    def test_agreement_with_restarted_row_either_way(self):
        self.assertEqual(startup.wrong_decisions([53, 137], [55, 139]), 2)
        self.assertEqual(startup.wrong_decisions([55, 139], [53, 137]), 2)
        self.assertEqual(startup.wrong_decisions([53, 137], [54, 138]), 0)


class Release(unittest.TestCase):
    def test_residual_at_the_rows_own_release(self):
        release = startup.instant(9e-6, 19)
        times = [0.0, release - 5e-9, release - 0.5e-9, release + 5e-9]
        table = {"time": times, "v(xcol.xcore.inp)": [0.9, 0.50, 0.50, 0.7], "v(xcol.xcore.inn)": [0.44, 0.49, 0.49, 0.3]}
        self.assertAlmostEqual(startup.release_residual(table, 9e-6), 0.01)
        with self.assertRaises(MeasureError):
            startup.release_residual(table, 13e-6)


class Levels(unittest.TestCase):
    def test_unsettled_nodes_in_either_direction(self):
        nodes = list(startup.SETTLE_TOLERANCE_V)
        reference = {node: 1.0 for node in nodes}
        measured = dict(reference, **{"xcol.vab": 1.02, "xcol.vbn": 0.9985})
        self.assertEqual(startup.unsettled(reference, measured, nodes), ["xcol.vab"])
        measured = dict(reference, **{"xcol.vab": 0.98, "xcol.vbn": 1.003})
        self.assertEqual(startup.unsettled(reference, measured, nodes), ["xcol.vbn", "xcol.vab"])
        self.assertEqual(startup.unsettled(reference, measured, ["xcol.vab"]), ["xcol.vab"])

    def test_average_supply_current(self):
        table = {"time": [0.0, 1e-6, 2e-6, 3e-6], "i(vvdda)": [-1e-6, -1e-6, -3e-6, -3e-6]}
        self.assertAlmostEqual(startup.average_current(table, "vdda", (1e-6, 3e-6)) * 1e6, 2.5)
        self.assertAlmostEqual(startup.average_current(table, "vdda", (0.0, 1e-6)) * 1e6, 1.0)

    def test_average_needs_points(self):
        table = {"time": [0.0, 1e-6], "i(vvdda)": [-1e-6, -1e-6]}
        with self.assertRaises(MeasureError):
            startup.average_current(table, "vdda", (0.2e-6, 0.8e-6))
        with self.assertRaises(KeyError):
            startup.average_current(table, "vddh", (0.0, 1e-6))


class Wells(unittest.TestCase):
    def test_forward_bias_of_pd_over_the_rail(self):
        table = {"v(pd)": [0.0, 0.7, 3.13], "v(vrst)": [0.0, 0.0, 3.1]}
        self.assertAlmostEqual(startup.well_forward(table), 0.7)
        table = {"v(pd)": [3.0, 3.13], "v(vrst)": [3.1, 3.1]}
        self.assertAlmostEqual(startup.well_forward(table), 0.03)


    def test_release_margin_after_release_only(self):
        table = {"time": [0.0, 1e-6, 2e-6], "v(rst_n)": [0.3, 3.3, 3.3], "v(pd)": [3.1, 3.13, 3.12]}
        self.assertAlmostEqual(startup.release_margin(table, 1e-6), 0.17)
        with self.assertRaises(MeasureError):
            startup.release_margin(table, 3e-6)


class Sources(unittest.TestCase):
    def test_breakpoints_must_rise(self):
        self.assertEqual(startup.pwl([(0.0, 0.0), (0.0, 0.0), (1e-6, 1.2)]), "pwl(0.000000e+00 0 1.000000e-06 1.2)")
        with self.assertRaises(MeasureError):
            startup.pwl([(0.0, 0.0), (0.0, 1.2)])

    def test_clock_rises_at_each_count(self):
        points = startup.clock_points(VDD, [(1e-6, 1.25e-6)])
        rises = [time for (time, level), (_, before) in zip(points[1:], points) if level == VDD and before == 0.0]
        self.assertEqual(len(rises), 3)
        self.assertAlmostEqual(rises[0], 1e-6 + startup.EDGE_S)
        self.assertAlmostEqual(rises[1] - rises[0], TICK_S)

    def test_reset_released_at_count_ten_of_each_row(self):
        points = startup.reset_points(0.3, 3.3, [(0.0, 1e-6), (5e-6, 6e-6)])
        self.assertEqual(points[0], (0.0, 0.3))
        self.assertAlmostEqual(points[2][0], TICK_S + 10 * TICK_S + startup.RESET_EDGE_S)
        self.assertEqual(points[3], (5e-6, 3.3))
        self.assertEqual(points[-1][1], 3.3)


if __name__ == "__main__":
    unittest.main()
