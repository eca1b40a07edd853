"""Terminal voltages of every MOS device against its family's rating."""

from collections import namedtuple

from tyrslope.measure import MeasureError

FAMILIES = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
GROUPS = ("lv", "hv")
PAIRS = ("gate_source", "gate_drain", "gate_channel", "drain_source")

# Kit cells that hold no MOS channel, expanded no further
PASSIVES = {"cap_cmim", "cap_rfcmim", "cparasitic", "rsil", "rppd", "rhigh", "dantenna", "dpantenna", "ptap1", "ntap1"}

GROUND = {"0", "gnd"}

Device = namedtuple("Device", "name drain gate source bulk family")
Peak = namedtuple("Peak", "volts device time")


def logical_lines(text):
    """Lower-case lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(" $ ")[0].split("\t$ ")[0].split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MeasureError(f"continuation with nothing to continue: {raw.strip()}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return [line.lower() for line in lines]


def tokens(line):
    """Words of a netlist line, keeping braced and bracketed expressions whole."""
    words, current, depth = [], "", 0
    for character in line:
        if character in "{(":
            depth += 1
        elif character in "})":
            depth -= 1
            if depth < 0:
                raise MeasureError(f"unbalanced brackets in: {line}")
        if character.isspace() and depth == 0:
            if current:
                words.append(current)
            current = ""
        else:
            current += character
    if depth != 0:
        raise MeasureError(f"unbalanced brackets in: {line}")
    if current:
        words.append(current)
    return [word for word in words if word != "params:"]


def nets_and_model(words):
    """Nets and the model or subcircuit name of an instance line; parameters carry '='."""
    plain = [word for word in words[1:] if "=" not in word]
    if not plain:
        raise MeasureError(f"instance with no model: {' '.join(words)}")
    return plain[:-1], plain[-1]


def definitions(netlist_text):
    """Subcircuits of a netlist: name to (ports, body lines)."""
    found, current = {}, None
    for line in logical_lines(netlist_text):
        first = line.split()[0]
        if first == ".subckt":
            words = tokens(line)
            if current is not None:
                raise MeasureError(f"subcircuit {words[1] if len(words) > 1 else ''} opens inside {current[0]}")
            if len(words) < 2:
                raise MeasureError("subcircuit with no name")
            current = (words[1], [word for word in words[2:] if "=" not in word], [])
        elif first == ".ends":
            if current is None:
                raise MeasureError(".ends with no subcircuit open")
            name, ports, body = current
            if name in found:
                raise MeasureError(f"subcircuit {name} is defined twice")
            found[name] = (ports, body)
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise MeasureError(f"subcircuit {current[0]} is never closed")
    return found


def expand(lines, nets, prefix, subcircuits, found, stack):
    for line in lines:
        words = tokens(line)
        kind = words[0][0]
        if kind not in "xm":
            continue
        nodes, model = nets_and_model(words)
        name = f"{prefix}.{words[0]}" if prefix else words[0]
        mapped = [net(node, nets, prefix) for node in nodes]
        if model in FAMILIES:
            if len(mapped) != 4:
                raise MeasureError(f"{name} has {len(mapped)} terminals, not drain, gate, source and bulk")
            found.append(Device(name, *mapped, model))
        elif kind == "m":
            raise MeasureError(f"{name} is a MOS device of unknown family {model}")
        elif model in subcircuits:
            if model in stack:
                raise MeasureError(f"subcircuit {model} instantiates itself")
            ports, body = subcircuits[model]
            if len(ports) != len(mapped):
                raise MeasureError(f"{name} connects {len(mapped)} nets to {model}, which has {len(ports)} ports")
            expand(body, dict(zip(ports, mapped)), name, subcircuits, found, stack + (model,))
        elif model not in PASSIVES:
            raise MeasureError(f"{name} instantiates {model}, which is neither defined nor a known kit cell")


def net(node, nets, prefix):
    if node in GROUND:
        return "0"
    if node in nets:
        return nets[node]
    return f"{prefix}.{node}" if prefix else node


def devices(netlist_text, top_lines):
    """Every MOS device under the deck's own instance lines, with its flattened nets and family."""
    subcircuits = definitions(netlist_text)
    found = []
    expand(logical_lines("\n".join(top_lines)), {}, "", subcircuits, found, ())
    if not found:
        raise MeasureError("the deck holds no MOS device")
    return found


def nodes(device_list):
    """Nets to save so that stress() can judge these devices."""
    return sorted({node for device in device_list for node in device[1:5] if node != "0"})


def stress(table, device_list):
    """Largest magnitude of each terminal pair per family, with the device and instant of each."""
    times = table.get("time")
    if not times:
        raise MeasureError("the waveform table has no time column")
    columns = {name.lower(): values for name, values in table.items()}

    def waveform(node):
        if node == "0":
            return None
        values = columns.get(f"v({node})")
        if values is None:
            raise MeasureError(f"the waveform table holds no v({node})")
        return values

    worst = {}
    for device in device_list:
        drain, gate, source, bulk = (waveform(node) for node in device[1:5])
        # The gate sees its bulk only in accumulation (an nmos gate below its bulk, a pmos gate above its
        # well). On the other side the channel or depletion region sits between source and drain, which
        # gate_source and gate_drain already judge.
        accumulation = -1.0 if device.family.endswith("_nmos") else 1.0
        pairs = {"gate_source": (gate, source, 0.0), "gate_drain": (gate, drain, 0.0),
                 "gate_channel": (gate, bulk, accumulation), "drain_source": (drain, source, 0.0)}
        family = worst.setdefault(device.family, {})
        for pair, (first, second, sign) in pairs.items():
            index, volts = largest_difference(first, second, len(times), sign)
            if pair not in family or volts > family[pair].volts:
                family[pair] = Peak(volts, device.name, times[index])
    return worst


def largest_difference(first, second, length, sign=0.0):
    """Largest first minus second: in magnitude for sign 0, else only where it has that sign (0 V at least)."""
    best_index, best = 0, -1.0
    for index in range(length):
        difference = (first[index] if first else 0.0) - (second[index] if second else 0.0)
        difference = abs(difference) if sign == 0.0 else max(0.0, sign * difference)
        if difference > best:
            best_index, best = index, difference
    return best_index, best


def summary(worst):
    """Gate and drain-source maxima of the lv and hv devices, each family's nmos and pmos together."""
    figures = {}
    for group in GROUPS:
        peaks = {pair: [family[pair] for name, family in worst.items() if name.startswith(f"sg13_{group}_")] for pair in PAIRS}
        if not peaks["gate_source"]:
            continue
        gate = max((peak for pair in ("gate_source", "gate_drain", "gate_channel") for peak in peaks[pair]), key=lambda peak: peak.volts)
        drain_source = max(peaks["drain_source"], key=lambda peak: peak.volts)
        figures[f"{group}_gate_max_v"] = gate
        figures[f"{group}_drain_source_max_v"] = drain_source
    return figures


def netlist_files(paths):
    """Text of the netlist files, one after another."""
    texts = []
    for path in paths:
        try:
            with open(path) as handle:
                texts.append(handle.read())
        except OSError as error:
            raise MeasureError(f"cannot read {path}: {error}") from None
    return "\n".join(texts)


def instance_lines(deck_text):
    """Top-level instance lines of a deck, outside its subcircuits and its control block."""
    lines, depth, control = [], 0, False
    for line in logical_lines(deck_text):
        first = line.split()[0]
        if first == ".control":
            control = True
        elif first == ".endc":
            control = False
        elif first == ".subckt":
            depth += 1
        elif first == ".ends":
            depth -= 1
        elif depth == 0 and not control and line[0] in "xm":
            lines.append(line)
    return lines
