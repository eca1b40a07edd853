import math
import os
import tempfile
import unittest
from unittest import mock

from tyrslope import noise, spice
from tyrslope.measure import MeasureError


def log_grid(low, high, per_decade):
    count = int(round(math.log10(high / low) * per_decade))
    return [low * 10 ** (index / per_decade) for index in range(count + 1)]


def brute_force(frequencies, density, spacing, steps=400000):
    """Midpoint sum on a linear grid fine enough to resolve the CDS ripple."""
    low, high = frequencies[0], frequencies[-1]
    width = (high - low) / steps
    total = 0.0
    for index in range(steps):
        frequency = low + (index + 0.5) * width
        total += density(frequency) * 4 * math.sin(math.pi * frequency * spacing) ** 2 * width
    return total


class VarianceTest(unittest.TestCase):
    def test_white_noise_doubles_across_two_conversions(self):
        frequencies = log_grid(1.0, 1e9, 20)
        variance = noise.cds_variance(frequencies, [1e-16] * len(frequencies))
        self.assertAlmostEqual(variance / (2 * 1e-16 * 1e9), 1.0, places=3)

    def test_integration_window_sets_bandwidth(self):
        # An integrator over T has a noise bandwidth of 1/(2T); two conversions double it.
        frequencies = log_grid(1.0, 1e12, 50)
        window = 5e-9
        variance = noise.cds_variance(frequencies, [1e-16] * len(frequencies), integration=window)
        self.assertAlmostEqual(variance / (2 * 1e-16 / (2 * window)), 1.0, places=2)

    def test_flicker_noise_against_brute_force(self):
        frequencies = log_grid(10.0, 2e5, 10)
        coefficient = 1e-12
        variance = noise.cds_variance(frequencies, [coefficient / frequency for frequency in frequencies])
        expected = brute_force(frequencies, lambda frequency: coefficient / frequency, noise.CDS_SPACING_S)
        self.assertAlmostEqual(variance / expected, 1.0, delta=0.05)

    def test_slow_drift_is_cancelled(self):
        # Below 1/dt the difference of two samples removes nearly all of the noise.
        frequencies = log_grid(1.0, 100.0, 20)
        variance = noise.cds_variance(frequencies, [1e-10] * len(frequencies))
        self.assertLess(variance, 1e-10 * 100 * 1e-3)

    def test_longer_spacing_keeps_more_flicker(self):
        frequencies = log_grid(1.0, 1e6, 20)
        densities = [1e-12 / frequency for frequency in frequencies]
        short = noise.cds_variance(frequencies, densities, spacing=10e-6)
        long = noise.cds_variance(frequencies, densities, spacing=34e-6)
        self.assertGreater(long, short)

    def test_bad_spectra_fail(self):
        with self.assertRaises(MeasureError):
            noise.cds_variance([1.0], [1e-16])
        with self.assertRaises(MeasureError):
            noise.cds_variance([1.0, 10.0, 5.0], [1e-16] * 3)
        with self.assertRaises(MeasureError):
            noise.cds_variance([1.0, 10.0], [1e-16, -1e-16])
        with self.assertRaises(MeasureError):
            noise.cds_variance([1.0, 10.0], [1e-16, float("nan")])


def write(folder, name, text):
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(text)


def white_spectrum(column, density, low=1.0, high=1e9):
    lines = [f"frequency {column}"]
    lines += [f"{frequency:.6e} {density:.6e}" for frequency in log_grid(low, high, 20)]
    return "\n".join(lines) + "\n"


VALUES = {"alpha": 0.45, "comparator_alpha": 0.5, "integration_s": 4e-9, "integration_swing_v": 0.35,
          "side_current_a": 1e-6, "pair_gm_s": 300e-6}


class EstimateTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        write(self.folder, "chain_noise.txt", white_spectrum("onoise_spectrum", 4.5e-9, high=1e7))
        write(self.folder, "comparator_noise.txt", white_spectrum("inoise_spectrum", 2e-8, high=1e11))
        write(self.folder, "comparator_gain.txt", white_spectrum("gate_gain", 0.5, high=1e11))

    def test_known_answer(self):
        figures = noise.estimate(self.folder, VALUES, 27.0)
        chain = math.sqrt(2 * (4.5e-9 / 0.45) ** 2 * 1e7) * 1e3
        integration = math.sqrt(2 * (2e-8) ** 2 / (2 * 4e-9)) * 1e3
        # kT/C of the outputs over the integration gain at gm = 300 uS, both conversions
        kt = 1.380649e-23 * 300.15
        reset = math.sqrt(2 * 2 * kt * 1e-6 / (0.35 * 300e-6 ** 2 * 4e-9) / 0.5 ** 2) * 1e3
        self.assertAlmostEqual(figures["chain_mv"] / chain, 1.0, delta=0.01)
        self.assertAlmostEqual(figures["integration_mv"] / integration, 1.0, delta=0.02)
        self.assertAlmostEqual(figures["latch_reset_mv"] / reset, 1.0, delta=1e-6)
        total = math.sqrt(figures["chain_mv"] ** 2 + figures["integration_mv"] ** 2 + figures["latch_reset_mv"] ** 2)
        self.assertAlmostEqual(figures["read_noise_mv"], total, places=9)

    def test_rising_gain_does_not_hide_noise(self):
        # White gate noise seen through a gain of 0.5 that rises to 0.75 above 63 MHz reads as the same
        # noise as through a flat 0.5, since a decision sees the settled column.
        settled = noise.estimate(self.folder, VALUES, 27.0)["integration_mv"]
        grid = log_grid(1.0, 1e11, 20)
        gains = [0.5 if frequency < 63e6 else 0.75 for frequency in grid]
        write(self.folder, "comparator_gain.txt", "frequency gate_gain\n" + "".join(
            f"{frequency:.6e} {gain:.6e}\n" for frequency, gain in zip(grid, gains)))
        write(self.folder, "comparator_noise.txt", "frequency inoise_spectrum\n" + "".join(
            f"{frequency:.6e} {1e-8 / gain:.6e}\n" for frequency, gain in zip(grid, gains)))
        self.assertAlmostEqual(noise.estimate(self.folder, VALUES, 27.0)["integration_mv"] / settled, 1.0, delta=0.01)

    def test_referral_scales_with_gain(self):
        gains = noise.refer_to_column([1.0, 1e3, 1e6], [1e-8, 1e-8, 1e-8], [1.0, 1e6], [0.5, 1.0], 0.5)
        self.assertAlmostEqual(gains[0], 1e-8, delta=1e-14)
        self.assertAlmostEqual(gains[1], 1.5e-8, delta=1e-14)
        self.assertAlmostEqual(gains[2], 2e-8, delta=1e-14)

    def test_bad_gain_fails(self):
        with self.assertRaises(MeasureError):
            noise.refer_to_column([1.0, 1e9], [1e-8, 1e-8], [1.0, 1e6], [0.5, 0.5], 0.5)
        with self.assertRaises(MeasureError):
            noise.refer_to_column([1.0, 10.0], [1e-8, 1e-8], [1.0, 10.0], [0.5, -0.5], 0.5)
        os.remove(os.path.join(self.folder, "comparator_gain.txt"))
        with self.assertRaises(MeasureError):
            noise.estimate(self.folder, VALUES, 27.0)

    def test_hotter_is_noisier(self):
        cold = noise.estimate(self.folder, VALUES, 0.0)["latch_reset_mv"]
        hot = noise.estimate(self.folder, VALUES, 70.0)["latch_reset_mv"]
        self.assertGreater(hot, cold)

    def test_missing_spectrum_fails(self):
        os.remove(os.path.join(self.folder, "comparator_noise.txt"))
        with self.assertRaises(MeasureError):
            noise.estimate(self.folder, VALUES, 27.0)

    def test_wrong_column_fails(self):
        write(self.folder, "chain_noise.txt", white_spectrum("inoise_spectrum", 4.5e-9))
        with self.assertRaises(MeasureError):
            noise.estimate(self.folder, VALUES, 27.0)

    def test_missing_value_fails(self):
        values = dict(VALUES)
        del values["integration_s"]
        with self.assertRaises(MeasureError):
            noise.estimate(self.folder, values, 27.0)

    def test_implausible_gain_fails(self):
        with self.assertRaises(MeasureError):
            noise.estimate(self.folder, dict(VALUES, alpha=0.9), 27.0)


class DeckTest(unittest.TestCase):
    ENV = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
    ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

    def run_decks(self, printed):
        decks = {}

        def run(text, folder, name):
            decks[name] = text
            path = os.path.join(folder, f"{name}.log")
            with open(path, "w") as handle:
                handle.write(printed.get(name, ""))
            return path

        with tempfile.TemporaryDirectory() as folder, mock.patch.object(spice, "run", run):
            values = noise.run_decks(self.ROOT, folder, self.ENV)
        return values, decks

    def test_held_comparator_takes_the_running_vcm(self):
        values, decks = self.run_decks({"noise_integration": "vcm_running_v = 3.5533910000e-01\n",
                                        "noise_comparator": "side_current_a = 6.4e-06\n"})
        self.assertEqual(list(decks), ["noise_chain", "noise_integration", "noise_comparator"])
        self.assertIn("\n.param running_vcm=3.553391000e-01\n", decks["noise_comparator"])
        self.assertNotIn("running_vcm=", decks["noise_integration"])
        self.assertEqual(values["side_current_a"], 6.4e-6)
        for deck in decks.values():
            self.assertTrue(deck.split("\n")[1:3] == [".include header.spice", ".include cells.spice"])

    def test_missing_running_vcm_fails(self):
        with self.assertRaises(MeasureError):
            self.run_decks({"noise_integration": "integration_s = 3.3e-09\n"})


if __name__ == "__main__":
    unittest.main()
