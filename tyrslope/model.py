"""Column model fitted to block runs at one corner, and its agreement with the transistors (a command bench)."""

import math
import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
import sys
from pathlib import Path

from tyrslope import conversion, logic, measure, spice
from tyrslope.measure import LSB_V, TICK_S, MeasureError

ROOT = Path(__file__).resolve().parents[1]
MODEL_SOURCES = ["model/column_model.sv", "model/ramp_source.sv", "model/ramp_line.sv", "rtl/column_counter.sv"]

# Exposure of the pixel run and of every conversion, counts 86 to 100 with 5 ns edges
EXPOSURE_S = conversion.EXPOSURE_OFF - conversion.EXPOSURE_ON - 5e-9

# Probe counts of the pixel run: clamp release, the middle of the reset window, and the middle of
# the signal window shifted by each target code
RELEASE_COUNT = measure.RELEASE_COUNT
RESET_PROBE = measure.RESET_WINDOW[0] + 32

# Pixel run photocurrents, the first dark. The column falls about 0.2 V per nA at typical, so the lit
# columns span the signal window with a column every 60 codes or so, and reach past it at a slower corner.
PIXEL_CURRENTS_A = (0.0, 0.6e-9, 1.2e-9, 1.8e-9, 2.4e-9, 3.0e-9, 3.6e-9)

# Comparator block run (benches/model/comparator.sp): counts of each segment. A ramp step kicks the
# column line, which settles through the follower's resistance over three or four counts, so each
# segment is read after that.
CLAMPED_COUNT = measure.RELEASE_COUNT - 1
HELD_COUNT = 25
FINE_COUNTS = (30, 68)
DECIDED_COUNTS = (71, 72)
UNDECIDED_EDGE = 74
UNDECIDED_COUNTS = (78, 80)
DROOP_COUNTS = (86, 105)


class ModelError(Exception):
    pass


def signal_probe(code):
    return measure.SIGNAL_WINDOW[0] + 32 + code


def probe_counts():
    return sorted({RELEASE_COUNT, RESET_PROBE, *(signal_probe(code) for code in conversion.TARGET_CODES.values())})


# Pixel run

def pixel_deck(env, root, currents, counts):
    """Columns with the clock stopped, probing the column line and pd: a whole dark column, then one column
    without its core for each photocurrent.

    The whole column's level at the clamp release carries what the core's release puts on the line. The
    others give the follower's gain and the photodiode's capacitance, which the core does not touch, and
    run several times faster without it.
    """
    lines = [f"* pixel run for the column model at {os.environ.get('SIGNOFF_CORNER', 'corner')}"]
    lines += conversion.common_lines(env, root)
    lines += [conversion.pixel_side(root),
              "Xrow clk clamp rst_n sel floor_raise ramp count_en phase logic_rst_n vddh vdda 0 row_sources clocked=0 "
              f"reset_edge={conversion.RESET_EDGE_S[0]:.3e}"]
    for index, current in enumerate([0.0, *currents]):
        column = "column" if index == 0 else "column_pixel_side"
        lines += [f"Xreference{index} ibias{index} vddh 0 bias_reference",
                  f"Xrail{index} vrst{index} vddh 0 reset_rail",
                  f"Xpd{index} pd{index} 0 photodiode iph={current:.6e} t_on={conversion.EXPOSURE_ON:.6e} "
                  f"t_off={conversion.EXPOSURE_OFF:.6e}",
                  f"Xcol{index} pd{index} rst_n sel floor_raise ibias{index} ramp clk clamp out{index} vrst{index} vddh vdda 0 "
                  f"{column}"]
    lines += [".control", f"tran 2n {conversion.instant(max(counts) + 1):.6e} 0 20n"]
    for index in range(len(currents) + 1):
        for count in counts:
            for node, name in ((f"xcol{index}.col", "col"), (f"pd{index}", "pd")):
                lines.append(f"meas tran {name}{index}_{count} find v({node}) at={conversion.instant(count):.6e}")
                lines.append(f"echo \"{name}{index}_{count} = $&{name}{index}_{count}\"")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def pixel_levels(figures, columns, counts):
    """Column line and pd of each column at each probe count, from the run's figures."""
    levels = []
    for index in range(columns):
        column = {}
        for count in counts:
            try:
                column[count] = (figures[f"col{index}_{count}"], figures[f"pd{index}_{count}"])
            except KeyError as missing:
                raise ModelError(f"the pixel run printed no {missing}") from None
        levels.append(column)
    return levels


def fit_pixel(currents, levels, reset_count, signal_count, target_drop, exposure_s=EXPOSURE_S, whole_dark=None):
    """Pixel parameters from the dark column and the lit column nearest the target drop.

    The dark column gives its drift between the decision counts and its level at the clamp release,
    taken back from the reset probe along that drift. What it stands above that level at the release
    itself is the lift that the clamp samples and the windows never see (the anti-eclipse floor carries
    a few nA until it falls a count before the clamp, and the column is still settling from the reset release). The lit column gives the follower gain, column drop over pd
    drop, and the photodiode capacitance, the exposure's charge over the pd drop, both against the dark
    column. Where the lit columns ran without their cores, whole_dark holds the levels of a whole dark
    column, which then gives the dark terms.
    """
    if len(currents) != len(levels) or len(currents) < 2:
        raise ModelError("the pixel fit needs a dark column and a lit one, one level set each")
    if currents[0] != 0.0:
        raise ModelError("the first column of the pixel run must be dark")
    dark = levels[0]
    drops = [dark[signal_count][0] - column[signal_count][0] for column in levels]
    lit = min(range(1, len(currents)), key=lambda index: abs(drops[index] - target_drop))

    pd_drop = dark[signal_count][1] - levels[lit][signal_count][1]
    if currents[lit] <= 0 or pd_drop <= 0 or drops[lit] <= 0:
        raise ModelError(f"the lit column did not fall: pd by {pd_drop:.4g} V, column by {drops[lit]:.4g} V")
    dark = dark if whole_dark is None else whole_dark
    drift = (dark[signal_count][0] - dark[reset_count][0]) / ((signal_count - reset_count) * TICK_S)
    window_level = dark[reset_count][0] - drift * (reset_count - RELEASE_COUNT) * TICK_S
    return {
        "column_dark_v": window_level,
        "clamp_lift_v": dark[RELEASE_COUNT][0] - window_level,
        "dark_drift_v_per_s": drift,
        "follower_gain": drops[lit] / pd_drop,
        "pd_cap_f": currents[lit] * exposure_s / pd_drop,
    }


def column_drops(levels, reset_count, signal_count):
    """Column-line difference between the two decision counts of each column."""
    return [column[reset_count][0] - column[signal_count][0] for column in levels]


def exposure_for(currents, drops, target):
    """Photocurrent that puts the column difference at the target, between the two columns around it."""
    points = list(zip(currents, drops))
    try:
        return conversion.interpolate(points, target)
    except conversion.BenchError as error:
        raise ModelError(str(error)) from None


# Comparator block run

def count_edges(times, clock, vdd):
    """Rising and falling clock edges by count."""
    half = vdd / 2
    rising = {measure.count_of(edge): edge for edge in measure.crossings(times, clock, half, "rise")}
    falling = {measure.count_of(edge): edge for edge in measure.crossings(times, clock, half, "fall")}
    return rising, falling


def gate_samples(times, difference, rising, counts, before=measure.SAMPLE_BEFORE_S):
    first, last = counts
    missing = [count for count in range(first, last + 1) if count not in rising]
    if missing:
        raise ModelError(f"counts {missing[0]} to {missing[-1]} have no rising clock edge")
    return {count: measure.value_at(times, difference, rising[count] - before) for count in range(first, last + 1)}


def decisions(times, out, falling, counts, vdd):
    """Latched decision of each count, read at its falling clock edge as the counter reads it."""
    first, last = counts
    found = {}
    for count in range(first, last + 1):
        if count not in falling:
            raise ModelError(f"count {count} has no falling clock edge")
        level = measure.value_at(times, out, falling[count])
        if abs(level - vdd / 2) < 0.25 * vdd / 2:
            raise ModelError(f"the decision of count {count} sits at {level:.3f} V, neither low nor high")
        found[count] = level > vdd / 2
    return found


def threshold(samples, decided):
    """Offset at the gates from a slow ramp: the midpoint of the two samples around the first high decision.

    The comparator decides high when the gate difference plus its offset is positive, so the offset is
    minus the gate difference at which the decision turns, and the resolution is half a ramp step.
    Returns (offset, count of the first high decision).
    """
    counts = sorted(samples)
    if sorted(decided) != counts:
        raise ModelError("samples and decisions must cover the same counts")
    if decided[counts[0]]:
        raise ModelError(f"the slow ramp already decides high at count {counts[0]}")
    for earlier, later in zip(counts, counts[1:]):
        if decided[later]:
            if any(not decided[count] for count in counts if count > later):
                raise ModelError(f"the decision turns high at count {later} and falls back")
            if samples[later] <= samples[earlier]:
                raise ModelError("the gate difference does not rise along the slow ramp")
            return -(samples[earlier] + samples[later]) / 2, later
    raise ModelError("the slow ramp never decides high")


def evaluation_kick(times, charge, rising, counts, span=55e-9, before=measure.SAMPLE_BEFORE_S):
    """Mean over counts of the signed peak charge of each evaluation, against its value just before the edge.

    The span takes in the reset edge and stops short of the block run's ramp steps, 40 ns before the next edge.
    """
    first, last = counts
    peaks = []
    for count in range(first, last + 1):
        if count not in rising:
            raise ModelError(f"count {count} has no rising clock edge")
        start = rising[count] - before
        reference = measure.value_at(times, charge, start)
        window = [value - reference for time, value in zip(times, charge) if start <= time <= start + span]
        if not window:
            raise ModelError(f"no charge samples in the evaluation of count {count}")
        peaks.append(max(window, key=abs))
    return sum(peaks) / len(peaks)


def decision_delay(times, clock, out, edge, vdd, direction, span=50e-9):
    """Time from a rising clock edge to the output's first crossing of half the supply in one direction."""
    found = [when for when in measure.crossings(times, out, vdd / 2, direction) if edge < when <= edge + span]
    if not found:
        raise ModelError(f"the output does not {direction} within {span * 1e9:.0f} ns of the edge at {edge:.4g} s")
    return found[0] - edge


def regeneration(small_delay, small_overdrive, large_delay, large_overdrive):
    """Delay at 1 mV and time per e-fold of overdrive, from two decisions of a latch."""
    small, large = abs(small_overdrive), abs(large_overdrive)
    if not 0 < small < large:
        raise ModelError("the two overdrives must be nonzero and unequal, the small one first")
    tau = (small_delay - large_delay) / math.log(large / small)
    if tau < 0:
        raise ModelError("the latch decided slower at the larger overdrive")
    return large_delay + tau * math.log(large / 1e-3), tau


def droop_rate(samples):
    """Least-squares slope of the gate difference per second over counts, divided by its mean level."""
    counts = sorted(samples)
    if len(counts) < 3:
        raise ModelError("a droop needs three samples or more")
    times = [count * TICK_S for count in counts]
    values = [samples[count] for count in counts]
    mean_time = sum(times) / len(times)
    mean_value = sum(values) / len(values)
    slope = (sum((time - mean_time) * (value - mean_value) for time, value in zip(times, values))
             / sum((time - mean_time) ** 2 for time in times))
    if abs(mean_value) < 1e-3:
        raise ModelError("the droop segment holds the gates within 1 mV of each other")
    return slope / mean_value


def release_offset(samples, ramp, column, coupling):
    """Gate difference after the clamp releases, less what the ramp and column moves couple in.

    samples, ramp and column each hold the level before the release (first) and after it (second).
    """
    coupled = coupling["alpha"] * ((column[1] - column[0]) + coupling["ramp_gain"] * (ramp[1] - ramp[0]))
    return samples[1] - samples[0] - coupled


def fit_comparator(table, vdd, coupling):
    """Release offset, threshold, delay, kick-back and droop from the comparator block run."""
    for name in ("time", "diff", "kick", "v(clk)", "v(out)", "v(ramp)", "v(col)"):
        if name not in table:
            raise ModelError(f"the comparator run wrote no {name}")
    times = table["time"]
    rising, falling = count_edges(times, table["v(clk)"], vdd)
    difference = table["diff"]

    # The ramp steps down a count after the clamp releases, as in a row.
    around = {name: [gate_samples(times, table[name], rising, (count, count))[count] for count in (CLAMPED_COUNT, HELD_COUNT)]
              for name in ("diff", "v(ramp)", "v(col)")}
    release = release_offset(around["diff"], around["v(ramp)"], around["v(col)"], coupling)
    fine = gate_samples(times, difference, rising, FINE_COUNTS)
    offset, first_high = threshold(fine, decisions(times, table["v(out)"], falling, FINE_COUNTS, vdd))

    small_overdrive = fine[first_high] + offset
    small_delay = decision_delay(times, table["v(clk)"], table["v(out)"], rising[first_high], vdd, "rise")
    large_overdrive = gate_samples(times, difference, rising, (UNDECIDED_EDGE, UNDECIDED_EDGE))[UNDECIDED_EDGE] + offset
    large_delay = decision_delay(times, table["v(clk)"], table["v(out)"], rising[UNDECIDED_EDGE], vdd, "fall")
    delay, tau = regeneration(small_delay, small_overdrive, large_delay, large_overdrive)

    return {
        "release_offset_v": release,
        "offset_v": offset,
        "delay_ns": delay * 1e9,
        "regeneration_ns": tau * 1e9,
        # The model takes its decision at the delay of a large overdrive, where the input no longer counts.
        "integration_ns": large_delay * 1e9,
        "kick_decided_c": evaluation_kick(times, table["kick"], rising, DECIDED_COUNTS),
        "kick_undecided_c": evaluation_kick(times, table["kick"], rising, UNDECIDED_COUNTS),
        "droop_per_s": droop_rate(gate_samples(times, difference, rising, DROOP_COUNTS)),
    }


def fit_coupling(figures):
    """alpha and C_ramp/C_col as benches/coupling.sp prints them."""
    try:
        alpha, gain = figures["alpha"], figures["coupling_gain"]
    except KeyError as missing:
        raise ModelError(f"the coupling run printed no {missing}") from None
    if not 0.2 < alpha < 0.5 or not 0.5 < gain < 2:
        raise ModelError(f"coupling figures out of any sensible range: alpha {alpha}, gain {gain}")
    return {"alpha": alpha, "ramp_gain": gain}


# Model runs in Icarus

def model_photocurrent(parameters, column_difference_v, reset_count, signal_count, exposure_s=EXPOSURE_S):
    """Photocurrent that gives the model's column the same difference between the two decision edges."""
    drift = parameters["dark_drift_v_per_s"] * (signal_count - reset_count) * TICK_S
    drop = column_difference_v + drift
    return drop * parameters["pd_cap_f"] / (parameters["follower_gain"] * exposure_s)


def plusargs(parameters):
    return [f"+{name}={value:.9e}" for name, value in sorted(parameters.items())]


def read_model_row(text):
    """Samples by count and the counter's signed result from one model row."""
    samples = {}
    result = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "error:":
            raise ModelError(line.strip())
        if words[0] == "sample":
            if len(words) != 5:
                raise ModelError(f"garbled sample line: {line.strip()}")
            try:
                samples[int(words[1])] = (float(words[2]), float(words[3]))
            except ValueError:
                raise ModelError(f"garbled sample line: {line.strip()}") from None
        elif words[:2] == ["result", "="]:
            try:
                result = int(words[2])
            except (ValueError, IndexError):
                raise ModelError(f"garbled result line: {line.strip()}") from None
    if result is None:
        raise ModelError("the model row printed no result")
    return samples, result


def model_figures(samples, result):
    """Result, unquantized CDS result and column difference of one model row."""
    def window(counts):
        first, last = counts
        missing = [count for count in range(first, last + 1) if count not in samples]
        if missing:
            raise ModelError(f"the model row has no sample at count {missing[0]}")
        return {count: samples[count][0] for count in range(first, last + 1)}

    reset_position = measure.crossing_position(window(measure.RESET_WINDOW)) - measure.RESET_WINDOW[0]
    signal_position = measure.crossing_position(window(measure.SIGNAL_WINDOW)) - measure.SIGNAL_WINDOW[0]
    return {"result": result, "analog_result": signal_position - reset_position,
            "reset_position": reset_position, "signal_position": signal_position}


def run_model(vvp, folder, parameters, photocurrent):
    return model_figures(*read_model_row(simulate_model(vvp, folder, plusargs(parameters) + [f"+photocurrent_a={photocurrent:.9e}"])))


def compile_model(folder, top="column_row_tb", name="column_row", overrides=()):
    """One model bench compiled into folder, with parameter overrides of its top module."""
    sources = MODEL_SOURCES + [f"model/{top}.sv"]
    try:
        return logic.compile_design(top, sources, Path(folder).resolve() / f"{name}.vvp", ROOT, overrides)
    except logic.LogicError as error:
        raise ModelError(str(error)) from None


def simulate_model(vvp, folder, arguments):
    done = subprocess.run(["vvp", "-n", str(vvp), *arguments], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError(f"vvp ended with status {done.returncode}: {done.stderr.strip()}")
    errors = [line.strip() for line in done.stdout.splitlines() if line.startswith("error:")]
    if errors:
        raise ModelError(errors[0])
    return done.stdout


# Transfer and ramp-line records

# Sweep of the column difference for the transfer, in LSB
TRANSFER_FIRST_LSB = -1.0
TRANSFER_LAST_LSB = 257.0
TRANSFER_STEP_LSB = 0.02

# Source resistances of the ramp-line record; 15 kOhm is the datasheet's rule for 16 columns
RAMP_LINE_SOURCES_OHM = (15e3, 30e3, 60e3, 120e3, 240e3)
RAMP_LINE_CODES = {"victim": 128, "dark": 0, "full": 250}


def read_rows(text, fields):
    """Rows printed as 'row N name value ...', with the named fields of each as numbers."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "row":
            continue
        pairs = dict(zip(words[0::2], words[1::2]))
        if len(words) % 2 or any(field not in pairs for field in fields):
            raise ModelError(f"garbled row line: {line.strip()}")
        try:
            rows.append({field: float(pairs[field]) for field in fields})
        except ValueError:
            raise ModelError(f"garbled row line: {line.strip()}") from None
    if not rows:
        raise ModelError("the model printed no rows")
    return rows


def code_edges(points):
    """Column difference at which the result first reaches each value, from a rising sweep.

    Each edge is put midway between the two sweep points around it.
    """
    points = sorted(points)
    edges = {}
    for (before, low), (after, high) in zip(points, points[1:]):
        if high < low:
            raise ModelError(f"the result falls from {low} to {high} between {before:.4f} and {after:.4f} LSB")
        for value in range(int(low) + 1, int(high) + 1):
            edges[value] = (before + after) / 2
    return edges


def transfer_table(edges, first=0, last=255):
    """Width, DNL and INL of each code, against the endpoint line through the lower edges of first and last + 1."""
    missing = [value for value in range(first, last + 2) if value not in edges]
    if missing:
        raise ModelError(f"the sweep never reaches result {missing[0]}")
    step = (edges[last + 1] - edges[first]) / (last + 1 - first)
    table = []
    for code in range(first, last + 1):
        width = edges[code + 1] - edges[code]
        table.append((code, width, width / step - 1, (edges[code] - edges[first]) / step - (code - first)))
    return table


def transfer():
    env = spice.signoff_environment("SIGNOFF_VDD", "SIGNOFF_CORNER")
    root = os.getcwd()
    folder = env["SIGNOFF_DIR"]
    parameters, _, _ = fit(env, root, folder, float(env["SIGNOFF_VDD"]))
    print_parameters(parameters)

    # A 1 ns line step is coarse against the 1.25 ns of one column's line, but the update is the exact
    # exponential, and the lag it leaves is the same in both windows.
    vvp = compile_model(folder, name="column_rows", overrides=[("LINE_STEP_NS", "1.0")])
    reset_count, signal_count = RESET_PROBE, signal_probe(128)
    first = model_photocurrent(parameters, TRANSFER_FIRST_LSB * LSB_V, reset_count, signal_count)
    last = model_photocurrent(parameters, TRANSFER_LAST_LSB * LSB_V, reset_count, signal_count)
    rows = round((TRANSFER_LAST_LSB - TRANSFER_FIRST_LSB) / TRANSFER_STEP_LSB) + 1
    text = simulate_model(vvp, folder, plusargs(parameters) + [
        f"+photocurrent_a={first:.9e}", f"+photocurrent_step_a={(last - first) / (rows - 1):.9e}", f"+rows={rows}", "+quiet"])
    points = [(row["column_difference"] / LSB_V, row["result"]) for row in read_rows(text, ("column_difference", "result"))]
    table = transfer_table(code_edges(points))

    dnl = max((entry[2] for entry in table), key=abs)
    inl = max((entry[3] for entry in table), key=abs)
    lines = [f"code {code} width_lsb {width:.4f} dnl_lsb {dnl_code:.4f} inl_lsb {inl_code:.4f}"
             for code, width, dnl_code, inl_code in table]
    lines += [f"dnl_max_lsb = {dnl:.4f}", f"inl_max_lsb = {inl:.4f}", f"source = model fitted at {env['SIGNOFF_CORNER']}"]
    with open(os.path.join(folder, "transfer.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"dnl_max_lsb = {dnl:.6f}")
    print(f"inl_max_lsb = {inl:.6f}")


def slice_errors(rows, alone):
    """Each column's unquantized and integer error against the same column converting alone.

    alone maps a photocurrent to (analog result, result) of a single column on its own line.
    """
    errors = []
    for row in rows:
        key = min(alone, key=lambda current: abs(current - row["photocurrent"]))
        if abs(key - row["photocurrent"]) > 1e-6 * max(abs(key), 1e-15):
            raise ModelError(f"no lone run at {row['photocurrent']:.4e} A")
        analog, result = alone[key]
        errors.append({"row": int(row["row"]), "column": int(row["column"]),
                       "analog_lsb": row["signal_position"] - row["reset_position"] - analog,
                       "result_lsb": row["result"] - result})
    return errors


def ramp_line():
    env = spice.signoff_environment("SIGNOFF_VDD")
    root = os.getcwd()
    folder = env["SIGNOFF_DIR"]
    parameters, _, _ = fit(env, root, folder, float(env["SIGNOFF_VDD"]))
    currents = {kind: model_photocurrent(parameters, (code + 0.5) * LSB_V, RESET_PROBE, signal_probe(code))
                for kind, code in RAMP_LINE_CODES.items()}

    # Each column alone on its own 5 kOhm line is the reference.
    single = compile_model(folder, top="ramp_line_tb", name="slice_alone", overrides=[("COLUMNS", "1"), ("SOURCE_OHM", "5.0e3")])
    fields = ("row", "column", "photocurrent", "result", "reset_position", "signal_position")
    alone = {}
    for kind, current in currents.items():
        row = read_rows(simulate_model(single, folder, plusargs(parameters) + [f"+victim_a={current:.9e}", "+rows=1"]), fields)[0]
        alone[current] = (row["signal_position"] - row["reset_position"], row["result"])
        print(f"{kind}_alone_result = {row['result']:.0f}")

    held = 0.0
    for source in RAMP_LINE_SOURCES_OHM:
        vvp = compile_model(folder, top="ramp_line_tb", name=f"slice_{source:.0f}", overrides=[("SOURCE_OHM", f"{source:.1f}")])
        text = simulate_model(vvp, folder, plusargs(parameters) + [
            f"+victim_a={currents['victim']:.9e}", f"+dark_a={currents['dark']:.9e}", f"+full_a={currents['full']:.9e}"])
        errors = slice_errors(read_rows(text, fields), alone)
        kohm = source / 1e3
        for decided in sorted({error["row"] for error in errors}):
            victim = next(error for error in errors if error["row"] == decided and error["column"] == 0)
            print(f"r{kohm:.0f}k_decided{decided}_victim_lsb = {victim['analog_lsb']:.6f}")
        worst = max((error["analog_lsb"] for error in errors), key=abs)
        worst_result = max((error["result_lsb"] for error in errors), key=abs)
        print(f"r{kohm:.0f}k_worst_analog_lsb = {worst:.6f}")
        print(f"r{kohm:.0f}k_worst_result_lsb = {worst_result:.0f}")
        if abs(worst) <= 1.0 and abs(worst_result) <= 1 and source > held:
            held = source
    print(f"held_source_kohm = {held / 1e3:.1f}")


# Block runs through signoff's header and netlist

def plain_deck(env, root, path):
    """A project deck with signoff's models and cells included after its title line."""
    with open(os.path.join(root, path)) as handle:
        title, rest = handle.read().replace("$ROOT", root).split("\n", 1)
    return f"{title}\n.include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n{rest}"


def fit(env, root, folder, vdd):
    """Every model parameter from the block runs at this corner, and the pixel run's levels."""
    counts = probe_counts()
    currents = list(PIXEL_CURRENTS_A)

    # The three block runs are independent, so they run side by side, one single-thread ngspice each.
    with ThreadPoolExecutor(max_workers=3) as pool:
        pixel = pool.submit(spice.run, pixel_deck(env, root, currents, counts), folder, "model_pixel")
        coupling = pool.submit(spice.run, plain_deck(env, root, "benches/coupling.sp"), folder, "model_coupling")
        comparator = pool.submit(spice.run, plain_deck(env, root, "benches/model/comparator.sp"), folder, "model_comparator")
        pixel_log, coupling_log = pixel.result(), coupling.result()
        comparator.result()

    whole_dark, *levels = pixel_levels(spice.figures(pixel_log), len(currents) + 1, counts)
    full = signal_probe(conversion.TARGET_CODES["full"])
    target = (conversion.TARGET_CODES["full"] + 0.5) * LSB_V
    parameters = fit_pixel(currents, levels, RESET_PROBE, full, target, whole_dark=whole_dark)
    parameters.update(fit_coupling(spice.figures(coupling_log)))

    table = measure.read_table(os.path.join(folder, "comparator.txt"))
    parameters.update(fit_comparator(table, vdd, parameters))
    return parameters, currents, levels


def exposures(currents, levels):
    """Photocurrent of each target code's centre, from the pixel run."""
    found = {}
    for kind, code in conversion.TARGET_CODES.items():
        target = (code + 0.5) * LSB_V
        drops = column_drops(levels, RESET_PROBE, signal_probe(code))
        found[kind] = exposure_for(currents, drops, target)
        if found[kind] < 0:
            raise ModelError(f"no positive photocurrent for code {code}: the dark column drifts "
                             f"{drops[0] / LSB_V:.3f} LSB between the decision counts")
    return found


def print_parameters(parameters):
    for name, value in sorted(parameters.items()):
        print(f"{name} = {value:.6e}")


def fitted():
    """The block runs and the fit alone, printing every parameter (ramp_gain is C_ramp/C_col)."""
    env = spice.signoff_environment("SIGNOFF_VDD")
    parameters, _, _ = fit(env, os.getcwd(), env["SIGNOFF_DIR"], float(env["SIGNOFF_VDD"]))
    print_parameters(parameters)


def agreement():
    env = spice.signoff_environment("SIGNOFF_VDD")
    root = os.getcwd()
    folder = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])

    parameters, currents, levels = fit(env, root, folder, vdd)
    print_parameters(parameters)
    model_vvp = compile_model(folder)

    # The three transistor conversions run side by side, each in a folder of its own for its waveform
    # file, with the counter's vvp beside it.
    def convert(kind, photocurrent):
        own = os.path.join(folder, kind)
        os.makedirs(own, exist_ok=True)
        counter_vvp = logic.build_cosim(own)
        return conversion.run_row(env, root, own, counter_vvp, photocurrent, vdd, 0.0, f"model_{kind}")

    photocurrents = exposures(currents, levels)
    with ThreadPoolExecutor(max_workers=len(photocurrents)) as pool:
        runs = {kind: pool.submit(convert, kind, current) for kind, current in photocurrents.items()}
        transistors = {kind: run.result() for kind, run in runs.items()}

    for kind, photocurrent in photocurrents.items():
        print(f"{kind}_photocurrent_na = {photocurrent * 1e9:.6f}")
        transistor = transistors[kind]
        reset_count = transistor["reset_count"] + measure.RESET_WINDOW[0]
        signal_count = transistor["signal_count"] + measure.SIGNAL_WINDOW[0]
        difference = transistor["column_diff_lsb"] * LSB_V
        model = run_model(model_vvp, folder, parameters,
                          model_photocurrent(parameters, difference, reset_count, signal_count))
        print(f"{kind}_column_diff_lsb = {transistor['column_diff_lsb']:.6f}")
        print(f"{kind}_transistor_result = {transistor['result']}")
        print(f"{kind}_model_result = {model['result']}")
        print(f"{kind}_transistor_reset_position = {transistor['reset_position']:.6f}")
        print(f"{kind}_model_reset_position = {model['reset_position']:.6f}")
        print(f"{kind}_transistor_reset_count = {transistor['reset_count']}")
        print(f"{kind}_transistor_analog_lsb = {transistor['analog_result']:.6f}")
        print(f"{kind}_model_analog_lsb = {model['analog_result']:.6f}")
        print(f"{kind}_analog_lsb = {model['analog_result'] - transistor['analog_result']:.6f}")
        print(f"{kind}_lsb = {model['result'] - transistor['result']}")


COMMANDS = {"fit": fitted, "agreement": agreement, "transfer": transfer, "ramp_line": ramp_line}


def main(argv):
    if len(argv) != 1 or argv[0] not in COMMANDS:
        print("usage: python3 -m tyrslope.model fit|agreement|transfer|ramp_line", file=sys.stderr)
        return 2
    try:
        COMMANDS[argv[0]]()
    except (ModelError, MeasureError, conversion.BenchError, spice.SpiceError, logic.LogicError, OSError) as error:
        print(f"model {argv[0]} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
