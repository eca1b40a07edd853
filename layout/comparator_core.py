# comparator_core layout from the kit's PCells
import atexit
import os
import shutil
import sys
import tempfile

sys.dont_write_bytecode = True
import klayout.db as db  # noqa: E402

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(KIT, "python"))
sys.path.append(os.path.join(KIT, "python", "pycell4klayout-api", "source", "python"))
# The kit's PCell library writes its preprocessed modules under fixed names in the temporary folder and
# deletes them again, so two builds side by side (the planted faults' copies) deleted each other's, and
# one stopped on a missing /tmp/via_stack_code_pre.py. Each build takes a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="comparator_core_layout_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "psd": (14, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0),
}
TEXT = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25), "m5": (67, 25), "tm1": (126, 25)}
METALS = ["m1", "m2", "m3", "m4", "m5"]
CUTS = {"m1": "via1", "m2": "via2", "m3": "via3", "m4": "via4"}

# grid and rule figures, um
TRACK_PITCH = 0.48
TRACK_WIDTH = 0.26
DEVICE_GAP = 0.3
RAIL_P = 0.36
RAIL_N = 0.6
ACTIV_ABOVE_RAIL = 0.6
SHIELD_TAP = {"n": 2.8, "p": 17.1}


def um(value):
    return "%gu" % value


class Canvas:
    """A top cell in um with PCells, boxes, wires, via stacks and labels."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.pcells = {}

    def layer(self, key):
        return self.layout.layer(*LAYERS[key])

    def box(self, key, x1, y1, x2, y2):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layer(key)).insert(box)

    def hwire(self, key, y, x1, x2, width):
        self.box(key, min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)

    def vwire(self, key, x, y1, y2, width):
        self.box(key, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))

    def label(self, metal, x, y, text):
        layer = self.layout.layer(*TEXT[metal])
        self.top.shapes(layer).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def pcell(self, kind, params, x, y):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(kind, "SG13_dev", dict(params))
        cell = self.pcells[key]
        trans = db.DTrans(db.DVector(x, y))
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return cell, trans

    def boxes(self, cell, trans, key):
        region = db.Region(cell.begin_shapes_rec(self.layer(key))).merged()
        found = [trans * polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each()]
        return sorted(found, key=lambda b: (b.left, b.bottom))

    def via(self, lower, upper, x, y, flat=(), bare=()):
        """Via stack from one metal up to another at x, y, with a landing on every metal.

        Landings stand upright unless their metal is in flat; metals in bare get none, because a
        wire drawn by the caller already encloses the cut."""
        start, stop = METALS.index(lower), METALS.index(upper)
        for index in range(start, stop):
            cut = CUTS[METALS[index]]
            self.box(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for index in range(start, stop + 1):
            metal = METALS[index]
            if metal in bare:
                continue
            width, height = (0.23, 0.41) if metal == "m1" else (0.26, 0.56)
            if metal in flat:
                width, height = height, width
            self.box(metal, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def write(self, path):
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        self.layout.write(path)


class Mos:
    """One single-finger PCell transistor with its gate pad and source and drain terminals."""

    def __init__(self, canvas, name, kind, w, l, drain, gate, source, x, y, flip=False):
        self.name, self.kind = name, kind
        self.tie = "left"
        self.nets = {"d": drain, "g": gate, "s": source}
        cell, trans = canvas.pcell(kind, {"w": um(w), "l": um(l), "ng": 1}, x, y)
        activ = canvas.boxes(cell, trans, "activ")[0]
        strips = canvas.boxes(cell, trans, "m1")
        poly = canvas.boxes(cell, trans, "gatpoly")[0]
        self.left, self.right = activ.left, activ.right
        self.top = activ.top
        self.strip_top = strips[0].top
        self.strip_bottom = strips[0].bottom
        self.xs = {"s": strips[0].center().x, "d": strips[1].center().x}
        if flip:
            self.xs = {"s": strips[1].center().x, "d": strips[0].center().x}
        self.xs["g"] = poly.center().x

        # gate pad above the channel
        pad_width = max(0.3, l)
        xg = self.xs["g"]
        canvas.box("gatpoly", poly.left, poly.top, poly.right, self.top + 0.2)
        canvas.box("gatpoly", xg - pad_width / 2, self.top + 0.2, xg + pad_width / 2, self.top + 0.5)
        canvas.box("cont", xg - 0.08, self.top + 0.27, xg + 0.08, self.top + 0.43)
        canvas.box("m1", xg - 0.155, self.top + 0.195, xg + 0.155, self.top + 0.505)
        self.gate_y = self.top + 0.35

    def via_y(self):
        return self.strip_top - 0.205


class Band:
    """A row of devices over supply rails, with a routing channel of M2 tracks above.

    The vss rail runs from the left spine under the n group, the vdda rail from the p group to
    the right spine."""

    def __init__(self, canvas, y, groups, width, gap=DEVICE_GAP):
        # groups: (x_start, polarity, [device rows or None for a wider gap])
        self.canvas = canvas
        self.y = y
        self.width = width
        self.devices = {}
        activ_y = y + RAIL_N + ACTIV_ABOVE_RAIL
        spans = []
        for x_start, polarity, specs in groups:
            x = x_start
            first = None
            for spec in specs:
                if spec is None:
                    x += 0.5
                    continue
                name, w, l, drain, gate, source = spec[:6]
                flip = len(spec) > 6 and spec[6]
                kind = "nmos" if polarity == "n" else "pmos"
                mos = Mos(canvas, name, kind, w, l, drain, gate, source, x, activ_y, flip)
                mos.polarity = polarity
                mos.tie = spec[7] if len(spec) > 7 else "left"
                self.devices[name] = mos
                first = mos.left if first is None else first
                x = mos.right + gap
            spans.append((polarity, first, x - gap))
        for polarity in ("n", "p"):
            mine = [(first, last) for kind, first, last in spans if kind == polarity]
            if mine:
                self.rail(polarity, min(f for f, _ in mine), max(last for _, last in mine))
        tops = [mos.top for mos in self.devices.values()]
        self.channel_base = max(tops) + 0.505 + 0.42
        self.levels = 0
        self.tracks = {}
        self.symmetric = False

    def rail(self, polarity, x1, x2):
        canvas = self.canvas
        members = [mos for mos in self.devices.values() if x1 - 0.01 <= mos.left <= x2]
        if polarity == "n":
            rail_y = self.y + RAIL_N - RAIL_P
            canvas.pcell("ptap1", {"w": um(round(x2 - x1, 2)), "l": um(RAIL_P)}, x1, rail_y)
            alone = all(mos.polarity == "n" for mos in self.devices.values())
            canvas.box("m1", 0, rail_y, self.width - 0.6 if alone else x2, rail_y + RAIL_P)
            net = "vss"
        else:
            rail_y = self.y
            own = {WELLS.get(mos.name) for mos in members} - {None}
            # a well on a net of its own stops short of the vdda spine
            end = self.width - SPINE - 0.3 if own else self.width
            position = x1
            while position + 1.0 <= min(end, self.width - 0.4):
                canvas.pcell("ntap1", {"w": "1u", "l": um(RAIL_N)}, position, rail_y)
                position += 3.0
            alone = all(mos.polarity == "p" for mos in self.devices.values())
            canvas.box("m1", 0.6 if alone else x1, rail_y, end, rail_y + RAIL_N)
            top = max(mos.top for mos in members)
            # a row of pmos alone gets a well over the whole width, so both halves of a
            # mirrored row sit equally far from its edges
            canvas.box("nwell", 0 if alone else x1 - 0.4, rail_y - 0.24, self.width, top + 0.31)
            net = own.pop() if own else "vdda"
        for mos in members:
            for terminal in ("s", "d"):
                if mos.nets[terminal] == net:
                    canvas.vwire("m1", mos.xs[terminal], self.y + RAIL_N - 0.05, mos.strip_bottom + 0.1, 0.16)
            if polarity == "n" and mos.nets["g"] == "vss":
                # dummy gate tied down beside the device
                side = -1 if mos.tie == "left" else 1
                edge = mos.left if side < 0 else mos.right
                x_tie = edge + side * 0.4
                canvas.hwire("m1", mos.gate_y, mos.xs["g"], x_tie, 0.2)
                canvas.vwire("m1", x_tie, self.y + RAIL_N - 0.05, mos.gate_y + 0.1, 0.16)

    def track_y(self, level):
        return self.channel_base + level * TRACK_PITCH

    def connect(self, net, level, extra_x=(), only=None, mirrored=False, reach=None):
        """One M2 track at a level of this band's channel, reaching every terminal of net in the band.

        A mirrored track spans the mirror image of its extent too, so that columns on both sides
        of the axis cross it alike."""
        canvas = self.canvas
        y = self.track_y(level)
        # stubs may run on past their track to the height of a partner's track
        top = self.track_y(max(level, reach or level))
        self.levels = max(self.levels, level + 1)
        xs = list(extra_x)
        for mos in self.devices.values():
            if only is not None and mos.name not in only:
                continue
            for terminal, terminal_net in mos.nets.items():
                if terminal_net != net:
                    continue
                x = mos.xs[terminal]
                if terminal == "g":
                    canvas.vwire("m1", x, mos.gate_y, top + (0.205 if top > y else 0), 0.16)
                    canvas.via("m1", "m2", x, y, flat=("m2",))
                else:
                    vy = mos.via_y()
                    canvas.via("m1", "m3", x, vy)
                    canvas.vwire("m3", x, vy, top + 0.145, 0.2)
                    canvas.via("m2", "m3", x, y, flat=("m2",), bare=("m3",))
                xs.append(x)
        if not xs:
            raise ValueError("net %s has no terminal in this band" % net)
        if mirrored:
            xs += [mirror(min(xs)), mirror(max(xs))]
        canvas.hwire("m2", y, min(xs) - 0.3, max(xs) + 0.3, TRACK_WIDTH)
        self.tracks[net] = (min(xs) - 0.3, y)
        return y

    def shield(self, level, polarity="n", ring_x=None):
        """A supply track over the whole row, tapped from the rail or from the substrate ring."""
        members = [mos for mos in self.devices.values()]
        x1 = min(mos.left for mos in members) - 0.8
        x2 = max(mos.right for mos in members) + 0.8
        y = self.track_y(level)
        if ring_x is not None:
            for x in ring_x:
                self.canvas.via("m1", "m2", x, y, flat=("m2",))
            x1, x2 = min(x1, *ring_x) - 0.3, max(x2, *ring_x) + 0.3
        else:
            alone = all(mos.polarity == polarity for mos in self.devices.values())
            taps = [SHIELD_TAP[polarity]]
            if self.symmetric and alone:
                taps.append(mirror(SHIELD_TAP[polarity]))
            for x in taps:
                self.rail_tap(x, level, polarity)
                x1, x2 = min(x1, x - 0.3), max(x2, x + 0.3)
        self.levels = max(self.levels, level + 1)
        # mirrored extent, so both halves of a differential pair see the same shield
        x1 = min(x1, mirror(x2))
        self.canvas.hwire("m2", y, x1, mirror(x1), TRACK_WIDTH)

    def rail_tap(self, x, level, polarity="n"):
        """A supply rail brought up to a track at x, outside the devices."""
        canvas = self.canvas
        y = self.track_y(level)
        if polarity == "n":
            rail_y = self.y + RAIL_N - RAIL_P / 2
        else:
            rail_y = self.y + RAIL_N / 2
        canvas.via("m1", "m3", x, rail_y, flat=("m1",))
        canvas.vwire("m3", x, rail_y, y + 0.145, 0.2)
        canvas.via("m2", "m3", x, y, flat=("m2",), bare=("m3",))
        return x

    def top(self):
        return self.channel_base + max(self.levels - 1, 0) * TRACK_PITCH + 0.45


def trunk(canvas, x, points, ends=(), stops=(), metal="m4"):
    """A vertical trunk at x joining M2 tracks through via stacks, and Metal5 at its ends."""
    for y in points:
        canvas.via("m2", metal, x, y, flat=("m2",), bare=(metal,))
    for y in ends:
        canvas.via(metal, "m5", x, y, bare=(metal, "m5"))
    ys = sorted(list(points) + list(ends) + list(stops))
    canvas.vwire(metal, x, ys[0] - 0.2, ys[-1] + 0.2, 0.24)


def mim(canvas, w, l, x, y, exit_side, exit_x):
    """A cap_cmim with its MIM at x, y; the top plate leaves on TopMetal1 to a Metal5 island.

    Returns the island's centre, where a via stack takes the top plate down."""
    canvas.pcell("cmim", {"w": um(w), "l": um(l)}, x, y)
    # TopMetal1 of the plate sits 0.5 inside the MIM; the stub reaches a TopVia1 on an island
    # outside the bottom plate, which itself is 0.6 outside the MIM
    if exit_side == "down":
        edge = y
        via_y = edge - 0.86 - 0.31
        canvas.box("tm1", exit_x - 0.82, via_y - 0.63, exit_x + 0.82, edge + 1.0)
    else:
        edge = y + l
        via_y = edge + 0.86 + 0.31
        canvas.box("tm1", exit_x - 0.82, edge - 1.0, exit_x + 0.82, via_y + 0.63)
    canvas.box("topvia1", exit_x - 0.21, via_y - 0.21, exit_x + 0.21, via_y + 0.21)
    canvas.box("m5", exit_x - 0.31, via_y - 0.31, exit_x + 0.31, via_y + 0.31)
    return exit_x, via_y


# device table: polarity, w, l, drain, gate, source (bulk on vss or vdda unless in WELLS)
DEVICES = {
    # SR latch
    "Mset": ("n", 0.6, 0.13, "outb", "bufp", "vss"),
    "Mreset": ("n", 0.6, 0.13, "out", "bufn", "vss"),
    "Ms1p": ("p", 0.3, 0.13, "out", "outb", "vdda"),
    "Ms1n": ("n", 0.15, 0.13, "out", "outb", "vss"),
    "Ms2p": ("p", 0.3, 0.13, "outb", "out", "vdda"),
    "Ms2n": ("n", 0.15, 0.13, "outb", "out", "vss"),
    # output buffers
    "Mu1n": ("n", 0.3, 0.13, "bufp", "latp", "vss"),
    "Mu1p": ("p", 0.15, 0.2, "bufp", "latp", "vdda"),
    "Mu2n": ("n", 0.3, 0.13, "bufn", "latn", "vss"),
    "Mu2p": ("p", 0.15, 0.2, "bufn", "latn", "vdda"),
    # sense amplifier
    "Mtail": ("n", 1.5, 0.13, "tail", "clki", "vss"),
    "Mrest": ("n", 0.15, 0.13, "tail", "clkb", "vss"),
    "M1": ("n", 3.2, 0.4, "dp", "inp", "tail"),
    "M2": ("n", 3.2, 0.4, "dn", "inn", "tail"),
    "Msp": ("n", 1.2, 0.4, "sp", "iso", "dp"),
    "Msn": ("n", 1.2, 0.4, "sn", "iso", "dn"),
    "Mlnp": ("n", 2.0, 0.13, "latp", "latn", "sp"),
    "Mlnn": ("n", 2.0, 0.13, "latn", "latp", "sn"),
    "Mlpp": ("p", 1.0, 0.13, "latp", "latn", "vdda"),
    "Mlpn": ("p", 1.0, 0.13, "latn", "latp", "vdda"),
    "Mrp": ("p", 0.3, 0.13, "latp", "clki", "vdda"),
    "Mrn": ("p", 0.3, 0.13, "latn", "clki", "vdda"),
    "Mdl": ("n", 0.4, 0.4, "vss", "vss", "vss"),
    "Mdr": ("n", 0.4, 0.4, "vss", "vss", "vss"),
    "Mdl2": ("n", 0.4, 0.4, "vss", "vss", "vss"),
    "Mdr2": ("n", 0.4, 0.4, "vss", "vss", "vss"),
    # clock buffer and isolation driver
    "Mb1n": ("n", 0.3, 0.13, "clkb", "clk", "vss"),
    "Mb1p": ("p", 0.6, 0.13, "clkb", "clk", "vdda"),
    "Mb2n": ("n", 0.5, 0.13, "clki", "clkb", "vss"),
    "Mb2p": ("p", 1.0, 0.13, "clki", "clkb", "vdda"),
    "Mip": ("p", 0.3, 0.13, "iso", "clkb", "ivcm"),
    "Min": ("n", 0.15, 1.3, "iso", "clkb", "vss"),
    # clamps and the clamp gate pump
    "Mcn": ("n", 0.15, 0.13, "clampb", "clamp", "vss"),
    "Mcp": ("p", 0.3, 0.13, "clampb", "clamp", "vdda"),
    "Mdn": ("n", 1.0, 0.13, "clampd", "clampb", "vss"),
    "Mdp": ("p", 2.0, 0.13, "clampd", "clampb", "vdda"),
    "Mkpn": ("n", 0.3, 0.4, "inp", "kgate", "vcm"),
    "Mknn": ("n", 0.3, 0.4, "inn", "kgate", "vcm"),
    "Mkup": ("p", 0.3, 0.13, "kup", "clampb", "vdda"),
    "Mkser": ("p", 0.3, 0.13, "kgate", "vss", "kup"),
    "Mpa": ("p", 0.3, 0.13, "pump", "vss", "vss"),
    "Mpb": ("p", 0.3, 0.13, "kgate", "pump", "pump"),
    # vcm replica and isolation gate level
    "Mlevel": ("n", 0.6, 0.13, "ivcm", "ivcm", "vcm"),
}
# pmos whose well sits on a net other than vdda
WELLS = {"Mip": "ivcm"}
REPLICA = 4
REPLICA_SIZE = (0.4, 0.4)
for index in range(1, REPLICA + 1):
    DEVICES["Mr%d" % index] = ("n", REPLICA_SIZE[0], REPLICA_SIZE[1],
                               "vcm" if index == 1 else "r%d" % (index - 1), "vcm",
                               "vss" if index == REPLICA else "r%d" % index)

# MIM units: top plate, bottom plate, w, l
CAPS = {
    "Ccol": ("inp", "col", 8.6, 38.8),
    "Cramp": ("inp", "ramp", 8.6, 38.8),
    "Cref1": ("inn", "vss", 8.6, 38.8),
    "Cref2": ("inn", "vss", 8.6, 38.8),
    "Cvcm": ("vcm", "vss", 4.0, 4.0),
    "Chold": ("ivcm", "vss", 6.3, 6.3),
    "Ckick": ("kgate", "clampd", 4.0, 4.0),
    "Cpump": ("pump", "clki", 3.0, 3.0),
    "Coutp": ("latp", "vss", 2.6, 6.0),
    "Coutn": ("latn", "vss", 2.6, 6.0),
}
# the input pair is drawn as two fingers a device, interdigitated between dummies
FINGERS = {"M1": 8, "M2": 8, "Mtail": 2, "Mdp": 2}

WIDTH = 19.81
SPINE = 0.4
DEVICE_LEFT = 3.2
AXIS = WIDTH / 2
# M5.e: Metal5 lines wider than 0.39 um over a parallel run of more than 1 um stand 0.24 um
# apart; the coupling units' bottom plates are 9.8 um wide and 40 um long side by side
PLATE_GAP = 0.25


# Metal4 trunk columns, each named pair mirrored about the input pair's axis
def mirror(x):
    return round(2 * AXIS - x, 3)


# the latch nodes land between the isolation devices and the latch, dp and dn on the
# isolation devices' sources, and tail on the reset device's drain
LATCH_ROW = ["Msp", None, "Mlnp", "Mtail:0", "Mrest", ("Mtail:1", True), ("Mlnn", True), None,
             ("Msn", True)]
# two rows of eight fingers, each half of the pair on one side of a row and on the other side
# of the next, so its drains gather on one short track a row; neighbouring fingers of a half
# face each other with their drains, and the two halves meet only at tail sources
PAIR_ROWS = [
    [("Mdl", False, "left"), None, None, "M1:0", ("M1:1", True), "M1:2", ("M1:3", True),
     "M2:0", ("M2:1", True), "M2:2", ("M2:3", True), None, None, ("Mdr", False, "right")],
    [("Mdl2", False, "left"), None, None, "M2:4", ("M2:5", True), "M2:6", ("M2:7", True),
     "M1:4", ("M1:5", True), "M1:6", ("M1:7", True), None, None, ("Mdr2", False, "right")],
]
PAIR_TAIL = ["M2:0", "M1:4"]
# Metal5 bridges over the upper pair row take each drain net across to its half of that row;
# heights above the row's base, the lower one clear of the gate level capacitor's plate
BRIDGE_Y = {"dp": 1.75, "dn": 3.95}


def row_width(entries):
    total = 0
    for entry in entries:
        if entry is None:
            total += 0.5
            continue
        spec = item(*entry) if isinstance(entry, tuple) else item(entry)
        polarity = DEVICES[spec[0].partition(":")[0]][0]
        total += activ_width(polarity, spec[1], spec[2]) + DEVICE_GAP
    return total - DEVICE_GAP


def latch_columns():
    left = AXIS - row_width(LATCH_ROW) / 2
    isolation = activ_width("n", DEVICES["Msp"][1], DEVICES["Msp"][2])
    latp = left + isolation + DEVICE_GAP / 2 + 0.25
    # dp rises straight from the isolation device's source strip, clear of the vcm column
    dp = left + 0.15
    reset = activ_width("n", DEVICES["Mrest"][1], DEVICES["Mrest"][2])
    return round(latp, 3), round(dp, 3), round(AXIS + reset / 2 - 0.15, 3)


TRUNK_X = {
    "inp": 1.7, "inn": 2.3,
    "bufp": 4.3, "bufn": mirror(4.3),
    "clkb": 19.0, "clki": 19.5,
    "vcm": mirror(16.35), "clampb": 6.6, "clampd": 7.2, "kgate": 7.8, "pump": 8.4,
}
# Mirror images of the clock and vcm columns beside the latch and pair, joined to their nets
# but otherwise idle, so that both halves see the same neighbours. The vcm twin lands on the
# level diode's source.
TWINS = {"clki": 1.0, "vcm": 16.35}
TWIN_BANDS = {"clki": ("latchp", "latchn"), "vcm": ("latchn", "replica")}


def item(name, flip=False, tie="left"):
    base, _, finger = name.partition(":")
    polarity, w, l, drain, gate, source = DEVICES[base]
    if finger:
        w = round(w / FINGERS[base], 3)
    return (name, w, l, drain, gate, source, flip, tie)


_widths = {}


def activ_width(polarity, w, l):
    key = (polarity, w, l)
    if key not in _widths:
        layout = db.Layout()
        cell = layout.create_cell("nmos" if polarity == "n" else "pmos", "SG13_dev",
                                  {"w": um(w), "l": um(l), "ng": 1})
        region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["activ"])))
        _widths[key] = region.bbox().width() * layout.dbu
    return _widths[key]


def centred(entries):
    """A group laid mirror-symmetric about the axis, given left to right."""
    return group(AXIS - row_width(entries) / 2, entries)


def group(x, entries):
    specs = []
    polarity = None
    for entry in entries:
        if entry is None:
            specs.append(None)
            continue
        spec = item(*entry) if isinstance(entry, tuple) else item(entry)
        polarity = polarity or DEVICES[spec[0].partition(":")[0]][0]
        specs.append(spec)
    return (x, polarity, specs)


def place_columns():
    latp, dp, tail = latch_columns()
    TRUNK_X.update({"latp": latp, "latn": mirror(latp), "dp": dp, "dn": mirror(dp), "tail": tail})


class Core:
    def __init__(self):
        self.canvas = Canvas("comparator_core")
        self.y = 0.0
        self.trunk_points = {}
        self.trunk_ends = {}
        self.trunk_stops = {}
        self.labelled = set()
        self.twin_points = {}
        self.bands = {}

    def band(self, name, groups, gap=DEVICE_GAP):
        band = Band(self.canvas, self.y, groups, WIDTH, gap)
        band.name = name
        self.bands[name] = band
        return band

    def route(self, band, net, level, extra_x=(), only=None, split=False, column=True, reach=None):
        # split: a net drawn with its mirror partner, so its track keeps its own extent
        extra = list(extra_x)
        if net in TRUNK_X and column:
            extra.append(TRUNK_X[net])
        twin = net in TWINS and band.name in TWIN_BANDS[net]
        if twin:
            extra.append(TWINS[net])
        y = band.connect(net, level, extra, only, band.symmetric and not split, reach)
        if net not in self.labelled:
            # every net carries its schematic name, so probes of the extracted core resolve
            label(band, net)
            self.labelled.add(net)
        if net in TRUNK_X and column:
            self.trunk_points.setdefault(net, []).append(y)
        if twin:
            self.twin_points.setdefault(net, []).append(y)
        return y

    def close(self, band, gap=0.0):
        self.y = band.top() + gap

    def end(self, net, y):
        self.trunk_ends.setdefault(net, []).append(y)

    def trunks(self):
        for net in sorted(set(self.trunk_points) | set(self.trunk_ends) | set(self.trunk_stops)):
            points = self.trunk_points.get(net, [])
            ends = self.trunk_ends.get(net, [])
            stops = self.trunk_stops.get(net, [])
            if len(points) + len(ends) + len(stops) > 1:
                trunk(self.canvas, TRUNK_X[net], points, ends, stops)
        for net, points in self.twin_points.items():
            top = self.bands[TWIN_BANDS[net][-1]].top()
            trunk(self.canvas, TWINS[net], points, stops=[top])


def build():
    place_columns()
    core = Core()
    canvas = core.canvas

    # SR latch
    band = core.band("sr", [
        group(4.0, ["Mreset", "Ms1n", ("Ms2n", True), ("Mset", True)]),
        group(10.2, ["Ms1p", "Ms2p"]),
    ])
    core.route(band, "out", 1)
    core.route(band, "outb", 2)
    core.route(band, "bufp", 3)
    core.route(band, "bufn", 4)
    core.close(band)

    # output inverters, p and n rows each mirrored about the axis
    for name, entries, polarity in (
            ("bufp", [("Mu1p", True), "Mu2p"], "p"),
            ("bufn", [("Mu1n", True), "Mu2n"], "n")):
        band = core.band(name, [centred(entries)])
        band.symmetric = True
        band.shield(0, polarity)
        core.route(band, "latp", 1, split=True, reach=2)
        core.route(band, "latn", 2, split=True)
        band.shield(3, polarity)
        # a free track between each inverter's input and output, whose coupling counts twice
        core.route(band, "bufp", 4, split=True)
        core.route(band, "bufn", 4, split=True)
        core.close(band)

    # latch pull-ups and output reset mirrored about the axis
    band = core.band("latchp", [centred(["Mrp", "Mlpp", ("Mlpn", True), ("Mrn", True)])])
    band.symmetric = True
    band.shield(0, "p")
    core.route(band, "latp", 1, split=True, reach=2)
    core.route(band, "latn", 2, split=True)
    band.shield(3, "p")
    core.route(band, "clki", 4)
    core.close(band)

    # latch, isolation devices and tail mirrored about the axis; the isolation driver's PMOS sits
    # apart at the row's right end and its long NMOS at the left, so that iso and ivcm pass near
    # neither latch node, and iso takes the lowest track to keep its charge, drawn from ivcm every
    # cycle, small
    band = core.band("latchn", [centred(LATCH_ROW), group(3.0, ["Min"]),
                                group(16.2, ["Mlevel"]), group(17.75, [("Mip", True)])])
    band.symmetric = True
    # iso keeps to its own extent and has no shield beside it: its wiring slows the rise of
    # both isolation gates from the ivcm level
    idle = mirror(band.devices["Min"].xs["d"])
    core.route(band, "iso", 0, split=True, extra_x=[idle])
    core.route(band, "sp", 2, split=True)
    core.route(band, "sn", 2, split=True)
    core.route(band, "dp", 3, split=True)
    core.route(band, "dn", 3, split=True)
    band.shield(4)
    core.route(band, "latp", 5, split=True, reach=6)
    core.route(band, "latn", 6, split=True)
    band.shield(7)
    core.route(band, "tail", 8)
    band.shield(9)
    core.route(band, "clki", 10)
    band.shield(11)
    core.route(band, "clkb", 12)
    band.shield(13)
    core.route(band, "vcm", 14)
    band.shield(15)
    core.route(band, "ivcm", 16, split=True, extra_x=[AXIS - 1.0])
    # an idle mirror image of the driver's iso stub, hanging from the iso track
    driver = band.devices["Min"]
    x = mirror(driver.xs["d"])
    y = band.tracks["iso"][1]
    canvas.vwire("m3", x, driver.via_y() - 0.28, y + 0.145, 0.2)
    canvas.via("m2", "m3", x, y, flat=("m2",), bare=("m3",))
    core.close(band, 0.3)

    # input pair in two cross-coupled rows between dummies, each inside a substrate ring;
    # dp and dn run the same length
    for number, row in enumerate(PAIR_ROWS):
        inner = row_width(row)
        start = AXIS - inner / 2
        band = core.band("pair%d" % number, [group(start, row)])
        band.symmetric = True
        ring_x = (start - 0.7 - RAIL_P / 2, start + inner + 0.7 + RAIL_P / 2)
        band.shield(0, ring_x=ring_x)
        core.route(band, "dp", 1, split=True, column=False)
        core.route(band, "dn", 1, split=True, column=False)
        band.shield(2, ring_x=ring_x)
        core.route(band, "inp", 3, reach=4)
        core.route(band, "inn", 4)
        band.shield(5, ring_x=ring_x)
        if number == 0:
            tap_drains(core, band)
        else:
            bridge(core, band)
        # tail reaches its column through an inner source stub, which sits 15 nm off the column
        y = core.route(band, "tail", 6, column=False)
        x = TRUNK_X["tail"]
        canvas.box("m3", x - 0.15, y - 0.2, band.devices[PAIR_TAIL[number]].xs["s"] + 0.15, y + 0.2)
        canvas.via("m3", "m4", x, y, bare=("m3", "m4"))
        core.trunk_stops.setdefault("tail", []).append(y)
        ring(canvas, band, start - 0.7, start + inner + 0.7)
        core.close(band, 1.2)

    build_replica(core)

    # clamps on the inputs and the clamp gate pull-up
    band = core.band("clamps", [
        centred(["Mkpn", ("Mknn", True)]),
        group(13.9, ["Mkup", "Mkser"]),
    ])
    band.shield(0)
    core.route(band, "inp", 1, reach=2)
    core.route(band, "inn", 2)
    band.shield(3)
    core.route(band, "vss", 3)
    core.route(band, "vcm", 4)
    core.route(band, "kgate", 5)
    core.route(band, "kup", 6)
    core.route(band, "clampb", 7)
    core.close(band)

    # clamp drivers and the clamp gate pump
    band = core.band("control", [group(4.2, ["Mcn", "Mdn"]),
                                 group(9.2, ["Mcp", "Mdp:0", "Mdp:1", "Mpb", "Mpa"])])
    band.shield(0)
    core.route(band, "vss", 0)
    core.route(band, "clamp", 1)
    core.route(band, "clampb", 2)
    core.route(band, "clampd", 3)
    core.route(band, "kgate", 4)
    core.route(band, "pump", 5)
    core.close(band)

    # clock buffer
    band = core.band("clock", [
        group(DEVICE_LEFT + 2.0, ["Mb1n", "Mb2n"]),
        group(11.0, ["Mb1p", "Mb2p"]),
    ])
    core.route(band, "clk", 0)
    core.route(band, "clkb", 1)
    band.shield(2)
    core.route(band, "clki", 3)
    core.close(band)

    circuit_top = core.y
    build_caps(core)
    core.trunks()

    # supply spines; vss continues up beside the capacitors
    canvas.box("m1", 0, 0, SPINE, core.y)
    canvas.box("m1", WIDTH - SPINE, 0, WIDTH, circuit_top)
    canvas.label("m1", SPINE / 2, 1.0, "vss")
    canvas.label("m1", WIDTH - SPINE / 2, 1.0, "vdda")
    return core


def build_caps(core):
    canvas = core.canvas

    # output capacitors over the latch rows, mirrored, their vss plates shielding the latch
    y = core.bands["latchp"].y + 1.5
    w, l = CAPS["Coutp"][2], CAPS["Coutp"][3]
    for net in ("latp", "latn"):
        x = TRUNK_X[net]
        x_island, y_island = mim(canvas, w, l, x - w / 2, y, "down", x)
        core.end(net, y_island)
    canvas.box("m5", 0.1, y + 1.0, TRUNK_X["latn"] + w / 2 + 0.6, y + 1.6)
    bar = y + 1.0

    # the gate level capacitor straddles the axis above the latch, its island on a short
    # column from the ivcm track, so that ivcm stays within the latch row
    band = core.bands["latchn"]
    cap = CAPS["Chold"]
    y = band.top() + 1.5
    x = AXIS - 1.0
    x_island, y_island = mim(canvas, cap[2], cap[3], AXIS - cap[2] / 2, y, "down", x)
    y_track = band.tracks["ivcm"][1]
    canvas.via("m2", "m4", x, y_track, flat=("m2",), bare=("m4",))
    canvas.vwire("m4", x, y_track - 0.2, y_island + 0.2, 0.24)
    canvas.via("m4", "m5", x, y_island, bare=("m4", "m5"))
    canvas.box("m5", 0.1, y + 1.0, WIDTH - 0.1, y + 1.6)

    # vcm, kick and gate level capacitors above the clock buffer
    y = core.y + 1.5
    cap = CAPS["Cvcm"]
    x_island, y_island = mim(canvas, cap[2], cap[3], 0.7, y, "down", TRUNK_X["vcm"])
    core.end("vcm", y_island)
    cap = CAPS["Ckick"]
    x_island, y_island = mim(canvas, cap[2], cap[3], 6.2, y, "down", TRUNK_X["kgate"])
    core.end("kgate", y_island)
    core.end("clampd", y + 1.0)

    # vss plates: the spine under the vcm unit, and a Metal5 strap down the left edge to the
    # gate level and output capacitors
    canvas.via("m1", "m5", 0.25, y + 1.0)
    canvas.box("m5", 0.1, bar, 0.5, y)

    # pump capacitor in a second row; its bottom plate reaches the clock column on Metal5
    y += 7.4
    cap = CAPS["Cpump"]
    x_island, y_island = mim(canvas, cap[2], cap[3], 7.4, y, "down", TRUNK_X["pump"])
    core.end("pump", y_island)
    canvas.box("m5", 10.9, y + 0.5, 19.7, y + 1.1)
    core.end("clki", y + 0.8)
    core.y = y + cap[3]

    # coupling units in a common centroid: inp units on one diagonal, C_ref on the other
    lane = 4.0
    w, l = CAPS["Ccol"][2], CAPS["Ccol"][3]
    # the Metal5 bottom plates stand 0.6 outside each MIM; the two columns of plates keep
    # PLATE_GAP between them, so the right column reaches 0.04 past WIDTH
    left = 0.6
    right = left + w + 2 * 0.6 + PLATE_GAP
    bottom = core.y + 1.64 + 0.6
    lane_y = bottom + l
    top = lane_y + lane
    near, far = 2.5, w - 2.5
    units = {
        "Cref2": (left, bottom, "up", left + near),
        "Cramp": (right, bottom, "up", right + near),
        "Ccol": (left, top, "down", left + far),
        "Cref1": (right, top, "down", right + far),
    }
    islands = {}
    for name, (x, y, side, exit_x) in units.items():
        islands[name] = mim(canvas, w, l, x, y, side, exit_x)

    # top plates joined across the lane on Metal3, inn below inp
    track_inn = lane_y + 1.8
    track_inp = lane_y + 2.3
    x, y = islands["Cref2"]
    canvas.via("m3", "m5", x, y, bare=("m3", "m5"))
    canvas.vwire("m3", x, y - 0.145, track_inn + 0.145, 0.2)
    x, y = islands["Ccol"]
    canvas.via("m3", "m5", x, y, bare=("m3", "m5"))
    canvas.vwire("m3", x, track_inp - 0.145, y + 0.145, 0.2)
    for name, track in (("Cramp", track_inp), ("Cref1", track_inn)):
        x, y = islands[name]
        step = 0.145 if track > y else -0.145
        canvas.via("m4", "m5", x, y, bare=("m4", "m5"))
        canvas.vwire("m4", x, y - step, track + step, 0.24)
        canvas.via("m3", "m4", x, track, flat=("m3",), bare=("m4",))
    canvas.hwire("m3", track_inn, TRUNK_X["inn"] - 0.3, islands["Cref1"][0] + 0.3, 0.26)
    canvas.hwire("m3", track_inp, TRUNK_X["inp"] - 0.3, islands["Cramp"][0] + 0.3, 0.26)
    for net, track in (("inn", track_inn), ("inp", track_inp)):
        canvas.via("m3", "m4", TRUNK_X[net], track, flat=("m3",), bare=("m4",))
        core.trunk_stops.setdefault(net, []).append(track)

    # plates to vss and the port labels
    canvas.via("m1", "m5", 0.25, bottom + 1.0)
    group_top = top + l
    canvas.hwire("m1", group_top + 0.3, 0, WIDTH - 0.6, 0.4)
    canvas.via("m1", "m5", WIDTH - 0.8, group_top + 0.3, flat=("m1",))
    canvas.label("m5", left + w / 2, top + l / 2, "col")
    canvas.label("m5", right + w / 2, bottom + l / 2, "ramp")
    core.y = group_top + 0.6


def label(band, net):
    x, y = band.tracks[net]
    band.canvas.label("m2", x + 0.15, y, net)


def tap_drains(core, band):
    """Drain nets of the lower pair row, taken onto their columns from the nearest drain stub.

    The columns pass 55 nm beside those stubs, too close for a second Via2 on the track."""
    canvas = core.canvas
    for net in ("dp", "dn"):
        x_column = TRUNK_X[net]
        y = band.tracks[net][1]
        drains = [mos.xs["d"] for mos in band.devices.values() if mos.nets["d"] == net]
        x = min(drains, key=lambda x: abs(x - x_column))
        canvas.via("m3", "m4", x, y)
        canvas.hwire("m4", y, min(x, x_column) - 0.13, max(x, x_column) + 0.13, 0.56)
        core.trunk_stops.setdefault(net, []).append(y)


def bridge(core, band):
    """Drain nets of the upper pair row, reached from their columns over Metal5."""
    canvas = core.canvas
    for net in ("dp", "dn"):
        y = band.y + BRIDGE_Y[net]
        core.end(net, y)
        drains = [mos.xs["d"] for mos in band.devices.values() if mos.nets["d"] == net]
        # the drop lands on the drain nearest the axis, clear of the tail column
        x = min(drains, key=lambda x: abs(x - AXIS))
        trunk(canvas, x, [band.tracks[net][1]], ends=[y])
        canvas.hwire("m5", y, min(x, TRUNK_X[net]) - 0.31, max(x, TRUNK_X[net]) + 0.31, 0.62)


def build_replica(core):
    """The replica chain in one row right above the pair."""
    chain = [("Mr%d" % index, True) for index in range(1, REPLICA + 1)]
    band = core.band("replica", [centred(chain)])
    # neighbouring links alternate between two tracks, the short fingers leave no room on one
    for index in range(1, REPLICA):
        core.route(band, "r%d" % index, (index - 1) % 2)
    core.route(band, "vcm", 2)
    core.close(band)


def ring(canvas, band, x1, x2):
    """Substrate ring from the band's rail up around its channel."""
    bottom = band.y + RAIL_N
    top = band.top() + 0.2
    for x in (x1 - RAIL_P, x2):
        canvas.pcell("ptap1", {"w": um(RAIL_P), "l": um(round(top - bottom, 2))}, x, bottom)
        canvas.box("m1", x, bottom - 0.1, x + RAIL_P, top)
    canvas.pcell("ptap1", {"w": um(round(x2 - x1 + 2 * RAIL_P, 2)), "l": um(RAIL_P)}, x1 - RAIL_P, top)
    canvas.box("m1", x1 - RAIL_P, top, x2 + RAIL_P, top + RAIL_P)
    canvas.box("m1", 0, bottom - RAIL_P, x2 + RAIL_P, bottom)


def picture(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(os.path.join(KIT, "tech", "sg13g2.lyp"))
    view.max_hier()
    box = view.cellview(0).cell.dbbox()
    view.zoom_box(box.enlarged(0.5, 0.5))
    height = 1200
    view.save_image(png, int(height * box.width() / box.height()) + 20, height)


if __name__ == "__main__":
    if sys.argv[1] == "--png":
        picture(sys.argv[3], sys.argv[2])
    else:
        build().canvas.write(sys.argv[1])
