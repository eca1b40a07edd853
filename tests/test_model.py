import contextlib
import io
import math
import os
import shutil
import tempfile
import unittest

from tyrslope import model
from tyrslope.measure import IDLE_S as IDLE, MeasureError

RESET = model.RESET_PROBE
SIGNAL = 387


def pixel_levels(currents, volts_per_amp=1.0e8, gain=0.8, drift=-2e-4):
    """Columns whose pd falls by the exposure over 10 fF and whose line follows at the given gain."""
    levels = []
    for current in currents:
        pd_drop = current * model.EXPOSURE_S / 10e-15
        column = {}
        for count in (model.RELEASE_COUNT, RESET, SIGNAL):
            lit = pd_drop if count == SIGNAL else 0.0
            wander = drift * (count - RESET) / (SIGNAL - RESET)
            column[count] = (1.8 - gain * lit + wander, 3.1 - lit)
        levels.append(column)
    return levels


class PixelTest(unittest.TestCase):
    def test_fit_recovers_gain_capacitance_and_drift(self):
        currents = [0.0, 1e-9, 3e-9]
        fitted = model.fit_pixel(currents, pixel_levels(currents), RESET, SIGNAL, 0.3)
        self.assertAlmostEqual(fitted["follower_gain"], 0.8, places=9)
        self.assertAlmostEqual(fitted["pd_cap_f"] / 10e-15, 1.0, places=9)
        span = (SIGNAL - RESET) * 100e-9
        self.assertAlmostEqual(fitted["dark_drift_v_per_s"] * span, -2e-4, places=12)
        self.assertAlmostEqual(fitted["column_dark_v"], 1.8 + 2e-4 * (RESET - model.RELEASE_COUNT) / (SIGNAL - RESET))

    def test_fit_takes_the_column_nearest_the_target_in_any_order(self):
        # 1 nA drops the column 0.1116 V and 3 nA 0.3348 V; the other column reads a gain of 0.5
        for currents in ([0.0, 3e-9, 1e-9], [0.0, 1e-9, 3e-9]):
            levels = pixel_levels(currents)
            other = 1 if currents[1] == 1e-9 else 2
            levels[other] = {count: (1.8 - (1.8 - level[0]) * 0.625, level[1]) for count, level in levels[other].items()}
            self.assertAlmostEqual(model.fit_pixel(currents, levels, RESET, SIGNAL, 0.33)["follower_gain"], 0.8, places=9)
            self.assertAlmostEqual(model.fit_pixel(currents, levels, RESET, SIGNAL, 0.06)["follower_gain"], 0.5, delta=1e-3)

    def test_lift_at_the_release_is_kept_apart(self):
        # The dark column stands 0.8 mV high at the release only; the window level follows the drift back.
        currents = [0.0, 1e-9, 3e-9]
        levels = pixel_levels(currents)
        level, pd = levels[0][model.RELEASE_COUNT]
        levels[0][model.RELEASE_COUNT] = (level + 0.8e-3, pd)
        fitted = model.fit_pixel(currents, levels, RESET, SIGNAL, 0.3)
        self.assertAlmostEqual(fitted["clamp_lift_v"], 0.8e-3, places=12)
        self.assertAlmostEqual(fitted["column_dark_v"], level, places=12)

    def test_whole_dark_column_gives_the_dark_terms(self):
        # The columns without cores stand 0.5 mV low; the whole dark column lifts 0.8 mV at the release.
        currents = [0.0, 1e-9, 3e-9]
        side = [{count: (level - 0.5e-3, pd) for count, (level, pd) in column.items()} for column in pixel_levels(currents)]
        whole = pixel_levels([0.0])[0]
        level, pd = whole[model.RELEASE_COUNT]
        whole[model.RELEASE_COUNT] = (level + 0.8e-3, pd)
        fitted = model.fit_pixel(currents, side, RESET, SIGNAL, 0.3, whole_dark=whole)
        self.assertAlmostEqual(fitted["follower_gain"], 0.8, places=9)
        self.assertAlmostEqual(fitted["clamp_lift_v"], 0.8e-3, places=12)
        self.assertAlmostEqual(fitted["column_dark_v"], level, places=12)
        alone = model.fit_pixel(currents, side, RESET, SIGNAL, 0.3)
        self.assertAlmostEqual(alone["column_dark_v"], level - 0.5e-3, places=12)

    def test_fit_needs_a_dark_first_column(self):
        with self.assertRaises(model.ModelError):
            model.fit_pixel([1e-9, 2e-9], pixel_levels([1e-9, 2e-9]), RESET, SIGNAL, 0.3)

    def test_fit_rejects_a_column_that_rises(self):
        levels = pixel_levels([0.0, -1e-9])
        with self.assertRaises(model.ModelError):
            model.fit_pixel([0.0, 1e-9], levels, RESET, SIGNAL, 0.3)

    def test_levels_must_all_be_printed(self):
        figures = {"col0_20": 1.8, "pd0_20": 3.1}
        with self.assertRaises(model.ModelError):
            model.pixel_levels(figures, 1, [20, 53])

    def test_exposure_between_columns(self):
        currents = [0.0, 1e-9, 2e-9, 3e-9]
        drops = [0.0002, 0.1002, 0.2102, 0.3302]
        found = model.exposure_for(currents, drops, 0.257)
        self.assertAlmostEqual(found, 2e-9 + (0.257 - 0.2102) / 0.12 * 1e-9)

    def test_column_drops_are_reset_minus_signal(self):
        levels = [{RESET: (1.8, 3.0), SIGNAL: (1.5, 2.6)}]
        self.assertAlmostEqual(model.column_drops(levels, RESET, SIGNAL)[0], 0.3)

    def drifting_levels(self, dark_drop):
        """Columns whose drop between the decision counts is dark_drop plus 0.1 V per nA."""
        counts = [model.signal_probe(code) for code in model.conversion.TARGET_CODES.values()]
        return [{RESET: (1.8, 3.0), **{count: (1.8 - dark_drop - current * 1e8, 2.9) for count in counts}}
                for current in (0.0, 1e-9, 3e-9)]

    def test_exposures_of_the_three_codes(self):
        found = model.exposures([0.0, 1e-9, 3e-9], self.drifting_levels(0.0))
        self.assertAlmostEqual(found["dark"], 1e-3 / 1e8)
        self.assertAlmostEqual(found["mid"], 0.257 / 1e8)
        self.assertAlmostEqual(found["full"], 0.501 / 1e8)

    def test_exposure_below_zero_fails(self):
        # The dark column alone drifts 1.5 mV, past the 1 mV of the dark code's centre.
        with self.assertRaises(model.ModelError):
            model.exposures([0.0, 1e-9, 3e-9], self.drifting_levels(1.5e-3))


def row(counts, values):
    """A clock of 100 ns counts from count 0, and a waveform sampled on a 1 ns grid."""
    steps = range(99, 100 + 100 * counts + 1)
    times = [IDLE + step * 1e-9 for step in steps]
    clock = [1.0 if step >= 101 and (step - 101) % 100 < 50 else 0.0 for step in steps]
    return times, clock, [values(time) for time in times]


class ComparatorTest(unittest.TestCase):
    def test_threshold_midway_around_the_first_high_decision(self):
        samples = {23: -0.3e-3, 24: -0.1e-3, 25: 0.1e-3, 26: 0.3e-3}
        offset, count = model.threshold(samples, {23: False, 24: True, 25: True, 26: True})
        self.assertAlmostEqual(offset, 0.2e-3)
        self.assertEqual(count, 24)
        offset, count = model.threshold(samples, {23: False, 24: False, 25: False, 26: True})
        self.assertAlmostEqual(offset, -0.2e-3)
        self.assertEqual(count, 26)

    def test_threshold_rejects_a_falling_ramp_or_no_decision(self):
        with self.assertRaises(model.ModelError):
            model.threshold({23: 0.3e-3, 24: 0.1e-3}, {23: False, 24: True})
        with self.assertRaises(model.ModelError):
            model.threshold({23: -0.3e-3, 24: -0.1e-3}, {23: False, 24: False})
        with self.assertRaises(model.ModelError):
            model.threshold({23: -0.3e-3, 24: -0.1e-3, 25: 0.1e-3}, {23: False, 24: True, 25: False})

    def test_edges_and_decisions_by_count(self):
        times, clock, out = row(4, lambda time: 1.2 if time > IDLE + 260e-9 else 0.0)
        rising, falling = model.count_edges(times, clock, 1.2)
        self.assertAlmostEqual(rising[1], IDLE + 200.6e-9, delta=1e-12)
        self.assertAlmostEqual(falling[1], IDLE + 250.4e-9, delta=1e-12)
        self.assertEqual(model.decisions(times, out, falling, (0, 3), 1.2), {0: False, 1: False, 2: True, 3: True})

    def test_decision_between_levels_fails(self):
        times, clock, out = row(3, lambda time: 0.6)
        _, falling = model.count_edges(times, clock, 1.2)
        with self.assertRaises(model.ModelError):
            model.decisions(times, out, falling, (0, 1), 1.2)

    def test_gate_samples_need_every_edge(self):
        times, clock, diff = row(3, lambda time: time - IDLE)
        rising, _ = model.count_edges(times, clock, 1.2)
        samples = model.gate_samples(times, diff, rising, (1, 2))
        self.assertAlmostEqual(samples[2], 299.6e-9, delta=1e-12)
        with self.assertRaises(model.ModelError):
            model.gate_samples(times, diff, rising, (1, 9))

    def test_kick_keeps_its_sign_and_peak(self):
        def charge(time):
            into = (time - 100e-9) % 100e-9
            return 0.6e-15 if 2e-9 <= into < 20e-9 else 0.0
        times, clock, kick = row(4, charge)
        rising, _ = model.count_edges(times, clock, 1.2)
        self.assertAlmostEqual(model.evaluation_kick(times, kick, rising, (1, 3)), 0.6e-15)
        negative = [-value for value in kick]
        self.assertAlmostEqual(model.evaluation_kick(times, negative, rising, (1, 3)), -0.6e-15)

    def test_delay_from_the_rising_edge(self):
        times, clock, out = row(3, lambda time: 1.2 if time >= IDLE + 209e-9 else 0.0)
        rising, _ = model.count_edges(times, clock, 1.2)
        delay = model.decision_delay(times, clock, out, rising[1], 1.2, "rise")
        self.assertAlmostEqual(delay, 7.9e-9, delta=1e-12)
        with self.assertRaises(model.ModelError):
            model.decision_delay(times, clock, out, rising[1], 1.2, "fall")

    def test_regeneration_from_two_overdrives(self):
        tau = 0.5e-9
        large = 4e-9
        small = large + tau * math.log(0.2 / 1e-4)
        delay, fitted = model.regeneration(small, 1e-4, large, -0.2)
        self.assertAlmostEqual(fitted, tau)
        self.assertAlmostEqual(delay, large + tau * math.log(0.2 / 1e-3))
        with self.assertRaises(model.ModelError):
            model.regeneration(large, 0.2, small, 1e-4)

    def test_droop_slope_per_volt(self):
        samples = {count: -0.2 + 5.0 * count * 100e-9 for count in range(70, 100)}
        rate = model.droop_rate(samples)
        mean = sum(samples.values()) / len(samples)
        self.assertAlmostEqual(rate, 5.0 / mean)
        self.assertLess(rate, 0)
        with self.assertRaises(model.ModelError):
            model.droop_rate({1: 0.0, 2: 0.0})

    def test_release_offset_less_the_coupled_steps(self):
        coupling = {"alpha": 0.45, "ramp_gain": 1.0}
        offset = model.release_offset((0.0, -0.0283), (0.364, 0.300), (1.8, 1.8), coupling)
        self.assertAlmostEqual(offset, 0.5e-3)
        offset = model.release_offset((0.0, -0.0283 - 0.045), (0.364, 0.300), (1.8, 1.7), coupling)
        self.assertAlmostEqual(offset, 0.5e-3)
        offset = model.release_offset((0.0, 0.0283), (0.300, 0.364), (1.8, 1.8), coupling)
        self.assertAlmostEqual(offset, -0.5e-3)

    def test_coupling_figures(self):
        self.assertEqual(model.fit_coupling({"alpha": 0.457, "coupling_gain": 0.9997}),
                         {"alpha": 0.457, "ramp_gain": 0.9997})
        with self.assertRaises(model.ModelError):
            model.fit_coupling({"alpha": 0.457})
        with self.assertRaises(model.ModelError):
            model.fit_coupling({"alpha": 4.57, "coupling_gain": 1.0})


class ModelRunTest(unittest.TestCase):
    parameters = {"dark_drift_v_per_s": -10.0, "pd_cap_f": 10e-15, "follower_gain": 0.8}

    def test_photocurrent_gives_the_difference(self):
        current = model.model_photocurrent(self.parameters, 0.5, 53, 387)
        drop = 0.8 * current * model.EXPOSURE_S / 10e-15
        drift = -10.0 * (387 - 53) * 100e-9
        self.assertAlmostEqual(drop - drift - 0.5, 0.0, places=12)

    def test_row_is_read(self):
        lines = ["sample 21 -1e-3 1.8 0.3", "sample 22 1e-3 1.8 0.3", "result = -3", "code = 0"]
        samples, result = model.read_model_row("\n".join(lines))
        self.assertEqual(result, -3)
        self.assertEqual(samples[22], (1e-3, 1.8))

    def test_garbled_or_missing_row_fails(self):
        for text in ("sample 21 x 1.8 0.3\nresult = 1", "sample 21 0.1 1.8\nresult = 1", "sample 21 0.1 1.8 0.3",
                     "error: no valid result\nresult = 0", "result = many"):
            with self.assertRaises(model.ModelError):
                model.read_model_row(text)

    def test_positions_from_the_samples(self):
        samples = {count: ((count - 52.25) * 1e-3, 1.8) for count in range(21, 85)}
        samples.update({count: ((count - 240.75) * 1e-3, 1.5) for count in range(105, 425)})
        figures = model.model_figures(samples, 136)
        self.assertAlmostEqual(figures["reset_position"], 31.25)
        self.assertAlmostEqual(figures["signal_position"], 135.75)
        self.assertAlmostEqual(figures["analog_result"], 104.5)

    def test_positions_need_both_windows(self):
        samples = {count: ((count - 52.25) * 1e-3, 1.8) for count in range(21, 85)}
        with self.assertRaises(model.ModelError):
            model.model_figures(samples, 0)
        samples.update({count: (-1e-3, 1.5) for count in range(105, 425)})
        with self.assertRaises(MeasureError):
            model.model_figures(samples, 0)


class ColumnModelTest(unittest.TestCase):
    """The model itself in Icarus, with the pixel and the coupling made ideal."""

    ideal = {"pd_cap_f": 10e-15, "follower_gain": 1.0, "dark_drift_v_per_s": 0.0, "release_offset_v": 0.0,
             "offset_v": 0.0, "droop_per_s": 0.0, "ramp_gain": 1.0}

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.mkdtemp()
        cls.vvp = model.compile_model(cls.folder)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def convert(self, difference_lsb, **changes):
        parameters = dict(self.ideal, **changes)
        current = model.model_photocurrent(parameters, difference_lsb * 2e-3, 53, 53 + 105 + int(difference_lsb))
        return model.run_model(self.vvp, self.folder, parameters, current)

    def test_ideal_column_converts_its_difference(self):
        figures = self.convert(100.5)
        self.assertAlmostEqual(figures["analog_result"], 100.5, delta=0.02)
        self.assertIn(figures["result"], (100, 101))

    def test_ramp_gain_divides_the_result(self):
        figures = self.convert(100.5, ramp_gain=1.1)
        self.assertAlmostEqual(figures["analog_result"], 100.5 / 1.1, delta=0.05)

    def test_offset_cancels_and_release_step_moves_both_crossings(self):
        figures = self.convert(100.5, offset_v=0.5e-3, release_offset_v=0.9e-3)
        self.assertAlmostEqual(figures["analog_result"], 100.5, delta=0.02)
        shift = 0.9e-3 / (0.4568 * 2e-3)
        self.assertAlmostEqual(figures["reset_position"], self.convert(100.5)["reset_position"] - shift, delta=0.02)


class RecordTest(unittest.TestCase):
    def test_rows_are_read_by_name(self):
        rows = model.read_rows("row 0 photocurrent 1e-9 result 12 column_difference 0.025\nresult = 12",
                               ("result", "column_difference"))
        self.assertEqual(rows, [{"result": 12.0, "column_difference": 0.025}])

    def test_garbled_or_missing_rows_fail(self):
        for text in ("row 0 result twelve column_difference 0.025", "row 0 result 12", "result = 12",
                     "row 0 result 12 column_difference"):
            with self.assertRaises(model.ModelError):
                model.read_rows(text, ("result", "column_difference"))

    def test_edges_midway_and_in_any_order(self):
        points = [(0.0, 0), (0.1, 0), (0.2, 1), (0.3, 1), (0.4, 3)]
        for ordered in (points, list(reversed(points))):
            edges = model.code_edges(ordered)
            self.assertAlmostEqual(edges[1], 0.15)
            self.assertAlmostEqual(edges[2], 0.35)
            self.assertAlmostEqual(edges[3], 0.35)

    def test_a_falling_result_fails(self):
        with self.assertRaises(model.ModelError):
            model.code_edges([(0.0, 2), (0.1, 1)])

    def test_transfer_table_from_edges(self):
        # codes 0 to 3, code 1 is 1.5 wide and code 2 0.5, so the endpoint step stays 1
        edges = {0: 0.5, 1: 1.5, 2: 3.0, 3: 3.5, 4: 4.5}
        table = model.transfer_table(edges, first=0, last=3)
        self.assertEqual([entry[0] for entry in table], [0, 1, 2, 3])
        self.assertAlmostEqual(table[1][1], 1.5)
        self.assertAlmostEqual(table[1][2], 0.5)
        self.assertAlmostEqual(table[2][2], -0.5)
        self.assertAlmostEqual(table[2][3], 0.5)
        self.assertAlmostEqual(table[3][3], 0.0)
        doubled = model.transfer_table({code: 2 * edge for code, edge in edges.items()}, first=0, last=3)
        self.assertAlmostEqual(doubled[1][1], 3.0)
        self.assertAlmostEqual(doubled[1][2], 0.5)

    def test_transfer_needs_every_edge(self):
        with self.assertRaises(model.ModelError):
            model.transfer_table({0: 0.5, 1: 1.5, 3: 3.5, 4: 4.5}, first=0, last=3)

    def test_slice_errors_against_the_lone_column(self):
        rows = [{"row": 1, "column": 0, "photocurrent": 1e-9, "result": 129, "reset_position": 31.0, "signal_position": 159.7},
                {"row": 1, "column": 1, "photocurrent": 2e-9, "result": 250, "reset_position": 31.0, "signal_position": 281.2}]
        alone = {1e-9: (128.5, 128), 2e-9: (250.5, 250)}
        errors = model.slice_errors(rows, alone)
        self.assertAlmostEqual(errors[0]["analog_lsb"], 0.2)
        self.assertEqual(errors[0]["result_lsb"], 1)
        self.assertAlmostEqual(errors[1]["analog_lsb"], -0.3)
        with self.assertRaises(model.ModelError):
            model.slice_errors([dict(rows[0], photocurrent=3e-9)], alone)


class CommandTest(unittest.TestCase):
    def test_parameters_printed_by_name(self):
        with contextlib.redirect_stdout(io.StringIO()) as printed:
            model.print_parameters({"ramp_gain": 0.99967, "alpha": 0.4568})
        self.assertEqual(printed.getvalue(), "alpha = 4.568000e-01\nramp_gain = 9.996700e-01\n")

    def test_fit_outside_signoff_fails_with_no_figure(self):
        saved = {name: os.environ.pop(name) for name in list(os.environ) if name.startswith("SIGNOFF_")}
        self.addCleanup(os.environ.update, saved)
        with contextlib.redirect_stdout(io.StringIO()) as printed, contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(model.main(["fit"]), 1)
        self.assertNotIn("ramp_gain", printed.getvalue())

    def test_unknown_command(self):
        with contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(model.main(["fitted"]), 2)


if __name__ == "__main__":
    unittest.main()
