"""Whole-column conversion on the on-chip ramp generator (a signoff command bench)."""

import math
import os
import sys

from tyrslope import conversion, logic, measure, ramp, spice
from tyrslope.measure import MeasureError, RESET_WINDOW, SIGNAL_WINDOW

# Code whose column-line difference the bench puts at a code centre, at the generator's own slope
TARGET_CODE = 128

# The array's ramp line: 320 columns of 0.25 pF and 1.3 pF of wire, less the converting column's own
# core, with a few hundred ohms of wire between the generator and the column.
LINE_F = 80e-12
LINE_OHM = 300.0

# Evaluations from this count of a window on see a settled line; the earliest of the 20 mismatch samples
# of the dark-offset record decided 22 counts into its reset window. A column with a larger offset can
# decide earlier, on a line still settling from the clamp step.
SETTLED_COUNT = 22

# The line alone runs through the reset window only: its slope there sets the calibration's target, and
# the figure takes the slope of the conversion's own signal window.
LINE_ONLY_WINDOW = RESET_WINDOW

GENERATOR_PROBES = ("ramp",)


def generator_lines(root, gain):
    """The generator, its drive and the array's line, on the node the column calls ramp."""
    return [
        f".include {root}/benches/ramp_sources.sp",
        "Xramp_controls ramp_clamp ramp_reset ramp_controls vdd_level={vdd}",
        f"Vgain gain_source 0 {{{gain}*vdd}}",
        "Rgain gain_source gain 1k",
        "Xramp_reference vref iramp vdda 0 ramp_reference",
        "Xgenerator line_near vref iramp clk ramp_clamp ramp_reset gain vdda 0 ramp_generator",
        f"Xline line_near ramp 0 ramp_line c={LINE_F:.3e} r={LINE_OHM:.1f}",
    ]


def on_generator(deck, root, gain):
    """A whole-row deck whose column hangs on the generator's line in place of the bench ramp.

    row_sources still drives the clock, the comparator's clamp and the pixel lines, ramp_controls drives the
    generator's ramp_clamp and ramp_reset, and row_sources' own ramp goes to a node that nothing else touches.
    """
    lines = deck.split("\n")
    rows = [index for index, line in enumerate(lines) if line.startswith("Xrow ")]
    if len(rows) != 1:
        raise conversion.BenchError("the deck has no single row_sources instance")
    words = lines[rows[0]].split()
    if words[6] != "ramp":
        raise conversion.BenchError("row_sources no longer has its ramp as sixth port")
    words[6] = "bench_ramp"
    lines[rows[0]] = " ".join(words)
    lines[rows[0] + 1:rows[0] + 1] = generator_lines(root, gain)
    return "\n".join(lines)


def line_only_deck(env, root, gain, last_count):
    """The generator on its line with the row's clock and ramp controls, no column."""
    lines = [f"* ramp generator alone at {os.environ.get('SIGNOFF_CORNER', 'corner')}",
             f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}",
             f".include {root}/benches/row_sources.sp",
             "Vvdda vdda 0 {vdd}",
             "Vvddh vddh 0 {vddh}",
             "Xrow clk clamp rst_n sel floor_raise ramp count_en phase logic_rst_n vddh vdda 0 row_sources"]
    lines = "\n".join(lines)
    lines = on_generator(lines, root, gain).split("\n")
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "save time v(clk) v(ramp)",
              f"tran 2n {conversion.instant(last_count + 1):.6e} 0 {conversion.MAX_STEP_S:.3e}",
              "wrdata line.txt v(clk) v(ramp)", ".endc", ".end", ""]
    return "\n".join(lines)


def line_slope(times, line, rising, window, first=SETTLED_COUNT):
    """Least-squares slope of the line, volts a count, at the evaluations of a window from its count first on.

    A row that stops soon after its signal decision ends the window at its last evaluation.
    """
    last = min(window[1], max((measure.count_of(edge) for edge in rising), default=window[0]))
    if last - window[0] - first < 10:
        raise MeasureError(f"only {max(last - window[0] - first + 1, 0)} evaluations from count {first} of the window on")
    samples = ramp.edge_samples(times, line, rising, (window[0], last))
    slope, _ = ramp.fit_line(samples, first, len(samples) - 1)
    if slope <= 0:
        raise MeasureError(f"the line does not rise through the window ({slope * 1e3:.4f} mV a count)")
    return slope


def table_slope(table, vdd, window):
    times = table["time"]
    rising = measure.crossings(times, table["v(clk)"], vdd / 2, "rise")
    return line_slope(times, table["v(ramp)"], rising, window)


def generator_error(figures, slope):
    """Code error against the sampled column-line difference over the slope of the same run.

    The difference is set at a code centre, and 0.5 LSB plus the unquantized error stands beside the
    observed error; the figure is the larger, at that centre. It bounds the code's other inputs only while
    the reset trip sits half way between two evaluations.
    """
    difference = (figures["column_reset_v"] - figures["column_signal_v"]) / slope
    observed = figures["result"] - difference
    analog = figures["analog_result"] - difference
    bound = math.copysign(0.5 + abs(analog), analog)
    return {"column_diff_lsb": difference, "observed_error_lsb": observed, "analog_error_lsb": analog,
            "error_lsb": measure.largest([observed, bound])}


def convert(gain=0, code=TARGET_CODE):
    env = spice.signoff_environment("SIGNOFF_VDD")
    root = os.getcwd()
    folder = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])
    vvp = logic.build_cosim(folder)

    spice.run(line_only_deck(env, root, gain, LINE_ONLY_WINDOW[1]), folder, "line")
    first_slope = table_slope(measure.read_table(os.path.join(folder, "line.txt")), vdd, LINE_ONLY_WINDOW)
    photocurrent, _ = conversion.calibrate(env, root, folder, code, target=(code + 0.5) * first_slope)

    deck = conversion.conversion_deck(env, root, vvp, photocurrent, conversion.STOP_MARGIN_S, vdd,
                                      conversion.MAX_STEP_S, probes=GENERATOR_PROBES)
    spice.run(on_generator(deck, root, gain), folder, "conversion")
    table = conversion.read_row(os.path.join(folder, "row.txt"))
    slope = table_slope(table, vdd, SIGNAL_WINDOW)
    figures = measure.conversion(table, vdd, [f"v({bit})" for bit in conversion.BITS])
    return photocurrent, first_slope, slope, figures


def report(photocurrent, first_slope, slope, figures):
    errors = generator_error(figures, slope)
    print(f"photocurrent_na = {photocurrent * 1e9:.6f}")
    print(f"line_only_slope_mv = {first_slope * 1e3:.6f}")
    print(f"slope_mv = {slope * 1e3:.6f}")
    print(f"result = {figures['result']}")
    print(f"reset_count = {figures['reset_count']}")
    print(f"signal_count = {figures['signal_count']}")
    print(f"analog_result = {figures['analog_result']:.6f}")
    for name in ("column_diff_lsb", "observed_error_lsb", "analog_error_lsb", "error_lsb"):
        print(f"{name} = {errors[name]:.6f}")


def main(argv):
    if argv not in ([], ["1x"]):
        print("usage: python3 -m tyrslope.generator_row [1x]", file=sys.stderr)
        return 2
    try:
        report(*convert(gain=0))
    except (conversion.BenchError, MeasureError, spice.SpiceError, logic.LogicError, OSError) as error:
        print(f"conversion on the ramp generator failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
