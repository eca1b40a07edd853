"""Generates the PNGs under doc/ from the records in records/."""

import math
import os
import re
import sys

CORNERS = ("typical", "slow_cold", "fast_hot")
CODES = 256

# Delays at or above half a clock period mean the output never switched in the high half
UNDECIDED_NS = 50.0

KICKBACK_LIMIT_FC = 1.0
DELAY_LIMIT_NS = 15.0
NOISE_LIMIT_MV = 1.0

NOISE_TERMS = (("chain_mv", "chain"), ("integration_mv", "comparator integration"),
               ("latch_reset_mv", "latch reset"), ("read_noise_mv", "read noise"))

CORNER_COLOURS = {"typical": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}


class RecordError(Exception):
    pass


def record_lines(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None
    if not lines or not lines[0].startswith("$ "):
        raise RecordError(f"{path} does not begin with '$ ' and the command that made it")
    return lines


def parse_number(text, line_number, path):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{path} line {line_number}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{path} line {line_number}: '{text}' is not finite")
    return value


# Model transfer records

def read_transfer(path):
    """Code widths, DNL and INL of a model transfer record, with its summary lines."""
    lines = record_lines(path)
    widths, dnl, inl = [], [], []
    summary = {}
    for line_number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        if words[0] == "code":
            if len(words) != 8 or words[2::2] != ["width_lsb", "dnl_lsb", "inl_lsb"]:
                raise RecordError(f"{path} line {line_number} is not 'code N width_lsb W dnl_lsb D inl_lsb I'")
            if words[1] != str(len(widths)):
                raise RecordError(f"{path} line {line_number} holds code {words[1]} where code {len(widths)} belongs")
            widths.append(parse_number(words[3], line_number, path))
            dnl.append(parse_number(words[5], line_number, path))
            inl.append(parse_number(words[7], line_number, path))
            continue
        match = re.fullmatch(r"(\w+) = (.+)", line.strip())
        if not match or match[1] in summary:
            raise RecordError(f"{path} line {line_number} is neither a code line nor a single 'name = value'")
        summary[match[1]] = (match[2].strip(), line_number)

    if len(widths) != CODES:
        raise RecordError(f"{path} holds {len(widths)} code lines, not {CODES}")
    if any(width < 0 for width in widths):
        raise RecordError(f"{path} holds a negative code width")
    for name in ("dnl_max_lsb", "inl_max_lsb", "source"):
        if name not in summary:
            raise RecordError(f"{path} has no '{name} = ...' line")
    source = re.fullmatch(r"model fitted at (\w+)", summary["source"][0])
    if not source:
        raise RecordError(f"{path}: source '{summary['source'][0]}' is not 'model fitted at CORNER'")
    return {
        "command": lines[0][2:],
        "corner": source[1],
        "width_lsb": widths,
        "dnl_lsb": dnl,
        "inl_lsb": inl,
        "dnl_max_lsb": parse_number(*summary["dnl_max_lsb"], path),
        "inl_max_lsb": parse_number(*summary["inl_max_lsb"], path),
    }


def code_edges(widths):
    """Lower input edge of every code and the upper edge of the last, in LSB, the first edge at zero."""
    edges = [0.0]
    for width in widths:
        edges.append(edges[-1] + width)
    return edges


# Bench records written by signoff sim

def read_bench(path, bench, corner):
    """Figures a bench printed as 'name = number', checked against signoff's result line.

    The record holds the command, then what signoff sim printed, whose line 'BENCH CORNER: name=value, ...'
    shows the run went through, then the bench's own 'name = number' lines from its log.
    """
    lines = record_lines(path)
    if not re.search(rf"\bsim\s.*\b{re.escape(bench)}\s.*--corner {re.escape(corner)}(\s|$)", lines[0]):
        raise RecordError(f"{path}: the command does not run {bench} at {corner}")
    for line_number, line in enumerate(lines[1:], start=2):
        if line.startswith("exit status"):
            raise RecordError(f"{path} line {line_number}: the run ended with {line}")

    prefix = f"{bench} {corner}: "
    found = [(number, line) for number, line in enumerate(lines[1:], start=2) if line.startswith(prefix)]
    if len(found) != 1:
        raise RecordError(f"{path} holds {len(found)} result lines for {bench} at {corner}, not one")
    summary = result_line(found[0][1][len(prefix):], path, found[0][0])

    figures = {}
    for line_number, line in enumerate(lines[1:], start=2):
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match:
            continue
        if match[1] in figures:
            raise RecordError(f"{path} line {line_number}: {match[1]} is printed twice")
        figures[match[1]] = parse_number(match[2], line_number, path)
    if not figures:
        raise RecordError(f"{path} holds none of the bench's printed lines")

    for name, value in summary.items():
        if name in figures and not math.isclose(value, figures[name], rel_tol=1e-3, abs_tol=1e-6):
            raise RecordError(f"{path}: {name} = {figures[name]} against {value} in signoff's result line")
    return figures


def result_line(text, path, line_number):
    """Single-valued figures of signoff's result line; ranges and the closing 'and N more' are left out."""
    summary = {}
    items = text.split(", ")
    items[-1] = re.sub(r" and \d+ more$", "", items[-1])
    for item in items:
        name, equals, value = item.partition("=")
        if not equals or not re.fullmatch(r"\w+", name):
            raise RecordError(f"{path} line {line_number}: the run failed or printed '{item}'")
        if ".." not in value:
            summary[name] = parse_number(value, line_number, path)
    return summary


def needed(figures, name, path):
    if name not in figures:
        raise RecordError(f"{path}: no figure {name}")
    return figures[name]


def indexed(figures, stem):
    """Sorted indices N of the figures named STEM_N."""
    pattern = re.compile(rf"{re.escape(stem)}_(\d+)")
    return sorted(int(match[1]) for match in map(pattern.fullmatch, figures) if match)


def read_kickback(path, corner):
    """(gate difference in mV, ramp kick in fC, column kick in fC) for each swept count, by gate difference."""
    figures = read_bench(path, "sweep_kickback", corner)
    if needed(figures, "decides", path) != 1:
        raise RecordError(f"{path}: the comparator did not decide every swept count")
    counts = indexed(figures, "gates_mv")
    if len(counts) < 3:
        raise RecordError(f"{path} holds {len(counts)} swept counts")
    points = [(needed(figures, f"gates_mv_{count}", path), needed(figures, f"ramp_fc_{count}", path),
               needed(figures, f"column_fc_{count}", path)) for count in counts]
    if any(ramp < 0 or column < 0 for _, ramp, column in points):
        raise RecordError(f"{path} holds a negative peak kick")

    for name, column in (("ramp_fc", 1), ("column_fc", 2)):
        stated = needed(figures, name, path)
        if abs(stated - largest([point[column] for point in points])) > 1e-3:
            raise RecordError(f"{path}: {name} = {stated} is not the largest swept kick")
    return sorted(points)


def largest(values):
    if not values:
        raise RecordError("no values to take the largest of")
    worst = values[0]
    for value in values[1:]:
        if value > worst:
            worst = value
    return worst


def read_delay(path, corner):
    """(overdrive in mV, delay in ns or None) for rising and for falling decisions, by overdrive."""
    figures = read_bench(path, "sweep_delay", corner)
    if needed(figures, "failed_measures", path) != 0:
        raise RecordError(f"{path}: {needed(figures, 'failed_measures', path):g} measures failed")
    points = indexed(figures, "delay_rise_ns")
    if len(points) < 3 or points != indexed(figures, "delay_fall_ns"):
        raise RecordError(f"{path} holds no matching rising and falling sweep")

    rising, falling = [], []
    for point in points:
        up = needed(figures, f"overdrive_up_mv_{point}", path)
        down = needed(figures, f"overdrive_down_mv_{point}", path)
        if not up > 0 > down:
            raise RecordError(f"{path}: point {point} has overdrives {up} and {down} mV, not one of each sign")
        rising.append((up, decided(needed(figures, f"delay_rise_ns_{point}", path), path)))
        falling.append((-down, decided(needed(figures, f"delay_fall_ns_{point}", path), path)))
    return {"rise": sorted(rising), "fall": sorted(falling)}


def decided(delay_ns, path):
    if delay_ns <= 0:
        raise RecordError(f"{path}: a delay of {delay_ns} ns")
    return None if delay_ns >= UNDECIDED_NS else delay_ns


def worst_delay(sweep, overdrive_mv, tolerance=0.1):
    """Longer of the rising and falling delays at one overdrive; an undecided point is infinite."""
    found = []
    for direction in ("rise", "fall"):
        near = [delay for overdrive, delay in sweep[direction] if abs(overdrive - overdrive_mv) <= tolerance * overdrive_mv]
        if len(near) != 1:
            raise RecordError(f"{len(near)} {direction} points lie near {overdrive_mv} mV")
        found.append(math.inf if near[0] is None else near[0])
    return largest(found)


def read_noise(path, corner):
    """The noise bench's terms, in mV referred to the column line."""
    figures = read_bench(path, "noise", corner)
    terms = {name: needed(figures, name, path) for name, _ in NOISE_TERMS}
    if any(value < 0 for value in terms.values()):
        raise RecordError(f"{path} holds a negative noise term")
    parts = math.sqrt(sum(terms[name] ** 2 for name in ("chain_mv", "integration_mv", "latch_reset_mv")))
    if abs(parts - terms["read_noise_mv"]) > 0.01 * terms["read_noise_mv"] + 1e-3:
        raise RecordError(f"{path}: read_noise_mv = {terms['read_noise_mv']} is not the root sum of its parts ({parts:.4f})")
    return terms


# Drawing

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "lines.linewidth": 1.0})
    return plt


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    pyplot().close(figure)
    return path


def draw_transfer(records, path):
    plt = pyplot()
    figure, (curve, dnl_axes, inl_axes) = plt.subplots(3, 1, figsize=(6, 6.2), gridspec_kw={"height_ratios": [2, 1, 1]})
    first = records[CORNERS[0]]
    edges = code_edges(first["record"]["width_lsb"])
    curve.step(edges[:-1], range(CODES), where="post", color=CORNER_COLOURS[CORNERS[0]])
    curve.plot([0, CODES], [0, CODES], color="grey", linestyle=":", label="ideal")
    curve.set_xlabel("column-line difference (LSB, 2 mV)")
    curve.set_ylabel("code")
    curve.set_title(f"Transfer curve, model fitted at {CORNERS[0]} ({first['path']})")
    curve.legend(loc="upper left")

    for corner in CORNERS:
        record = records[corner]["record"]
        dnl_axes.plot(range(CODES), record["dnl_lsb"], color=CORNER_COLOURS[corner],
                      label=f"{corner}, max {record['dnl_max_lsb']:.2f}")
        inl_axes.plot(range(CODES), record["inl_lsb"], color=CORNER_COLOURS[corner],
                      label=f"{corner}, max {record['inl_max_lsb']:.2f}")
    dnl_axes.set_ylabel("DNL (LSB)")
    inl_axes.set_ylabel("INL (LSB)")
    inl_axes.set_xlabel("code")
    pattern = os.path.join(os.path.dirname(first["path"]), "model_transfer_CORNER.txt")
    dnl_axes.set_title(f"DNL and INL, model fitted at each corner ({pattern})")
    for axes in (dnl_axes, inl_axes):
        axes.legend(loc="upper right", ncol=3)
        axes.grid(alpha=0.3)
    return save(figure, path)


def draw_kickback(sweeps, path):
    plt = pyplot()
    figure, (ramp_axes, column_axes) = plt.subplots(1, 2, figsize=(7, 3.2), sharey=True)
    for corner in CORNERS:
        points = sweeps[corner]
        gates = [point[0] for point in points]
        ramp_axes.plot(gates, [point[1] for point in points], marker="o", markersize=3, color=CORNER_COLOURS[corner], label=corner)
        column_axes.plot(gates, [point[2] for point in points], marker="o", markersize=3, color=CORNER_COLOURS[corner], label=corner)
    for axes, into in ((ramp_axes, "into the ramp"), (column_axes, "into the column")):
        axes.axhline(KICKBACK_LIMIT_FC, color="grey", linestyle="--", label="limit")
        axes.set_xlabel("inp - inn before the edge (mV)")
        axes.set_title(f"Peak kick {into}, extracted core")
        axes.grid(alpha=0.3)
    ramp_axes.set_ylabel("charge per evaluation (fC)")
    ramp_axes.set_ylim(bottom=0)
    ramp_axes.legend(loc="lower left", ncol=2)
    figure.suptitle("Kick-back sweep (records/kickback_sweep_CORNER.txt)", fontsize=8)
    return save(figure, path)


def draw_delay(sweeps, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(5.5, 3.4))
    for corner in CORNERS:
        for direction, style in (("rise", "-"), ("fall", "--")):
            points = [(overdrive, delay) for overdrive, delay in sweeps[corner][direction] if delay is not None]
            axes.plot([point[0] for point in points], [point[1] for point in points], linestyle=style, marker="o",
                      markersize=3, color=CORNER_COLOURS[corner], label=f"{corner}, {'rising' if direction == 'rise' else 'falling'}")
            missed = [overdrive for overdrive, delay in sweeps[corner][direction] if delay is None]
            if missed:
                axes.plot(missed, [DELAY_LIMIT_NS + 1.5] * len(missed), linestyle="none", marker="x", color=CORNER_COLOURS[corner],
                          label=f"{corner}, {'rising' if direction == 'rise' else 'falling'}, no decision")
    axes.axhline(DELAY_LIMIT_NS, color="grey", linestyle=":", label="limit at 1 mV")
    axes.set_xscale("log")
    axes.set_xlabel("overdrive at the gates (mV)")
    axes.set_ylabel("clock to output (ns)")
    axes.set_ylim(0, DELAY_LIMIT_NS + 3)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=6, ncol=2, loc="lower left")
    axes.set_title("Delay against overdrive, extracted core (records/delay_sweep_CORNER.txt)")
    return save(figure, path)


def draw_noise(terms, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(5.5, 3.2))
    width = 0.8 / len(NOISE_TERMS)
    for index, (name, label) in enumerate(NOISE_TERMS):
        positions = [corner_index + (index - (len(NOISE_TERMS) - 1) / 2) * width for corner_index in range(len(CORNERS))]
        bars = axes.bar(positions, [terms[corner][name] for corner in CORNERS], width, label=label)
        axes.bar_label(bars, fmt="%.2f", fontsize=6)
    axes.axhline(NOISE_LIMIT_MV, color="grey", linestyle="--", label="limit")
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylabel("mV rms at the column line")
    axes.legend(fontsize=6, loc="upper left", ncol=3)
    axes.set_ylim(0, 1.35)
    axes.set_title("Read noise terms, estimate from .noise, extracted core (records/noise_CORNER.txt)")
    return save(figure, path)


def transfer_records(folder):
    records = {}
    for corner in CORNERS:
        path = os.path.join(folder, f"model_transfer_{corner}.txt")
        record = read_transfer(path)
        if record["corner"] != corner:
            raise RecordError(f"{path} says it was fitted at {record['corner']}")
        records[corner] = {"path": path, "record": record}
    return records


def per_corner(folder, stem, reader):
    return {corner: reader(os.path.join(folder, f"{stem}_{corner}.txt"), corner) for corner in CORNERS}


def kickback_summary(sweeps):
    return ", ".join(f"{corner} {largest([point[1] for point in sweeps[corner]]):.3f} and "
                     f"{largest([point[2] for point in sweeps[corner]]):.3f} fC" for corner in CORNERS)


def delay_summary(sweeps):
    return ", ".join(f"{corner} {worst_delay(sweeps[corner], 1.0):.2f} ns at 1 mV" for corner in CORNERS)


def noise_summary(terms):
    return ", ".join(f"{corner} {terms[corner]['read_noise_mv']:.3f} mV" for corner in CORNERS)


def transfer_summary(records):
    return ", ".join(f"{corner} DNL {records[corner]['record']['dnl_max_lsb']:.2f} and "
                     f"INL {records[corner]['record']['inl_max_lsb']:.2f} LSB" for corner in CORNERS)


PLOTS = (
    ("kickback_sweep.png", lambda folder: per_corner(folder, "kickback_sweep", read_kickback), draw_kickback, kickback_summary),
    ("delay_sweep.png", lambda folder: per_corner(folder, "delay_sweep", read_delay), draw_delay, delay_summary),
    ("noise_terms.png", lambda folder: per_corner(folder, "noise", read_noise), draw_noise, noise_summary),
    ("model_transfer.png", transfer_records, draw_transfer, transfer_summary),
)


def main(argv):
    records = argv[0] if argv else "records"
    doc = argv[1] if len(argv) > 1 else "doc"

    # Each plot is drawn on its own, so one missing record stops only its own plot.
    failed = 0
    for name, read, draw, summary in PLOTS:
        path = os.path.join(doc, name)
        try:
            data = read(records)
            draw(data, path)
        except RecordError as error:
            print(f"{path} not drawn: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"wrote {path} ({os.path.getsize(path) // 1024} kB): {summary(data)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
