"""Waveform measurements for the column benches."""

import math

LSB_V = 2e-3
TICK_S = 100e-9
# Count 0 of every row bench. Before it the column idles for 5 us with select low and the clock running,
# as row_sequencer leaves it between rows (benches/row_sources.sp).
IDLE_S = 5e-6
START_S = 100e-9 + IDLE_S

SAMPLE_BEFORE_S = 1e-9

RESET_WINDOW = (21, 84)
SIGNAL_WINDOW = (105, 424)

# The clamp falls at the start of this count, a count before the ramp steps to its window start
RELEASE_COUNT = 19


class MeasureError(Exception):
    pass


def read_table(path, scale="time"):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if len(lines) < 3:
        raise MeasureError(f"{path} holds fewer than two rows")

    names = lines[0]
    if names[0] != scale or len(set(names)) != len(names):
        raise MeasureError(f"{path} has no header of unique names starting with {scale}")
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasureError(f"{path} line {number} has {len(words)} fields, not {len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path} line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path} line {number} is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)

    points = columns[scale]
    if any(later < earlier for earlier, later in zip(points, points[1:])):
        raise MeasureError(f"{path} has {scale} running backwards")
    return columns


def value_at(times, values, when):
    """Linear interpolation of a waveform at one instant inside its span."""
    if not times[0] <= when <= times[-1]:
        raise MeasureError(f"{when:.4g} s lies outside the waveform ({times[0]:.4g} to {times[-1]:.4g} s)")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= when:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    if span <= 0:
        return values[low]
    return values[low] + (values[high] - values[low]) * (when - times[low]) / span


def crossings(times, values, level, direction):
    """Interpolated instants at which a waveform crosses a level, 'rise' or 'fall'."""
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction must be rise or fall, not {direction}")
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        rising = before < 0 <= after
        falling = before >= 0 > after
        if (direction == "rise" and rising) or (direction == "fall" and falling):
            fraction = before / (before - after)
            found.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return found


def count_of(when):
    """Count index whose clock period holds an instant."""
    return math.floor((when - START_S) / TICK_S + 1e-6)


def decision_count(rising_edges, falling_edges, decision, level, window):
    """First count of a window whose evaluation left the latched decision high.

    The decision is read at that count's own falling clock edge, as the counter reads it.
    Returns (count, instant of the evaluating rising edge), or None when the window never decides.
    """
    first, last = window
    rising = {count_of(edge): edge for edge in rising_edges}
    falling = {count_of(edge): edge for edge in falling_edges}
    times, values = decision
    for count in range(first, last + 1):
        if count not in rising or count not in falling:
            if falling and count > max(falling):
                return None
            raise MeasureError(f"count {count} has no clock edge in the waveform")
        if value_at(times, values, falling[count]) > level:
            return count, rising[count]
    return None


def input_samples(times, difference, rising_edges, window, before=SAMPLE_BEFORE_S):
    """Comparator input difference just before each evaluating edge of a window, by count."""
    first, last = window
    edges = {count_of(edge): edge for edge in rising_edges}
    samples = {}
    for count in range(first, last + 1):
        if count not in edges:
            break
        samples[count] = value_at(times, difference, edges[count] - before)
    return samples


def crossing_position(samples):
    """Fractional count at which the sampled input difference first rises through zero.

    The difference is taken as linear between the two evaluations around the crossing, so a
    crossing at x lies between counts floor(x) and floor(x) + 1 and a comparator without offset
    decides at count ceil(x).
    """
    counts = sorted(samples)
    if len(counts) < 2 or counts != list(range(counts[0], counts[-1] + 1)):
        raise MeasureError("input samples must cover two or more consecutive counts")
    if samples[counts[0]] > 0:
        raise MeasureError(f"the input difference is already positive at count {counts[0]}")
    for earlier, later in zip(counts, counts[1:]):
        below, above = samples[earlier], samples[later]
        if below <= 0 < above:
            return earlier + -below / (above - below)
    raise MeasureError(f"the input difference never rises through zero in counts {counts[0]} to {counts[-1]}")


def largest(values):
    """The value of largest magnitude; the first of equals."""
    if not values:
        raise MeasureError("no values to choose from")
    return max(values, key=abs)


def worst_error(phases):
    """Code error of a conversion run at two or more ramp phases.

    Each phase gives an observed error (result against the sampled difference) and an analog error
    (unquantized crossings against the same difference). 0.5 LSB plus the analog error stands beside
    the observed errors, and the figure is the one of largest magnitude. That bound covers every input
    within the code only while the reset trip sits half way between two evaluations; the code_step
    bench searches the inputs beside a code step for the worst.
    """
    if len(phases) < 2:
        raise MeasureError("a code error needs two ramp phases or more")
    analog = largest([phase["analog_error_lsb"] for phase in phases])
    bound = math.copysign(0.5 + abs(analog), analog)
    return largest([phase["error_lsb"] for phase in phases] + [bound]), analog


def release_residual(table, release=START_S + RELEASE_COUNT * TICK_S):
    """Comparator input difference inp - inn 1 ns before the clamp falls, in volts.

    The clamp returns both inputs to vcm, and this difference is what the row then carries as an offset.
    """
    missing = [name for name in ("time", "v(inp)", "v(inn)") if name not in table]
    if missing:
        raise MeasureError(f"the row holds no {', '.join(missing)}")
    when = release - SAMPLE_BEFORE_S
    return value_at(table["time"], table["v(inp)"], when) - value_at(table["time"], table["v(inn)"], when)


def signed_result(bits):
    """Two's complement value of result bits, least significant first."""
    if not bits:
        raise MeasureError("no result bits")
    value = sum(bit << index for index, bit in enumerate(bits))
    if bits[-1]:
        value -= 1 << len(bits)
    return value


def read_bits(levels, threshold):
    """Logic values of bridged output levels; a level near the threshold is an error."""
    bits = []
    for index, level in enumerate(levels):
        if abs(level - threshold) < 0.25 * threshold:
            raise MeasureError(f"bit {index} sits at {level:.3f} V, neither low nor high")
        bits.append(int(level > threshold))
    return bits


def conversion(table, vdd, bit_names):
    """Figures of one transistor conversion from its waveform table.

    The column-line difference is sampled at the two evaluating clock edges, the instants
    at which the comparator compares the ramp with the column line. The analog result takes
    the unquantized crossing of the comparator inputs in each window instead of the deciding
    count, so it shows the error that quantization hides.
    """
    missing = [name for name in ("time", "v(clk)", "v(out)", "v(col)", "v(inp)", "v(inn)", *bit_names) if name not in table]
    if missing:
        raise MeasureError(f"the row holds no {', '.join(missing)}")
    times = table["time"]
    clock = table["v(clk)"]
    half = vdd / 2
    rising = crossings(times, clock, half, "rise")
    falling = crossings(times, clock, half, "fall")
    decision = (times, table["v(out)"])

    reset = decision_count(rising, falling, decision, half, RESET_WINDOW)
    signal = decision_count(rising, falling, decision, half, SIGNAL_WINDOW)
    if reset is None or signal is None:
        raise MeasureError("a window ended with no decision")
    reset_count, reset_edge = reset
    signal_count, signal_edge = signal

    column = table["v(col)"]
    column_reset = value_at(times, column, reset_edge)
    column_signal = value_at(times, column, signal_edge)
    difference = (column_reset - column_signal) / LSB_V

    inputs = [positive - negative for positive, negative in zip(table["v(inp)"], table["v(inn)"])]
    reset_position = crossing_position(input_samples(times, inputs, rising, RESET_WINDOW)) - RESET_WINDOW[0]
    signal_position = crossing_position(input_samples(times, inputs, rising, SIGNAL_WINDOW)) - SIGNAL_WINDOW[0]
    analog_result = signal_position - reset_position

    levels = [table[name][-1] for name in bit_names]
    result = signed_result(read_bits(levels, half))
    count_result = (signal_count - SIGNAL_WINDOW[0]) - (reset_count - RESET_WINDOW[0])
    return {
        "result": result,
        "count_result": count_result,
        "reset_count": reset_count - RESET_WINDOW[0],
        "signal_count": signal_count - SIGNAL_WINDOW[0],
        "reset_position": reset_position,
        "signal_position": signal_position,
        "analog_result": analog_result,
        "column_diff_lsb": difference,
        "error_lsb": result - difference,
        "analog_error_lsb": analog_result - difference,
        "column_reset_v": column_reset,
        "column_signal_v": column_signal,
    }
