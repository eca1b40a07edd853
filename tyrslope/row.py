"""One whole-column conversion at a stated photocurrent, counter in the loop (a command bench)."""

import math
import os
import sys

from tyrslope import conversion, logic, measure, spice

# About mid-scale at typical: 1.27 nA over the exposure gap gives a column difference near 128 LSB.
DEFAULT_EXPOSURE_NA = 1.27

# valid rises only at the end of the signal window, which a decided row does not reach. The code and
# flags no longer change once the signal window has decided, so they are read where the run stops.
FLAGS = ["over", "under"]
CODE_BITS = [f"code{index}" for index in range(8)]

# The run stops four counts after the signal decision, enough for the inputs' crossing, which lags
# the decision by less than a count at typical.
STOP_MARGIN_S = 4 * measure.TICK_S

# We loosen reltol from the configuration's 1e-4 to 2e-4 for this run alone. At 1e-3, which took a third
# off the CPU time, the row stopped on "timestep too small" in the clocked idle before count 0 at typical.
TOLERANCE = ".option reltol=2e-4"


class RowError(Exception):
    pass


def exposure_na(text):
    """Photocurrent in nA from its setting; empty gives the default, anything but a number at or above 0 fails."""
    if text is None or not text.strip():
        return DEFAULT_EXPOSURE_NA
    try:
        value = float(text)
    except ValueError:
        raise RowError(f"unreadable exposure: {text!r} (a photocurrent in nA)") from None
    if not math.isfinite(value) or value < 0:
        raise RowError(f"exposure must be a photocurrent of 0 nA or more, not {text}")
    return value


def read_word(table, names, half):
    missing = [name for name in names if f"v({name})" not in table]
    if missing:
        raise RowError(f"the row wrote no {', '.join(missing)}")
    return measure.read_bits([table[f"v({name})"][-1] for name in names], half)


def outputs(table, vdd):
    """Counter outputs at the end of the run, and which windows decided."""
    half = vdd / 2
    code = sum(bit << index for index, bit in enumerate(read_word(table, CODE_BITS, half)))
    over, under = read_word(table, FLAGS, half)
    result = measure.signed_result(read_word(table, conversion.BITS, half))
    times = table["time"]
    rising = measure.crossings(times, table["v(clk)"], half, "rise")
    falling = measure.crossings(times, table["v(clk)"], half, "fall")
    decided = {name: int(measure.decision_count(rising, falling, (times, table["v(out)"]), half, window) is not None)
               for name, window in (("reset", measure.RESET_WINDOW), ("signal", measure.SIGNAL_WINDOW))}
    return {"code": code, "result": result, "over": over, "under": under,
            "reset_decided": decided["reset"], "signal_decided": decided["signal"]}


def figures_of(table, vdd):
    """Outputs of the row, with the conversion's own figures where both windows decided."""
    try:
        conversion.short_names(table)
    except measure.MeasureError as error:
        raise RowError(str(error)) from None
    found = outputs(table, vdd)
    if found["reset_decided"] and found["signal_decided"]:
        conversion_figures = measure.conversion(table, vdd, [f"v({bit})" for bit in conversion.BITS])
        if conversion_figures["result"] != found["result"]:
            raise RowError("the result bits changed between two reads")
        found.update(conversion_figures)
    return found


def loosened(deck):
    """The deck with TOLERANCE set ahead of its control section."""
    lines = deck.split("\n")
    if lines.count(".control") != 1:
        raise RowError("the conversion deck needs exactly one .control line")
    index = lines.index(".control")
    return "\n".join(lines[:index] + [TOLERANCE] + lines[index:])


def convert(photocurrent):
    env = spice.signoff_environment("SIGNOFF_VDD")
    root = os.getcwd()
    folder = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])
    vvp = logic.build_cosim(folder)

    deck = conversion.conversion_deck(env, root, vvp, photocurrent, STOP_MARGIN_S, vdd, conversion.MAX_STEP_S,
                                      probes=CODE_BITS + FLAGS)
    spice.run(loosened(deck), folder, "row")
    return figures_of(measure.read_table(os.path.join(folder, "row.txt")), vdd)


def report(photocurrent, figures):
    print(f"photocurrent_na = {photocurrent * 1e9:.6f}")
    for name in ("code", "result", "over", "under", "reset_decided", "signal_decided"):
        print(f"{name} = {figures[name]}")
    if "column_diff_lsb" not in figures:
        window = "reset" if not figures["reset_decided"] else "signal"
        print(f"The {window} window ended with no decision, so no column-line difference was sampled.")
        return
    for name in ("reset_count", "signal_count"):
        print(f"{name} = {figures[name]}")
    for name in ("column_diff_lsb", "error_lsb", "analog_result", "analog_error_lsb"):
        print(f"{name} = {figures[name]:.6f}")


def main(argv):
    if argv:
        print("usage: python3 -m tyrslope.row (photocurrent in nA from SIGNOFF_EXPOSURE_NA, "
              f"default {DEFAULT_EXPOSURE_NA})", file=sys.stderr)
        return 2
    try:
        photocurrent = exposure_na(os.environ.get("SIGNOFF_EXPOSURE_NA")) * 1e-9
        report(photocurrent, convert(photocurrent))
    except (RowError, conversion.BenchError, measure.MeasureError, spice.SpiceError, logic.LogicError, OSError) as error:
        print(f"row failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
