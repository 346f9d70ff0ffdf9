# ==============================================================================
# div23_cml.py  layout of the two gated CML 2/3 cells
# ==============================================================================

import math
import os
import re
import sys
from pathlib import Path

import gdstk

from density import VIA_READING, cuts_for, kit_lef, limit, read_limits, stripe_share, width_for, worst

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
sys.path += [str(KIT / "python"), str(KIT / "python" / "pycell4klayout-api" / "source" / "python")]

import pya                  # noqa: E402
import sg13g2_pycell_lib    # noqa: E402,F401  registers the SG13_dev PCells

# ------------------------------------------------------------------------------
# layers and rules
# ------------------------------------------------------------------------------
POLY, CONT, NWELL = (5, 0), (6, 0), (31, 0)
M1, M2, M3, M4, M5, TM1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
VIA1, VIA2, VIA3, VIA4, TOPVIA1 = (19, 0), (29, 0), (49, 0), (66, 0), (125, 0)
PIN = {M3: (30, 2), TM1: (126, 2)}
TEXT = {M3: (30, 25), TM1: (126, 25)}

VIA = 0.19                  # Via1 to Via4
CUT_SPACE = 0.22            # between the cuts of one via, at most 3 by 3
PAD = 0.29                  # 0.05 of metal around a via on every side
WIRE = 0.20
SPACE = 0.21                # Metal2 to Metal4
PITCH = 0.75                # tracks and spines, 0.46 between pads
NARROW = 0.5                # tracks of the channels between the tiers
EDGE = 0.7                  # device to first track
RAIL = 1.0                  # least, widened for the cell's current
GAP = 0.8                   # between devices in a row

LIMITS = read_limits(kit_lef())
NAMES = {M1: "Metal1", M2: "Metal2", M3: "Metal3", M4: "Metal4", VIA1: "Via1", VIA2: "Via2", VIA3: "Via3"}

# differential pairs, each routed alike
PAIRS = [("q1_p", "q1_n"), ("fo_p", "fo_n"), ("mo_p", "mo_n"), ("q4_p", "q4_n"), ("ck_p", "ck_n"), ("eck_p", "eck_n"),
         ("mi_p", "mi_n")]

MATCH = 0.93                # least length of the shorter line, against the longer
SPAN = 2.0                  # least run of both lines of a pair that gets a common span
STRIPE_USE = 0.9            # of its Metal1 limit, on a finger stripe beyond its strap

# cell 1 takes mi as a pair, cell 2 makes mi_b itself
RENAME = {"div23_cml_cell1": {"mi": "mi_p", "mi_b": "mi_n"}, "div23_cml_cell2": {}}


# ------------------------------------------------------------------------------
# netlist
# ------------------------------------------------------------------------------
def read_netlist(path):
    text = re.sub(r"\n\+", " ", path.read_text())
    devices, ports, name = {}, [], None
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0] == ".subckt":
            name, ports = words[1], words[2:]
        elif words[0].startswith("x"):
            params = dict(word.split("=") for word in words if "=" in word)
            nets = [word for word in words[1:] if "=" not in word]
            devices[words[0]] = {"model": nets[-1], "nets": nets[:-1], "params": params}
    return name, ports, devices


def microns(value):
    return float(value.rstrip("u"))


# ------------------------------------------------------------------------------
# DC currents
# ------------------------------------------------------------------------------
DIODE = 0.05                # mA, xdiode, which every tail mirrors

# Devices that conduct no DC current: parked pull-ups, which are on only while
# their tail is off, and CMOS gates, whose supply current is charge alone.
IDLE = re.compile(r"xl\d_park_|xmask_|xout_|xp_|xmi_|xbias_|xcouple|xcbias|xcshift")


def device_currents(parts):
    """mA through each device: a tail's mirror ratio, shared by the devices of its latch."""
    diode = parts["xdiode"]["params"]
    unit = DIODE / (microns(diode["w"]) / microns(diode["l"]))
    tails = {name: round(unit * microns(part["params"]["w"]) / microns(part["params"]["l"]), 6)
             for name, part in parts.items() if part["model"].endswith("nmos") and part["nets"][1] == "bias"}
    currents = {}
    for name in parts:
        branch = re.match(r"x(l\d|mod)_", name)
        if IDLE.match(name):
            currents[name] = 0.0
        elif name in tails:
            currents[name] = tails[name]
        elif name == "xshift":
            currents[name] = DIODE
        elif branch:
            currents[name] = tails["xmod_t" if branch.group(1) == "mod" else f"x{branch.group(1)}_tail"]
        else:
            raise LayoutError(f"{name}: no DC current known")
    return currents, sum(tails.values())


# ------------------------------------------------------------------------------
# kit devices
# ------------------------------------------------------------------------------
KLAYOUT = pya.Layout()
KLAYOUT.dbu = 0.001
PCELLS = {}


def pcell(kind, **params):
    name = f"{kind}_" + "_".join(f"{value}".replace(".", "p") for value in params.values())
    if name in PCELLS:
        return PCELLS[name]
    cell = KLAYOUT.create_cell(kind, "SG13_dev", {key: str(value) for key, value in params.items()})
    shapes = PCELLS[name] = gdstk.Cell(name)
    for index in KLAYOUT.layer_indexes():
        info = KLAYOUT.get_info(index)
        if info.datatype != 0:
            continue
        region = pya.Region(cell.begin_shapes_rec(index)).merged()
        for polygon in region.each():
            points = [(point.x / 1000, point.y / 1000) for point in polygon.each_point_hull()]
            shapes.add(gdstk.Polygon(points, layer=info.layer, datatype=0))
    return shapes


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def via(cell, cut, below, above, x, y, size=VIA, pad=PAD):
    box(cell, cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    for layer in (below, above):
        box(cell, layer, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


def stripes(shapes, layer, height):
    found = set()
    for polygon in shapes.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if (polygon.layer, polygon.datatype) == layer and abs(y0) < 1e-6 and abs(y1 - height) < 1e-6:
            found.add((round(x0, 3), round(x1, 3)))
    return sorted(found)


class Device:
    """A placed kit device and the points where its wires leave it."""

    def __init__(self, name, cell, pins, flip=False):
        self.name, self.cell, self.pins, self.flip = name, cell, pins, flip
        self.flows = []
        (self.x0, self.y0), (self.x1, self.y1) = cell.bounding_box()
        self.x = self.y = 0.0

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def place(self, x, bottom):
        self.x = x - self.x0
        self.y = bottom + self.y1 if self.flip else bottom - self.y0

    def reference(self):
        return gdstk.Reference(self.cell, (self.x, self.y), x_reflection=self.flip)

    def point(self, x, y):
        return self.x + x, self.y - y if self.flip else self.y + y

    def extent(self):
        (x0, y0), (x1, y1) = self.point(self.x0, self.y0), self.point(self.x1, self.y1)
        return x0, min(y0, y1), x1, max(y0, y1)

    def exits(self):
        """(net, x, y, direction, mA) for each pin, direction +1 up and -1 down."""
        sign = -1 if self.flip else 1
        return [(net, *self.point(x, y), direction * sign, current) for net, x, y, direction, current in self.pins]


CACHE = {}


def column(cell, x, top, count, half):
    """count Via1 cuts down a stripe from top, with their Metal1 and Metal2 pads."""
    for index in range(count):
        y = top - 0.05 - index * (VIA + CUT_SPACE)
        box(cell, VIA1, x - VIA / 2, y - VIA, x + VIA / 2, y)
    bottom = top - PAD - (count - 1) * (VIA + CUT_SPACE)
    box(cell, M1, x - half, bottom, x + half, top)
    box(cell, M2, x - PAD / 2, bottom, x + PAD / 2, top)


def strap(cell, x, finger, reach, half, width, downward, longest):
    """Via1 cuts at their least pitch along a stripe from its top or its
    bottom, under a Metal2 strap, until the run of stripe left beyond them is
    at most longest. Where reach stops them first, they are packed against
    reach instead. Returns the cuts and the runs of stripe outside them."""
    count = 1
    while True:
        span = count * (VIA + CUT_SPACE) - CUT_SPACE
        first = finger - 0.05 - span if downward else 0.05
        left = first if downward else finger - first - span
        room = first - VIA - CUT_SPACE >= reach + 0.05 if downward else first + span + VIA + CUT_SPACE <= reach - 0.05
        if left <= longest or not room:
            break
        count += 1
    if left > longest:
        first = reach + 0.05 if downward else reach - 0.05 - span
    for index in range(count):
        y = first + index * (VIA + CUT_SPACE)
        box(cell, VIA1, x - VIA / 2, y, x + VIA / 2, y + VIA)
    box(cell, M1, x - half, first - 0.05, x + half, first + span + 0.05)
    box(cell, M2, x - width / 2, first - 0.05 if downward else 0.0, x + width / 2, finger if downward else first + span + 0.05)
    runs = [first, finger - first - span] + [CUT_SPACE] * (count - 1)
    return count, runs


def mos(name, model, drain, gate, source, w, l, ng, flip=False, gate_top=False, current=0.0):
    key = (model, w, l, ng, gate_top, current)
    if key not in CACHE:
        kind = "nmos" if model.endswith("nmos") else "pmos"
        base = pcell(kind, model=model, w=f"{w}u", l=f"{l}u", ng=ng)
        cell = base.copy(f"{base.name}{'_top' if gate_top else ''}_{round(current * 1000)}ua")
        finger = round(w / ng, 3)
        centres = [(x0 + x1) / 2 for x0, x1 in stripes(cell, M1, finger)]
        gates = sorted(polygon.bounding_box()[0][0] for polygon in cell.polygons if (polygon.layer, polygon.datatype) == POLY)
        flows = []

        # The gate row and the source ties lie below the fingers, or mirrored
        # above them on the drain side for devices whose gate and drain meet
        # in one channel.
        def row_box(layer, x0, y0, x1, y1):
            if gate_top:
                y0, y1 = finger - y1, finger - y0
            box(cell, layer, x0, y0, x1, y1)

        # gate contact row, with its via over the last stripe on the drain
        # side, the farthest from the drain exit
        contact = centres[-1] if gate_top else centres[1]
        left, right = gates[0] - 0.10, gates[-1] + l + 0.10
        if right - left < 0.30:
            right = left + 0.30
        row_box(POLY, left, -0.50, right, -0.17)
        count = int((right - left - 0.30) / 0.34) + 1
        first = (left + right) / 2 - (count - 1) * 0.17
        for index in range(count):
            x = first + index * 0.34
            row_box(CONT, x - 0.08, -0.42, x + 0.08, -0.26)
        row_box(M1, left, -0.47, max(right, contact + 0.145), -0.21)
        row_box(M1, contact - 0.145, -0.61, contact + 0.145, -0.21)
        row_box(VIA1, contact - VIA / 2, -0.555, contact + VIA / 2, -0.365)
        row_box(M2, contact - PAD / 2, -0.605, contact + PAD / 2, -0.315)

        # An inner stripe serves two fingers. Devices on a tail current take
        # their sources up on every even stripe and tie them on Metal2, so
        # that no stripe carries another's current. Idle devices keep a
        # Metal1 tie beyond the fingers.
        even, odd = centres[0::2], centres[1::2]
        drains, sources = min(1.0, 2 / ng), 1.0 if ng == 1 else min(2, ng - 1) / ng
        stripe = min(x1 - x0 for x0, x1 in stripes(cell, M1, finger))
        source_tie = width_for(LIMITS, "Metal2", current, PAD) if current > 0 and len(even) > 1 else 0.0
        drain_tie = width_for(LIMITS, "Metal2", current, PAD) if len(odd) > 1 or gate_top else 0.0

        # A stripe whose current passes its Metal1 limit gets a Metal2 strap
        # with cuts along it, so that the Metal1 carries only what one run
        # between cuts gathers. The strap stops a space short of the other
        # net's tie across the stripes.
        def stripe_vias(x, share, top_anchored, what):
            flowing = current * share
            if flowing > limit(LIMITS, "Metal1", width=stripe):
                if top_anchored:
                    reach = source_tie + SPACE if source_tie else 0.0
                else:
                    reach = finger - drain_tie - SPACE if drain_tie else finger
                longest = STRIPE_USE * limit(LIMITS, "Metal1", width=stripe) / flowing * finger
                cuts, runs = strap(cell, x, finger, reach, half, width_for(LIMITS, "Metal2", flowing, PAD), top_anchored,
                                   longest)
                flows.extend([("Via1", share, None, cuts, f"{what} via"),
                              ("Metal2", share, width_for(LIMITS, "Metal2", flowing, PAD), None, f"{what} strap"),
                              ("Metal1", share * stripe_share(finger, runs), stripe, None, f"{what} stripe beside its strap")])
            else:
                cuts = cuts_for(LIMITS, "Via1", flowing)
                column(cell, x, finger if top_anchored else PAD + (cuts - 1) * (VIA + CUT_SPACE), cuts, half)
                flows.extend([("Via1", share, None, cuts, f"{what} via"), ("Metal1", share, stripe, None, f"{what} stripe")])

        # a pad on a short finger is widened to the least Metal1 area
        half = 0.105 if finger > 0.6 else 0.16
        if source_tie:
            for x in even:
                stripe_vias(x, sources, False, "source")
            box(cell, M2, even[0] - PAD / 2, 0.0, even[-1] + PAD / 2, source_tie)
            flows.append(("Metal2", 1.0, source_tie, None, "source tie"))
        else:
            if len(even) > 1:
                for x in even:
                    row_box(M1, x - 0.08, finger - 0.01, x + 0.08, finger + 0.46)
                row_box(M1, even[0] - 0.08, finger + 0.20, even[-1] + 0.08, finger + 0.46)
            column(cell, even[0], PAD, 1, half)
            flows.extend([("Via1", 1.0, None, 1, "source via"), ("Metal1", 1.0, stripe, None, "source stripe")])

        # drains on the odd stripes, tied on Metal2
        for x in odd:
            stripe_vias(x, drains, True, "drain")
        if drain_tie:
            box(cell, M2, centres[0] - PAD / 2 if gate_top else odd[0] - PAD / 2, finger - drain_tie, odd[-1] + PAD / 2, finger)
            flows.append(("Metal2", 1.0, drain_tie, None, "drain tie"))
        CACHE[key] = (cell, centres, finger, flows)
    cell, centres, finger, flows = CACHE[key]

    # With the gate on the drain side the drain leaves over the first source
    # stripe and the gate over the last, 1 um apart.
    if gate_top:
        pins = [("drain", centres[0], finger - 0.145, 1), ("gate", centres[-1], finger + 0.46, 1), ("source", centres[0], 0.145, -1)]
    else:
        pins = [("drain", centres[1], finger - 0.145, 1), ("gate", centres[1], -0.46, -1), ("source", centres[0], 0.145, -1)]
    nets = {"drain": drain, "gate": gate, "source": source}
    flowing = {"drain": current, "gate": 0.0, "source": current}
    device = Device(name, cell, [(nets[pin], x, y, direction, flowing[pin]) for pin, x, y, direction in pins], flip)
    device.flows = [(layer, current * part, width, cuts, f"{name} {what}") for layer, part, width, cuts, what in flows]
    return device


def rppd(name, top, bottom, w, l, flip=False, current=0.0):
    key = ("rppd", w, l, current)
    cuts = cuts_for(LIMITS, "Via1", current)
    if key not in CACHE:
        cell = pcell("rppd", w=f"{w}u", l=f"{l}u", b=0)
        cell = cell.copy(f"{cell.name}_{round(current * 1000)}ua")
        for y in (-0.28, l + 0.28):
            for index in range(cuts):
                via(cell, VIA1, M1, M2, w / 2 + (index - (cuts - 1) / 2) * (VIA + CUT_SPACE), y)
        CACHE[key] = cell
    device = Device(name, CACHE[key], [(top, w / 2, l + 0.28, 1, current), (bottom, w / 2, -0.28, -1, current)], flip)

    # Each head is a Metal1 bar fed evenly by its row of contacts, with the
    # cuts in its middle.
    head = [polygon.bounding_box() for polygon in CACHE[key].polygons
            if (polygon.layer, polygon.datatype) == M1 and polygon.bounding_box()[1][1] < 0]
    contacts = [polygon.bounding_box() for polygon in CACHE[key].polygons
                if (polygon.layer, polygon.datatype) == CONT and polygon.bounding_box()[1][1] < 0]
    height = min(y1 - y0 for (_, y0), (_, y1) in head)
    left, right = min(x0 for (x0, _), _ in contacts), max(x1 for _, (x1, _) in contacts)
    edges = [w / 2 + (index - (cuts - 1) / 2) * (VIA + CUT_SPACE) for index in range(cuts)]
    runs = [edges[0] - VIA / 2 - left, right - edges[-1] - VIA / 2] + [CUT_SPACE] * (cuts - 1)
    share = stripe_share(right - left, runs)
    device.flows = [("Via1", current, None, cuts, f"{name} end via"),
                    ("Metal1", current * share, height, None, f"{name} head")] * 2
    return device


def tap(name, kind, net, direction, flip=False):
    key = (kind,)
    if key not in CACHE:
        cell = pcell(kind, w="1u", l="0.78u")
        via(cell, VIA1, M1, M2, 0.5, 0.39)

        # The deck grows a buried layer inside any NWell over 3 um wide, and
        # that layer must swallow the tie's own nBuLay whole, or the two
        # leave a sliver under NBL.a. The well is widened around the tie.
        if kind == "ntap1":
            box(cell, NWELL, -1.3, -1.3, 2.3, 2.08)
        CACHE[key] = cell
    return Device(name, CACHE[key], [(net, 0.5, 0.39, direction, 0.0)], flip)


# ------------------------------------------------------------------------------
# floorplan
# ------------------------------------------------------------------------------
# Two tiers mirrored about the vdd rail, so that every latch output stays
# beside the rail and next to the latch that takes it. Latches 1 and 2 stand
# in the upper tier over latches 4 and 3, with the rows from the top:
#   e tails, c clock pairs, a sample and hold, l loads (latches 1 and 2)
#   L loads and PMOS, A sample and hold, B AND stack, C clock pairs,
#   D gate switches and clock bias, E tails (latches 4 and 3, mod copy)
# Devices of the upper tier are flipped. Channel i lies above row i, channel
# 10 below row E, and channel 4 holds the vdd rail above its tracks.
ROWS = ["e", "c", "a", "l", "L", "A", "B", "C", "D", "E"]
UPPER = {"e", "c", "a", "l"}
VDD_CHANNEL = 4
COLUMNS = {
    "bias": {"c": ["xbias_p", "xbias_n"], "D": ["xbias_ep", "xbias_en"], "E": ["xdiode"]},
    "one": {"e": ["xl1_tail"],
            "c": ["xl1_clock_p", "xl1_clock_n"],
            "a": ["xl1_keep", "xl1_sample_p", "xl1_hold_p", "xl1_hold_n", "xl1_sample_n", "xl1_swallow", "xl1_enable"],
            "l": ["xl1_load_p", "xl1_load_n"],
            "L": ["xl4_load_n", "xl4_park_c", "xl4_park_p", "xl4_load_p"],
            "A": ["xl4_sample_p", "xl4_hold_p", "xl4_hold_n", "xl4_sample_n", "xl4_and_b"],
            "B": ["xl4_and"],
            "C": ["xl4_clock_p", "xl4_clock_n"],
            "D": ["xl4_gate_c", "xl4_gate_p"],
            "E": ["xl4_tail"]},
    "two": {"e": ["xl2_tail"],
            "c": ["xl2_clock_p", "xl2_clock_n"],
            "a": ["xl2_sample_p", "xl2_hold_p", "xl2_hold_n", "xl2_sample_n"],
            "l": ["xl2_load_p", "xl2_load_n"],
            "L": ["xl3_load_n", "xl3_park_c", "xl3_park_p", "xl3_load_p"],
            "A": ["xl3_sample_p", "xl3_hold_p", "xl3_hold_n", "xl3_sample_n", "xl3_and_b", "xmod_n", "xmod_p", "ptap"],
            "B": ["xl3_and"],
            "C": ["xl3_clock_p", "xl3_clock_n"],
            "D": ["xl3_gate_c", "xl3_gate_p"],
            "E": ["xl3_tail"]},
    "mod": {"L": ["xmod_d", "xmod_m", "xmask_c", "xmask_p", "xout_p", "xp_p", "xmi_p"],
            "A": ["xout_n", "xmi_n", "ptap"],
            "D": ["xmod_c", "xmod_g"],
            "E": ["xmod_t", "xp_n", "ptap"]},
}

# PMOS that share one NWell and its tie
NWELL_GROUPS = [["xl3_park_c", "xl3_park_p"], ["xl4_park_c", "xl4_park_p"],
                ["xmod_d", "xmod_m", "xmask_c", "xmask_p", "xout_p", "xp_p", "xmi_p"]]

# xbias ends are swapped so that the clock end faces the clock channel
SWAPPED = {"xbias_ep", "xbias_en"}

# Devices whose gate contact lies on the drain side, so that each latch
# output meets its loads, drains, hold gates and the sample gates of the next
# latch in the one channel beside its sample and hold row
GATE_TOP = {f"xl{latch}_{device}" for latch in range(1, 5) for device in ("sample_p", "sample_n", "hold_p", "hold_n")}
GATE_TOP |= {"xl1_keep", "xl1_swallow", "xmod_p", "xmod_n"}

# rows whose devices line up at the top, next to the output channel
TOP_ALIGNED = {"l", "A"}

# rows whose axis runs between the two devices of their hold pair
ALIGN = {"a": ("xl1_hold_p", "xl1_hold_n", "xl2_hold_p", "xl2_hold_n"),
         "A": ("xl3_hold_p", "xl3_hold_n", "xl4_hold_p", "xl4_hold_n")}

# Wires that come down into a channel take its upper tracks and wires that
# come up take its lower ones, so that two of them at one place never meet.
# The two lines of a pair never run on neighbouring tracks or spines, because
# a differential swing doubles their coupling. q1 and fo stand mirrored about
# the middle of channel 3, and mo and q4 about the middle of channel 5, so
# that each line of one pair couples to the other pair alike. The fo risers
# land below them all, so that both cross every mo and q4 track. An empty
# name is a free track.
TRACKS = [
    ["bias"],
    ["l1_tail l2_tail", "", "ck_p", "", "ck_n"],
    ["ibias", "l1_sample l2_sample", "", "l1_hold l2_hold", "l1_series", "l1_gate", "lp"],
    ["fo_n", "", "q1_p", "q4_n l1_gate", "", "l1_series q4_p", "q1_n", "", "fo_p"],
    ["lc", "", "l3_parked l4_parked mirror", "", "lp", "", "masked", "", "copy", "", "p", "mi"],
    ["l3_parked l4_parked masked", "mirror", "mo_p", "p_b", "q4_n mo", "copy", "q4_p", "", "mo_n", "", "fo_p fo_n mi_b"],
    ["copy", "mi", "mi_b", "p_b", "", "l3_sample l4_sample", "", "l3_hold l4_hold", "l3_and l4_and", "mtail"],
    ["mi", "p", "l3_sample l4_sample", "", "l3_hold l4_hold"],
    ["eck_p", "", "eck_n", "", "l3_common l4_common mtail"],
    ["lc", "ibias", "", "lp", "", "l3_tail l4_tail msource", "bias", "p_b"],
    ["bias", "p"],
]

# The channels beside the vdd rail carry the latch outputs. Their tracks keep
# the narrow pitch, which keeps the exits and the spines between the tiers
# short, and free tracks part the outputs instead.
NARROW_CHANNELS = {3, 4, 5}

# Metal4 spines in the lane left of each column join a net's tracks across
# rows, named by the channels that they reach. An empty name is a free place.
LANES = {
    "bias": [("bias", (0, 9, 10)), ("ibias", (2, 9))],
    "one": [("l4_sample", (6, 7)), ("l4_parked", (4, 5)), ("l4_hold", (6, 7))],
    "two": [("l3_sample", (6, 7)), ("l3_parked", (4, 5)), ("l3_hold", (6, 7))],
    "mod": [("lc", (4, 9)), ("mirror", (4, 5)), ("masked", (4, 5)), ("", ()), ("lp", (4, 9)), ("", ()), ("p", (4, 7, 10)),
            ("mi", (4, 6, 7)), ("p_b", (5, 6, 9)), ("mi_b", (5, 6)), ("mtail", (6, 8)), ("copy", (4, 5, 6))],
}

# Spines that stand over a pin of the device named, so that the tracks at
# either end stay within their latch: (net, device, net of the pin, reach).
# lp stands over the source of xl1_enable, beside the riser of its drain.
RISERS = [("q4_p", "xl1_swallow", "q4_p", (3, 5)), ("q4_n", "xl1_keep", "q4_n", (3, 5)),
          ("fo_p", "xl3_sample_p", "fo_p", (3, 5)), ("fo_n", "xl3_sample_n", "fo_n", (3, 5)),
          ("l1_series", "xl1_keep", "l1_series", (2, 3)), ("l1_gate", "xl1_enable", "l1_gate", (2, 3)),
          ("lp", "xl1_enable", "l1_sample", (2, 4))]

# Coupling and bias capacitors, two stacks from the top: (device, top plate
# wire, bottom plate wire). A top plate shared by two capacitors is bridged on
# TopMetal1 and carries the port label there. Each coupling capacitor sits
# just above the channel of its clock lines.
STACKS = [
    [("xcouple_p", "fi_p", 1), ("xcouple_ep", "fi_p", 8), ("xcbias", 10, "rail")],
    [("xcouple_n", "fi_n", 1), ("xcouple_en", "fi_n", 8), ("xcshift", 9, "rail")],
]
CAP_GAP = 2.4
CAP_LANE = 9.0


# ------------------------------------------------------------------------------
# wiring
# ------------------------------------------------------------------------------
class Wiring:
    """Metal2 exits, Metal3 tracks and Metal4 spines, each shape with its net and DC current."""

    def __init__(self, cell, currents):
        self.cell = cell
        self.currents = currents
        self.shapes = []
        self.segments = {}
        self.links = []
        self.landings = []
        self.flows = []
        self.lengths = {}
        self.drawn = []

    def rect(self, layer, net, x0, y0, x1, y1):
        box(self.cell, layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.shapes.append((layer, net, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def pad(self, layer, net, x, y, size=PAD):
        self.rect(layer, net, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def cut(self, layer, x, y):
        box(self.cell, layer, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        self.drawn.append((layer, x, y))

    def clear(self, layer, net, x0, y0, x1, y1):
        """No shape of another net within the space of a rectangle, and none of its own that would leave a notch."""
        for other, (u0, v0, u1, v1) in ((shape[1], shape[2:]) for shape in self.shapes if shape[0] == layer):
            gap = math.hypot(max(0.0, u0 - x1, x0 - u1), max(0.0, v0 - y1, y0 - v1))
            if gap < SPACE and (other != net or gap > 0):
                return False
        return True

    def cuts(self, net, layer, x, y, count, below, above):
        """A row of cuts with the pads of the metals on either side.

        Several cuts run along x, centred on the point, starting from it on
        either side or a pad beyond it, or failing that along y, whichever
        leaves the pads clear and the cuts apart from every other cut of the
        layer."""
        span = (count - 1) * (VIA + CUT_SPACE)
        places = [(x + shift, y, True) for shift in (0.0, -span / 2, span / 2, -span / 2 - PAD, span / 2 + PAD)]
        places += [(x, y + shift, False) for shift in (-span / 2, span / 2)] if count > 1 else []
        for cx, cy, along in places:
            w, h = (PAD + span, PAD) if along else (PAD, PAD + span)
            spots = [(cx - span / 2 + index * (VIA + CUT_SPACE), cy) if along else (cx, cy - span / 2 + index * (VIA + CUT_SPACE))
                     for index in range(count)]
            pads = all(self.clear(metal, net, cx - w / 2, cy - h / 2, cx + w / 2, cy + h / 2) for metal in (below, above))
            apart = all(abs(sx - ox) >= VIA + CUT_SPACE - 1e-6 or abs(sy - oy) >= VIA + CUT_SPACE - 1e-6
                        for sx, sy in spots for other, ox, oy in self.drawn if other == layer)
            if count == 1 or pads and apart:
                break
        else:
            raise LayoutError(f"{net}: no room for {count} cuts at ({x:.2f}, {y:.2f})")
        for sx, sy in spots:
            self.cut(layer, sx, sy)
        for metal in (below, above):
            self.rect(metal, net, cx - w / 2, cy - h / 2, cx + w / 2, cy + h / 2)

    def flow(self, layer, current, width=None, cuts=None, place=""):
        self.flows.append((NAMES[layer], current, width, cuts, place))

    def wire(self, layer, net, x0, y0, x1, y1, width=WIRE):
        """A straight wire between two points on one axis."""
        if abs(x1 - x0) < 1e-9:
            self.rect(layer, net, x0 - width / 2, y0, x0 + width / 2, y1)
        else:
            self.rect(layer, net, x0, y0 - width / 2, x1, y0 + width / 2)
        self.lengths[net] = self.lengths.get(net, 0.0) + abs(x1 - x0) + abs(y1 - y0)

    def exit(self, net, x, y, target, current):
        width = width_for(LIMITS, "Metal2", current, WIRE)
        self.pad(M2, net, x, y)
        self.wire(M2, net, x, y, x, target, width)
        self.flow(M2, current, width, place=f"{net} exit at ({x:.2f}, {y:.2f})")

        # A second landing of the net close to the first joins it on Metal2,
        # because two overlapping Via2 cuts merge into one that V2.a refuses.
        # A landing of several cuts reaches farther.
        for landing in self.landings:
            other, vx, vy, flowing = landing
            reach = PAD + SPACE + (cuts_for(LIMITS, "Via2", current) + cuts_for(LIMITS, "Via2", flowing) - 2) * (VIA + CUT_SPACE)
            if other == net and abs(vy - target) < 0.01 and abs(vx - x) < reach:
                height = max(PAD, width)
                self.rect(M2, net, min(x, vx) - PAD / 2, target - height / 2, max(x, vx) + PAD / 2, target + height / 2)
                self.flow(M2, current, height, place=f"{net} joint at ({x:.2f}, {target:.2f})")
                landing[3] += current
                return
        self.landings.append([net, x, target, current])

    def stack(self, net, x, y, current, size=0.4):
        """Via2 and Via3 over a Metal2 pad, up to Metal4."""
        for layer in (M2, M3, M4):
            self.pad(layer, net, x, y, size)
        for layer, below, above in ((VIA2, M2, M3), (VIA3, M3, M4)):
            count = cuts_for(LIMITS, NAMES[layer], current)
            self.cuts(net, layer, x, y, count, below, above)
            self.flow(layer, current, cuts=count, place=f"{net} stack at ({x:.2f}, {y:.2f})")

    def spine(self, net, x, y0, y1, stops, current):
        width = width_for(LIMITS, "Metal4", current, WIRE)
        self.wire(M4, net, x, min(y0, y1) - PAD / 2 + 0.045, x, max(y0, y1) + PAD / 2 - 0.045, width)
        self.flow(M4, current, width, place=f"{net} spine at x {x:.2f}")
        for y in stops:
            count = cuts_for(LIMITS, "Via3", current)
            self.cuts(net, VIA3, x, y, count, M3, M4)
            self.flow(VIA3, current, cuts=count, place=f"{net} spine at ({x:.2f}, {y:.2f})")

    def link(self, net, x, channels):
        """A spine across channels, drawn with the tracks once its current is known."""
        self.links.append((net, x, list(channels)))
        for channel in channels:
            self.segments[(channel, net)].append((x, 0.0))

    def bounds(self, net, points, edges):
        """Largest current of each edge: what the pins on its smaller side can pass."""
        total = self.currents.get(net, 0.0)
        everything = sum(points.values())

        def reach(start, skip):
            seen, todo = {start}, [start]
            while todo:
                node = todo.pop()
                for index, (_, u, v) in enumerate(edges):
                    for p, q in ((u, v), (v, u)):
                        if index != skip and p == node and q not in seen:
                            seen.add(q)
                            todo.append(q)
            return seen

        if edges and len(reach(edges[0][1], None)) < len(points):
            return [total] * len(edges)
        result = []
        for index, (_, a, b) in enumerate(edges):
            side = reach(a, index)
            if b in side:
                result.append(total)
            else:
                near = sum(points[node] for node in side)
                result.append(min(total, near, everything - near))
        return result

    def finish(self, track_y):
        """Tracks, spines across channels and landings, each sized for its current."""
        # Where both lines of a pair run along a channel, each runs over the
        # span of the two, so that a neighbour couples to them alike. Risers
        # that only land on a track keep their stubs.
        for pair in PAIRS:
            for channel in sorted({channel for channel, net in self.segments if net == pair[0]}):
                spans = [[x for x, _ in self.segments.get((channel, net), [])] for net in pair]
                if not all(spans) or min(max(xs) - min(xs) for xs in spans) < SPAN:
                    continue
                xs = spans[0] + spans[1]
                for net in pair:
                    self.segments[(channel, net)] += [(min(xs), 0.0), (max(xs), 0.0)]

        # The shorter line of a pair runs on past its last pin until it is
        # within MATCH of the longer, beside the longer where that reaches
        # farther in a channel that both take.
        planned = dict(self.lengths)
        for (channel, net), items in self.segments.items():
            xs = [x for x, _ in items]
            planned[net] = planned.get(net, 0.0) + max(max(xs) - min(xs) + PAD, 0.8)
        for net, x, channels in self.links:
            ys = [track_y(channel, net) for channel in channels]
            planned[net] += max(ys) - min(ys) + PAD - 0.09
        for pair in PAIRS:
            if not all(net in planned for net in pair):
                continue
            short, long = sorted(pair, key=planned.get)
            deficit = planned[long] * MATCH - planned[short]
            shared = [channel for channel, net in self.segments if net == short and (channel, long) in self.segments]
            if deficit <= 0 or not shared:
                continue
            overhang = []
            for channel in shared:
                mine, theirs = ([x for x, _ in self.segments[(channel, net)]] for net in (short, long))
                overhang += [(max(theirs) - max(mine), channel, max(mine), 1), (min(mine) - min(theirs), channel, min(mine), -1)]
            _, channel, end, side = max(overhang)
            self.segments[(channel, short)].append((round(end + side * deficit, 2), 0.0))

        tracks = []
        for net in sorted({net for _, net in self.segments}):
            points = {}
            for (channel, name), items in self.segments.items():
                if name != net:
                    continue
                for x, current in items:
                    node = (channel, round(x, 3))
                    points[node] = points.get(node, 0.0) + current
            edges = []
            for channel in sorted({channel for channel, _ in points}):
                xs = sorted(x for other, x in points if other == channel)
                edges += [("track", (channel, a), (channel, b)) for a, b in zip(xs, xs[1:])]
                tracks.append((channel, net, xs))
            for name, x, channels in self.links:
                if name == net:
                    order = sorted(channels, key=lambda channel: track_y(channel, net))
                    edges += [("spine", (c0, round(x, 3)), (c1, round(x, 3))) for c0, c1 in zip(order, order[1:])]
            through = {}
            for (kind, a, b), current in zip(edges, self.bounds(net, points, edges)):
                if kind == "track":
                    y = track_y(a[0], net)
                    width = width_for(LIMITS, "Metal3", current, WIRE)
                    self.rect(M3, net, a[1] - PAD / 2, y - width / 2, b[1] + PAD / 2, y + width / 2)
                    self.flow(M3, current, width, place=f"{net} track in channel {a[0]} at x {a[1]:.2f} to {b[1]:.2f}")
                else:
                    ya, yb = track_y(a[0], net), track_y(b[0], net)
                    width = width_for(LIMITS, "Metal4", current, WIRE)
                    self.wire(M4, net, a[1], min(ya, yb) - PAD / 2 + 0.045, a[1], max(ya, yb) + PAD / 2 - 0.045, width)
                    self.flow(M4, current, width, place=f"{net} spine at x {a[1]:.2f}, channels {a[0]} to {b[0]}")
                    for node in (a, b):
                        through[node] = through.get(node, 0.0) + current
            for (channel, x), current in through.items():
                current = min(current, self.currents.get(net, 0.0))
                count = cuts_for(LIMITS, "Via3", current)
                self.cuts(net, VIA3, x, track_y(channel, net), count, M3, M4)
                self.flow(VIA3, current, cuts=count, place=f"{net} spine stop at ({x:.2f}, channel {channel})")

        # each track at least 0.8 um long, for the least Metal3 area
        for channel, net, xs in tracks:
            y = track_y(channel, net)
            x0 = xs[0] - PAD / 2
            x1 = max(xs[-1] + PAD / 2, x0 + 0.8)
            self.wire(M3, net, x0, y, x1, y)

        for net, x, y, current in self.landings:
            current = min(current, self.currents.get(net, 0.0))
            count = cuts_for(LIMITS, "Via2", current)
            self.cuts(net, VIA2, x, y, count, M2, M3)
            self.flow(VIA2, current, cuts=count, place=f"{net} landing at ({x:.2f}, {y:.2f})")
        return tracks

    def check(self):
        """Different nets closer than the metal space, which the DRC would call a short or a space error."""
        faults = []
        by_layer = {}
        for shape in self.shapes:
            by_layer.setdefault(shape[0], []).append(shape)
        for layer, shapes in by_layer.items():
            shapes.sort(key=lambda shape: shape[2])
            for index, (_, net, x0, y0, x1, y1) in enumerate(shapes):
                wide = min(x1 - x0, y1 - y0) > 0.39
                for _, other, u0, v0, u1, v1 in shapes[index + 1:]:
                    if u0 > x1 + 0.3:
                        break
                    space = 0.24 if wide or min(u1 - u0, v1 - v0) > 0.39 else SPACE
                    gap = math.hypot(max(0.0, u0 - x1, x0 - u1), max(0.0, v0 - y1, y0 - v1))
                    if other != net and gap < space - 0.001:
                        faults.append(f"layer {layer[0]}: {net} at ({x0:.2f}, {y0:.2f}) is {gap:.3f} um from {other}")
        return faults


# ------------------------------------------------------------------------------
# cell
# ------------------------------------------------------------------------------
class LayoutError(Exception):
    pass


def make_devices(parts, currents):
    devices = {}
    for column, rows in COLUMNS.items():
        for row, names in rows.items():
            upper = row in UPPER
            for device in names:
                if device == "ptap":
                    devices[f"ptap_{column}{row}"] = tap(f"ptap_{column}{row}", "ptap1", "vss", -1)
                if device not in parts:
                    continue
                part, params = parts[device], parts[device]["params"]
                if part["model"] == "rppd":
                    first, second = part["nets"][:2]
                    top, bottom = (second, first) if device in SWAPPED else (first, second)
                    devices[device] = rppd(device, top, bottom, microns(params["w"]), microns(params["l"]), upper,
                                           currents[device])
                elif part["model"] in ("sg13_lv_nmos", "sg13_lv_pmos"):
                    # PMOS are mirrored, so that their sources and gates leave
                    # upwards, and every device of the upper tier once more
                    drain, gate, source = part["nets"][:3]
                    flip = part["model"].endswith("pmos") != upper
                    devices[device] = mos(device, part["model"], drain, gate, source, microns(params["w"]),
                                          microns(params["l"]), int(params.get("ng", 1)), flip, device in GATE_TOP,
                                          currents[device])
                else:
                    raise LayoutError(f"{device}: no layout for model {part['model']}")
    placed = set(devices) | {device for stack in STACKS for device, _, _ in stack} | {"xshift"}
    if set(parts) - placed:
        raise LayoutError(f"devices without a place: {', '.join(sorted(set(parts) - placed))}")
    return devices


def build(name):
    netlist = ROOT / "circuits" / f"{name}.sp"
    subckt, ports, parts = read_netlist(netlist)
    if subckt != name:
        raise LayoutError(f"{netlist.relative_to(ROOT)} holds {subckt}, not {name}")
    rename = RENAME[name]
    tracks = [{rename.get(net, net): index for index, group in enumerate(channel) for net in group.split()} for channel in TRACKS]
    lanes = {column: [(rename.get(net, net), reach) for net, reach in spines] for column, spines in LANES.items()}
    currents, total = device_currents(parts)
    devices = make_devices(parts, currents)

    # rows, each NMOS row with a substrate tie in its lane and each PMOS group
    # with a well tie in its middle
    layout = {column: {row: [devices[f"ptap_{column}{row}" if device == "ptap" else device] for device in names
                             if device in devices or device == "ptap"] for row, names in rows.items()}
              for column, rows in COLUMNS.items()}
    taps = {(column, row): tap(f"ptap_{column}_{row}", "ptap1", "vss", -1, row in UPPER)
            for column, rows in layout.items() for row, row_devices in rows.items() if row not in "lL" and row_devices}
    wells = []
    for group in NWELL_GROUPS:
        members = [devices[device] for device in group if device in devices]
        well = tap(f"ntap_{group[0]}", "ntap1", "vdd", 1)
        row = next(rows["L"] for rows in layout.values() if members[0] in rows.get("L", []))
        row.insert(row.index(members[len(members) // 2]), well)
        wells.append([well] + members)
    row_of = {device: ROWS.index(row) for rows in layout.values() for row, row_devices in rows.items() for device in row_devices}
    row_of.update({device: ROWS.index(row) for (_, row), device in taps.items()})

    # vertical plan from the upper vss rail down, with the vdd rail at the
    # head of its channel between the tiers
    heights = [max(device.height for device, index in row_of.items() if index == row) for row in range(len(ROWS))]
    pitches = [NARROW if index in NARROW_CHANNELS else PITCH for index in range(len(TRACKS))]
    channels = [2 * EDGE + (len(channel) - 1) * pitch for channel, pitch in zip(TRACKS, pitches)]
    rail = width_for(LIMITS, "Metal3", total, RAIL)
    upper_rail = (-rail, 0.0)
    y = -rail - 0.5
    channel_top, row_bottom = [], []
    for index in range(len(ROWS)):
        if index == VDD_CHANNEL:
            vdd_rail = (y - 0.5 - rail, y - 0.5)
            y -= rail + 1.0
        channel_top.append(y)
        y -= channels[index] + heights[index]
        row_bottom.append(y)
    channel_top.append(y)
    lower_rail = (y - channels[-1] - 0.5 - rail, y - channels[-1] - 0.5)
    track_y = [[top - EDGE - index * pitches[channel] for index in range(len(TRACKS[channel]))]
               for channel, top in enumerate(channel_top)]
    vdd_y, upper_y, lower_y = sum(vdd_rail) / 2, sum(upper_rail) / 2, sum(lower_rail) / 2

    def nearest_vss(y):
        return upper_y if y > vdd_y else lower_y

    def track(channel, net):
        if net not in tracks[channel]:
            raise LayoutError(f"{name}: {net} has no track in channel {channel}")
        return track_y[channel][tracks[channel][net]]

    # largest DC current of each net's wiring, the cell's whole current on
    # the supplies
    flowing = {"vdd": total, "vss": total}
    for device in row_of:
        for net, _, _, _, current in device.exits():
            if net not in ("vdd", "vss"):
                flowing[net] = max(flowing.get(net, 0.0), current)
    cell = gdstk.Cell(name)
    wiring = Wiring(cell, flowing)

    # horizontal plan: the capacitor stacks, mirrored about one lane that
    # takes all their wires so that the p and n clock lines start side by
    # side, then the columns, each with its lane of spines on the left
    widths = [max(microns(parts[device]["params"]["w"]) for device, _, _ in stack) for stack in STACKS]
    centre = 0.6 + widths[0] + 0.6 + CAP_LANE / 2
    stacks = [(centre - CAP_LANE / 2 - 0.6, -1, STACKS[0]), (centre + CAP_LANE / 2 + 0.6, 1, STACKS[1])]
    x = first = centre + CAP_LANE / 2 + 0.6 + widths[1] + 1.0
    lane_x = {}
    for column, rows in layout.items():
        lane = 1.6 + PITCH * len(lanes[column]) + 0.6
        offsets, axes = {}, {}
        for row, row_devices in rows.items():
            left = 0.0
            for device in row_devices:
                offsets[device] = left
                left += device.width + GAP
            pair = [device for device in row_devices if device.name in ALIGN.get(row, ())]
            middle = (offsets[pair[0]] + pair[0].width + offsets[pair[1]]) / 2 if len(pair) == 2 else (left - GAP) / 2
            axes[row] = (middle, left - GAP)
        half = max(max(middle, span - middle) for middle, span in axes.values() if span > 0)
        lane_x[column] = x + 1.6
        for row, row_devices in rows.items():
            index = ROWS.index(row)
            for device in row_devices:
                bottom = row_bottom[index] + (heights[index] - device.height if row in TOP_ALIGNED else 0.0)
                device.place(x + lane + half - axes[row][0] + offsets[device], bottom)
            if (column, row) in taps:
                taps[(column, row)].place(x + 0.3, row_bottom[ROWS.index(row)])
        x += lane + 2 * half + 1.0

        # A second tie closes each NMOS row on the right where the column
        # leaves room for it. The widest rows end 1.3 um from the tie in the
        # next column's lane.
        for row, row_devices in rows.items():
            if (column, row) not in taps or row_devices[-1].name.startswith("ptap"):
                continue
            end = max(device.extent()[2] for device in row_devices)
            closing = tap(f"ptap_{column}_{row}_end", "ptap1", "vss", -1, row in UPPER)
            if end + GAP + closing.width <= x - 0.3:
                closing.place(end + GAP, row_bottom[ROWS.index(row)])
                row_of[closing] = ROWS.index(row)
    right = x

    # devices and their exits to the tracks
    for device in row_of:
        cell.add(device.reference())
    for device, row in row_of.items():
        wiring.flows += device.flows
        for net, px, py, direction, current in device.exits():
            channel = row if direction > 0 else row + 1
            if net == "vdd" and channel == VDD_CHANNEL:
                wiring.exit(net, px, py, vdd_y, current)
            elif net == "vss" and channel in (0, len(ROWS)):
                wiring.exit(net, px, py, nearest_vss(py), current)
            elif net == "vss":
                wiring.stack(net, px, py, current)
                wiring.spine(net, px, py, nearest_vss(py), [nearest_vss(py)], current)
            else:
                wiring.exit(net, px, py, track(channel, net), current)
                wiring.segments.setdefault((channel, net), []).append((px, current))

    # level shift resistor, turned under the vss rail with its bias end on
    # the spine of the bias capacitor
    part = parts["xshift"]
    shift = rppd("xshift", *part["nets"][:2], microns(part["params"]["w"]), microns(part["params"]["l"]),
                 current=currents["xshift"])
    ox, oy = centre - (0.25 + len(STACKS[0]) * PITCH) + 0.28, lower_rail[0] - 1.0
    cell.add(gdstk.Reference(shift.cell, (ox, oy), rotation=-math.pi / 2))
    wiring.flows += shift.flows
    for net, px, py, _, current in shift.pins:
        channel = len(ROWS) - 1 if net == "ibias" else len(ROWS)
        wiring.stack(net, ox + py, oy - px, current)
        wiring.spine(net, ox + py, oy - px, track(channel, net), [track(channel, net)], current)
        wiring.segments.setdefault((channel, net), []).append((ox + py, current))

    # spines
    for column, spines in lanes.items():
        for index, (net, reach) in enumerate(spines):
            reach = [channel for channel in reach if (channel, net) in wiring.segments]
            if len(reach) >= 2:
                wiring.link(net, lane_x[column] + index * PITCH, reach)

    for net, device, pin_net, reach in RISERS:
        sx = next(px for pin, px, _, _, _ in devices[device].exits() if pin == pin_net)
        wiring.link(net, sx, reach)

    # capacitors, bottom plates on Metal5 and top plates on TopMetal1
    labels = {}
    for edge, side, stack in stacks:
        top = -rail - 1.1
        bridge = []
        for position, (device, top_wire, bottom_wire) in enumerate(stack):
            slot = len(stack) - 1 - position
            plate_net, bottom_net = parts[device]["nets"][:2]
            size = microns(parts[device]["params"]["w"])
            near = edge if side > 0 else edge - size
            if bottom_wire != "rail":
                top = min(top, track(bottom_wire, bottom_net) + 1.5 + size)
            cell.add(gdstk.Reference(pcell("cmim", w=f"{size}u", l=f"{size}u"), (near, top - size)))
            bottom = top - size

            # bottom plate, by a tab of Metal5 into the lane
            sx = centre + side * (0.25 + slot * PITCH)
            target = nearest_vss(top) if bottom_wire == "rail" else track(bottom_wire, bottom_net)
            ty = top - 0.8 if bottom_wire == "rail" else min(max(target + 0.6, bottom + 0.8), top - 0.8)
            box(cell, M5, edge, ty - 0.3, sx - side * PAD / 2, ty + 0.3)
            box(cell, VIA4, sx - VIA / 2, ty - VIA / 2, sx + VIA / 2, ty + VIA / 2)
            wiring.pad(M4, bottom_net, sx, ty)
            wiring.spine(bottom_net, sx, ty, target, [target], 0.0)
            if bottom_wire != "rail":
                wiring.segments[(bottom_wire, bottom_net)].append((sx, 0.0))

            # top plate, through TopVia1 to an island of Metal5 in the lane
            if isinstance(top_wire, str):
                bridge.append((near + size / 2, top, bottom))
                labels.setdefault(plate_net, (TM1, near + size / 2, bottom - CAP_GAP / 2))
            else:
                sx, iy = centre + side * (0.25 + len(stack) * PITCH), bottom + 1.2
                target = track(top_wire, plate_net)
                box(cell, TM1, edge + side * 1.0, iy - 0.82, sx - side * 0.63, iy + 0.82)
                box(cell, M5, sx - 0.31, iy - 0.9, sx + 0.31, iy + 0.31)
                box(cell, TOPVIA1, sx - 0.21, iy - 0.21, sx + 0.21, iy + 0.21)
                box(cell, VIA4, sx - VIA / 2, iy - 0.7 - VIA / 2, sx + VIA / 2, iy - 0.7 + VIA / 2)
                wiring.pad(M4, plate_net, sx, iy - 0.7)
                wiring.spine(plate_net, sx, iy - 0.7, target, [target], 0.0)
                wiring.segments.setdefault((top_wire, plate_net), []).append((sx, 0.0))
            if abs(sx - (edge - side * 0.6)) < 0.9:
                raise LayoutError(f"{device}: the capacitor lane is too narrow")
            top = bottom - CAP_GAP
        for (bx, y0, _), (_, _, y1) in zip(bridge, bridge[1:]):
            box(cell, TM1, bx - 0.82, y0 - 1.0, bx + 0.82, y1 + 1.0)

    # tracks and rails
    for channel, net, xs in sorted(wiring.finish(track)):
        x0 = xs[0] - PAD / 2
        x1 = max(xs[-1] + PAD / 2, x0 + 0.8)
        labels.setdefault(net, (M3, (x0 + x1) / 2, track(channel, net)))
    wiring.rect(M3, "vdd", first, vdd_rail[0], right, vdd_rail[1])
    wiring.rect(M3, "vss", 0.0, upper_rail[0], right, upper_rail[1])
    wiring.rect(M3, "vss", 0.0, lower_rail[0], right, lower_rail[1])
    for place in ("vdd rail", "upper vss rail", "lower vss rail"):
        wiring.flow(M3, total, rail, place=place)
    labels["vdd"], labels["vss"] = (M3, first + 1.0, vdd_y), (M3, 1.0, lower_y)

    # The vss rails meet on a strap at the right edge, with a block of Via3
    # cuts in each rail for the whole current of the upper tier.
    count = cuts_for(LIMITS, "Via3", total)
    rows = min(3, int((rail - 0.1 + CUT_SPACE) / (VIA + CUT_SPACE)))
    columns = -(-count // rows)
    if columns > 3:
        raise LayoutError(f"{name}: {count} Via3 cuts do not fit the vss rails")
    strap = max(width_for(LIMITS, "Metal4", total, WIRE), columns * (VIA + CUT_SPACE) - CUT_SPACE + 0.1)
    wiring.rect(M4, "vss", right - 0.1 - strap, lower_rail[0], right - 0.1, upper_rail[1])
    wiring.flow(M4, total, strap, place="vss strap")
    for y in (upper_y, lower_y):
        for row in range(rows):
            for column in range(columns):
                cx = right - 0.1 - strap / 2 + (column - (columns - 1) / 2) * (VIA + CUT_SPACE)
                wiring.cut(VIA3, cx, y + (row - (rows - 1) / 2) * (VIA + CUT_SPACE))
        wiring.flow(VIA3, total, cuts=rows * columns, place=f"vss strap at y {y:.2f}")

    # wells over the PMOS groups and their ties
    for group in wells:
        corners = [device.extent() for device in group]
        box(cell, NWELL, min(c[0] for c in corners), min(c[1] for c in corners),
            max(c[2] for c in corners), max(c[3] for c in corners))

    # port labels
    for port in ports:
        if port not in labels:
            raise LayoutError(f"{name}: port {port} has no wire")
        layer, lx, ly = labels[port]
        lx, ly = round(lx / 0.005) * 0.005, round(ly / 0.005) * 0.005
        size = 0.2 if layer == M3 else 1.0
        box(cell, PIN[layer], lx - size / 2, ly - size / 2, lx + size / 2, ly + size / 2)
        cell.add(gdstk.Label(port, (lx, ly), layer=TEXT[layer][0], texttype=TEXT[layer][1]))

    return cell, wiring


# ------------------------------------------------------------------------------
# output
# ------------------------------------------------------------------------------
def picture(gds, png):
    view = pya.LayoutView()
    view.load_layout(str(gds), 0)
    view.load_layer_props(str(KIT / "tech" / "sg13g2.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(str(png), 900, 700)


def main():
    folder = ROOT / "build" / "layout"
    folder.mkdir(parents=True, exist_ok=True)
    failed = False
    print(f"Via1 to Via3 read as {VIA_READING}, from {LIMITS['Via1'][2]}")
    for name in ("div23_cml_cell2", "div23_cml_cell1"):
        cell, wiring = build(name)
        faults = wiring.check()
        library = gdstk.Library(name, unit=1e-6, precision=1e-9)
        library.add(cell, *cell.dependencies(True))
        gds = folder / f"{name}.gds"
        library.write_gds(gds)
        picture(gds, ROOT / "doc" / f"{name}.png")
        (x0, y0), (x1, y1) = cell.bounding_box()
        print(f"{gds.relative_to(ROOT)}: {x1 - x0:.1f} x {y1 - y0:.1f} um, {len(faults)} wiring faults")
        for fault in faults[:40]:
            print("   ", fault)

        ratio, layer, current, width, cuts, place = worst(LIMITS, wiring.flows)
        size = f"{width:.2f} um wide" if cuts is None else f"{cuts} cuts"
        print(f"    current density: worst {ratio:.2f} of the limit, {current:.3f} mA on {layer} {size}, {place}")
        stripe, _, current, width, _, place = worst(LIMITS, [flow for flow in wiring.flows if flow[0] == "Metal1"])
        print(f"    Metal1 of the devices: worst {stripe:.2f} of the limit, {current:.3f} mA on {width:.2f} um, {place}")
        lengths = wiring.lengths
        print("    pair lengths: " + ", ".join(f"{p} {lengths[p]:.1f} um against {n} {lengths[n]:.1f} um"
                                           for p, n in PAIRS if p in lengths and n in lengths))
        if ratio > 1:
            print(f"    {layer} above the kit's DC current limit")
        failed |= bool(faults) or ratio > 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
