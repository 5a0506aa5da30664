import dataclasses
import os
import sys

import pya

# KIT
# Without the kit's PCell library create_cell returns None, so stop before drawing anything.
# KLayout exits with 0 from sys.exit with a message, so the message goes to stderr first.
def stop(message):
    sys.stderr.write(f"layout/draw.py: {message}\n")
    sys.exit(1)


if not os.environ.get("PDK_ROOT"):
    stop("PDK_ROOT is not set. It must name the folder that holds the IHP SG13G2 PDK (ihp-sg13g2), "
         "whose SG13_dev PCell library draws every device.")
if pya.Library.library_by_name("SG13_dev") is None:
    stop("the IHP SG13G2 PDK's SG13_dev PCell library did not load. Run KLayout with KLAYOUT_PATH on "
         "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout, as make layout does.")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
LABEL = 25  # datatype of net labels
STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = {"Metal1": ("Via1", 0.19), "Metal2": ("Via2", 0.19), "Metal3": ("Via3", 0.19), "Metal4": ("Via4", 0.19), "Metal5": ("TopVia1", 0.42)}
PAD = {"Metal1": 0.30, "Metal2": 0.30, "Metal3": 0.30, "Metal4": 0.40, "Metal5": 0.62, "TopMetal1": 2.0}

# ROW GEOMETRY (um)
STRIP = 0.16       # source and drain Metal1 of the kit's MOS cells
FINGER = 0.38      # strip pitch less the gate length
TRACK = 0.3        # Metal2 tracks and Metal3 spines
PITCH = 0.6
SPINE_PITCH = 0.8
GAP = 0.34         # Activ to Activ between the devices of a row
BAR = 2.0          # rppd stripe width
BAR_SPACE = 0.18   # between the stripes of one rppd


def snap(value):
    return round(value / 0.005) * 0.005


@dataclasses.dataclass
class Mos:
    model: str
    nets: list  # source and drain strips from left to right, one more than the fingers
    gate: str
    w: float    # finger width
    l: float
    ng: int = 1

    @property
    def width(self):
        return self.ng * (self.l + FINGER) + 0.30


def nmos(nets, gate, w, l, ng=1):
    return Mos("nmosHV", nets, gate, w, l, ng)


def pmos(nets, gate, w, l, ng=1):
    return Mos("pmosHV", nets, gate, w, l, ng)


def lv_nmos(nets, gate, w, l, ng=1):
    return Mos("nmos", nets, gate, w, l, ng)


def lv_pmos(nets, gate, w, l, ng=1):
    return Mos("pmos", nets, gate, w, l, ng)


@dataclasses.dataclass
class Resistor:
    nets: tuple  # first and last head, both at the bottom for an odd b
    l: float     # stripe length
    b: int

    @property
    def width(self):
        return (self.b + 1) * BAR + self.b * BAR_SPACE


def rppd(nets, l, b):
    return Resistor(tuple(nets), l, b)


def dummy(device, net):
    return dataclasses.replace(device, nets=[net] * (device.ng + 1), gate=net)


def union(boxes):
    boxes = list(boxes)
    return (min(box[0] for box in boxes), min(box[1] for box in boxes), max(box[2] for box in boxes), max(box[3] for box in boxes))


class Block:
    def __init__(self, name):
        self.name = name
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.variants = {}
        self.tracks = []  # [net, y, leftmost stub, rightmost stub]
        self.right = 0.0
        self.axis = None  # x of the mirror line while a mirrored half is drawn

    # SHAPES
    def at(self, x):
        return x if self.axis is None else 2 * self.axis - x

    def rect(self, layer, x1, y1, x2, y2):
        x1, x2 = self.at(x1), self.at(x2)
        box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(box)

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def cover(self, layer, box, margin):
        x1, y1, x2, y2 = box
        self.rect(layer, x1 - margin, y1 - margin, x2 + margin, y2 + margin)

    def label(self, layer, x, y, net):
        self.top.shapes(self.layout.layer(LAYERS[layer][0], LABEL)).insert(pya.DText(net, snap(self.at(x)), snap(y)))

    def device(self, name, x, y, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(name, "SG13_dev", params)
        if self.axis is None:
            trans = pya.DTrans(snap(x), snap(y))
        else:
            trans = pya.DTrans(pya.DTrans.M90, pya.DVector(snap(self.at(x)), snap(y)))
        self.top.insert(pya.DCellInstArray(self.variants[key].cell_index(), trans))
        return self.variants[key]

    def via(self, x, y, bottom, top):
        levels = STACK[STACK.index(bottom):STACK.index(top) + 1]
        for metal in levels[:-1]:
            cut, size = CUTS[metal]
            self.square(cut, x, y, size)
        for metal in levels:
            self.square(metal, x, y, PAD[metal])

    def poly_contact(self, x, y):
        self.square("GatPoly", x, y, 0.30)
        self.square("Cont", x, y, 0.16)
        self.square("Metal1", x, y, PAD["Metal1"])

    def land(self, net, x, y):
        """Lands a Metal1 stub at x on the net's Metal2 track at height y."""
        self.via(x, y, "Metal1", "Metal2")
        for entry in self.tracks:
            if entry[0] == net and abs(entry[1] - y) < 1e-6:
                entry[2], entry[3] = min(entry[2], x), max(entry[3], x)
                return
        self.tracks.append([net, y, x, x])

    # ROWS
    def row(self, y, tap, supply, devices, start=0.0, columns=False):
        """Devices side by side on one baseline over a tap strip. Returns the height used and the devices' box.

        The supply's strips drop straight onto the tap strip. Every other source or drain net gets a
        Metal2 track in the channel under the row, and every gate net one in the channel over it.
        With columns, a 1 um tap column rises from the strip before each device and after the last,
        up to the top of the tallest device.
        """
        strip_nets = list(dict.fromkeys(net for device in devices for net in device.nets if net != supply))
        gate_nets = list(dict.fromkeys(device.gate for device in devices))
        length = sum(device.width for device in devices) + GAP * (len(devices) - 1)
        if columns:
            length += (len(devices) + 1) * (1.0 + GAP)
        height = max(device.w for device in devices)
        below = {net: y + 1.5 + PITCH * n for n, net in enumerate(strip_nets)}
        base = y + 1.5 + PITCH * len(strip_nets) + 0.3
        above = {net: base + height + 1.2 + PITCH * n for n, net in enumerate(gate_nets)}

        # TAP STRIP
        self.device(tap, start, y, w=f"{snap(length):.3f}u", l="1u")
        ties = [start + 0.5 + 2.0 * n for n in range(int((length - 1.0) / 2.0) + 1)]
        for x in ties:
            self.via(x, y + 0.5, "Metal1", "Metal2")
        self.tracks.append([supply, y + 0.5, ties[0], ties[-1]])

        x = start
        for device in devices:
            if columns:
                self.column(tap, x, y, base + height)
                x += 1.0 + GAP
            self.device(device.model, x, base, w=f"{snap(device.w * device.ng):.3f}u", l=f"{device.l:.3f}u", ng=str(device.ng))

            # SOURCES AND DRAINS
            for n, net in enumerate(device.nets):
                left = x + 0.07 + n * (device.l + FINGER)
                self.rect("Metal1", left, y + 0.5 if net == supply else below[net], left + STRIP, base + 0.1)
                if net != supply:
                    self.land(net, left + STRIP / 2, below[net])

            # GATE
            top = base + device.w
            self.rect("GatPoly", x + 0.34, top + 0.1, x + device.width - 0.34, top + 0.6)
            contact = x + 0.34 + device.l / 2
            self.poly_contact(contact, top + 0.38)
            self.rect("Metal1", contact - STRIP / 2, top + 0.38, contact + STRIP / 2, above[device.gate])
            self.land(device.gate, contact, above[device.gate])
            x += device.width + GAP
        if columns:
            self.column(tap, x, y, base + height)

        self.right = max(self.right, start + length)
        return base + height + 1.2 + PITCH * len(gate_nets) + 0.3 - y, (start, y, start + length, base + height)

    def column(self, tap, x, y, top):
        """A 1 um tap column at x, from the top of the row's tap strip at y up to top.

        The PCells leave a gap narrower than M1.b between the column's Metal1 and the strip's, so a
        bridge joins them.
        """
        self.device(tap, x, y + 1.0, w="1u", l=f"{snap(top - y - 1.0):.3f}u")
        self.rect("Metal1", x + 0.08, y + 0.5, x + 0.92, y + 1.5)

    def strip(self, tap, net, x, y, length):
        """A tap strip tied every 2 um to a Metal2 track of net along its middle."""
        self.device(tap, x, y, w=f"{snap(length):.3f}u", l="1u")
        for n in range(int((length - 1.0) / 2.0) + 1):
            self.land(net, x + 0.5 + 2.0 * n, y + 0.5)

    def bank(self, x, y, supply, resistors, space=BAR_SPACE):
        """rppd resistors side by side, heads down, by default as far apart as their own stripes. Returns their box.

        The supply's heads drop onto a Metal2 track under the bank. Every other head gets a via to a
        Metal2 pad of its own, where a spine can start.
        """
        left, top = x, y
        for resistor in resistors:
            cell = self.device("rppd", x, y, w=f"{BAR:g}u", l=f"{resistor.l:g}u", b=str(resistor.b))
            top = max(top, y + cell.dbbox().top)
            for net, head in zip(resistor.nets, (x + BAR / 2, x + resistor.width - BAR / 2)):
                if net == supply:
                    self.rect("Metal1", head - STRIP / 2, y - 1.0, head + STRIP / 2, y - 0.2)
                    self.land(net, head, y - 1.0)
                else:
                    self.land(net, head, y - 0.3)
            x += resistor.width + space
        return (left, y - 1.15, x - space, top)

    # SPINES AND PORTS
    def spine(self, net, x):
        """A Metal3 spine for one net at x, joining its tracks, which are drawn out to it."""
        heights = [entry[1] for entry in self.tracks if entry[0] == net]
        self.rect("Metal3", x - TRACK / 2, min(heights) - 0.2, x + TRACK / 2, max(heights) + 0.2)
        for entry in self.tracks:
            if entry[0] == net:
                entry[2] = min(entry[2], x)
                entry[3] = max(entry[3], x)
                self.square("Via2", x, entry[1], 0.19)
        return min(heights), max(heights)

    def spines(self, nets):
        """A Metal3 spine for each net, right of the rows, joining its tracks. Draws every track."""
        placed = {}
        for n, net in enumerate(nets):
            x = self.right + 1.5 + SPINE_PITCH * n
            placed[net] = (x, *self.spine(net, x))
        for net, y, left, right in self.tracks:
            self.rect("Metal2", left - 0.2, y - TRACK / 2, max(right + 0.2, left + 0.4), y + TRACK / 2)  # 0.6 long for M2.d
        self.right += 1.5 + SPINE_PITCH * len(nets)
        return placed

    def ports(self, nets, spines):
        for net in nets:
            if net in spines:
                x, low, high = spines[net]
                self.label("Metal3", x, (low + high) / 2, net)
            else:
                _, y, _, right = next(entry for entry in self.tracks if entry[0] == net)
                self.label("Metal2", right, y, net)

    # OUTPUT
    def write(self, folder):
        for instance in list(self.top.each_inst()):
            instance.convert_to_static()
        self.layout.cleanup()
        os.makedirs(folder, exist_ok=True)
        self.layout.write(os.path.join(folder, f"{self.name}.gds"))


# PIXEL SWITCHES
def pixel_switches():
    block = Block("pixel_switches")
    _, devices = block.row(0, "ptap1", "VSS", [nmos(["COL", "A"], "SEL", 2, 0.45), nmos(["A", "SNS"], "SEL", 1.5, 0.45)])
    block.cover("ThickGateOx", devices, 0.6)
    block.ports(["A", "COL", "SNS", "SEL", "VSS"], block.spines([]))
    return block


# AMPLIFIER
def amplifier():
    block = Block("amplifier")
    y, boxes = 0.0, {}

    # IREF ROW
    # The folding sinks are interleaved about the reference diode, so both pairs share one centroid.
    sink = nmos(["FOLDP", "VSS"], "IREF", 1.5, 6)
    devices = [dummy(sink, "VSS"), nmos(["VBP", "VSS"], "IREF", 1.5, 6), sink, nmos(["FOLDM", "VSS"], "IREF", 1.5, 6),
               nmos(["IREF", "VSS"], "IREF", 1.5, 6), nmos(["VSS", "FOLDM"], "IREF", 1.5, 6), nmos(["VSS", "FOLDP"], "IREF", 1.5, 6),
               nmos(["VSS", "VBPC"], "IREF", 0.75, 6), dummy(sink, "VSS")]
    height, boxes["sinks"] = block.row(y, "ptap1", "VSS", devices)
    y += height

    # NMOS CASCODES AND MODE SWITCHES
    # K1 and K2 end the row next to the spine of INM.
    cascode = nmos(["MIR", "FOLDP"], "VBNC", 4, 1)
    devices = [dummy(cascode, "VSS"), cascode, nmos(["FOLDM", "OUT"], "VBNC", 4, 1), dummy(cascode, "VSS"),
               nmos(["VBNC", "VSS"], "VBNC", 0.4, 7.5), nmos(["SNS", "INM"], "FB", 4, 0.45), nmos(["INM", "XS"], "FBB", 4, 0.45)]
    height, boxes["cascodes"] = block.row(y, "ptap1", "VSS", devices)
    y += height

    # INPUT PAIR
    # Two-finger units, ABBA four times over, with a dummy at each end.
    a = pmos(["FOLDP", "TAIL", "FOLDP"], "INP", 16, 1, 2)
    b = pmos(["FOLDM", "TAIL", "FOLDM"], "INM", 16, 1, 2)
    height, boxes["pair"] = block.row(y, "ntap1", "VDDA", [dummy(a, "VDDA")] + [a, b, b, a] * 4 + [dummy(a, "VDDA")])
    y += height

    # TAIL AND PMOS BIAS
    end = dummy(pmos(["VDDA", "VDDA"], "VDDA", 2, 3), "VDDA")
    devices = [end, pmos(["TAIL", "VDDA"] * 3, "VBP", 2, 3, 5), pmos(["VBP", "VDDA", "VBP"], "VBP", 2, 3, 2),
               pmos(["VDDA", "VBNC"], "VBP", 2, 3), end, pmos(["VBPC", "VDDA"], "VBPC", 1, 5.5)]
    height, boxes["bias"] = block.row(y, "ntap1", "VDDA", devices)
    y += height

    # PMOS MIRROR AND CASCODES
    # Each mirror device is drawn as two 3 um fingers in ABBA order.
    mirror = pmos(["VDDA", "SRCP"], "MIR", 3, 4)
    cascode = pmos(["MIR", "SRCP"], "VBPC", 4, 1)
    devices = [dummy(mirror, "VDDA"), mirror, pmos(["VDDA", "SRCM"], "MIR", 3, 4), pmos(["SRCM", "VDDA"], "MIR", 3, 4),
               pmos(["SRCP", "VDDA"], "MIR", 3, 4), dummy(mirror, "VDDA"),
               dummy(cascode, "VDDA"), cascode, pmos(["SRCM", "OUT"], "VBPC", 4, 1), dummy(cascode, "VDDA")]
    height, boxes["mirror"] = block.row(y, "ntap1", "VDDA", devices)

    # WELLS
    block.cover("NWell", union(boxes[name] for name in ("pair", "bias", "mirror")), 1.0)
    block.cover("ThickGateOx", union(boxes.values()), 0.7)

    # SPINES
    counts = {}
    for entry in block.tracks:
        counts[entry[0]] = counts.get(entry[0], 0) + 1
    spines = block.spines(sorted(net for net, count in counts.items() if count > 1 and net not in ("VSS", "OUT")) + ["VSS", "OUT"])
    block.ports(["INP", "SNS", "XS", "OUT", "FB", "FBB", "IREF", "VDDA", "VSS"], spines)

    # COMPENSATION CAPACITOR
    # Four 61 um units in parallel, since one MIM may not exceed 5625 um2 (MIM.g). Their bottom
    # plates abut on Metal5, and their top plates are bridged on TopMetal1.
    side, pitch = 61.0, 62.2
    ground, low, _ = spines["VSS"]
    out, _, high = spines["OUT"]
    left, bottom = out + 3.0, low - 7.0
    for column in range(2):
        for line in range(2):
            block.device("cmim", left + pitch * column, bottom + pitch * line, w=f"{side:g}u", l=f"{side:g}u")
    for n in range(2):
        middle = pitch * n + side / 2
        block.rect("TopMetal1", left + side - 1.0, bottom + middle - 2.0, left + pitch + 1.0, bottom + middle + 2.0)
        block.rect("TopMetal1", left + middle - 2.0, bottom + side - 1.0, left + middle + 2.0, bottom + pitch + 1.0)

    # PLATE CONNECTIONS
    block.rect("Metal3", ground - TRACK / 2, low - 2.0, ground + TRACK / 2, low)
    block.via(ground, low - 2.0, "Metal3", "Metal5")
    block.rect("Metal5", ground, low - 2.5, left, low - 1.5)
    block.rect("Metal3", out - TRACK / 2, high, out + TRACK / 2, high + 2.0)
    block.via(out, high + 2.0, "Metal3", "TopMetal1")
    block.rect("TopMetal1", out - 1.0, bottom + side / 2 - 2.0, out + 1.0, high + 3.0)
    block.rect("TopMetal1", out - 1.0, bottom + side / 2 - 2.0, left + 2.0, bottom + side / 2 + 2.0)
    return block


# CONVEYOR
def conveyor():
    block = Block("conveyor")
    y, boxes = 0.0, {}

    # MIRROR CASCODES
    # The input cascode stands between two output cascodes on each side. Their 50 um fingers reach
    # more than 20 um from the row's tap strip (LU.a), so a tap column stands at each end of the row.
    left = pmos(["tap_out", "Z"], "cascode", 50, 2)
    right = pmos(["Z", "tap_out"], "cascode", 50, 2)
    devices = [dummy(left, "VDDA"), left, left, pmos(["tap_in", "mirror"], "cascode", 50, 2), right, right, dummy(left, "VDDA")]
    height, boxes["cascodes"] = block.row(y, "ntap1", "VDDA", devices)

    # tap columns
    _, bottom, length, top = boxes["cascodes"]
    for x in (-GAP - 1.0, length + GAP):
        block.device("ntap1", x, bottom, w="1u", l=f"{snap(top - bottom):.3f}u")
        block.land("VDDA", x + 0.5, bottom + 0.5)
    boxes["cascodes"] = (-GAP - 1.0, bottom, length + GAP + 1.0, top)
    y += height

    # DEGENERATION RESISTORS
    # Right of the cascode row, with their Metal2 inside its device height and clear of its tracks.
    # A bent bar's last head sits lower than its first, and its SalBlock then comes too near a
    # neighbour's contacts at the stripe space, so the leg's and the replica's stand 1 um apart.
    unit = rppd(["VDDA", "VDDA"], 40, 1)
    resistors = [unit, rppd(["VDDA", "output_source1"], 40, 1), rppd(["VDDA", "output_source2"], 40, 1), rppd(["VDDA", "input_source"], 40, 1),
                 rppd(["output_source3", "VDDA"], 40, 1), rppd(["output_source4", "VDDA"], 40, 1), unit]
    level = top - 49.0  # 1 um over the cascodes' baseline
    boxes["units"] = block.bank(boxes["cascodes"][2] + 2.5, level, "VDDA", resistors)

    # leg and replica
    resistors = [rppd(["VDDA", "leg_source"], 40, 7), rppd(["replica_source", "VDDA"], 40, 7)]
    boxes["quarters"] = block.bank(boxes["units"][2] + 1.0, level, "VDDA", resistors, 1.0)

    # MAIN MIRROR
    # The input unit between two output units on each side, then the leg and the replica, each
    # group between dummies. A second tap strip over the gate tracks keeps the fingers within LU.a.
    mirror_row = y
    unit = pmos(["output_source1", "tap_out"], "mirror", 18, 6)
    quarter = pmos(["leg_source", "leg"], "mirror", 4.5, 6)
    devices = [dummy(unit, "VDDA"), unit, pmos(["output_source2", "tap_out"], "mirror", 18, 6), pmos(["input_source", "tap_in"], "mirror", 18, 6),
               pmos(["tap_out", "output_source3"], "mirror", 18, 6), pmos(["tap_out", "output_source4"], "mirror", 18, 6), dummy(unit, "VDDA"),
               dummy(quarter, "VDDA"), quarter, pmos(["stack", "replica_source"], "stack", 4.5, 6), dummy(quarter, "VDDA")]
    height, boxes["mirror"] = block.row(y, "ntap1", "VDDA", devices)
    y += height

    # second tap strip
    block.strip("ntap1", "VDDA", 0, y, boxes["mirror"][2])
    boxes["mirror"] = (0, mirror_row, boxes["mirror"][2], y + 1.0)
    y += 1.0 + 3.8  # 1.8 um between the wells (NW.b1)

    # SHUNT
    # Its n-well is on mirror, the shunt's source. It sits below the PMOS sources, so that drive
    # reaches from its gate track to the follower across one row. Its finger ends more than 20 um
    # from the tap strip, so a tap column stands beside it (LU.a).
    shunt_row = y
    height, boxes["shunt"] = block.row(y, "ntap1", "mirror", [pmos(["mirror", "xf"], "drive", 20, 0.4)])

    # tap column
    _, bottom, length, top = boxes["shunt"]
    block.device("ntap1", length + GAP, bottom, w="1u", l=f"{snap(top - bottom):.3f}u")
    block.land("mirror", length + GAP + 0.5, bottom + 0.5)
    boxes["shunt"] = (0, bottom, length + GAP + 1.0, top)
    y += height + 1.8

    # REPLICA CASCODE
    # Its bulk is on its source, so it has an n-well of its own on stack, 1.8 um from the others
    # (NW.b1). It stands beside the shunt, with its tracks clear of the shunt's tap track.
    replica_cascode = pmos(["cascode", "stack"], "cascode", 12.5, 2)
    devices = [dummy(replica_cascode, "stack"), replica_cascode, dummy(replica_cascode, "stack")]
    _, boxes["replica_cascode"] = block.row(shunt_row + 1.0, "ntap1", "stack", devices, boxes["shunt"][2] + 3.8)

    # PMOS SOURCES
    devices = [pmos(["drive", "VDDA"], "source_gate", 5, 25), pmos(["VDDA", "source_gate"], "source_gate", 12, 25)]
    height, boxes["sources"] = block.row(y, "ntap1", "VDDA", devices)
    y += height

    # FOLLOWER AND LEG
    follower_row = y
    leg = nmos(["leg", "VSS"], "leg", 4, 4)
    devices = [nmos(["drive", "xf"], "Y", 16, 3), dummy(leg, "VSS"), leg, nmos(["VSS", "cascode"], "leg", 4, 4), dummy(leg, "VSS")]
    height, boxes["follower"] = block.row(y, "ptap1", "VSS", devices)
    y += height

    # IREF ROW
    # The sink comes first, next to the spine of xf. The reference and the feed stand side by side.
    # Their fingers reach more than 20 um from the row's tap strip (LU.b), so a tap column stands
    # beside every device, which also gives each the same neighbours on both sides.
    sink = nmos(["xf", "sink_source"], "IREF", 24.8, 12)
    feed = nmos(["source_gate", "nsource_source"], "IREF", 40, 12)
    devices = [dummy(sink, "VSS"), sink, nmos(["ref_source", "IREF"], "IREF", 40, 12), feed, dummy(feed, "VSS")]
    height, boxes["sinks"] = block.row(y, "ptap1", "VSS", devices, columns=True)

    # IREF ROW RESISTORS
    # Right of the IREF row, with their Metal2 inside the device height of the PMOS sources. The
    # sink's stands between the matched pair, all three 1 um apart as the leg's and the replica's.
    resistors = [rppd(["VSS", "ref_source"], 41, 3), rppd(["VSS", "sink_source"], 44, 5), rppd(["nsource_source", "VSS"], 41, 3)]
    level = boxes["sources"][3] - 10.5  # 1.5 um over the sources' baseline
    boxes["feeds"] = block.bank(boxes["sinks"][2] + 2.5, level, "VSS", resistors, 1.0)

    # WELLS
    block.cover("NWell", boxes["replica_cascode"], 1.0)
    block.cover("NWell", (*boxes["cascodes"][:3], mirror_row), 1.0)
    block.cover("NWell", boxes["mirror"], 1.0)
    block.cover("NWell", boxes["shunt"], 1.0)
    block.cover("NWell", boxes["sources"], 1.0)
    block.cover("ThickGateOx", boxes["cascodes"], 0.7)
    block.cover("ThickGateOx", (*union(boxes[name] for name in ("mirror", "shunt", "replica_cascode"))[:3], boxes["sources"][1]), 0.7)
    block.cover("ThickGateOx", union(boxes[name] for name in ("sources", "follower", "sinks")), 0.7)

    # LOOP SPINES
    # drive and xf are joined left of the rows instead of on the right-hand spines, which keeps
    # both nets a few um long. Wire capacitance on drive adds to the loop capacitor.
    loop = {}
    for n, net in enumerate(["drive", "xf"]):
        x = -1.5 - SPINE_PITCH * n
        block.spine(net, x)
        loop[net] = x

    # SOURCE SPINES
    # Each source resistor meets its transistor's track on a spine that rises from its own head.
    heads = ["input_source", "output_source1", "output_source2", "output_source3", "output_source4", "leg_source", "replica_source",
             "ref_source", "sink_source", "nsource_source"]
    for net in heads:
        block.spine(net, min((entry[1], entry[2]) for entry in block.tracks if entry[0] == net)[1])

    # LOOP CAPACITOR
    # The bottom plate takes VSS from the follower row's tap track, drawn out to the left.
    left, bottom = -11.0, follower_row - 3.29
    block.device("cmim", left, bottom, w="3.7u", l="3.7u")
    block.via(loop["drive"], bottom + 1.85, "Metal3", "TopMetal1")
    block.rect("TopMetal1", left + 3.0, bottom + 0.85, loop["drive"] + 1.0, bottom + 2.85)
    ground = left - 1.5
    tap = next(entry for entry in block.tracks if entry[0] == "VSS" and abs(entry[1] - follower_row - 0.5) < 1e-6)
    tap[2] = ground
    block.via(ground, tap[1], "Metal2", "Metal5")
    block.square("Metal3", ground, tap[1], 0.4)  # M3.d
    block.rect("Metal5", ground - 0.31, tap[1] - 0.31, left, tap[1] + 0.31)

    # ISOLATION AND DAMPING RESISTORS
    # Both bars stand in one column with their xf heads facing, and one Metal1 bridge joins them.
    column = -5.5
    base, upper = shunt_row + 1.5 - 76.95, 77.9  # bridge level with the lowest xf track
    block.device("rppd", column, base, w="2u", l="76u", b="0")
    block.device("rppd", column, base + upper, w="2u", l="5.5u", b="0")
    block.rect("Metal1", column + 0.02, base + 76.13, column + 1.98, base + upper - 0.13)
    block.via(column + 1.0, base + 76.95, "Metal1", "Metal3")
    block.square("Metal2", column + 1.0, base + 76.95, 0.4)  # M2.d
    block.rect("Metal3", column + 1.0, base + 76.8, loop["xf"], base + 77.1)
    block.via(column + 1.0, base + upper + 5.78, "Metal1", "Metal2")
    block.square("Metal2", column + 1.0, base + upper + 5.78, 0.4)
    block.label("Metal2", column + 1.0, base + upper + 5.78, "X")

    # DAMPING CAPACITOR
    # Its bottom plate reaches the loop capacitor's on a Metal5 strap.
    block.via(column + 1.0, base - 0.28, "Metal1", "TopMetal1")
    block.square("Metal2", column + 1.0, base - 0.28, 0.4)
    block.square("Metal3", column + 1.0, base - 0.28, 0.4)
    block.label("Metal1", column + 1.0, base - 0.28, "damp")
    damp_left, damp_bottom = left + 4.3 - 18.6, base - 9.28
    block.device("cmim", damp_left, damp_bottom, w="18u", l="18u")
    block.rect("TopMetal1", damp_left + 17.0, base - 1.28, column + 2.0, base + 0.72)
    block.rect("Metal5", left - 0.6, damp_bottom + 18.0, left + 1.4, bottom)

    # SPINES
    counts = {}
    for entry in block.tracks:
        counts[entry[0]] = counts.get(entry[0], 0) + 1
    joined = {"mirror", "VDDA", "VSS", *loop, *heads}
    others = sorted(net for net, count in counts.items() if count > 1 and net not in joined)
    block.right = max(block.right, boxes["quarters"][2], boxes["feeds"][2])
    spines = block.spines(["mirror", "VDDA"] + others + ["VSS"])
    block.ports(["Y", "Z", "IREF", "VDDA", "VSS"], spines)

    # INTERNAL NET LABELS
    # The noise breakdown finds extracted devices by their nets, so these keep the schematic's names.
    block.ports(["mirror", "tap_in", "tap_out", "cascode", "stack", "leg", "source_gate", *loop, *heads], spines)

    # FILTER CAPACITOR
    # It stands beside the IREF row, above that row's resistors and next to the spines. The spines
    # of mirror and VDDA are drawn up to it.
    mirror, supply = spines["mirror"][0], spines["VDDA"][0]
    side = 25.2
    left, bottom = boxes["feeds"][0], boxes["feeds"][3] + 1.5
    block.device("cmim", left, bottom, w=f"{side:g}u", l=f"{side:g}u")

    # top plate to mirror
    block.rect("Metal3", mirror - TRACK / 2, spines["mirror"][2], mirror + TRACK / 2, bottom + side - 4.0)
    block.via(mirror, bottom + side - 4.0, "Metal3", "TopMetal1")
    block.rect("TopMetal1", left + side - 2.0, bottom + side - 5.0, mirror + 1.0, bottom + side - 3.0)

    # bottom plate to VDDA
    block.rect("Metal3", supply - TRACK / 2, spines["VDDA"][2], supply + TRACK / 2, bottom + 4.0)
    block.via(supply, bottom + 4.0, "Metal3", "Metal5")
    block.rect("Metal5", left + side, bottom + 3.7, supply, bottom + 4.3)
    return block

# LEVEL SHIFTER
def level_shifter():
    block = Block("level_shifter")
    y, boxes = 0.0, {}

    # INPUT INVERTER
    # Thin-oxide rows of their own, with the inverter's n-well on VDDL.
    height, boxes["inverter_n"] = block.row(y, "ptap1", "VSS", [lv_nmos(["INB", "VSS"], "IN", 0.5, 0.13)])
    y += height
    height, boxes["inverter_p"] = block.row(y, "ntap1", "VDDL", [lv_pmos(["INB", "VDDL"], "IN", 1, 0.13)])
    y += height + 1.5  # clear of the thick oxide over the latch

    # LATCH PULL-DOWNS AND BUFFER NMOS
    # Each half of the latch stands beside its own buffer, mirrored about the row's middle.
    devices = [nmos(["OUT", "VSS"], "NB", 0.6, 0.45), nmos(["NB", "VSS"], "IN", 2, 0.45), nmos(["VSS", "NA"], "INB", 2, 0.45),
               nmos(["VSS", "OUTB"], "NA", 0.6, 0.45)]
    height, boxes["latch_n"] = block.row(y, "ptap1", "VSS", devices)
    y += height

    # CROSS-COUPLED PMOS AND BUFFER PMOS
    devices = [pmos(["OUT", "VDDA"], "NB", 1.5, 0.4), pmos(["NA", "VDDA"], "NB", 0.3, 1), pmos(["VDDA", "NB"], "NA", 0.3, 1),
               pmos(["VDDA", "OUTB"], "NA", 1.5, 0.4)]
    height, boxes["latch_p"] = block.row(y, "ntap1", "VDDA", devices)

    # WELLS
    block.cover("NWell", boxes["inverter_p"], 1.0)
    block.cover("NWell", boxes["latch_p"], 1.0)
    block.cover("ThickGateOx", union(boxes[name] for name in ("latch_n", "latch_p")), 0.7)

    # SPINES
    spines = block.spines(["IN", "INB", "NA", "NB", "OUT", "OUTB", "VSS"])
    block.ports(["IN", "OUT", "OUTB", "VDDL", "VDDA", "VSS"], spines)
    return block


# SAMPLER
# Both sample paths are one drawing, the reset path mirrored about x = 0 onto the left of the
# signal path. Z, VCM and the rails cross the axis, and every other net stays on its own side.
UNIT = 49.835      # MIM unit side, two units keep the 70.5 um cap's area and edge within 0.01%
DUMMY = 10.0       # dummy MIM width, the same height as a unit
CENTRE_GAP = 10.0  # between the two columns of units and between their two rows
DUMMY_GAP = 3.0    # between a unit column and its dummy column
LEG = 38.11        # five rppd legs in series keep the bent 25 kohm load within 0.01% at tt
ARRAY_BOTTOM = 28.0


def sampler_half(block, out, bottom, top_gate, top_gate_bar, bottom_gate, shared_ports):
    """One sample path right of x = 0: its switches, its spines and its plates' lanes into the array."""
    block.tracks, block.right = [], 0.0
    start = 1.0

    # SWITCH ROWS
    # The top gate's NMOS and PMOS keep Z on the side facing the axis.
    devices = [nmos(["Z", out], top_gate, 4, 0.45), nmos(["VCM", bottom, "VCM"], bottom_gate, 4, 0.45, 2)]
    height, nmos_box = block.row(0.0, "ptap1", "VSS", devices, start)
    _, pmos_box = block.row(height, "ntap1", "VDDA", [pmos(["Z", out], top_gate_bar, 4, 0.45)], start)

    # SHARED NETS
    # Z, VCM and both rails run to the axis, where they meet the other path's. The VSS track goes on
    # under the spines to the dummies' strap.
    outer = CENTRE_GAP / 2 + UNIT + DUMMY_GAP + DUMMY
    strap = outer + 1.5
    for entry in block.tracks:
        if entry[0] in ("Z", "VCM", "VSS", "VDDA"):
            entry[2] = 0.0
        if entry[0] == "VSS":
            entry[3] = strap
    block.spine("Z", 0.0)
    spines = block.spines([bottom, out])
    block.ports([out, top_gate, top_gate_bar, bottom_gate, *shared_ports], spines)

    # PLATE ROUTES
    # Each path reaches its upper unit from outside the dummy column and over the array's top edge,
    # so no wire of one path runs beside a unit of the other.
    top = ARRAY_BOTTOM + 2 * UNIT + CENTRE_GAP
    middle = CENTRE_GAP / 2 + UNIT / 2
    lane = outer + 6.0
    x, _, high = spines[out]
    jog = ARRAY_BOTTOM - 6.0
    block.rect("Metal3", x - TRACK / 2, high, x + TRACK / 2, jog)
    block.rect("Metal3", x, jog - TRACK / 2, lane, jog + TRACK / 2)
    block.via(lane, jog, "Metal3", "TopMetal1")
    block.rect("TopMetal1", lane - 1.0, jog - 1.0, lane + 1.0, top + 4.0)
    block.rect("TopMetal1", middle - 1.0, top + 2.0, lane + 1.0, top + 4.0)
    block.rect("TopMetal1", middle - 1.0, top - 1.0, middle + 1.0, top + 4.0)

    x, _, high = spines[bottom]
    jog, lane = ARRAY_BOTTOM - 4.0, lane + 3.0
    block.rect("Metal3", x - TRACK / 2, high, x + TRACK / 2, jog)
    block.via(x, jog, "Metal3", "Metal4")
    block.rect("Metal4", x, jog - 0.25, lane, jog + 0.25)
    block.via(lane, jog, "Metal4", "Metal5")
    block.rect("Metal5", lane - 0.5, jog - 0.5, lane + 0.5, top + 2.5)
    block.rect("Metal5", middle - 0.5, top + 1.5, lane + 0.5, top + 2.5)
    block.rect("Metal5", middle - 0.5, top, middle + 0.5, top + 2.5)

    # DUMMY STRAPS
    # Both plates of the column's two dummies are tied to VSS on their outer side.
    block.rect("TopMetal1", outer - 3.0, ARRAY_BOTTOM, outer + 3.0, top)
    block.rect("Metal5", outer, 0.5, outer + 3.0, top)
    for level in (ARRAY_BOTTOM + UNIT / 2, top - UNIT / 2):
        block.via(outer + 1.8, snap(level), "Metal5", "TopMetal1")
    block.via(strap, 0.5, "Metal2", "Metal5")
    block.square("Metal3", strap, 0.5, 0.4)  # M3.d
    return nmos_box, pmos_box


def sampler():
    block = Block("sampler")
    rows = {}

    # SAMPLE PATHS
    block.axis = 0.0
    rows["reset"] = sampler_half(block, "OUTR", "BOTR", "SHRT", "SHRTB", "SHRB", [])
    block.axis = None
    rows["signal"] = sampler_half(block, "OUTS", "BOTS", "SHST", "SHSTB", "SHSB", ["VCM", "VDDA", "VSS"])
    block.tracks = []

    # WELLS
    nmos_box, pmos_box = rows["signal"]
    block.cover("NWell", (-pmos_box[2], pmos_box[1], pmos_box[2], pmos_box[3]), 1.0)
    block.cover("ThickGateOx", (-nmos_box[2], nmos_box[1], nmos_box[2], pmos_box[3]), 0.7)

    # SAMPLE CAPACITORS
    # Two units each, crossed (OUTR upper left and lower right, OUTS upper right and lower left),
    # with a dummy column at each end.
    low, high = ARRAY_BOTTOM, ARRAY_BOTTOM + UNIT + CENTRE_GAP
    inner, outer = CENTRE_GAP / 2, CENTRE_GAP / 2 + UNIT + DUMMY_GAP
    for x, y in ((-inner - UNIT, low), (-inner - UNIT, high), (inner, low), (inner, high)):
        block.device("cmim", x, y, w=f"{UNIT:g}u", l=f"{UNIT:g}u")
    for x, y in ((-outer - DUMMY, low), (-outer - DUMMY, high), (outer, low), (outer, high)):
        block.device("cmim", x, y, w=f"{DUMMY:g}u", l=f"{UNIT:g}u")

    # CENTRE CROSSING
    # The diagonal units of each cap meet at the array's centre. OUTR's top plates and BOTS's bottom
    # plates join on their own metals, and OUTS dips to Metal4 and BOTR to Metal3 to cross them.
    y = ARRAY_BOTTOM + UNIT + CENTRE_GAP / 2
    block.rect("TopMetal1", -8.0, y - 1.0, -6.0, y + 6.0)
    block.rect("TopMetal1", -8.0, y - 1.0, 8.0, y + 1.0)
    block.rect("TopMetal1", 6.0, y - 6.0, 8.0, y + 1.0)
    block.rect("Metal5", 4.0, y - 2.5, 5.0, y + 5.0)
    block.rect("Metal5", -5.0, y - 2.5, 5.0, y - 1.5)
    block.rect("Metal5", -5.0, y - 5.0, -4.0, y - 1.5)
    for sign in (1, -1):
        block.rect("TopMetal1", sign * 10.0, y + sign * 2.5, sign * 12.0, y + sign * 6.0)
        block.via(sign * 11.0, y + sign * 3.5, "Metal4", "TopMetal1")
        block.rect("Metal4", sign * 10.75, y + sign * 3.5, sign * 11.25, y - 1.75)
        block.rect("Metal5", -sign * 8.0, y + sign * 2.69, -sign * 9.0, y + sign * 5.0)
        block.via(-sign * 8.5, y + sign * 3.0, "Metal3", "Metal5")
        block.rect("Metal3", -sign * 8.25, y + sign * 3.0, -sign * 8.75, y + 1.5)
    block.rect("Metal4", -11.25, y - 1.75, 11.25, y - 1.25)
    block.rect("Metal3", -8.75, y + 1.25, 8.75, y + 1.75)

    # LOAD RESISTOR
    # Five straight legs in series between two dummies, under the switch rows. Z enters at the
    # top of the first leg, whose head is joined to the Z spine on the axis.
    heads = -2.0
    base = heads - 0.28 - LEG
    pitch = BAR + BAR_SPACE
    left = -3.5 * pitch + BAR_SPACE / 2
    for n in range(7):
        block.device("rppd", left + pitch * n, base, w=f"{BAR:g}u", l=f"{LEG:g}u", b="0")
    bottom, top = base - 0.28, base + LEG + 0.28
    for first, level in ((1, bottom), (2, top), (3, bottom), (4, top)):
        block.rect("Metal1", left + pitch * first + 0.02, level - 0.15, left + pitch * (first + 1) + 1.98, level + 0.15)
    centre = [left + pitch * n + BAR / 2 for n in range(7)]
    block.via(centre[1], top, "Metal1", "Metal2")
    block.rect("Metal2", centre[1], top - TRACK / 2, 0.0, top + TRACK / 2)
    block.via(0.0, top, "Metal2", "Metal3")
    block.rect("Metal3", -TRACK / 2, top, TRACK / 2, 1.5)

    # load VSS
    # The legs' last head and both dummies take VSS from a track under the bank, which rises
    # over each dummy to the switch rows' tap track.
    rail = bottom - 1.2
    block.rect("Metal2", centre[0] - 0.2, rail - TRACK / 2, centre[6] + 0.2, rail + TRACK / 2)
    for n in (0, 5, 6):
        block.rect("Metal1", centre[n] - STRIP / 2, rail, centre[n] + STRIP / 2, bottom)
        block.via(centre[n], rail, "Metal1", "Metal2")
    for n in (0, 6):
        block.via(centre[n], top, "Metal1", "Metal2")
        block.rect("Metal2", centre[n] - TRACK / 2, rail, centre[n] + TRACK / 2, 0.5)

    block.label("Metal3", 0.0, 1.0, "Z")
    return block


CELLS = {"pixel_switches": pixel_switches, "amplifier": amplifier, "conveyor": conveyor, "sampler": sampler,
         "level_shifter": level_shifter}

# Run as klayout -zz -r layout/draw.py [-rd cell=NAME], with KLAYOUT_PATH on the PDK's klayout folder.
for name in (globals().get("cell") or ",".join(CELLS)).split(","):
    CELLS[name]().write("build/gds")
