"""Ramp generator figures: the line at each evaluating edge, the loop's phase margin and the line noise (signoff command benches)."""

import cmath
import math
import os
import subprocess
import sys

from tyrslope import noise, spice
from tyrslope.measure import RESET_WINDOW, SIGNAL_WINDOW, START_S, TICK_S, MeasureError, count_of, crossings, read_table, value_at

# Window counts: the earliest of the 20 mismatch samples of the dark-offset record decided 22 counts into
# its reset window; a column with a larger offset can decide earlier, on a line still settling from the
# clamp step. No signal decision comes before the reset decision, so slope and INL are fitted from count 22 too. Settling is judged where the
# reset decisions fall (counts 22 to 63) in both windows, so the residue of the clamp step shows up.
FIRST_DECISION = 22
SETTLING_LAST = RESET_WINDOW[1] - RESET_WINDOW[0]
DARK_CROSSING = 32
# The gain bench's own window: 64 counts from a settled window start, released at mid count 9
GAIN_WINDOW = (10, 73)

GAINS = ("1x", "2x")
PARTS = ("line", "c1_ktc", "reset_ktc")

# Noise referral and the analytic kT/C terms
# C_ramp equals C_col, so a ramp step reaches the column-referred input one to one.
RAMP_TO_COLUMN = 1.0
C1_UNITS = {"1x": 2, "2x": 1}
# Charge packets held by the two samples that CDS subtracts: the reset decision 32 counts into its window
# and the signal decision of code 255 at count 287 of its own, as noise.CDS_SPACING_S takes them.
PACKETS = 32 + 287
RELEASES = 2


def edge_samples(times, values, rising_edges, window):
    """The line at each evaluating (rising) clock edge of a window, indexed from the window's first count."""
    first, last = window
    edges = {count_of(edge): edge for edge in rising_edges}
    missing = [count for count in range(first, last + 1) if count not in edges]
    if missing:
        raise MeasureError(f"counts {missing[0]} to {missing[-1]} have no rising clock edge in the waveform")
    return [value_at(times, values, edges[count]) for count in range(first, last + 1)]


def fit_line(samples, first, last):
    """Least-squares line through samples[first..last]; returns (slope, intercept at count 0)."""
    if not 0 <= first < last < len(samples) or last - first < 2:
        raise MeasureError(f"a fit needs three or more samples within the window, not counts {first} to {last} of {len(samples)}")
    counts = range(first, last + 1)
    mean_x = sum(counts) / len(counts)
    mean_y = sum(samples[count] for count in counts) / len(counts)
    sxx = sum((count - mean_x) ** 2 for count in counts)
    sxy = sum((count - mean_x) * (samples[count] - mean_y) for count in counts)
    slope = sxy / sxx
    return slope, mean_y - slope * mean_x


def deviation(samples, first, last, lsb):
    """Largest distance of samples[first..last] from their own best-fit line, in LSB."""
    if not lsb > 0:
        raise MeasureError(f"the LSB must be positive, not {lsb:.4g}")
    slope, intercept = fit_line(samples, first, last)
    return max(abs(samples[count] - slope * count - intercept) for count in range(first, last + 1)) / lsb


def gain_figures(reset, signal):
    """Slope, INL, settling and the reset window's offset against the signal window, for one gain setting."""
    slope, _ = fit_line(signal, FIRST_DECISION, len(signal) - 1)
    if not slope > 0:
        raise MeasureError(f"the line does not rise over the signal window (slope {slope * 1e3:.4g} mV a count)")
    settling = max(deviation(window, FIRST_DECISION, SETTLING_LAST, slope) for window in (reset, signal))
    reset_slope, reset_intercept = fit_line(reset, FIRST_DECISION, SETTLING_LAST)
    signal_slope, signal_intercept = fit_line(signal, FIRST_DECISION, SETTLING_LAST)
    offset = (reset_intercept + reset_slope * DARK_CROSSING - signal_intercept - signal_slope * DARK_CROSSING) / slope
    last = len(signal) - 1
    _, intercept = fit_line(signal, FIRST_DECISION, last)
    return {
        "slope_mv": slope * 1e3,
        "inl_lsb": deviation(signal, FIRST_DECISION, last, slope),
        "settling_lsb": settling,
        "window_offset_lsb": offset,
        "top_v": signal[last],
        "end_lsb": (signal[last] - slope * last - intercept) / slope,
    }


def worst(values):
    """The value of largest magnitude; the first of equals."""
    if not values:
        raise MeasureError("no values to choose from")
    return max(values, key=abs)


def row_figures(tables, vdd):
    """Figures of the row bench from its waveform tables, one for each gain, each with its own supply."""
    by_gain = {}
    for gain in GAINS:
        table = tables.get(gain)
        if table is None:
            raise MeasureError(f"no row at {gain}")
        missing = [name for name in ("time", "v(clk)", "v(line)", "power") if name not in table]
        if missing:
            raise MeasureError(f"the row at {gain} holds no {', '.join(missing)}")
        times = table["time"]
        rising = crossings(times, table["v(clk)"], vdd / 2, "rise")
        reset = edge_samples(times, table["v(line)"], rising, RESET_WINDOW)
        signal = edge_samples(times, table["v(line)"], rising, SIGNAL_WINDOW)
        by_gain[gain] = gain_figures(reset, signal)
        by_gain[gain]["power_uw"] = average(times, table["power"], ROW_SPAN) * 1e6

    one, two = by_gain["1x"], by_gain["2x"]
    figures = {
        "slope_mv": one["slope_mv"],
        "slope_2x_mv": two["slope_mv"],
        "ratio": two["slope_mv"] / one["slope_mv"],
        "inl_lsb": max(one["inl_lsb"], two["inl_lsb"]),
        "settling_lsb": max(one["settling_lsb"], two["settling_lsb"]),
        "window_offset_lsb": worst([one["window_offset_lsb"], two["window_offset_lsb"]]),
        "power_uw": max(one["power_uw"], two["power_uw"]),
    }
    # headroom at the top of the 1x span: the last sample, what is left to vdda, and its distance from the fit
    figures["top_v"] = one["top_v"]
    figures["room_mv"] = (vdd - one["top_v"]) * 1e3
    figures["end_lsb"] = one["end_lsb"]
    for gain in GAINS:
        for name in ("inl", "settling", "window_offset"):
            figures[f"{name}_{gain}_lsb"] = by_gain[gain][f"{name}_lsb"]
        figures[f"power_{gain}_uw"] = by_gain[gain]["power_uw"]
    return figures


# Count 0 to the end of count 424, as the column's power bench averages
ROW_SPAN = (START_S, START_S + 425 * TICK_S)


def average(times, values, span):
    """Time average of a waveform over a span inside it, trapezoidal."""
    start, stop = span
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError(f"the waveform ({times[0]:.4g} to {times[-1]:.4g} s) does not cover {start:.4g} to {stop:.4g} s")
    points = [(start, value_at(times, values, start))]
    points += [(time, value) for time, value in zip(times, values) if start < time < stop]
    points.append((stop, value_at(times, values, stop)))
    area = sum((later[0] - earlier[0]) * (later[1] + earlier[1]) / 2 for earlier, later in zip(points, points[1:]))
    return area / (stop - start)


def loop_gain(forward, returned, through):
    """Loop gain from a double injection at one break point (Middlebrook's general result).

    With a voltage injected in series, forward is the voltage on the side that feeds the loop and returned
    the voltage on the side the loop drives. With a unit current injected into the returned side, through
    is the current that then flows on through the series source into the forward side.
    T = (Tv Ti - 1) / (Tv + Ti + 2), with Tv = -returned/forward and Ti = (1 - through)/through.
    """
    if forward == 0 or through == 0:
        raise MeasureError("an injection left the break point without signal")
    voltage_ratio = -returned / forward
    current_ratio = (1 - through) / through
    denominator = voltage_ratio + current_ratio + 2
    if denominator == 0:
        raise MeasureError("the injections give no loop gain (zero denominator)")
    return (voltage_ratio * current_ratio - 1) / denominator


def phase_margin(frequencies, gains):
    """Smallest phase margin in degrees over the unity crossings of a loop gain (complex, T > 0 at low frequency)."""
    if len(frequencies) != len(gains) or len(frequencies) < 2:
        raise MeasureError("a loop gain needs two or more points, one gain each")
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise MeasureError("frequencies must rise")
    if any(not (math.isfinite(gain.real) and math.isfinite(gain.imag)) for gain in gains):
        raise MeasureError("a loop gain is not finite")
    if abs(gains[0]) <= 1:
        raise MeasureError(f"the loop gain is {abs(gains[0]):.3g} at {frequencies[0]:.3g} Hz, not above unity")
    if abs(cmath.phase(gains[0])) > math.pi / 2:
        raise MeasureError("the loop gain is negative at the lowest frequency: the feedback is positive")

    phases = [math.degrees(cmath.phase(gains[0]))]
    for gain in gains[1:]:
        step = math.degrees(cmath.phase(gain)) - phases[-1]
        phases.append(phases[-1] + step - 360 * round(step / 360))

    margins = []
    for index in range(1, len(gains)):
        high, low = abs(gains[index - 1]), abs(gains[index])
        if high > 1 >= low:
            share = math.log(high) / math.log(high / low) if high != low else 0.0
            phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
            margins.append(180 + phase)
    if not margins:
        raise MeasureError(f"the loop gain never falls through unity below {frequencies[-1]:.3g} Hz")
    return min(margins)


def c2_units(netlist):
    """Unit count of C2 in the generator's netlist: the m of its one capacitor from the summing node to ramp."""
    found = []
    inside = False
    for line in netlist.replace("\n+", " ").splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == "ramp_generator"
        elif words[0].lower().startswith(".ends"):
            inside = False
        elif inside and len(words) > 3 and words[3] == "cap_cmim" and {words[1], words[2]} == {"sum", "ramp"}:
            units = [word.split("=", 1)[1] for word in words[4:] if word.lower().startswith("m=")]
            found.append(int(units[0]) if units else 1)
    if len(found) != 1:
        raise MeasureError(f"ramp_generator has {len(found)} capacitors from sum to ramp, not one")
    return found[0]


def ktc_terms(unit_capacitance, temperature_c, gain, c2_count):
    """Variances (V^2) of the switched C1's kT/C over the packets CDS keeps, and of the two reset releases on C2.

    Each packet samples C1 twice (charged to vref, then emptied into the summing node), 2kT C1 of charge
    variance, which reaches the line over C2. Each release of the reset switch leaves kT/C2 on the line.
    """
    if not unit_capacitance > 0:
        raise MeasureError(f"the unit capacitance must be positive, not {unit_capacitance:.4g} F")
    kt = noise.BOLTZMANN * (temperature_c + 273.15)
    if not c2_count > 0:
        raise MeasureError(f"C2 must hold one unit or more, not {c2_count}")
    c1 = C1_UNITS[gain] * unit_capacitance
    c2 = c2_count * unit_capacitance
    return PACKETS * 2 * kt * c1 / c2 ** 2, RELEASES * kt / c2


def noise_estimate(frequencies, densities, unit_capacitance, temperature_c, gain, c2_count):
    """Column-referred ramp noise in V rms over both conversions, with its parts."""
    if any(not (density >= 0 and math.isfinite(density)) for density in densities):
        raise MeasureError("a noise density is negative or not finite")
    line = noise.cds_variance(frequencies, [density ** 2 for density in densities]) * RAMP_TO_COLUMN ** 2
    c1_ktc, reset_ktc = (term * RAMP_TO_COLUMN ** 2 for term in ktc_terms(unit_capacitance, temperature_c, gain, c2_count))
    parts = {"line": line, "c1_ktc": c1_ktc, "reset_ktc": reset_ktc}
    return math.sqrt(sum(parts.values())), {name: math.sqrt(value) for name, value in parts.items()}


def bench_deck(root, env, name, cells=""):
    """A bench deck with the models and cells (and any derived cells) put ahead of its text."""
    with open(os.path.join(root, "benches", f"{name}.sp")) as handle:
        body = handle.read().replace("$ROOT", root)
    title, _, rest = body.partition("\n")
    return f"{title}\n.include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n{cells}{rest}"


def probe_cell(netlist):
    """ramp_generator_probe: the generator with every gate on the summing node moved to a port of its own.

    The copy keeps every device and node, so the operating point is the cell's; the bench puts its
    injection source between the two new ports, gate and sum.
    """
    lines = netlist.replace("\n+", " ").splitlines()
    starts = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", "ramp_generator"]]
    if len(starts) != 1:
        raise MeasureError(f"the netlist holds {len(starts)} definitions of ramp_generator, not one")
    first = starts[0]
    last = next((index for index in range(first, len(lines)) if lines[index].lower().startswith(".ends")), None)
    if last is None:
        raise MeasureError("ramp_generator has no .ends")

    header = lines[first].split()
    if "sum" in header or "gate" in header:
        raise MeasureError("ramp_generator already has a port named sum or gate")
    copy = [" ".join([".subckt", "ramp_generator_probe", *header[2:], "gate", "sum"])]
    moved = 0
    for line in lines[first + 1:last]:
        words = line.split()
        if words and words[0][0].lower() == "x" and len(words) > 5 and words[5].lower().startswith("sg13_") and words[2] == "sum":
            words[2] = "gate"
            moved += 1
            line = " ".join(words)
        copy.append(line)
    if moved == 0:
        raise MeasureError("no device of ramp_generator has its gate on the summing node")
    copy.append(".ends ramp_generator_probe")
    return "\n".join(copy) + "\n"


def loop_table(path):
    table = read_table(path, scale="frequency")
    loops = {}
    for load in ("array", "slice"):
        parts = {}
        for part in ("forward", "returned", "through"):
            real, imag = table.get(f"{load}_{part}_re"), table.get(f"{load}_{part}_im")
            if real is None or imag is None:
                raise MeasureError(f"{path} holds no {load}_{part} columns")
            parts[part] = [complex(x, y) for x, y in zip(real, imag)]
        loops[load] = [loop_gain(*values) for values in zip(parts["forward"], parts["returned"], parts["through"])]
    return table["frequency"], loops


def unity_frequency(frequencies, gains):
    for index in range(1, len(gains)):
        high, low = abs(gains[index - 1]), abs(gains[index])
        if high > 1 >= low:
            share = math.log(high) / math.log(high / low)
            return frequencies[index - 1] * (frequencies[index] / frequencies[index - 1]) ** share
    raise MeasureError("the loop gain never falls through unity")


def stability(root, env, folder):
    with open(env["SIGNOFF_NETLIST"]) as handle:
        probe = probe_cell(handle.read())
    spice.run(bench_deck(root, env, "ramp_stability", probe), folder, "ramp_stability")
    frequencies, loops = loop_table(os.path.join(folder, "ramp_loop.txt"))
    figures = {}
    for load, gains in loops.items():
        figures[f"phase_margin_{load}_deg"] = phase_margin(frequencies, gains)
        figures[f"unity_{load}_mhz"] = unity_frequency(frequencies, gains) / 1e6
        figures[f"dc_loop_gain_{load}"] = abs(gains[0])
    figures["phase_margin_deg"] = min(figures["phase_margin_array_deg"], figures["phase_margin_slice_deg"])
    return figures


def run_gains(root, env, folder, vdd, name):
    """One deck for each gain, run side by side, each in a folder of its own; their waveform tables."""
    runs = {}
    for gain, level in (("1x", 0.0), ("2x", vdd)):
        place = os.path.join(folder, gain)
        os.makedirs(place, exist_ok=True)
        with open(os.path.join(place, f"{name}.sp"), "w") as handle:
            handle.write(bench_deck(root, env, name, f".param gain_level={level}\n"))
        runs[gain] = (place, subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=place,
                                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True))
    tables, failures = {}, []
    for gain, (place, process) in runs.items():
        output, _ = process.communicate()
        log = os.path.join(place, f"{name}.log")
        with open(log, "w") as handle:
            handle.write(output)
        found = spice.SPICE_ERROR.search(output)
        if process.returncode != 0 or found:
            reason = found.group(0).strip() if found else f"exit code {process.returncode}"
            failures.append(f"ngspice failed in the {gain} run: {reason}; see {log}")
        else:
            tables[gain] = read_table(os.path.join(place, "ramp_row.txt"))
    if failures:
        raise spice.SpiceError("; ".join(failures))
    return tables


def gain_window_figures(tables, vdd):
    """Slopes of both gains over counts 22 to 63 of the gain bench's window, and their ratio."""
    slopes = {}
    for gain in GAINS:
        table = tables.get(gain)
        if table is None or "time" not in table or "v(clk)" not in table or "v(line)" not in table:
            raise MeasureError(f"no line and clock at {gain}")
        rising = crossings(table["time"], table["v(clk)"], vdd / 2, "rise")
        window = edge_samples(table["time"], table["v(line)"], rising, GAIN_WINDOW)
        slopes[gain], _ = fit_line(window, FIRST_DECISION, SETTLING_LAST)
        if not slopes[gain] > 0:
            raise MeasureError(f"the line does not rise over the window at {gain}")
    return {"slope_1x_mv": slopes["1x"] * 1e3, "slope_2x_mv": slopes["2x"] * 1e3, "gain_ratio": slopes["2x"] / slopes["1x"]}


def line_noise(root, env, folder, temperature_c):
    log = spice.run(bench_deck(root, env, "ramp_noise"), folder, "ramp_noise")
    printed = spice.figures(log)
    if "unit_f" not in printed:
        raise MeasureError("the noise deck printed no unit_f")
    table = read_table(os.path.join(folder, "ramp_noise.txt"), scale="frequency")
    if "onoise_spectrum" not in table:
        raise MeasureError("the noise deck wrote no onoise_spectrum")
    with open(env["SIGNOFF_NETLIST"]) as handle:
        units = c2_units(handle.read())
    figures = {"unit_ff": printed["unit_f"] * 1e15, "c2_units": units}
    for gain in GAINS:
        total, parts = noise_estimate(table["frequency"], table["onoise_spectrum"], printed["unit_f"], temperature_c, gain, units)
        figures[f"noise_{gain}_mv"] = total * 1e3
        for name, value in parts.items():
            figures[f"{name}_{gain}_mv"] = value * 1e3
    figures["ramp_noise_mv"] = max(figures[f"noise_{gain}_mv"] for gain in GAINS)
    return figures


BENCHES = ("row", "gain", "stability", "noise")


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m tyrslope.ramp [{'|'.join(BENCHES)}]", file=sys.stderr)
        return 2
    bench = argv[0]
    try:
        env = spice.signoff_environment("SIGNOFF_VDD", "SIGNOFF_TEMP")
        root, folder, vdd = os.getcwd(), env["SIGNOFF_DIR"], float(env["SIGNOFF_VDD"])
        if bench == "row":
            figures = row_figures(run_gains(root, env, folder, vdd, "ramp_row"), vdd)
        elif bench == "gain":
            figures = gain_window_figures(run_gains(root, env, folder, vdd, "ramp_gain"), vdd)
        elif bench == "stability":
            figures = stability(root, env, folder)
        else:
            figures = line_noise(root, env, folder, float(env["SIGNOFF_TEMP"]))
    except (MeasureError, spice.SpiceError, OSError, ValueError) as error:
        print(f"ramp {bench} failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
