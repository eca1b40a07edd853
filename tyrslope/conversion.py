"""Whole-column conversions on transistors with the counter in the loop (signoff command benches)."""

import math
import os
import sys

from tyrslope import logic, measure, spice
from tyrslope.measure import LSB_V, MeasureError, START_S, TICK_S

# Codes whose column-line difference the benches put at a code centre
TARGET_CODES = {"dark": 0, "mid": 128, "full": 250}

BITS = [f"result{index}" for index in range(10)]
COUNTER_PORTS = "clk logic_rst_n phase count_en out " + " ".join(BITS) + " " + " ".join(
    f"code{index}" for index in range(8)) + " over under valid vddd 0"

# rst_n rise time of the row driver; a record overrides it
RESET_EDGE_S = [20e-9]

# A row runs on at most this long after the signal decision, so that the input difference still crosses
# zero inside the waveform when the comparator's offset decides 15 counts (4.5 sigma) early. It stops two
# counts after the crossing, which is far sooner unless the offset is large.
STOP_MARGIN_S = 24 * TICK_S

# Ramp phases of the code-error benches, half a count apart
RAMP_SHIFTS_V = (0.0, LSB_V / 2)

# Exposure in counts 86 to 99; the column settles for five counts before the signal window.
EXPOSURE_ON = START_S + 86 * TICK_S
EXPOSURE_OFF = START_S + 100 * TICK_S

# Calibration columns: a dark one, then lit ones in 8% steps from 0.6 to 1.5 times the photocurrent that
# a typical column needs for the target drop (about 5 nA per volt), so that every corner's target falls
# between two of them. A miss is run once more around the estimate, in 3% steps.
CALIBRATION_A_PER_V = 5e-9
CALIBRATION_FACTORS = tuple(0.6 * 1.08 ** step for step in range(13))
RETRY_FACTORS = tuple(0.91 + 0.03 * step for step in range(7))

# Largest time step. Runs at 20 ns and, over mismatch samples at slow_cold, at 10 ns stopped on
# "timestep too small" at a clock edge, and any ngspice error voids a run, so no retry stands by.
MAX_STEP_S = 7e-9


class BenchError(Exception):
    pass


def instant(count):
    return START_S + count * TICK_S


# Project files that every whole-column deck includes after the models and the cells
DECK_FILES = ("cells/column.sp", "benches/row_sources.sp", "benches/photodiode.sp")


def common_lines(env, root):
    return [
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        *(f".include {root}/{path}" for path in DECK_FILES),
        "Vvddh vddh 0 {vddh}",
        "Vvdda vdda 0 {vdd}",
        "Vvddd vddd 0 {vdd}",
    ]


def pixel_side(root):
    """cells/column.sp without its comparator core, as the subcircuit column_pixel_side."""
    path = os.path.join(root, "cells/column.sp")
    with open(path) as handle:
        lines = handle.read().splitlines()
    kept, cores, named = [], 0, 0
    for line in lines:
        words = line.split()
        if words and words[0][0] in "Xx" and words[-1] == "comparator_core":
            cores += 1
            continue
        if words[:2] == [".subckt", "column"]:
            line = " ".join([".subckt", "column_pixel_side"] + words[2:])
            named += 1
        elif words[:2] == [".ends", "column"]:
            line = ".ends column_pixel_side"
        kept.append(line)
    if cores != 1 or named != 1:
        raise BenchError(f"{path} holds {named} column subcircuits and {cores} comparator cores, not one of each")
    return "\n".join(kept)


def calibration_deck(env, root, currents, probe_counts):
    """Columns without their comparator cores, one dark and the rest lit, to find the exposure of a code centre.

    The core only couples to the column line through its capacitor, so the settled column levels are the
    same without it, and the pixel side alone, with no clock to set breakpoints, runs far faster.
    """
    lines = [f"* exposure calibration at {os.environ.get('SIGNOFF_CORNER', 'corner')}"] + common_lines(env, root)
    lines += [pixel_side(root),
              f"Xrow rst_n sel floor_raise vddh 0 pixel_row_sources reset_edge={RESET_EDGE_S[0]:.3e}"]
    for index, current in enumerate(currents):
        lines += [f"Xreference{index} ibias{index} vddh 0 bias_reference",
                  f"Xrail{index} vrst{index} vddh 0 reset_rail",
                  f"Xpd{index} pd{index} 0 photodiode iph={current:.6e} t_on={EXPOSURE_ON:.6e} t_off={EXPOSURE_OFF:.6e}",
                  f"Xcol{index} pd{index} rst_n sel floor_raise ibias{index} ramp clk clamp out{index} vrst{index} vddh vdda 0 "
                  "column_pixel_side"]
    stop = instant(max(probe_counts) + 1)
    lines += [".control", "tran 2n {:.6e} 0 20n".format(stop)]
    for index in range(len(currents)):
        for count in probe_counts:
            lines.append(f"meas tran col{index}_{count} find v(xcol{index}.col) at={instant(count):.6e}")
            lines.append(f"print col{index}_{count}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def interpolate(points, target):
    """Current at which a monotonic drop-versus-current curve reaches the target drop."""
    points = sorted(points)
    for (current_low, drop_low), (current_high, drop_high) in zip(points, points[1:]):
        if drop_low <= target <= drop_high and drop_high > drop_low:
            return current_low + (target - drop_low) * (current_high - current_low) / (drop_high - drop_low)
    (current_low, drop_low), (current_high, drop_high) = (points[0], points[1]) if target < points[0][1] else (points[-2], points[-1])
    if drop_high <= drop_low:
        raise BenchError("column drop does not grow with photocurrent")
    return current_low + (target - drop_low) * (current_high - current_low) / (drop_high - drop_low)


def quadratic_current(points, target):
    """Current at which the drop reaches the target, through the two points around it and the next nearest.

    points are (current, drop) with the drop rising; the target must lie between the first and last drop.
    """
    points = sorted(points)
    drops = [drop for _, drop in points]
    if len(points) < 3 or any(later <= earlier for earlier, later in zip(drops, drops[1:])):
        raise BenchError("the calibration needs three or more columns whose drop rises with photocurrent")
    if not drops[0] <= target <= drops[-1]:
        raise BenchError(f"the target drop {target:.6g} V lies outside {drops[0]:.6g} to {drops[-1]:.6g} V")

    low = max(index for index in range(len(points) - 1) if drops[index] <= target)
    if low == 0:
        first = 0
    elif low + 2 >= len(points):
        first = len(points) - 3
    else:
        first = low - 1 if target - drops[low - 1] < drops[low + 2] - target else low
    chosen = points[first:first + 3]

    current = 0.0
    for index, (point_current, drop) in enumerate(chosen):
        weight = 1.0
        for other, (_, other_drop) in enumerate(chosen):
            if other != index:
                weight *= (target - other_drop) / (drop - other_drop)
        current += weight * point_current
    return current


def calibration_drops(log, count, reset_count, signal_count):
    figures = spice.figures(log)
    drops = []
    for index in range(count):
        try:
            drops.append(figures[f"col{index}_{reset_count}"] - figures[f"col{index}_{signal_count}"])
        except KeyError as missing:
            raise BenchError(f"calibration printed no {missing}") from None
    return drops


def calibrate(env, root, folder, code, target=None):
    """Photocurrent that puts the column-line difference at code + 0.5 LSB at this corner.

    A bench on another ramp gives its own target drop for the code, from its own slope.

    Returns the photocurrent and the dark column's own drift between the two decision counts, in volts.
    """
    target = (code + 0.5) * LSB_V if target is None else target
    reset_count = measure.RESET_WINDOW[0] + 32
    signal_count = measure.SIGNAL_WINDOW[0] + 32 + code
    lit = [target * CALIBRATION_A_PER_V * factor for factor in CALIBRATION_FACTORS]
    dark_drift = None
    for attempt in range(2):
        currents = [0.0] + lit
        log = spice.run(calibration_deck(env, root, currents, (reset_count, signal_count)), folder, f"calibration{attempt}")
        drops = calibration_drops(log, len(currents), reset_count, signal_count)
        if dark_drift is None:
            dark_drift = drops[0]
        points = list(zip(currents, drops))
        if drops[1] <= target <= drops[-1]:
            return quadratic_current(points[1:], target), dark_drift
        estimate = interpolate(points, target)
        if estimate <= 0:
            raise BenchError(f"calibration found no positive photocurrent for code {code}: the dark column alone "
                             f"drifts {dark_drift / LSB_V:.3f} LSB between the decision counts")
        lit = [estimate * factor for factor in RETRY_FACTORS]
    return estimate, dark_drift


ROW_PROBES = ("v(clk)", "v(out)", "v(xcol.col)", "v(xcol.xcore.inp)", "v(xcol.xcore.inn)")

# Probes of the converting column under the short names that tyrslope.measure reads
SHORT_NAMES = {"v(xcol.col)": "v(col)", "v(xcol.xcore.inp)": "v(inp)", "v(xcol.xcore.inn)": "v(inn)"}


def short_names(table):
    """The table with the converting column's probes under their short names."""
    missing = [probe for probe in SHORT_NAMES if probe not in table]
    if missing:
        raise MeasureError(f"the row wrote no {', '.join(missing)}")
    for probe, short in SHORT_NAMES.items():
        table[short] = table.pop(probe)
    return table


def read_row(path):
    """A row's waveform table, with the converting column's probes under their short names."""
    return short_names(measure.read_table(path))


def conversion_deck(env, root, vvp, photocurrent, stop_margin, vdd, max_step, ramp_shift=0.0, probes=(),
                    exposure=(EXPOSURE_ON, EXPOSURE_OFF), until_crossed=False):
    """A whole row that ends stop_margin after the signal decision.

    With until_crossed it ends two counts after the first count, from the decision on, whose comparator
    input difference sampled before its edge is positive, and stop_margin after the decision at the latest.
    """
    written = list(ROW_PROBES) + [f"v({bit})" for bit in BITS]
    written += [f"v({node})" for node in probes if f"v({node})" not in written]
    lines = [f"* whole-column conversion at {os.environ.get('SIGNOFF_CORNER', 'corner')}"] + common_lines(env, root)
    lines.append(logic.counter_subcircuit(vvp))
    lines += [
        f"Xrow clk clamp rst_n sel floor_raise ramp count_en phase logic_rst_n vddh vdda 0 row_sources ramp_shift={ramp_shift:.6e}"
        f" reset_edge={RESET_EDGE_S[0]:.3e}",
        "Xreference ibias vddh 0 bias_reference",
        "Xrail vrst vddh 0 reset_rail",
        f"Xpd pd 0 photodiode iph={photocurrent:.6e} t_on={exposure[0]:.6e} t_off={exposure[1]:.6e}",
        "Xcol pd rst_n sel floor_raise ibias ramp clk clamp out vrst vddh vdda 0 column",
        f"Xcounter {COUNTER_PORTS} column_counter_digital",
        # The SR latch has no reset, and an operating point at its balanced state stopped one mismatch
        # sample on "timestep too small" at the first clock edge, so the run starts it low.
        ".ic v(out)=0",
        # Stop flag for the run only: high once the signal window has decided.
        "Bstop signal_decided 0 v = v(out) * v(phase) / {vdd}",
        # XSPICE cuts the truncation tolerance to 1. At 4 a row takes a sixth fewer iterations than at 2, and
        # the full-scale analog error at typical reads 0.101 LSB against 0.106 (0.096 at 1). At 7 it read 0.088.
        ".option xtrtol=4",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save time v(signal_decided) " + " ".join(written),
        f"stop when v(signal_decided) > {vdd / 2:.4f}",
    ]
    lines += [
        f"tran 2n {instant(measure.SIGNAL_WINDOW[1] + 2):.6e} 0 {max_step:.3e}",
        "let decided_at = time[length(time) - 1]",
        f"let end_at = decided_at + {stop_margin:.6e}",
    ]
    if until_crossed:
        lines += crossing_stop(stop_margin)
    lines += [
        "delete all",
        "stop when time > $&end_at",
        "resume",
        "wrdata row.txt " + " ".join(written),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def crossing_stop(stop_margin):
    """Control lines that pause the run before each edge after the decision until the inputs have crossed.

    Each pause falls at or before its edge, since the clock's corners are breakpoints, so the input
    difference there is the one that the measurement samples 1 ns before that edge.
    """
    checks = math.ceil(stop_margin / TICK_S)
    return [
        f"let sample_at = {START_S:.6e} + (floor((decided_at - {START_S:.6e}) / {TICK_S:.6e}) + 1) * {TICK_S:.6e}"
        f" - {measure.SAMPLE_BEFORE_S:.6e}",
        "let checks = 0",
        f"while checks lt {checks}",
        "  delete all",
        "  stop when time > $&sample_at",
        "  resume",
        "  let last = length(time) - 1",
        "  let inputs = v(xcol.xcore.inp)[last] - v(xcol.xcore.inn)[last]",
        "  if inputs gt 0",
        f"    let end_at = sample_at + {2 * TICK_S:.6e}",
        "    break",
        "  end",
        f"  let sample_at = sample_at + {TICK_S:.6e}",
        "  let checks = checks + 1",
        "end",
    ]


def run_row(env, root, folder, vvp, photocurrent, vdd, ramp_shift, name):
    """One whole row with the counter in the loop, and its figures."""
    spice.run(conversion_deck(env, root, vvp, photocurrent, STOP_MARGIN_S, vdd, MAX_STEP_S, ramp_shift, until_crossed=True),
              folder, name)
    table = read_row(os.path.join(folder, "row.txt"))
    figures = measure.conversion(table, vdd, [f"v({bit})" for bit in BITS])
    figures["release_residual_mv"] = abs(measure.release_residual(table)) * 1e3
    return figures


def convert(kind):
    """Figures of one conversion bench; code-error benches run at both ramp phases."""
    env = spice.signoff_environment("SIGNOFF_VDD")
    root = os.getcwd()
    folder = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])
    vvp = logic.build_cosim(folder)

    photocurrent = 0.0
    if kind in TARGET_CODES:
        photocurrent, dark_drift = calibrate(env, root, folder, TARGET_CODES[kind])
        print(f"photocurrent_na = {photocurrent * 1e9:.6f}")
        print(f"dark_drift_lsb = {dark_drift / LSB_V:.6f}")

    shifts = RAMP_SHIFTS_V[:1] if kind == "dark_offset" else RAMP_SHIFTS_V
    phases = [run_row(env, root, folder, vvp, photocurrent, vdd, shift, f"conversion{index}")
              for index, shift in enumerate(shifts)]
    return phases


def report(kind, phases):
    """Printed figures: each phase's, then the bench's own."""
    for index, figures in enumerate(phases):
        for name in ("result", "count_result", "reset_count", "signal_count"):
            print(f"phase{index}_{name} = {figures[name]}")
        for name in ("reset_position", "signal_position", "analog_result", "column_diff_lsb", "error_lsb",
                     "analog_error_lsb", "column_reset_v", "column_signal_v", "release_residual_mv"):
            print(f"phase{index}_{name} = {figures[name]:.6f}")
    # What the clamp left between the inputs after the column's rise off its floor
    print(f"release_residual_mv = {max(figures['release_residual_mv'] for figures in phases):.6f}")

    first = phases[0]
    if kind == "dark_offset":
        # A frame average sees the unquantized dark level once temporal noise dithers the quantizer.
        print(f"code_lsb = {first['analog_result']:.6f}")
        print(f"result = {first['result']}")
        # The margins take the deciding count, which carries the comparator's offset.
        print(f"reset_margin_low_counts = {first['reset_count']}")
        print(f"reset_margin_high_counts = {measure.RESET_WINDOW[1] - measure.RESET_WINDOW[0] - first['reset_count']}")
        return

    error, analog = measure.worst_error(phases)
    print(f"analog_error_lsb = {analog:.6f}")
    print(f"error_lsb = {error:.6f}")


def main(argv):
    if len(argv) == 3 and argv[1] == "--reset-edge":
        try:
            RESET_EDGE_S[0] = float(argv[2])
        except ValueError:
            print(f"unreadable rise time: {argv[2]}", file=sys.stderr)
            return 2
        argv = argv[:1]
    if len(argv) != 1 or argv[0] not in ("dark", "mid", "full", "dark_offset"):
        print("usage: python3 -m tyrslope.conversion dark|mid|full|dark_offset [--reset-edge SECONDS]", file=sys.stderr)
        return 2
    kind = argv[0]
    try:
        phases = convert(kind)
        report(kind, phases)
    except (BenchError, MeasureError, spice.SpiceError, logic.LogicError, OSError) as error:
        print(f"conversion {kind} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
