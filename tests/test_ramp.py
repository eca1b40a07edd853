import cmath
import math
import unittest

from tyrslope import ramp
from tyrslope.measure import RESET_WINDOW, SIGNAL_WINDOW, START_S, TICK_S, MeasureError

VDD = 1.2
RESET_COUNTS = RESET_WINDOW[1] - RESET_WINDOW[0] + 1
SIGNAL_COUNTS = SIGNAL_WINDOW[1] - SIGNAL_WINDOW[0] + 1


def straight(slope, counts, start=0.192, bend=None):
    return [start + slope * count + (bend(count) if bend else 0.0) for count in range(counts)]


class Fit(unittest.TestCase):
    def test_exact_line(self):
        slope, intercept = ramp.fit_line(straight(2e-3, 50), 22, 49)
        self.assertAlmostEqual(slope, 2e-3, places=12)
        self.assertAlmostEqual(intercept, 0.192, places=12)

    def test_three_point_bump(self):
        # [0, 1, 0]: the best-fit line is flat at 1/3, so the bump stands 2/3 above it
        self.assertAlmostEqual(ramp.deviation([0.0, 1.0, 0.0], 0, 2, 1.0), 2 / 3)
        self.assertAlmostEqual(ramp.deviation([0.0, 1.0, 0.0], 0, 2, 0.5), 4 / 3)

    def test_bad_spans_and_lsb(self):
        with self.assertRaises(MeasureError):
            ramp.fit_line([0.0, 1.0], 0, 1)
        with self.assertRaises(MeasureError):
            ramp.fit_line(straight(1e-3, 10), 5, 12)
        with self.assertRaises(MeasureError):
            ramp.deviation(straight(1e-3, 10), 0, 9, 0.0)


class GainFigures(unittest.TestCase):
    def test_clean_ramp(self):
        figures = ramp.gain_figures(straight(2e-3, RESET_COUNTS), straight(2e-3, SIGNAL_COUNTS))
        self.assertAlmostEqual(figures["slope_mv"], 2.0, places=9)
        self.assertAlmostEqual(figures["inl_lsb"], 0.0, places=9)
        self.assertAlmostEqual(figures["settling_lsb"], 0.0, places=9)
        self.assertAlmostEqual(figures["window_offset_lsb"], 0.0, places=9)
        self.assertAlmostEqual(figures["top_v"], 0.192 + 2e-3 * (SIGNAL_COUNTS - 1), places=12)
        self.assertAlmostEqual(figures["end_lsb"], 0.0, places=9)

    def test_top_bend_reads_low(self):
        # the last ten counts lose 0.2 mV each: the end of the line sits below its fit
        signal = straight(2e-3, SIGNAL_COUNTS, bend=lambda k: -0.2e-3 * max(0, k - (SIGNAL_COUNTS - 11)))
        figures = ramp.gain_figures(straight(2e-3, RESET_COUNTS), signal)
        self.assertLess(figures["end_lsb"], -0.5)

    def test_offset_sign(self):
        # the reset window's line 0.4 mV high reads +0.2 LSB, and the other way round -0.2 LSB
        high = ramp.gain_figures(straight(2e-3, RESET_COUNTS, 0.1924), straight(2e-3, SIGNAL_COUNTS))
        low = ramp.gain_figures(straight(2e-3, RESET_COUNTS), straight(2e-3, SIGNAL_COUNTS, 0.1924))
        self.assertAlmostEqual(high["window_offset_lsb"], 0.2, places=9)
        self.assertAlmostEqual(low["window_offset_lsb"], -0.2, places=9)

    def test_bump_before_count_22_is_ignored_after_it_counts(self):
        early = ramp.gain_figures(straight(2e-3, RESET_COUNTS, bend=lambda k: 5e-3 if k == 21 else 0.0),
                                  straight(2e-3, SIGNAL_COUNTS))
        self.assertAlmostEqual(early["settling_lsb"], 0.0, places=9)
        late = ramp.gain_figures(straight(2e-3, RESET_COUNTS, bend=lambda k: 1e-3 if k == 22 else 0.0),
                                 straight(2e-3, SIGNAL_COUNTS))
        # one sample of 42 lifted by 0.5 LSB: the fit takes part of it
        self.assertGreater(late["settling_lsb"], 0.4)
        self.assertLess(late["settling_lsb"], 0.5)

    def test_parabola_inl(self):
        # a slope falling by 1% across the window bows the line; the known answer is a sixth of the bow
        counts = SIGNAL_COUNTS - ramp.FIRST_DECISION
        bow = 0.01 * 2e-3 * counts / 2
        signal = straight(2e-3, SIGNAL_COUNTS, bend=lambda k: -bow * ((k - ramp.FIRST_DECISION) / counts) ** 2)
        figures = ramp.gain_figures(straight(2e-3, RESET_COUNTS), signal)
        self.assertAlmostEqual(figures["inl_lsb"], bow / 6 / 2e-3, delta=0.02 * bow / 6 / 2e-3)

    def test_falling_line_fails(self):
        with self.assertRaises(MeasureError):
            ramp.gain_figures(straight(-2e-3, RESET_COUNTS), straight(-2e-3, SIGNAL_COUNTS))


def row_tables(slopes=(2e-3, 1e-3), powers=(90e-6, 80e-6), bump=(0.0, 0.0), points_per_half=4):
    """A sampled row for each gain: clock, one ideal ramp line and the gain's supply power."""
    times, clock = [], []
    half = TICK_S / 2
    end = START_S + 426 * TICK_S
    time = 0.0
    step = half / points_per_half
    while time <= end + 1e-15:
        times.append(time)
        phase = ((time - START_S) % TICK_S) if time >= START_S else TICK_S
        clock.append(VDD if 1e-9 <= phase < half else 0.0)
        time += step

    def line(slope, lift, time):
        count = (time - START_S) / TICK_S
        if RESET_WINDOW[0] - 0.5 <= count <= RESET_WINDOW[1] + 0.5:
            return 0.192 + slope * (count - RESET_WINDOW[0] + 0.5) + lift
        if SIGNAL_WINDOW[0] - 0.5 <= count <= SIGNAL_WINDOW[1] + 0.5:
            return 0.192 + slope * (count - SIGNAL_WINDOW[0] + 0.5)
        return 0.192

    return {gain: {"time": times, "v(clk)": clock, "v(line)": [line(slope, lift, time) for time in times],
                   "power": [power] * len(times)}
            for gain, slope, power, lift in zip(ramp.GAINS, slopes, powers, bump)}


class RowFigures(unittest.TestCase):
    def test_ideal_row(self):
        figures = ramp.row_figures(row_tables(), VDD)
        self.assertAlmostEqual(figures["slope_mv"], 2.0, places=6)
        self.assertAlmostEqual(figures["slope_2x_mv"], 1.0, places=6)
        self.assertAlmostEqual(figures["ratio"], 0.5, places=6)
        self.assertLess(figures["inl_lsb"], 1e-6)
        self.assertAlmostEqual(figures["power_uw"], 90.0, places=6)
        # the last evaluation of the 1x signal window sits 319.5 counts above the window start, and the
        # table's clock edge is found midway between its samples, 6.25 ns (0.0625 count) late
        self.assertAlmostEqual(figures["top_v"], 0.192 + 2e-3 * 319.5625, places=9)
        self.assertAlmostEqual(figures["room_mv"], (VDD - 0.192 - 2e-3 * 319.5625) * 1e3, places=6)

    def test_worst_gain_in_both_orders(self):
        one = ramp.row_figures(row_tables(powers=(90e-6, 120e-6), bump=(0.4e-3, 0.0)), VDD)
        two = ramp.row_figures(row_tables(powers=(120e-6, 90e-6), bump=(0.0, 0.4e-3)), VDD)
        self.assertAlmostEqual(one["power_uw"], 120.0, places=6)
        self.assertAlmostEqual(two["power_uw"], 120.0, places=6)
        # 0.4 mV is 0.2 LSB at 1x and 0.4 LSB at 2x
        self.assertAlmostEqual(one["window_offset_lsb"], 0.2, places=4)
        self.assertAlmostEqual(two["window_offset_lsb"], 0.4, places=4)
        self.assertAlmostEqual(one["window_offset_1x_lsb"], 0.2, places=4)
        self.assertAlmostEqual(two["window_offset_2x_lsb"], 0.4, places=4)

    def test_ratio_of_unequal_slopes(self):
        figures = ramp.row_figures(row_tables(slopes=(2.1e-3, 1.0e-3)), VDD)
        self.assertAlmostEqual(figures["ratio"], 1.0 / 2.1, places=6)

    def test_missing_line_fails(self):
        tables = row_tables()
        del tables["2x"]["v(line)"]
        with self.assertRaises(MeasureError):
            ramp.row_figures(tables, VDD)
        del tables["2x"]
        with self.assertRaises(MeasureError):
            ramp.row_figures(tables, VDD)

    def test_short_waveform_fails(self):
        tables = row_tables()
        table = tables["1x"]
        cut = next(index for index, time in enumerate(table["time"]) if time > START_S + 300 * TICK_S)
        for name in table:
            table[name] = table[name][:cut]
        with self.assertRaises(MeasureError):
            ramp.row_figures(tables, VDD)


def gain_tables(slopes=(2e-3, 1e-3)):
    """The gain bench's run for each gain: a ramp from mid count 9 on."""
    step = TICK_S / 8
    times = [index * step for index in range(int((START_S + 7.4e-6) / step) + 1)]
    clock = [VDD if time >= START_S and 1e-9 <= (time - START_S) % TICK_S < TICK_S / 2 else 0.0 for time in times]
    release = START_S + 9.5 * TICK_S
    return {gain: {"time": times, "v(clk)": clock,
                   "v(line)": [0.192 + slope * max(0.0, time - release) / TICK_S for time in times]}
            for gain, slope in zip(ramp.GAINS, slopes)}


class GainWindow(unittest.TestCase):
    def test_ratio_in_both_orders(self):
        half = ramp.gain_window_figures(gain_tables(slopes=(2e-3, 1e-3)), VDD)
        self.assertAlmostEqual(half["gain_ratio"], 0.5, places=6)
        self.assertAlmostEqual(half["slope_1x_mv"], 2.0, places=6)
        double = ramp.gain_window_figures(gain_tables(slopes=(1e-3, 2e-3)), VDD)
        self.assertAlmostEqual(double["gain_ratio"], 2.0, places=6)

    def test_missing_gain_or_short_run_fails(self):
        tables = gain_tables()
        del tables["1x"]
        with self.assertRaises(MeasureError):
            ramp.gain_window_figures(tables, VDD)
        tables = gain_tables()
        for name in tables["2x"]:
            tables["2x"][name] = tables["2x"][name][:400]
        with self.assertRaises(MeasureError):
            ramp.gain_window_figures(tables, VDD)


class Average(unittest.TestCase):
    def test_ramp_average(self):
        self.assertAlmostEqual(ramp.average([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], (0.5, 1.5)), 1.0)
        self.assertAlmostEqual(ramp.average([0.0, 2.0], [0.0, 4.0], (0.0, 1.0)), 1.0)

    def test_span_outside_fails(self):
        with self.assertRaises(MeasureError):
            ramp.average([0.0, 1.0], [1.0, 1.0], (0.5, 1.5))


def injections(forward_gain, source_impedance, load_impedance):
    """Both injections into a loop whose source side is H v_forward behind Zs, loaded by Zl."""
    denominator = 1 - forward_gain + source_impedance / load_impedance
    forward = 1 / denominator
    returned = forward - 1
    through = source_impedance / (load_impedance * denominator)
    return forward, returned, through


class LoopGain(unittest.TestCase):
    def test_known_loop_gain(self):
        for forward_gain, source, load in ((-100.0, 1e3, 1e6), (-100.0, 1e6, 1e3), (-3.0 + 4.0j, 2e3 - 5e3j, 1e4 - 1e5j)):
            expected = -forward_gain * load / (source + load)
            measured = ramp.loop_gain(*injections(forward_gain, source, load))
            self.assertAlmostEqual(abs(measured - expected) / abs(expected), 0.0, places=9)

    def test_no_signal_fails(self):
        with self.assertRaises(MeasureError):
            ramp.loop_gain(0.0, -1.0, 0.5)


class Probe(unittest.TestCase):
    CELL = (".subckt ramp_generator ramp vref iramp clk ramp_clamp ramp_reset gain vdda vss\n"
            "XMinp fold_p level tail tail sg13_lv_pmos w=50u l=0.5u\n"
            "XMinn fold_n sum tail tail sg13_lv_pmos w=50u\n+ l=0.5u\n"
            "XMreset1 sum reset_on reset_mid vss sg13_lv_nmos w=1u l=0.13u\n"
            "XC2 sum ramp cap_cmim w=3u l=3u m=735\n"
            ".ends ramp_generator\n")

    def test_gate_moved_and_ports_added(self):
        probe = ramp.probe_cell("* cells\n" + self.CELL)
        lines = probe.splitlines()
        self.assertEqual(lines[0].split()[1], "ramp_generator_probe")
        self.assertEqual(lines[0].split()[-2:], ["gate", "sum"])
        self.assertIn("XMinn fold_n gate tail tail sg13_lv_pmos w=50u l=0.5u", lines)
        # a switch on sum keeps it, and so does the capacitor
        self.assertIn("XMreset1 sum reset_on reset_mid vss sg13_lv_nmos w=1u l=0.13u", lines)
        self.assertIn("XC2 sum ramp cap_cmim w=3u l=3u m=735", lines)
        self.assertEqual(lines[-1], ".ends ramp_generator_probe")

    def test_missing_cell_or_gate_fails(self):
        with self.assertRaises(MeasureError):
            ramp.probe_cell("* nothing here\n")
        with self.assertRaises(MeasureError):
            ramp.probe_cell(self.CELL.replace("fold_n sum tail", "fold_n level tail"))
        with self.assertRaises(MeasureError):
            ramp.probe_cell(self.CELL.replace(".ends ramp_generator\n", ""))


def log_grid(low, high, per_decade):
    count = int(round(math.log10(high / low) * per_decade))
    return [low * 10 ** (index / per_decade) for index in range(count + 1)]


class PhaseMargin(unittest.TestCase):
    def test_single_pole(self):
        frequencies = log_grid(1.0, 1e9, 40)
        gains = [1000 / (1 + 1j * frequency / 1e3) for frequency in frequencies]
        self.assertAlmostEqual(ramp.phase_margin(frequencies, gains), 90.06, delta=0.05)

    def test_two_poles(self):
        # crossing where |T| = 1: f = 1.272 p2 for p2 = A0 p1, so the margin is 180 - 90 - atan(1.272) = 38.2 degrees
        frequencies = log_grid(1.0, 1e10, 200)
        gains = [1e4 / ((1 + 1j * frequency / 1e2) * (1 + 1j * frequency / 1e6)) for frequency in frequencies]
        crossing = 1e6 * math.sqrt((math.sqrt(5) - 1) / 2)
        expected = 180 - math.degrees(math.atan(crossing / 1e2) + math.atan(crossing / 1e6))
        self.assertAlmostEqual(ramp.phase_margin(frequencies, gains), expected, delta=0.1)

    def test_smallest_of_two_crossings(self):
        frequencies = [1.0, 10.0, 100.0, 1000.0, 10000.0]
        gains = [10.0, cmath.rect(0.5, math.radians(-100)), cmath.rect(2.0, math.radians(-110)),
                 cmath.rect(0.5, math.radians(-150)), 0.1]
        # the second crossing lies halfway in log magnitude between -110 and -150 degrees
        self.assertAlmostEqual(ramp.phase_margin(frequencies, gains), 50.0, delta=1e-9)

    def test_bad_loops_fail(self):
        frequencies = log_grid(1.0, 1e6, 10)
        with self.assertRaises(MeasureError):
            ramp.phase_margin(frequencies, [0.5 / (1 + 1j * frequency) for frequency in frequencies])
        with self.assertRaises(MeasureError):
            ramp.phase_margin(frequencies, [-100 / (1 + 1j * frequency) for frequency in frequencies])
        with self.assertRaises(MeasureError):
            ramp.phase_margin(frequencies, [1e9 / (1 + 1j * frequency) for frequency in frequencies])
        with self.assertRaises(MeasureError):
            ramp.phase_margin(frequencies, [complex("nan")] * len(frequencies))


class Noise(unittest.TestCase):
    UNIT = 24.64e-15

    def test_ktc_terms(self):
        kt = 1.380649e-23 * 300.15
        c1_term, reset_term = ramp.ktc_terms(self.UNIT, 27.0, "1x", 512)
        self.assertAlmostEqual(c1_term / (319 * 2 * kt * 2 * self.UNIT / (512 * self.UNIT) ** 2), 1.0, places=9)
        self.assertAlmostEqual(reset_term / (2 * kt / (512 * self.UNIT)), 1.0, places=9)
        half, _ = ramp.ktc_terms(self.UNIT, 27.0, "2x", 512)
        self.assertAlmostEqual(half / c1_term, 0.5, places=9)
        # twice the C2 units: a quarter of the packet variance and half of the release variance
        c1_double, reset_double = ramp.ktc_terms(self.UNIT, 27.0, "1x", 1024)
        self.assertAlmostEqual(c1_double / c1_term, 0.25, places=9)
        self.assertAlmostEqual(reset_double / reset_term, 0.5, places=9)

    def test_white_line_noise(self):
        # white noise doubles across two conversions: 2 S B, here 2 x 1e-16 x 1e9 = 2e-7 V^2
        frequencies = log_grid(1.0, 1e9, 20)
        total, parts = ramp.noise_estimate(frequencies, [1e-8] * len(frequencies), self.UNIT, 27.0, "1x", 512)
        self.assertAlmostEqual(parts["line"] ** 2 / 2e-7, 1.0, places=3)
        self.assertAlmostEqual(total ** 2, sum(part ** 2 for part in parts.values()), places=15)

    def test_bad_inputs_fail(self):
        with self.assertRaises(MeasureError):
            ramp.ktc_terms(0.0, 27.0, "1x", 512)
        with self.assertRaises(MeasureError):
            ramp.ktc_terms(self.UNIT, 27.0, "1x", 0)
        with self.assertRaises(MeasureError):
            ramp.noise_estimate([1.0, 10.0], [1e-8, -1e-8], self.UNIT, 27.0, "1x", 512)

    def test_c2_units_from_the_netlist(self):
        netlist = ("* cells\n.subckt other a b\nXC2 sum ramp cap_cmim w=3u l=3u m=9\n.ends other\n"
                   ".subckt ramp_generator ramp vref\nXC1a c1a_top c1a_bot cap_cmim w=3u l=3u\n"
                   "XC2 sum ramp cap_cmim w=3u\n+ l=3u m=735\n.ends ramp_generator\n")
        self.assertEqual(ramp.c2_units(netlist), 735)
        with self.assertRaises(MeasureError):
            ramp.c2_units(netlist.replace("XC2 sum ramp", "XC2 sum other"))
        with self.assertRaises(MeasureError):
            ramp.c2_units(netlist.replace(".ends ramp_generator", "XC3 ramp sum cap_cmim w=3u l=3u\n.ends ramp_generator"))


if __name__ == "__main__":
    unittest.main()
