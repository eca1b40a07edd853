"""Worst code error over one code step, found by bisecting the step (signoff command bench).

The code-error benches convert at a code centre. This bench moves the column-line difference across the
step above the centre of code 250 (or of code 0 or 128, given dark or mid), with the documented ramp, until two rows whose codes differ by one lie
within RESOLUTION_LSB of each other. Along one code the error falls by 1 LSB from its most positive value
just above the step below it to its most negative just below the step above it, so the two rows beside a
step show both ends of that range, and the figure is the error of largest magnitude over every row run.

The step is bisected in photocurrent, on which the code depends monotonically. The sampled difference of
rows a few femtoamperes apart moves by a few thousandths of an LSB with the run's time points, so it can
order such rows wrongly.
"""

import os
import sys

from tyrslope import conversion, logic, measure, spice
from tyrslope.conversion import BenchError, LSB_V
from tyrslope.measure import MeasureError

DEFAULT_KIND = "full"
RESOLUTION_LSB = 0.01
# Two rows a code apart and seven halvings reach 1/128 LSB; the rest are for a first guess that misses.
MAX_ROWS = 12

ROW_FIGURES = ("column_diff_lsb", "error_lsb", "analog_error_lsb")


def bracket(rows):
    """The two rows beside the lowest code step that the rows show, by photocurrent: (below, above), or None.

    The code must not fall as the photocurrent grows.
    """
    for row in rows:
        missing = [name for name in ("photocurrent", "result") if name not in row]
        if missing:
            raise MeasureError(f"a row holds no {', '.join(missing)}")
    ordered = sorted(rows, key=lambda row: row["photocurrent"])
    for lower, higher in zip(ordered, ordered[1:]):
        if higher["result"] < lower["result"]:
            raise MeasureError(f"the code falls from {lower['result']} to {higher['result']} while the photocurrent "
                               f"grows from {lower['photocurrent']:.6e} to {higher['photocurrent']:.6e} A")
    for lower, higher in zip(ordered, ordered[1:]):
        if higher["result"] > lower["result"]:
            return lower, higher
    return None


def slope(first, second):
    """Column-line difference per ampere of photocurrent between two rows."""
    span = second["photocurrent"] - first["photocurrent"]
    if span == 0:
        raise MeasureError("two rows ran at the same photocurrent")
    found = (second["column_diff_lsb"] - first["column_diff_lsb"]) / span
    if found <= 0:
        raise MeasureError("the difference does not grow with the photocurrent")
    return found


def next_above(rows, dark_drift_lsb):
    """Photocurrent that puts the difference 1 LSB above the highest row.

    With one row the photocurrent's part of the difference is taken as proportional to it, beside the dark
    column's own drift; with more, the slope between the lowest and highest rows carries it on.
    """
    if not rows:
        raise MeasureError("a photocurrent needs one row or more")
    ordered = sorted(rows, key=lambda row: row["photocurrent"])
    highest = ordered[-1]
    if len(rows) == 1:
        current, difference = highest["photocurrent"], highest["column_diff_lsb"]
        if difference - dark_drift_lsb <= 0 or current <= 0:
            raise MeasureError("the first row's difference does not grow from the dark level")
        return current * (difference + 1.0 - dark_drift_lsb) / (difference - dark_drift_lsb)
    return highest["photocurrent"] + 1.0 / slope(ordered[0], highest)


def search(convert, first_current, dark_drift_lsb, resolution=RESOLUTION_LSB, max_rows=MAX_ROWS):
    """Rows converted by convert(photocurrent) until two a code apart lie within the resolution.

    The bracket's width in LSB is its photocurrent span times the slope over the first code step found.
    Returns (rows, below, above, width in LSB).
    """
    rows = []

    def run(current):
        if len(rows) == max_rows:
            raise MeasureError(f"no code step found within {resolution} LSB in {max_rows} rows")
        row = dict(convert(current))
        row["photocurrent"] = current
        rows.append(row)

    run(first_current)
    found = None
    while found is None:
        # The code steps once in every LSB of difference, so a row 1 LSB above the highest finds one.
        run(next_above(rows, dark_drift_lsb))
        found = bracket(rows)
    below, above = found
    lsb_per_ampere = slope(below, above)
    while (above["photocurrent"] - below["photocurrent"]) * lsb_per_ampere > resolution:
        run((below["photocurrent"] + above["photocurrent"]) / 2)
        below, above = bracket(rows)
    if above["result"] != below["result"] + 1:
        raise MeasureError(f"the code jumps from {below['result']} to {above['result']} between "
                           f"{below['photocurrent']:.6e} and {above['photocurrent']:.6e} A")
    return rows, below, above, (above["photocurrent"] - below["photocurrent"]) * lsb_per_ampere


def row_lines(index, row):
    """Printed figures of one row."""
    lines = [f"row{index}_photocurrent_na = {row['photocurrent'] * 1e9:.6f}", f"row{index}_result = {row['result']}"]
    lines += [f"row{index}_{name} = {row[name]:.6f}" for name in ROW_FIGURES]
    return lines


def report(rows, below, above, width):
    """Printed figures of the search; each row's own were printed as it ran."""
    print(f"rows = {len(rows)}")
    print(f"step_difference_lsb = {(below['column_diff_lsb'] + above['column_diff_lsb']) / 2:.6f}")
    print(f"step_width_lsb = {width:.6f}")
    print(f"below_error_lsb = {below['error_lsb']:.6f}")
    print(f"above_error_lsb = {above['error_lsb']:.6f}")
    print(f"analog_error_lsb = {measure.largest([row['analog_error_lsb'] for row in rows]):.6f}")
    print(f"error_lsb = {measure.largest([row['error_lsb'] for row in rows]):.6f}")


def main(argv):
    if len(argv) > 1 or (argv and argv[0] not in conversion.TARGET_CODES):
        print(f"usage: python3 -m tyrslope.code_step [{'|'.join(conversion.TARGET_CODES)}]", file=sys.stderr)
        return 2
    code = conversion.TARGET_CODES[argv[0] if argv else DEFAULT_KIND]
    try:
        env = spice.signoff_environment("SIGNOFF_VDD")
        root = os.getcwd()
        folder = env["SIGNOFF_DIR"]
        vdd = float(env["SIGNOFF_VDD"])
        vvp = logic.build_cosim(folder)
        photocurrent, dark_drift = conversion.calibrate(env, root, folder, code)
        print(f"dark_drift_lsb = {dark_drift / LSB_V:.6f}")
        done = []

        def convert(current):
            # the documented ramp: no ramp shift
            figures = conversion.run_row(env, root, folder, vvp, current, vdd, 0.0, f"step{len(done)}")
            for line in row_lines(len(done), dict(figures, photocurrent=current)):
                print(line, flush=True)
            done.append(figures)
            return figures

        report(*search(convert, photocurrent, dark_drift / LSB_V))
    except (BenchError, MeasureError, spice.SpiceError, logic.LogicError, OSError) as error:
        print(f"code step failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
