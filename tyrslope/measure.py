"""Waveform measurements for the column benches."""

import math

LSB_V = 2e-3
TICK_S = 100e-9
START_S = 100e-9

RESET_WINDOW = (21, 84)
SIGNAL_WINDOW = (105, 424)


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
    at which the comparator compares the ramp with the column line.
    """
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

    levels = [table[name][-1] for name in bit_names]
    result = signed_result(read_bits(levels, half))
    analog_result = (signal_count - SIGNAL_WINDOW[0]) - (reset_count - RESET_WINDOW[0])
    return {
        "result": result,
        "analog_result": analog_result,
        "reset_count": reset_count - RESET_WINDOW[0],
        "signal_count": signal_count - SIGNAL_WINDOW[0],
        "column_diff_lsb": difference,
        "error_lsb": result - difference,
        "column_reset_v": column_reset,
        "column_signal_v": column_signal,
    }
