"""Power-up in several supply orders, idle currents and a row after a stopped clock (a signoff command bench)."""

import os
import sys

from tyrslope import measure, ratings, spice
from tyrslope.measure import MeasureError, START_S, TICK_S

# Each order ramps one supply after another; the reverse order flips every pair, so two orders
# put each supply both before and after each other one. The first row starts 5 us after the last
# supply is up, because vab charges its 0.3 pF line from 0.1 uA in about 5 us.
ORDERS = (("vddh", "vrst", "vdda"), ("vdda", "vrst", "vddh"))
SLOT_S = 1.5e-6
RAMP_S = 1e-6
POWERED_ROW_S = 9e-6

# Idle with the clock stopped and the pixel in reset, clamped then released, then a row on the restarted clock
IDLE_CLAMPED_S = (0.0, 3e-6)
IDLE_RELEASED_S = (3e-6, 13e-6)
RESTART_ROW_S = 13e-6
SETTLED_ROW_S = 5e-6

# Dark row: reset decision half a window in, signal decision the window spacing later
RESET_DECISION = measure.RESET_WINDOW[0] + 32
RESET_SPREAD = 8
CDS_SPACING = measure.SIGNAL_WINDOW[0] - measure.RESET_WINDOW[0]

LAST_COUNT = 142
EDGE_S = 1e-9
RESET_EDGE_S = 20e-9
CLAMP_LEVEL = 0.364

# Largest error of the biases at the first clamp release. The clock-free ones are held against the
# restarted row, which starts from an operating point. The others, whose clamped level depends on the
# clock, must have stopped moving over the last 2 us and must agree between the orders. select's rise at
# count 0 moves vcm and ivcm within those 2 us in every row, so what they move counts beyond what they
# move in a settled row: one after 5 us of clocked idle from an operating point at full supply.
SETTLE_TOLERANCE_V = {
    "xcol.vbn": 2e-3,
    "xcol.vbc": 5e-3,
    "xcol.vfloor": 10e-3,
    "xcol.vab": 10e-3,
    "xcol.ivcm": 10e-3,
    "xcol.xcore.vcm": 5e-3,
    "xcol.xcore.kgate": 20e-3,
}

CLOCK_FREE = ("xcol.vbn", "xcol.vbc", "xcol.vfloor", "xcol.vab")
STILL_S = 2e-6

SUPPLIES = ("vddh", "vrst", "vdda")

# Nodes that every deck writes besides the biases: the decisions and the comparator inputs
ROW_PROBES = ("clk", "out", "xcol.xcore.inp", "xcol.xcore.inn")


# A row's count 0 falls one count after its start, at which rst_n falls and the clock restarts
COUNT_ZERO_S = TICK_S


def instant(row_start, count):
    return row_start + COUNT_ZERO_S + count * TICK_S


def pwl(points):
    kept = [points[0]]
    for point in points[1:]:
        if point == kept[-1]:
            continue
        if point[0] <= kept[-1][0]:
            raise MeasureError(f"source breakpoints out of order at {point[0]:.6e} s")
        kept.append(point)
    return "pwl(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in kept) + ")"


def clock_points(vdd, windows):
    """Clock edges of every count that starts inside one of the running windows."""
    points = [(0.0, 0.0)]
    for begin, end in windows:
        count = 0
        while begin + count * TICK_S < end:
            rise = begin + count * TICK_S
            points += [(rise, 0.0), (rise + EDGE_S, vdd), (rise + TICK_S / 2, vdd), (rise + TICK_S / 2 + EDGE_S, 0.0)]
            count += 1
    return points


def ramp_points(rows):
    """The shared ramp: clamp level at rest and until count 20, and the two windows of each row."""
    window_start = CLAMP_LEVEL - 64e-3
    points = [(0.0, CLAMP_LEVEL)]
    for start, end in rows:
        t20, t85, t105 = (instant(start, count) for count in (20, 85, 105))
        stop = min(end, instant(start, 425))
        signal_top = window_start + 640e-3
        slope = (signal_top - window_start) / (instant(start, 425) - TICK_S / 2 - (t105 - TICK_S / 2))
        points += [(t20, CLAMP_LEVEL), (t20 + EDGE_S, window_start), (t20 + TICK_S / 2, window_start),
                   (t85 - TICK_S / 2, window_start + 128e-3), (t85, window_start), (t105 - TICK_S / 2, window_start),
                   (stop, window_start + slope * (stop - t105 + TICK_S / 2)), (stop + EDGE_S, CLAMP_LEVEL)]
    return points


def clamp_points(vdd, releases):
    """Clamp high except over the given (release, next clamp) spans."""
    points = [(0.0, vdd)]
    for release, clamp in releases:
        points += [(release, vdd), (release + EDGE_S, 0.0), (clamp, 0.0), (clamp + EDGE_S, vdd)]
    return points


def reset_points(low, high, rows):
    """rst_n low from each row's start to its count 10."""
    points = [(0.0, low)]
    for index, (start, _) in enumerate(rows):
        if index:
            points += [(start, high), (start + EDGE_S, low)]
        points += [(instant(start, 10), low), (instant(start, 10) + RESET_EDGE_S, high)]
    return points


def floor_points(low, high, rows):
    """Anti-eclipse floor line high for counts 10 to 17 of each row, so it falls a count before the clamp."""
    points = [(0.0, low)]
    fall = measure.RELEASE_COUNT - 1
    for start, _ in rows:
        points += [(instant(start, 10), low), (instant(start, 10) + RESET_EDGE_S, high),
                   (instant(start, fall), high), (instant(start, fall) + RESET_EDGE_S, low)]
    return points


def supply_lines(levels, starts):
    """Supplies, the reset rail behind its driver's 1 kOhm and line, and the bias reference following vddh."""
    lines = []
    for name in SUPPLIES:
        start = starts.get(name)
        level = levels[name]
        shape = f"{level}" if start is None else pwl([(0.0, 0.0), (start, 0.0), (start + RAMP_S, level)])
        source = "rail_source" if name == "vrst" else name
        lines.append(f"V{name} {source} 0 {shape}")
    lines += ["Rrail rail_source vrst 1k", "Xrail_line vrst 0 cparasitic c=1p"]
    start = starts.get("vddh")
    current = "0.5u" if start is None else pwl([(0.0, 0.0), (start, 0.0), (start + RAMP_S, 0.5e-6)])
    lines += [f"Ireference vddh ibias {current}", "Rreference vddh ibias 1G", "Xreference_line ibias 0 cparasitic c=100f"]
    return lines


def row_lines(vdd, vddh, starts, rows, clock_windows, releases):
    """Row driver lines, and the clock, clamp and ramp.

    sel is low until count 0 of the first row and high from then on, as row_sequencer drives it.
    """
    sel = pwl([(0.0, 0.0), (instant(rows[0][0], 0), 0.0), (instant(rows[0][0], 0) + EDGE_S, vddh)])
    return [
        f"Vclk clk_source 0 {pwl(clock_points(vdd, clock_windows))}",
        "Rclk clk_source clk 1k",
        f"Vclamp clamp_source 0 {pwl(clamp_points(vdd, releases))}",
        "Rclamp clamp_source clamp 1k",
        f"Vrst rst_source 0 {pwl(reset_points(vddh - 3.0, vddh, rows))}",
        "Rrst rst_source rst_n 1k",
        f"Vsel sel_source 0 {sel}",
        "Rsel sel_source sel 1k",
        f"Vfloor_raise floor_raise_source 0 {pwl(floor_points(vddh - 3.0, vddh - 0.6, rows))}",
        "Rfloor_raise floor_raise_source floor_raise 1k",
        f"Vramp ramp_source 0 {pwl(ramp_points(rows))}",
        "Rramp ramp_source ramp 5k",
    ]


def deck(env, root, title, supplies, rows, probes, stop, corner):
    lines = [f"* {title} at {corner}",
             f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}",
             f".include {root}/cells/column.sp",
             f".include {root}/benches/photodiode.sp"]
    lines += supplies + rows
    lines += ["Xpd pd 0 photodiode", "Xcol pd rst_n sel floor_raise ibias ramp clk clamp out vrst vddh vdda 0 column"]
    # An operating point at full supply finds the SR latch at its balanced state, where it draws
    # crowbar current for as long as the clock is stopped; a real latch falls one way at once.
    lines += [".ic v(out)=0"]
    # ngspice's default truncation tolerance rather than the configuration's 2: a third fewer time points,
    # and no decision count or settled level that the failures count moves.
    lines += [".option trtol=7"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              "save time " + " ".join(f"v({node})" for node in probes) + " " + " ".join(f"i(v{name})" for name in SUPPLIES),
              # A 10 ns largest step stopped a slow_cold row on "timestep too small" at its signal decision.
              f"tran 2n {stop:.6e} 0 5n",
              "wrdata startup.txt " + " ".join(f"v({node})" for node in probes) + " " + " ".join(f"i(v{name})" for name in SUPPLIES),
              ".endc", ".end", ""]
    return "\n".join(lines)


def order_deck(env, root, order, levels, vdd, probes, corner):
    starts = {name: index * SLOT_S for index, name in enumerate(order)}
    row = POWERED_ROW_S
    stop = instant(row, LAST_COUNT + 1)
    supplies = supply_lines(levels, starts)
    rows = row_lines(vdd, levels["vddh"], starts, [(row, stop)], [(0.0, stop)], [(instant(row, measure.RELEASE_COUNT), stop + TICK_S)])
    return deck(env, root, "power-up " + " ".join(order), supplies, rows, probes, stop, corner)


def restart_deck(env, root, levels, vdd, probes, corner):
    stop = instant(RESTART_ROW_S, LAST_COUNT + 1)
    supplies = supply_lines(levels, {})
    rows = row_lines(vdd, levels["vddh"], {}, [(RESTART_ROW_S, stop)], [(RESTART_ROW_S, stop)],
                     [(IDLE_RELEASED_S[0], RESTART_ROW_S), (instant(RESTART_ROW_S, measure.RELEASE_COUNT), stop + TICK_S)])
    return deck(env, root, "idle and a row on the restarted clock", supplies, rows, probes, stop, corner)


def settled_deck(env, root, levels, vdd, probes, corner):
    """A row up to its clamp release after 5 us of clocked idle with select low, from an operating point."""
    stop = instant(SETTLED_ROW_S, measure.RELEASE_COUNT + 1)
    supplies = supply_lines(levels, {})
    # The row's sources run to its end; the run stops after the release.
    rows = row_lines(vdd, levels["vddh"], {}, [(SETTLED_ROW_S, instant(SETTLED_ROW_S, 425))], [(0.0, stop)],
                     [(instant(SETTLED_ROW_S, measure.RELEASE_COUNT), stop + TICK_S)])
    return deck(env, root, "a row after clocked idle", supplies, rows, probes, stop, corner)


def release_moves(table, row_start):
    """Levels at a row's first clamp release, and how far each moved over the STILL_S before it."""
    release = instant(row_start, measure.RELEASE_COUNT) - EDGE_S
    measured, earlier = levels_at(table, release), levels_at(table, release - STILL_S)
    return measured, {node: measured[node] - earlier[node] for node in measured}


def shifted(times, offset):
    return [time - offset for time in times]


def decisions(table, row_start, vdd):
    """Reset and signal decision counts of the row that starts at row_start."""
    offset = instant(row_start, 0) - START_S
    times = shifted(table["time"], offset)
    clock = table["v(clk)"]
    half = vdd / 2
    rising = [edge for edge in measure.crossings(times, clock, half, "rise") if edge > row_start - offset]
    falling = [edge for edge in measure.crossings(times, clock, half, "fall") if edge > row_start - offset]
    found = []
    for window in (measure.RESET_WINDOW, (measure.SIGNAL_WINDOW[0], LAST_COUNT)):
        decided = measure.decision_count(rising, falling, (times, table["v(out)"]), half, window)
        found.append(None if decided is None else decided[0])
    return found


def release_residual(table, row_start):
    """inp - inn 1 ns before the first clamp release of the row that starts at row_start, in volts."""
    inputs = {"time": table["time"], "v(inp)": table["v(xcol.xcore.inp)"], "v(inn)": table["v(xcol.xcore.inn)"]}
    return measure.release_residual(inputs, instant(row_start, measure.RELEASE_COUNT))


def levels_at(table, when):
    return {node: measure.value_at(table["time"], table[f"v({node})"], when) for node in SETTLE_TOLERANCE_V}


def average_current(table, name, span):
    times, values = table["time"], table[f"i(v{name})"]
    points = [(time, value) for time, value in zip(times, values) if span[0] <= time <= span[1]]
    if len(points) < 2:
        raise MeasureError(f"fewer than two points of i(v{name}) between {span[0]:.3g} and {span[1]:.3g} s")
    area = sum((later[0] - earlier[0]) * (later[1] + earlier[1]) / 2 for earlier, later in zip(points, points[1:]))
    return -area / (points[-1][0] - points[0][0])


def unsettled(reference, measured, nodes):
    return [node for node in nodes if abs(measured[node] - reference[node]) > SETTLE_TOLERANCE_V[node]]


def wrong_decisions(found, restart):
    """Windows of a dark row that decide away from where they should, or a count off the restarted row."""
    reset, signal = found
    if reset is None or signal is None:
        return 2 - (reset is not None) - (signal is not None)
    wrong = int(abs(reset - RESET_DECISION) > RESET_SPREAD) + int(abs(signal - reset - CDS_SPACING) > 1)
    if restart is not None:
        wrong += sum(1 for mine, theirs in zip(found, restart) if theirs is not None and abs(mine - theirs) > 1)
    return wrong


def well_forward(table):
    """Largest forward bias of the reset device's drain, pd, against its well on vrst."""
    return max(pd - rail for pd, rail in zip(table["v(pd)"], table["v(vrst)"]))


def release_margin(table, since):
    """Smallest height of the reset gate over pd once the reset device is released."""
    pairs = [(gate - pd) for time, gate, pd in zip(table["time"], table["v(rst_n)"], table["v(pd)"]) if time >= since]
    if not pairs:
        raise MeasureError("no waveform after the reset release")
    return min(pairs)


def run_deck(text, folder, name):
    spice.run(text, folder, name)
    table = measure.read_table(os.path.join(folder, "startup.txt"))
    os.replace(os.path.join(folder, "startup.txt"), os.path.join(folder, f"{name}.txt"))
    return table


def main():
    try:
        env = spice.signoff_environment("SIGNOFF_VDD", "SIGNOFF_VDDH")
        root, folder = os.getcwd(), env["SIGNOFF_DIR"]
        vdd, vddh = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VDDH"])
        levels = {"vddh": vddh, "vrst": vddh - 0.2, "vdda": vdd}
        corner = os.environ.get("SIGNOFF_CORNER", "corner")

        column = ["Xcol pd rst_n sel floor_raise ibias ramp clk clamp out vrst vddh vdda 0 column"]
        netlist = ratings.netlist_files([env["SIGNOFF_NETLIST"], os.path.join(root, "cells/column.sp")])
        devices = ratings.devices(netlist, column)
        probes = sorted(set(ratings.nodes(devices)) | set(SETTLE_TOLERANCE_V) | set(ROW_PROBES))

        restart = run_deck(restart_deck(env, root, levels, vdd, probes, corner), folder, "restart")
        operating = levels_at(restart, instant(RESTART_ROW_S, measure.RELEASE_COUNT) - EDGE_S)
        restarted = decisions(restart, RESTART_ROW_S, vdd)
        failures = wrong_decisions(restarted, None)
        figures = {"restart_reset_count": -1 if restarted[0] is None else restarted[0],
                   "restart_signal_count": -1 if restarted[1] is None else restarted[1],
                   "restart_release_residual_mv": release_residual(restart, RESTART_ROW_S) * 1e3}
        for name in SUPPLIES:
            figures[f"{name}_idle_clamped_ua"] = average_current(restart, name, (IDLE_CLAMPED_S[1] - 1e-6, IDLE_CLAMPED_S[1])) * 1e6
            figures[f"{name}_idle_released_ua"] = average_current(restart, name, (IDLE_RELEASED_S[1] - 1e-6, IDLE_RELEASED_S[1])) * 1e6
        worst = ratings.stress(restart, devices)
        forward = well_forward(restart)
        figures["release_margin_mv"] = release_margin(restart, instant(RESTART_ROW_S, 12)) * 1e3

        clocked = [node for node in SETTLE_TOLERANCE_V if node not in CLOCK_FREE]
        settled = run_deck(settled_deck(env, root, levels, vdd, sorted(set(SETTLE_TOLERANCE_V) | set(ROW_PROBES)), corner),
                           folder, "settled")
        _, settled_moves = release_moves(settled, SETTLED_ROW_S)
        figures["settled_release_residual_mv"] = release_residual(settled, SETTLED_ROW_S) * 1e3
        for node in clocked:
            figures[f"settled_{node.split('.')[-1]}_moved_mv"] = settled_moves[node] * 1e3
        released = []
        for index, order in enumerate(ORDERS, start=1):
            table = run_deck(order_deck(env, root, order, levels, vdd, probes, corner), folder, f"order{index}")
            measured, moves = release_moves(table, POWERED_ROW_S)
            beyond = {node: moves[node] - settled_moves[node] for node in clocked}
            late = unsettled(operating, measured, CLOCK_FREE) + unsettled(settled_moves, moves, clocked)
            found = decisions(table, POWERED_ROW_S, vdd)
            wrong = wrong_decisions(found, restarted)
            failures += len(late) + wrong
            released.append(measured)
            figures[f"order{index}_unsettled"] = len(late)
            figures[f"order{index}_wrong_decisions"] = wrong
            figures[f"order{index}_reset_count"] = -1 if found[0] is None else found[0]
            figures[f"order{index}_signal_count"] = -1 if found[1] is None else found[1]
            figures[f"order{index}_release_residual_mv"] = release_residual(table, POWERED_ROW_S) * 1e3
            for node in SETTLE_TOLERANCE_V:
                error = measured[node] - operating[node] if node in CLOCK_FREE else beyond[node]
                figures[f"order{index}_{node.split('.')[-1]}_mv"] = error * 1e3
            if late:
                print(f"order {' '.join(order)}: unsettled at the first release: {', '.join(late)}")
            forward = max(forward, well_forward(table))
            for family, pairs in ratings.stress(table, devices).items():
                for pair, peak in pairs.items():
                    if family not in worst or peak.volts > worst[family][pair].volts:
                        worst.setdefault(family, {})[pair] = peak

        # What the clamp left between the inputs after each row's rise off the column's floor
        figures["release_residual_mv"] = abs(measure.largest([figures[name] for name in (
            "restart_release_residual_mv", "settled_release_residual_mv",
            *(f"order{index}_release_residual_mv" for index in range(1, len(ORDERS) + 1)))]))

        disagree = unsettled(released[0], released[-1], clocked)
        failures += len(disagree)
        figures["orders_disagree"] = len(disagree)
        for node in clocked:
            figures[f"orders_{node.split('.')[-1]}_mv"] = (released[-1][node] - released[0][node]) * 1e3
    except (MeasureError, spice.SpiceError, OSError, KeyError, ValueError) as error:
        print(f"startup failed: {error}", file=sys.stderr)
        return 1

    figures["reset_well_forward_mv"] = forward * 1e3
    for name, value in figures.items():
        print(f"{name} = {value if isinstance(value, int) else round(value, 4)}")
    for name, peak in ratings.summary(worst).items():
        print(f"{name} = {peak.volts:.4f}")
        print(f"  {name.removesuffix('_v')} at {peak.device}, {peak.time * 1e6:.3f} us")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
