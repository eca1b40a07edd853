"""One transistor row of the whole column driven by the row sequencer in Icarus through d_cosim (a command bench)."""

import os
import sys

from tyrslope import conversion, logic, measure, spice

# The sequencer needs two clock edges to pass vddh good through its synchronizer, so count 0 of the
# row starts on the third rising edge, two counts later than in benches/row_sources.sp.
SEQUENCED = "benches/sequenced_row.sp"
TICK_S = measure.TICK_S
FIRST_EDGE_S = 100e-9
ROW_START_S = FIRST_EDGE_S + 2 * TICK_S
LAST_COUNT = 424
STRAY_STROBE_COUNT = 200
SEQUENCED_CODE = 128
RESET_RISE_S = 20e-9

# Window-start and clamp levels of the bench ramp, and how close the column's ramp node must follow.
# The exposure pulls the ramp line 0.22 mV low through the coupling capacitors and the 5 kOhm, and a
# quarter of a count still catches a window that opens a count early or late.
RAMP_CLAMP_V = 0.364
RAMP_WINDOW_V = 0.300
RAMP_STEP_V = 2e-3
RAMP_TOLERANCE_V = 0.5e-3

SEQUENCED_BITS = [f"result{index}" for index in range(10)]
SEQUENCED_CODE_BITS = [f"code{index}" for index in range(8)]
SEQUENCED_LINES = ["clamp", "rst_n", "sel", "floor_raise", "ramp", "count_en_d", "phase_d", "valid", "over", "under"]


def logic_subcircuit(vvp, root=logic.ROOT):
    """The text of the sequenced-row logic subcircuit with its d_cosim model pointed at vvp."""
    return logic.pointed_subcircuit(SEQUENCED, vvp, root)


def expected_lines(count):
    """Logic levels of the row lines late in a count; a negative count is before the row, past 424 after it.

    ramp_reset is given as it stands after the count's falling edge.
    """
    in_row = 0 <= count <= LAST_COUNT
    return {
        "clamp": not (in_row and count >= 19),
        "ramp_clamp": not (in_row and count >= 20),
        "rst_n": not (in_row and count <= 9),
        "sel": in_row,
        "count_en": in_row and (21 <= count <= 84 or count >= 105),
        "phase": (in_row and count >= 95) or count == LAST_COUNT + 1,
        "floor_raise": in_row and 10 <= count <= 17,
        "ramp_reset": not (in_row and (20 <= count <= 83 or 104 <= count <= 423)),
    }


def ramp_level(count):
    """Bench ramp just before the rising edge that starts a count, or None where the column still moves it.

    Counts 1 to 18 follow the column line's step when select rises, which reaches the ramp line through
    the clamp's resistance, and counts 85 and 425 follow the ramp's own step back to the window start,
    which the column line takes about 50 ns to follow.
    """
    if count <= 0 or count in (19, 20):
        return RAMP_CLAMP_V
    if count <= 18 or count in (85, LAST_COUNT + 1):
        return None
    for first, last in ((21, 84), (105, LAST_COUNT)):
        if first <= count <= last:
            return RAMP_WINDOW_V + RAMP_STEP_V * (count - first + 0.5)
    if count <= 104:
        return RAMP_WINDOW_V
    return None


def line_failures(table, vdd, vddh, row_start, counts):
    """Row lines of a sequenced row against the row timing, one message for each line and count that is wrong.

    Each line is read 90 ns into every count (the digital ones at vdd/2, the pixel lines 0.1 V inside
    their rails, clamp 10% of vdd inside), and the ramp 1 ns before each rising edge.
    """
    needed = ["time", "v(clamp)", "v(rst_n)", "v(sel)", "v(floor_raise)", "v(ramp)", "v(count_en_d)", "v(phase_d)"]
    missing = [name for name in needed if name not in table]
    if missing:
        raise logic.LogicError(f"the row holds no {', '.join(missing)}")
    times = table["time"]
    reset_low = vddh - 3.0
    failures = []

    def level(name, when):
        try:
            return measure.value_at(times, table[name], when)
        except measure.MeasureError as error:
            raise logic.LogicError(str(error)) from None

    for count in counts:
        late = row_start + count * TICK_S + 90e-9
        expected = expected_lines(count)
        checks = {
            "clamp": (level("v(clamp)", late), 0.9 * vdd, 0.1 * vdd),
            "rst_n": (level("v(rst_n)", late), vddh - 0.1, reset_low + 0.1),
            "sel": (level("v(sel)", late), vddh - 0.1, 0.1),
            "count_en": (level("v(count_en_d)", late), vdd / 2, vdd / 2),
            "phase": (level("v(phase_d)", late), vdd / 2, vdd / 2),
            "floor_raise": (level("v(floor_raise)", late), vddh - 0.7, reset_low + 0.1),
        }
        for name, (value, high, low) in checks.items():
            if (expected[name] and value <= high) or (not expected[name] and value >= low):
                failures.append(f"count {count}: {name} at {value:.3f} V, expected {'high' if expected[name] else 'low'}")

        ramp = ramp_level(count)
        if ramp is not None:
            value = level("v(ramp)", row_start + count * TICK_S - 1e-9)
            if abs(value - ramp) > RAMP_TOLERANCE_V:
                failures.append(f"count {count}: ramp at {value * 1e3:.2f} mV, expected {ramp * 1e3:.2f} mV")
    return failures


def line_edges(table, vdd, vddh, row_start):
    """Counts of the row whose rising edge switched each line of a sequenced row.

    Every one of these lines switches on a rising edge, so its crossing is taken to the nearest edge.
    """
    edges = {
        "reset_release": ("v(rst_n)", vddh - 1.5, "rise", 0),
        "clamp_release": ("v(clamp)", vdd / 2, "fall", 0),
        "clamp_return": ("v(clamp)", vdd / 2, "rise", 0),
        "reset_window_open": ("v(count_en_d)", vdd / 2, "rise", 0),
        "reset_window_close": ("v(count_en_d)", vdd / 2, "fall", 0),
        "signal_window_open": ("v(count_en_d)", vdd / 2, "rise", 1),
        "signal_window_close": ("v(count_en_d)", vdd / 2, "fall", 1),
        "phase_rise": ("v(phase_d)", vdd / 2, "rise", 0),
        "select_fall": ("v(sel)", vddh / 2, "fall", 0),
    }
    counts = {}
    for name, (line, level, direction, index) in edges.items():
        if line not in table:
            raise logic.LogicError(f"the row holds no {line}")
        found = [when for when in measure.crossings(table["time"], table[line], level, direction) if when > row_start]
        if len(found) <= index:
            raise logic.LogicError(f"{line} has no {direction} number {index + 1} in the row")
        counts[name] = round((found[index] - row_start) / TICK_S)
    return counts


def rise_time(times, values, low, high):
    """10% to 90% rise time of the first rising edge from low to high."""
    swing = high - low
    if swing <= 0:
        raise logic.LogicError("a rise needs high above low")
    starts = measure.crossings(times, values, low + 0.1 * swing, "rise")
    ends = measure.crossings(times, values, low + 0.9 * swing, "rise")
    if not starts:
        raise logic.LogicError("the line never rises")
    after = [end for end in ends if end >= starts[0]]
    if not after:
        raise logic.LogicError("the line never completes its rise")
    return after[0] - starts[0]


def sequenced_deck(env, root, vvp, photocurrent, vdd, stop):
    written = ["v(clk)", "v(out)", "v(xcol.col)", "v(xcol.xcore.inp)", "v(xcol.xcore.inn)"]
    written += [f"v({name})" for name in SEQUENCED_LINES + SEQUENCED_BITS + SEQUENCED_CODE_BITS]
    exposure_on = ROW_START_S + 86 * TICK_S
    exposure_off = ROW_START_S + 100 * TICK_S
    strobe = ROW_START_S + (STRAY_STROBE_COUNT - 0.5) * TICK_S
    first_strobe = ROW_START_S - TICK_S / 2
    bridged = " ".join(["clamp_n_d ramp_clamp_n_d pixel_reset_n_d select_d floor_raise_d ramp_reset_n_d count_en_d phase_d",
                        *SEQUENCED_BITS, *SEQUENCED_CODE_BITS, "over under valid"])
    lines = [f"* sequenced row at {os.environ.get('SIGNOFF_CORNER', 'corner')}"] + conversion.common_lines(env, root)
    lines.append(logic_subcircuit(vvp, root))
    lines += [
        "* clock, logic reset, vddh good and the start strobes, all through 1 kOhm with 1 ns edges",
        f"Vclk clk_source 0 pulse(0 {{vdd}} {FIRST_EDGE_S:.6e} 1n 1n {TICK_S / 2 - 1e-9:.6e} {TICK_S:.6e})",
        "Rclk clk_source clk 1k",
        "Vlogic_rst logic_rst_source 0 pwl(0 0 50n 0 51n {vdd})",
        "Rlogic_rst logic_rst_source logic_rst_n 1k",
        "Vsupply_good supply_good_source 0 {vdd}",
        "Rsupply_good supply_good_source supply_good 1k",
        f"Vstart start_source 0 pwl(0 0 {first_strobe:.6e} 0 {first_strobe + 1e-9:.6e} {{vdd}}"
        f" {first_strobe + TICK_S:.6e} {{vdd}} {first_strobe + TICK_S + 1e-9:.6e} 0"
        f" {strobe:.6e} 0 {strobe + 1e-9:.6e} {{vdd}} {strobe + TICK_S:.6e} {{vdd}} {strobe + TICK_S + 1e-9:.6e} 0)",
        "Rstart start_source start 1k",
        "Xreference ibias vddh 0 bias_reference",
        "Xrail vrst vddh 0 reset_rail",
        f"Xpd pd 0 photodiode iph={photocurrent:.6e} t_on={exposure_on:.6e} t_off={exposure_off:.6e}",
        "Xcol pd rst_n sel floor_raise ibias ramp clk clamp out vrst vddh vdda 0 column",
        f"Xlogic clk logic_rst_n supply_good start out clamp rst_n sel floor_raise ramp {bridged} vddh vdda 0 column_logic_digital",
        ".ic v(out)=0",
        ".option xtrtol=2",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save time " + " ".join(written),
        f"tran 2n {stop:.6e} 0 7n",
        "wrdata sequenced.txt " + " ".join(written),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def sequenced_row():
    """One mid-scale conversion of the whole column driven by the sequencer; prints its figures."""
    env = spice.signoff_environment("SIGNOFF_VDD", "SIGNOFF_VDDH")
    root = os.getcwd()
    folder = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])
    vddh = float(env["SIGNOFF_VDDH"])
    vvp = logic.build_logic_cosim(folder)

    photocurrent, _ = conversion.calibrate(env, root, folder, SEQUENCED_CODE)
    print(f"photocurrent_na = {photocurrent * 1e9:.6f}")

    stop = ROW_START_S + (LAST_COUNT + 3) * TICK_S
    spice.run(sequenced_deck(env, root, vvp, photocurrent, vdd, stop), folder, "sequenced")
    table = conversion.read_row(os.path.join(folder, "sequenced.txt"))

    failures = line_failures(table, vdd, vddh, ROW_START_S, range(-2, LAST_COUNT + 2))
    rise = rise_time(table["time"], table["v(rst_n)"], vddh - 3.0, vddh)
    if rise < 0.8 * RESET_RISE_S * 0.99:
        failures.append(f"rst_n rises in {rise * 1e9:.1f} ns (10% to 90%)")

    # The conversion's own figures, on the row's time axis
    shifted = dict(table)
    shifted["time"] = [when - (ROW_START_S - measure.START_S) for when in table["time"]]
    figures = measure.conversion(shifted, vdd, [f"v({bit})" for bit in SEQUENCED_BITS])
    half = vdd / 2
    code = sum(bit << index for index, bit in enumerate(measure.read_bits(
        [table[f"v({bit})"][-1] for bit in SEQUENCED_CODE_BITS], half)))
    valid, over, under = measure.read_bits([table[f"v({name})"][-1] for name in ("valid", "over", "under")], half)
    if not valid:
        failures.append("valid is low after the row")
    if over or under or code != figures["result"]:
        failures.append(f"code {code} with over {over} under {under} for result {figures['result']}")
    if abs(figures["error_lsb"]) > 1.0:
        failures.append(f"code error {figures['error_lsb']:+.3f} LSB")

    for message in failures:
        print(f"FAIL {message}")
    for name, count in line_edges(table, vdd, vddh, ROW_START_S).items():
        print(f"{name}_count = {count}")
    print(f"reset_rise_ns = {rise * 1e9:.3f}")
    print(f"code = {code}")
    for name in ("result", "count_result", "reset_count", "signal_count"):
        print(f"{name} = {figures[name]}")
    for name in ("column_diff_lsb", "error_lsb", "analog_result", "analog_error_lsb"):
        print(f"{name} = {figures[name]:.6f}")
    print(f"failures = {len(failures)}")
    return 0


def main(arguments):
    if arguments:
        print("usage: python3 -m tyrslope.sequenced_row", file=sys.stderr)
        return 2
    try:
        return sequenced_row()
    except (logic.LogicError, conversion.BenchError, measure.MeasureError, spice.SpiceError, OSError) as error:
        print(f"sequenced row failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
