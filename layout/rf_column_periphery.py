# Column periphery layout

import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

CELL = "rf_column_periphery"
OUTPUT = "build/gds/rf_column_periphery.gds"

WIDTH = 3.0
TRACK = {"bla": 0.25, "bla_n": 0.75, "vss": 1.25, "blb": 1.75, "blb_n": 2.25, "vdd": 2.75}
SUPPLY = {"vdd_wd": 0.25, "vdd_sa": 0.75, "vss": 1.25, "vdd": 2.75}
CHANNEL = 0.52

LAYER = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "psd": (14, 0), "nwell": (31, 0),
    "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell(CELL)


def snap(value):
    return round(value / 0.005) * 0.005


def box(name, x0, y0, x1, y1):
    x0, y0, x1, y1 = snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))
    top.shapes(layout.layer(*LAYER[name])).insert(db.DBox(x0, y0, x1, y1))


def wire(name, x0, y0, x1, y1, width=0.2):
    """Straight wire of a given width between two points on one line."""
    half = width / 2
    if y0 == y1:
        box(name, min(x0, x1) - half * 0, y0 - half, max(x0, x1), y0 + half)
    else:
        box(name, x0 - half, min(y0, y1), x0 + half, max(y0, y1))


def label(net, metal, x, y):
    number = int(LAYER[metal][0])
    top.shapes(layout.layer(number, 25)).insert(db.DText(net, x, y))


def patch(name, x, y, along, cut=0.19, side=0.01, cap=0.05):
    half_x = cut / 2 + (cap if along == "h" else side)
    half_y = cut / 2 + (side if along == "h" else cap)
    box(name, x - half_x, y - half_y, x + half_x, y + half_y)


def via(level, x, y, below="h", above="v"):
    """Via between metal level and the one above, with a patch on each."""
    box("via%d" % level, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    if below:
        patch("m%d" % level, x, y, below, side=0.01 if level == 1 else 0.005)
    if above:
        patch("m%d" % (level + 1), x, y, above, side=0.005)


def pad(level, x, y, size=0.38):
    """Square metal pad, large enough for the smallest-area rule."""
    box("m%d" % level, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack_via(x, y, low, high):
    """Vias from metal low up to metal high at one point, with pads between."""
    for level in range(low, high):
        via(level, x, y, below=None, above=None)
    for level in range(low + 1, high):
        pad(level, x, y)


class Device:
    """A kit MOS cell turned so that its gates run along x and its fingers stack along y."""

    def __init__(self, kind, w, l, x, y, ng):
        params = {"w": "%gu" % w, "l": "%gu" % l, "ng": ng}
        cell = layout.create_cell(kind, "SG13_dev", params)
        # transpose: the cell's x (across fingers) becomes y, its y (width) becomes x
        trans = db.DCplxTrans(1, 90, True, x, y)
        top.insert(db.DCellInstArray(cell.cell_index(), trans))

        def boxes(name):
            return [s.dbox.transformed(trans) for s in cell.shapes(layout.layer(*LAYER[name])).each() if s.is_box()]

        activ = db.DBox()
        for shape in boxes("activ"):
            activ += shape
        self.x0, self.x1, self.y0, self.y1 = activ.left, activ.right, activ.bottom, activ.top
        self.strips = sorted({round(s.center().y, 3) for s in boxes("m1")})
        poly = sorted({(round(s.bottom, 3), round(s.top, 3), round(s.left, 3), round(s.right, 3))
                       for s in boxes("poly")})
        self.gates = [(lo, hi) for lo, hi, _, _ in poly]
        self.poly_x0 = poly[0][2]
        self.poly_x1 = poly[0][3]
        self.kind = kind

    def strip(self, k):
        return self.strips[k]


def mos(kind, w, l, x, y, ng=1):
    return Device(kind, w, l, x, y, ng)


def size(kind, w, l, ng):
    """Active width and height of a turned kit MOS cell."""
    cell = layout.create_cell(kind, "SG13_dev", {"w": "%gu" % w, "l": "%gu" % l, "ng": ng})
    activ = db.DBox()
    for shape in cell.shapes(layout.layer(*LAYER["activ"])).each():
        activ += shape.dbox
    return activ.height(), activ.width()


def hang(kind, w, l, y_top, ng=1, centre=WIDTH / 2):
    """Device whose active area ends at y_top, centred on x = centre."""
    width, height = size(kind, w, l, ng)
    return Device(kind, w, l, centre - width / 2, y_top - height, ng)


def gate_exit(device, gates, side, direction, far=False, contact=True, gap=None):
    """Bring the listed gates out beside the device to a contact in the channel above or below.

    Returns the contact centre."""
    if far:
        offset = 0.38
    else:
        offset = 0.07
    if side == "r":
        bar0 = device.x1 + offset
        ends = (device.poly_x1, bar0 + 0.13)
    else:
        bar0 = device.x0 - offset - 0.13
        ends = (bar0, device.poly_x0)
    bar1 = bar0 + 0.13
    x = (bar0 + bar1) / 2
    gap = CHANNEL if gap is None else gap
    if direction == "up":
        y = device.y1 + gap / 2
    else:
        y = device.y0 - gap / 2
    low = min([device.gates[k][0] for k in gates] + [y])
    high = max([device.gates[k][1] for k in gates] + [y])
    box("poly", bar0, low, bar1, high)
    for k in gates:
        box("poly", ends[0], device.gates[k][0], ends[1], device.gates[k][1])
    if contact:
        poly_contact(x, y)
    return x, y


def gates_out(device, near, far, side, direction, gap=None):
    """Gates at the end of the device on a near bar, inner ones on a far bar, joined at one contact."""
    points = []
    if near:
        points.append(gate_exit(device, near, side, direction, contact=False, gap=gap))
    if far:
        points.append(gate_exit(device, far, side, direction, far=True, contact=False, gap=gap))
    xs = [x for x, _ in points]
    y = points[0][1]
    box("poly", min(xs) - 0.15, y - 0.15, max(xs) + 0.065, y + 0.15)
    x = points[-1][0]
    poly_contact(x, y)
    return x, y


def poly_contact(x, y):
    box("poly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box("m1", x - 0.13, y - 0.08, x + 0.13, y + 0.08)


def strip_via(device, k, x, along="h"):
    """Via1 from strip k to Metal2 at x, with Metal1 reaching x if it lies beyond the strip."""
    y = device.strip(k)
    left, right = min(x - 0.145, device.x0), max(x + 0.145, device.x1)
    if right - left < 0.6:
        left, right = (left, left + 0.6) if left < WIDTH / 2 else (right - 0.6, right)
    box("m1", left, y - 0.08, right, y + 0.08)
    via(1, x, y, below=along, above="v")


def pad_strip(device, k):
    """Metal1 beside an unrouted inner strip of a narrow stack, for the smallest-area rule."""
    y = device.strip(k)
    box("m1", device.x0 - 0.15, y - 0.08, device.x1 + 0.15, y + 0.08)


def strip_join(device, k, x):
    """Metal1 from strip k out to x."""
    y = device.strip(k)
    box("m1", min(x, device.x0), y - 0.08, max(x, device.x1), y + 0.08)


def channel_m1(x0, x1, y):
    """Metal1 along a channel, long enough for the smallest-area rule."""
    left, right = min(x0, x1) - 0.145, max(x0, x1) + 0.145
    if right - left < 0.45:
        middle = (left + right) / 2
        left, right = middle - 0.225, middle + 0.225
    box("m1", left, y - 0.105, right, y + 0.105)


# Bitline precharge and equalizer of one port
def precharge(y, port, side):
    bl, bl_n = TRACK["bl" + port], TRACK["bl" + port + "_n"]
    pull = mos("pmos", 2.0, 0.13, max(bl - 0.1, 0.31), y, ng=2)
    equal = mos("pmos", 0.5, 0.13, max(bl - 0.05, 0.31), pull.y1 + CHANNEL)

    # gates
    x, y_gate = gate_exit(pull, [0, 1], side, "up")
    x_equal, _ = gate_exit(equal, [0], side, "down", contact=False)
    box("poly", min(x, x_equal) - 0.065, y_gate - 0.065, max(x, x_equal) + 0.065, y_gate + 0.065)
    channel_m1(x, TRACK["vss"], y_gate)
    via(1, TRACK["vss"], y_gate, below="h", above=None)
    via(2, TRACK["vss"], y_gate, below=None, above="h")
    pad(2, TRACK["vss"], y_gate)
    control("pre_%s_n" % port, y_gate)

    # bitlines and supply
    strip_via(pull, 0, bl)
    strip_via(pull, 2, bl_n)
    strip_via(equal, 0, bl)
    strip_via(equal, 1, bl_n)
    strip_via(pull, 1, TRACK["vdd"])
    return pull, equal


# Sense amplifier tracks on Metal2
SA_X = {"vss3": 0.25, "bl": 0.25, "bl_n": 0.75, "sae_d": 0.66, "dout": 0.66, "sae_n": 1.07, "done": 1.07, "tail": 1.5, "en": 1.5,
        "sae": 1.93, "sl_n": 2.34, "en_n": 2.34, "sl": 2.75, "keep_n": 2.75,
        "vss1": 0.25, "vdd1": 0.25, "vss2": 0.25, "vdd2": 0.25, "vss3": 0.25}
TRANSITION = 0.72
DOUBLE = 1.0
PAIR_CENTRE = 1.4
PAIR_GAP = 0.21


class Tracks:
    """Vertical Metal2 wires of one block, each drawn over the span of its vias."""

    def __init__(self, places):
        self.places = places
        self.spans = {}

    def __getitem__(self, net):
        return self.places[net]

    def touch(self, net, y):
        low, high = self.spans.get(net, (y, y))
        self.spans[net] = (min(low, y), max(high, y))

    def strip(self, device, k, net, along="h"):
        strip_via(device, k, self.places[net], along)
        self.touch(net, device.strip(k))

    def gate(self, contact, net, along="h"):
        to_track(contact, self.places[net], along)
        self.touch(net, contact[1])

    def draw(self):
        for net, (low, high) in self.spans.items():
            track(self.places[net], low, high)


def tie_to_strip(device, k, contact):
    """Join a gate contact beside the device to strip k of the same device."""
    x, y = contact
    strip_join(device, k, x + 0.13 if x > device.x1 else x - 0.13)
    y_strip = device.strip(k)
    box("m1", x - 0.13, min(y, y_strip) - 0.08, x + 0.13, max(y, y_strip) + 0.08)


def to_track(contact, x_track, along="h"):
    """Metal1 from a gate contact along its channel to a via up to the track at x_track."""
    x, y = contact
    reach = 0.145 if along == "h" else 0.105
    left, right = min(x - 0.13, x_track - reach), max(x + 0.13, x_track + reach)
    if right - left < 0.45:
        middle = (left + right) / 2
        left, right = middle - 0.225, middle + 0.225
    box("m1", left, y - 0.105, right, y + 0.105)
    via(1, x_track, y, below=along, above="v")


def track(x, y0, y1):
    box("m2", x - 0.1, min(y0, y1) - 0.145, x + 0.1, max(y0, y1) + 0.145)


# Current-latch sense amplifier, built from the top down
def sense_amp(y_top, sae):
    t = Tracks(SA_X)
    rails = []

    # latch NMOS of the sl_n side, dummy at the top end
    latch_n_b = hang("nmos", 2.0, 0.2, y_top - CHANNEL, ng=2)
    tie_to_strip(latch_n_b, 2, gate_exit(latch_n_b, [1], "r", "up"))
    for k in (1, 2):
        t.strip(latch_n_b, k, "sl_n")
    t.gate(gate_exit(latch_n_b, [0], "r", "down", far=True), "sl")

    # input pair with its dummies, sl_n side on top
    input_b = hang("nmos", 1.2, 0.5, latch_n_b.y0 - CHANNEL, ng=2, centre=PAIR_CENTRE)
    dummy = gate_exit(input_b, [1], "r", "up")
    tie_to_strip(input_b, 2, dummy)
    tie_to_strip(input_b, 1, dummy)
    box("m1", dummy[0] - 0.13, input_b.strip(1), dummy[0] + 0.13, latch_n_b.strip(0))
    t.gate(gate_exit(input_b, [0], "l", "up", far=True), "bl_n")
    t.touch("bl_n", y_top - 1.1)
    input_a = hang("nmos", 1.2, 0.5, input_b.y0 - PAIR_GAP, ng=2, centre=PAIR_CENTRE)
    box("m1", input_a.x0, input_a.strip(2) - 0.08, input_a.x1, input_b.strip(0) + 0.08)
    middle = (input_a.strip(2) + input_b.strip(0)) / 2
    via(1, t["tail"], middle, below=None, above="v")
    t.touch("tail", middle)
    t.gate(gate_exit(input_a, [1], "l", "down", far=True), "bl")
    t.touch("bl", y_top - 0.6)

    # latch NMOS of the sl side, dummy at the bottom end
    latch_n_a = hang("nmos", 2.0, 0.2, input_a.y0 - CHANNEL, ng=2)
    dummy = gate_exit(input_a, [0], "r", "down")
    tie_to_strip(input_a, 0, dummy)
    tie_to_strip(input_a, 1, dummy)
    box("m1", dummy[0] - 0.13, latch_n_a.strip(2), dummy[0] + 0.13, input_a.strip(1))
    t.gate(gate_exit(latch_n_a, [1], "r", "up", far=True), "sl_n")
    tie_to_strip(latch_n_a, 0, gate_exit(latch_n_a, [0], "r", "down"))
    for k in (0, 1):
        t.strip(latch_n_a, k, "sl")

    # tail switch
    tail = hang("nmos", 1.0, 0.13, latch_n_a.y0 - CHANNEL)
    t.strip(tail, 1, "tail")
    t.gate(gate_exit(tail, [0], "l", "up"), "sae_d")

    # sense-enable buffer NMOS
    buffer_n = hang("nmos", 0.6, 0.13, tail.y0 - CHANNEL, ng=2)
    t.gate(gate_exit(buffer_n, [1], "r", "up"), "sae_n")
    t.gate(gate_exit(buffer_n, [0], "l", "down"), "sae")
    t.strip(buffer_n, 0, "sae_n")
    t.strip(buffer_n, 2, "sae_d")
    t.strip(buffer_n, 1, "vss1")
    t.strip(tail, 0, "vss1")

    # taps between the latch NMOS and the PMOS below
    vss_rail, vdd_rail, p_top = tap_pair(buffer_n.y0 - CHANNEL - 0.2)
    rails += [("vss", vss_rail), ("vdd_sa", vdd_rail)]
    t.touch("vss1", vss_rail)
    via(1, t["vss1"], vss_rail, below=None, above="v")
    via(1, t["vdd1"], vdd_rail, below=None, above="v")
    t.touch("vdd1", vdd_rail)

    # sense-enable buffer PMOS
    buffer_p2 = hang("pmos", 0.8, 0.13, p_top - CHANNEL)
    t.gate(gate_exit(buffer_p2, [0], "l", "up"), "sae_n")
    t.strip(buffer_p2, 1, "sae_d")
    t.strip(buffer_p2, 0, "vdd1")
    buffer_p1 = hang("pmos", 0.6, 0.13, buffer_p2.y0 - CHANNEL)
    t.gate(gate_exit(buffer_p1, [0], "r", "up"), "sae")
    t.strip(buffer_p1, 1, "sae_n")
    t.strip(buffer_p1, 0, "vdd1")

    # latch PMOS pair with dummies
    latch_p = hang("pmos", 2.4, 0.3, buffer_p1.y0 - CHANNEL, ng=4)
    tie_to_strip(latch_p, 4, gate_exit(latch_p, [3], "l", "up"))
    t.gate(gate_exit(latch_p, [2], "r", "up", far=True), "sl")
    tie_to_strip(latch_p, 0, gate_exit(latch_p, [0], "l", "down"))
    t.gate(gate_exit(latch_p, [1], "r", "down", far=True), "sl_n")
    for k, net in enumerate(("sl", "sl", "vdd1", "sl_n", "sl_n")):
        t.strip(latch_p, k, net)

    # latch precharge
    reset = hang("pmos", 0.6, 0.13, latch_p.y0 - CHANNEL, ng=2)
    t.gate(gate_exit(reset, [0, 1], "l", "down"), "sae_d")
    for k, net in enumerate(("sl", "vdd1", "sl_n")):
        t.strip(reset, k, net)

    # completion gate PMOS
    done_p = hang("pmos", 0.3, 0.4, reset.y0 - CHANNEL, ng=2)
    t.gate(gate_exit(done_p, [1], "r", "up"), "sl_n")
    for k, net in enumerate(("done", "vdd1", "done")):
        t.strip(done_p, k, net)
    gate_exit(done_p, [0], "l", "down", contact=False, gap=TRANSITION)
    well(p_top, buffer_p2.y1, done_p.y0)

    # completion gate NMOS, both stacks in one row
    done_n = hang("nmos", 1.2, 0.13, done_p.y0 - TRANSITION, ng=4)
    t.gate(gates_out(done_n, [3], [1], "l", "up", gap=TRANSITION), "sl")
    t.gate(gates_out(done_n, [0], [2], "r", "down"), "sl_n")
    for k, net in enumerate(("vss2", "done", "vss2")):
        t.strip(done_n, 2 * k, net)
    pad_strip(done_n, 1)
    pad_strip(done_n, 3)

    # tristate NMOS stack and its dummy
    tri_n = hang("nmos", 3.0, 0.13, done_n.y0 - DOUBLE, ng=3)
    t.gate(gate_exit(tri_n, [2], "l", "up"), "en", along="v")
    t.gate(gate_exit(tri_n, [1], "r", "up", far=True), "sae", along="v")
    t.gate(gate_exit(tri_n, [0], "l", "down"), "sl")
    t.strip(tri_n, 3, "dout")
    t.strip(tri_n, 0, "vss2")
    dummy_n = hang("nmos", 3.0, 0.13, tri_n.y0 - DOUBLE, ng=3)
    t.gate(gate_exit(dummy_n, [1, 2], "l", "up"), "vss2")
    t.gate(gate_exit(dummy_n, [0], "r", "down"), "sl_n")
    t.strip(dummy_n, 0, "vss2")
    t.strip(dummy_n, 3, "dout")

    # taps between the stacks and the PMOS below
    vss_rail, vdd_rail, p_top = tap_pair(dummy_n.y0 - CHANNEL - 0.2)
    rails += [("vss", vss_rail), ("vdd_sa", vdd_rail)]
    for net, y in (("vss2", vss_rail), ("vdd2", vdd_rail)):
        via(1, t[net], y, below=None, above="v")
        t.touch(net, y)

    # tristate PMOS stack and its dummy
    dummy_p = hang("pmos", 2.4, 0.13, p_top - CHANNEL, ng=2)
    t.gate(gate_exit(dummy_p, [1], "r", "up"), "sl_n")
    t.gate(gate_exit(dummy_p, [0], "l", "down"), "vdd2")
    t.strip(dummy_p, 0, "dout")
    t.strip(dummy_p, 2, "vdd2")
    tri_p = hang("pmos", 2.4, 0.13, dummy_p.y0 - CHANNEL, ng=2)
    t.gate(gate_exit(tri_p, [1], "r", "up"), "sl")
    t.gate(gate_exit(tri_p, [0], "r", "down"), "en_n")
    t.strip(tri_p, 0, "dout")
    t.strip(tri_p, 2, "vdd2")

    # enable NAND and inverter PMOS
    enable_p = hang("pmos", 0.6, 0.13, tri_p.y0 - CHANNEL, ng=2)
    t.gate(gate_exit(enable_p, [1], "l", "up"), "done")
    sae_contact = gate_exit(enable_p, [0], "r", "down")
    t.gate(sae_contact, "sae")
    via(2, t["sae"], sae_contact[1], below="v", above=None)
    control(sae, sae_contact[1])
    for k, net in enumerate(("en_n", "vdd2", "en_n")):
        t.strip(enable_p, k, net)
    invert_p = hang("pmos", 0.6, 0.13, enable_p.y0 - CHANNEL)
    t.gate(gate_exit(invert_p, [0], "r", "down"), "en_n")
    t.strip(invert_p, 0, "vdd2")
    t.strip(invert_p, 1, "en")

    # bus keeper PMOS
    keep_p1 = hang("pmos", 0.15, 0.13, invert_p.y0 - CHANNEL)
    t.gate(gate_exit(keep_p1, [0], "l", "up"), "dout")
    t.strip(keep_p1, 0, "vdd2")
    t.strip(keep_p1, 1, "keep_n")
    keep_p2 = hang("pmos", 0.15, 0.5, keep_p1.y0 - CHANNEL)
    t.gate(gate_exit(keep_p2, [0], "r", "up"), "keep_n")
    t.strip(keep_p2, 0, "vdd2")
    t.strip(keep_p2, 1, "dout")
    well(p_top, dummy_p.y1, keep_p2.y0)

    # bus keeper NMOS
    keep_n2 = hang("nmos", 0.15, 0.5, keep_p2.y0 - TRANSITION)
    t.gate(gate_exit(keep_n2, [0], "r", "up", gap=TRANSITION), "keep_n")
    t.strip(keep_n2, 0, "vss3")
    t.strip(keep_n2, 1, "dout")
    keep_n1 = hang("nmos", 0.15, 0.13, keep_n2.y0 - CHANNEL)
    t.gate(gate_exit(keep_n1, [0], "l", "up"), "dout")
    t.strip(keep_n1, 0, "vss3")
    t.strip(keep_n1, 1, "keep_n")

    # enable NAND and inverter NMOS in one stack
    enable_n = hang("nmos", 0.9, 0.13, keep_n1.y0 - CHANNEL, ng=3)
    t.gate(gate_exit(enable_n, [2], "r", "up"), "en_n")
    t.gate(gate_exit(enable_n, [1], "r", "down", far=True), "sae")
    t.gate(gate_exit(enable_n, [0], "l", "down"), "done")
    for k, net in ((0, "en_n"), (2, "vss3"), (3, "en")):
        t.strip(enable_n, k, net)
    pad_strip(enable_n, 1)
    rail = substrate_rail(enable_n.y0 - CHANNEL - 0.2)
    via(1, t["vss3"], rail, below=None, above="v")
    t.touch("vss3", rail)
    rails.append(("vss", rail))

    # rails up to the supply lines on Metal5
    for net, y in rails:
        supply_stack(0.25, y, SUPPLY[net])
    t.bottom = rail - 0.15
    t.draw()
    return t


def supply_stack(x, y, x_line):
    """From a Metal2 supply wire at x up to the Metal5 supply line at x_line, jogging on Metal3."""
    via(2, x, y, below="v", above=None)
    left, right = min(x, x_line) - 0.145, max(x, x_line) + 0.145
    if right - left < 0.6:
        left, right = (left, left + 0.6) if left < WIDTH / 2 else (right - 0.6, right)
    box("m3", left, y - 0.12, right, y + 0.12)
    via(3, x_line, y, below=None, above=None)
    pad(4, x_line, y)
    via(4, x_line, y, below=None, above="v")


def supply_lines(y0, y1, nets):
    for net in nets:
        box("m5", SUPPLY[net] - 0.14, y0, SUPPLY[net] + 0.14, y1)


def tap_pair(y):
    """Substrate rail centred on y and, below it, a well tie row; returns both rail centres and the space left."""
    substrate_rail(y)
    tap_top = y - 0.15 - 0.74
    tap = layout.create_cell("ntap1", "SG13_dev", {"w": "2.5u", "l": "0.6u"})
    top.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(0.25, tap_top - 0.6)))
    box("m1", 0.0, tap_top - 0.6, WIDTH, tap_top)
    return y, tap_top - 0.3, tap_top - 0.6 - 0.04


def well(tap_bottom, first_top, last_bottom):
    """NWell and pSD over a PMOS region hanging below a well tie row."""
    box("nwell", 0.0, last_bottom - 0.31, WIDTH, tap_bottom + 0.6 + 0.24)
    box("psd", 0.0, last_bottom - 0.18, WIDTH, first_top + 0.18)


# Write driver tracks on Metal2, and the Metal4 tracks that carry port A's bitlines past its latch
WD_X = {"bl": 0.25, "bl_n": 0.75, "pd_vss": 2.75, "vss": 0.25, "vdd_wd": 0.25, "store_n": 0.66, "lat_open_n": 1.07,
        "data_n": 1.5, "lat_open": 1.93, "data": 2.34, "din": 2.75, "we_en": 1.5}
BYPASS_X = {"bl": 1.75, "bl_n": 2.25}


def bypass(x_from, x_to, y):
    """Metal2 at x_from to Metal4 at x_to, jogging on Metal3."""
    via(2, x_from, y, below="v", above=None)
    box("m3", min(x_from, x_to) - 0.145, y - 0.12, max(x_from, x_to) + 0.145, y + 0.12)
    via(3, x_to, y, below=None, above="v")


# Port A write driver with its data latch, built from the top down
def write_driver(y_top):
    t = Tracks(WD_X)
    rails = []

    # pull-down stacks, write enable shared in the channel between them
    pull_bn = hang("nmos", 2.0, 0.13, y_top, ng=2)
    t.gate(gate_exit(pull_bn, [1], "l", "up"), "data")
    gate_exit(pull_bn, [0], "r", "down", contact=False)
    t.strip(pull_bn, 0, "bl_n")
    t.strip(pull_bn, 2, "pd_vss")
    pull_b = hang("nmos", 2.0, 0.13, pull_bn.y0 - CHANNEL, ng=2)
    enable = gate_exit(pull_b, [1], "r", "up")
    to_track(enable, t["we_en"])
    via(2, t["we_en"], enable[1], below="v", above=None)
    box("m2", t["we_en"] - 0.1, enable[1] - 0.36, t["we_en"] + 0.1, enable[1] + 0.36)
    control("we_en", enable[1])
    t.strip(pull_b, 2, "bl")
    t.strip(pull_b, 0, "pd_vss")
    t.gate(gate_exit(pull_b, [0], "l", "down"), "data_n")
    rails.append(("vss", t["pd_vss"], pull_bn.strip(2)))
    box("m2", t["pd_vss"] - 0.1, pull_bn.strip(2) - 0.36, t["pd_vss"] + 0.1, pull_bn.strip(2) + 0.36)

    # bitlines leave Metal2 for the latch
    hop = pull_b.y0 - DOUBLE
    for k, net in enumerate(("bl", "bl_n")):
        t.touch(net, hop - 0.5 * k)
        bypass(t[net], BYPASS_X[net], hop - 0.5 * k)

    # data latch NMOS
    forward_n = hang("nmos", 0.3, 0.13, hop - 0.5 - DOUBLE, ng=2)
    t.gate(gate_exit(forward_n, [1], "l", "up"), "data")
    t.gate(gate_exit(forward_n, [0], "l", "down"), "store_n")
    for k, net in enumerate(("data", "vss", "data_n")):
        t.strip(forward_n, k, net)
    input_n = hang("nmos", 0.3, 0.13, forward_n.y0 - DOUBLE, ng=2)
    t.gate(gate_exit(input_n, [1], "r", "up"), "lat_open")
    t.gate(gate_exit(input_n, [0], "r", "down"), "din")
    t.strip(input_n, 0, "vss")
    t.strip(input_n, 2, "store_n")
    pad_strip(input_n, 1)
    hold_n = hang("nmos", 0.3, 0.13, input_n.y0 - DOUBLE, ng=2)
    t.gate(gate_exit(hold_n, [1], "r", "up"), "data")
    t.gate(gate_exit(hold_n, [0], "l", "down"), "lat_open_n")
    t.strip(hold_n, 0, "store_n")
    t.strip(hold_n, 2, "vss")
    pad_strip(hold_n, 1)
    clock_n = hang("nmos", 0.15, 0.13, hold_n.y0 - DOUBLE)
    latch_clock = gate_exit(clock_n, [0], "r", "up")
    t.gate(latch_clock, "lat_open")
    via(2, t["lat_open"], latch_clock[1], below="v", above=None)
    control("lat_open", latch_clock[1])
    t.strip(clock_n, 0, "vss")
    t.strip(clock_n, 1, "lat_open_n")

    # taps between the latch NMOS and PMOS
    vss_rail, vdd_rail, p_top = tap_pair(clock_n.y0 - CHANNEL - 0.2)
    for net, y in (("vss", vss_rail), ("vdd_wd", vdd_rail)):
        via(1, t[net], y, below=None, above="v")
        t.touch(net, y)
        rails.append((net, t[net], y))

    # data latch PMOS
    clock_p = hang("pmos", 0.15, 0.13, p_top - CHANNEL)
    t.gate(gate_exit(clock_p, [0], "r", "down"), "lat_open")
    t.strip(clock_p, 0, "lat_open_n")
    t.strip(clock_p, 1, "vdd_wd")
    input_p = hang("pmos", 0.3, 0.13, clock_p.y0 - DOUBLE, ng=2)
    t.gate(gate_exit(input_p, [0], "r", "down"), "din")
    t.gate(gate_exit(input_p, [1], "l", "up"), "lat_open_n")
    t.strip(input_p, 0, "vdd_wd")
    t.strip(input_p, 2, "store_n")
    pad_strip(input_p, 1)
    hold_p = hang("pmos", 0.3, 0.13, input_p.y0 - DOUBLE, ng=2)
    t.gate(gate_exit(hold_p, [0], "r", "down"), "lat_open")
    t.gate(gate_exit(hold_p, [1], "r", "up"), "data")
    t.strip(hold_p, 0, "store_n")
    t.strip(hold_p, 2, "vdd_wd")
    pad_strip(hold_p, 1)
    forward_p = hang("pmos", 0.3, 0.13, hold_p.y0 - DOUBLE, ng=2)
    t.gate(gate_exit(forward_p, [0], "l", "down"), "store_n")
    t.gate(gate_exit(forward_p, [1], "r", "up"), "data")
    for k, net in enumerate(("data", "vdd_wd", "data_n")):
        t.strip(forward_p, k, net)
    well(p_top, clock_p.y1, forward_p.y0)

    # supplies up to Metal5
    for net, x, y in rails:
        supply_stack(x, y, SUPPLY[net])
    t.draw()
    t.bottom = forward_p.y0 - 0.31
    return t


def substrate_rail(y):
    """Substrate tie across the column with its Metal1 rail centred on y."""
    tap = layout.create_cell("ptap1", "SG13_dev", {"w": "2.6u", "l": "0.3u"})
    top.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(0.2, y - 0.15)))
    box("m1", 0.0, y - 0.15, WIDTH, y + 0.15)
    return y


def control(net, y):
    """Control line crossing the column on Metal3."""
    box("m3", 0.0, y - 0.12, WIDTH, y + 0.12)
    label(net, "m3", 0.1, y)


def nwell(y0, y1):
    box("nwell", 0.0, y0, WIDTH, y1)


def stack(x, y, low, high, pads="v"):
    """Vias from metal low to metal high at one point, with upright pads between them."""
    for level in range(low, high):
        via(level, x, y, below=None, above=None)
    for level in range(low + 1, high):
        box("m%d" % level, x - 0.1, y - 0.36, x + 0.1, y + 0.36)
    patch("m%d" % low, x, y, "v", side=0.005)
    patch("m%d" % high, x, y, "v", side=0.005)


# Whole column, from the array edge down
def column():
    # precharges and their well tie, next to the array
    pull_b, equal_b = precharge(0.0, "b", "l")
    pull_a, equal_a = precharge(equal_b.y1 + 0.35, "a", "r")
    tap = layout.create_cell("ntap1", "SG13_dev", {"w": "2.4u", "l": "0.6u"})
    tap_y = equal_a.y1 + 0.5
    top.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(0.3, tap_y)))
    box("m1", 0.3, tap_y + 0.02, 2.85, tap_y + 0.58)
    via(1, TRACK["vdd"], tap_y + 0.3, below="h", above="v")
    top_y = tap_y + 0.6 + 0.6
    nwell(pull_b.y0 - 0.31, top_y)
    box("psd", 0.0, pull_b.y0 - 0.18, WIDTH, equal_a.y1 + 0.18)

    # array supply tracks down to Metal5
    box("m2", TRACK["vss"] - 0.1, top_y - 0.72, TRACK["vss"] + 0.1, top_y)
    stack(TRACK["vss"], top_y - 0.36, 2, 5)
    box("m2", TRACK["vdd"] - 0.1, pull_b.strip(1) - 0.15, TRACK["vdd"] + 0.1, top_y)
    stack(TRACK["vdd"], top_y - 0.36, 2, 5)

    # port B bitlines rise to Metal5 at the bottom of the precharges
    for k, net in enumerate(("blb", "blb_n")):
        y = pull_b.y0 + 0.3 + 0.5 * k
        box("m2", TRACK[net] - 0.1, pull_b.strip(0) - 0.145, TRACK[net] + 0.1, top_y)
        stack(TRACK[net], y, 2, 5)

    # write driver, with port A's bitlines on Metal2 down to its latch
    driver = write_driver(pull_b.y0 - 0.62)
    for net in ("bla", "bla_n"):
        box("m2", TRACK[net] - 0.1, driver.spans[net[:2] + net[3:]][0], TRACK[net] + 0.1, top_y)
    label("din", "m2", driver["din"], sum(driver.spans["din"]) / 2)

    # port A amplifier, its bitlines back from Metal4
    amp_a = sense_amp(driver.bottom - 0.29, "sae_a")
    for k, net in enumerate(("bl", "bl_n")):
        y = driver.bottom - 0.29 - 0.6 - 0.5 * k
        box("m4", BYPASS_X[net] - 0.1, y - 0.145, BYPASS_X[net] + 0.1, driver.spans[net][0])
        via(3, BYPASS_X[net], y, below="h", above=None)
        box("m3", SA_X[net] - 0.145, y - 0.12, BYPASS_X[net] + 0.145, y + 0.12)
        via(2, SA_X[net], y, below="v", above=None)
    label("dout_a", "m2", amp_a["dout"], sum(amp_a.spans["dout"]) / 2)

    # port B amplifier, its bitlines down from Metal5
    amp_b = sense_amp(amp_a.bottom - 0.03, "sae_b")
    for k, net in enumerate(("blb", "blb_n")):
        y = amp_a.bottom - 0.03 - 0.6 - 0.5 * k
        x_to = SA_X[net[:2] + net[3:]]
        box("m5", TRACK[net] - 0.1, y - 0.145, TRACK[net] + 0.1, pull_b.y0 + 0.3 + 0.5 * k)
        via(4, TRACK[net], y, below="h", above=None)
        box("m4", x_to - 0.145, y - 0.12, TRACK[net] + 0.145, y + 0.12)
        via(3, x_to, y, below=None, above=None)
        box("m3", x_to - 0.1, y - 0.36, x_to + 0.1, y + 0.36)
        via(2, x_to, y, below="v", above=None)
    label("dout_b", "m2", amp_b["dout"], sum(amp_b.spans["dout"]) / 2)

    # supplies along the column, ports at the top edge
    bottom = amp_b.bottom
    supply_lines(bottom, top_y, SUPPLY)
    for net in SUPPLY:
        label(net, "m5", SUPPLY[net], bottom + 0.2)
    for net in ("bla", "bla_n", "blb", "blb_n"):
        label(net, "m2", TRACK[net], top_y - 0.1)
    top.transform(db.DTrans(0, -bottom))


if __name__ == "__main__":
    column()
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT, options)
    box_um = top.dbbox()
    print("layout: wrote %s, %.2f by %.2f um" % (OUTPUT, box_um.width(), box_um.height()))
