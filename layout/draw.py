import dataclasses
import os

import pya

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

    # SHAPES
    def rect(self, layer, x1, y1, x2, y2):
        box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(box)

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def cover(self, layer, box, margin):
        x1, y1, x2, y2 = box
        self.rect(layer, x1 - margin, y1 - margin, x2 + margin, y2 + margin)

    def label(self, layer, x, y, net):
        self.top.shapes(self.layout.layer(LAYERS[layer][0], LABEL)).insert(pya.DText(net, snap(x), snap(y)))

    def device(self, name, x, y, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(name, "SG13_dev", params)
        self.top.insert(pya.DCellInstArray(self.variants[key].cell_index(), pya.DTrans(snap(x), snap(y))))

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
    def row(self, y, tap, supply, devices):
        """Devices side by side on one baseline over a tap strip. Returns the height used and the devices' box.

        The supply's strips drop straight onto the tap strip. Every other source or drain net gets a
        Metal2 track in the channel under the row, and every gate net one in the channel over it.
        """
        strip_nets = list(dict.fromkeys(net for device in devices for net in device.nets if net != supply))
        gate_nets = list(dict.fromkeys(device.gate for device in devices))
        length = sum(device.width for device in devices) + GAP * (len(devices) - 1)
        height = max(device.w for device in devices)
        below = {net: y + 1.5 + PITCH * n for n, net in enumerate(strip_nets)}
        base = y + 1.5 + PITCH * len(strip_nets) + 0.3
        above = {net: base + height + 1.2 + PITCH * n for n, net in enumerate(gate_nets)}

        # TAP STRIP
        self.device(tap, 0, y, w=f"{snap(length):.3f}u", l="1u")
        ties = [0.5 + 2.0 * n for n in range(int((length - 1.0) / 2.0) + 1)]
        for x in ties:
            self.via(x, y + 0.5, "Metal1", "Metal2")
        self.tracks.append([supply, y + 0.5, ties[0], ties[-1]])

        x = 0.0
        for device in devices:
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

        self.right = max(self.right, length)
        return base + height + 1.2 + PITCH * len(gate_nets) + 0.3 - y, (0, y, length, base + height)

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

    # REPLICA CASCODE
    # Its bulk is on its source, so it has an n-well of its own on stack. The rows above it move
    # up 1.8 um to keep the two wells apart (NW.b1).
    replica_cascode = pmos(["stack", "cascode", "stack"], "cascode", 12.5, 2, 2)
    devices = [dummy(replica_cascode, "stack"), replica_cascode, replica_cascode, dummy(replica_cascode, "stack")]
    height, boxes["replica_cascode"] = block.row(y, "ntap1", "stack", devices)
    y += height + 1.8

    # MIRROR CASCODES
    # Two-finger units in ABBA order, right above the replica cascode.
    input_cascode = pmos(["tap_in", "mirror", "tap_in"], "cascode", 12.5, 2, 2)
    output_cascode = pmos(["tap_out", "Z", "tap_out"], "cascode", 12.5, 2, 2)
    devices = [dummy(input_cascode, "VDDA"), input_cascode, output_cascode, output_cascode, input_cascode, dummy(input_cascode, "VDDA")]
    height, boxes["cascodes"] = block.row(y, "ntap1", "VDDA", devices)
    y += height

    # MAIN MIRROR AND REPLICA
    # Each mirror device is drawn as two 9 um fingers in ABBA order.
    unit = pmos(["VDDA", "tap_in"], "mirror", 9, 6)
    devices = [dummy(unit, "VDDA"), unit, pmos(["VDDA", "tap_out"], "mirror", 9, 6), pmos(["tap_out", "VDDA"], "mirror", 9, 6),
               pmos(["tap_in", "VDDA"], "mirror", 9, 6), dummy(unit, "VDDA"), pmos(["VDDA", "stack", "VDDA"], "stack", 10, 6, 2)]
    height, boxes["mirror"] = block.row(y, "ntap1", "VDDA", devices)
    y += height

    # PMOS SOURCES
    devices = [pmos(["drive", "VDDA"], "source_gate", 5, 25), pmos(["VDDA", "source_gate", "VDDA"], "source_gate", 6, 25, 2)]
    height, boxes["sources"] = block.row(y, "ntap1", "VDDA", devices)
    y += height + 1.8

    # SHUNT
    # Its n-well is on mirror, the shunt's source.
    shunt_row = y
    height, boxes["shunt"] = block.row(y, "ntap1", "mirror", [pmos(["mirror", "xf", "mirror", "xf", "mirror"], "drive", 2.5, 0.4, 4)])
    y += height

    # FOLLOWER
    follower_row = y
    height, boxes["follower"] = block.row(y, "ptap1", "VSS", [nmos(["xf", "drive", "xf"], "Y", 8, 3, 2)])
    y += height

    # IREF ROW
    # The sink comes first, next to the spine of xf.
    unit = nmos(["IREF", "VSS"], "IREF", 10, 12)
    devices = [dummy(unit, "VSS"), nmos(["xf", "VSS"], "IREF", 12.8, 12), nmos(["VSS", "IREF", "VSS"], "IREF", 10, 12, 2),
               nmos(["VSS", "source_gate", "VSS"], "IREF", 10, 12, 2), nmos(["cascode", "VSS"], "IREF", 8.4, 12), dummy(unit, "VSS")]
    height, boxes["sinks"] = block.row(y, "ptap1", "VSS", devices)

    # WELLS
    block.cover("NWell", boxes["replica_cascode"], 1.0)
    block.cover("NWell", union(boxes[name] for name in ("cascodes", "mirror", "sources")), 1.0)
    block.cover("NWell", boxes["shunt"], 1.0)
    block.cover("ThickGateOx", union(boxes.values()), 0.7)

    # LOOP SPINES
    # drive and xf are joined left of the rows instead of on the right-hand spines, which keeps
    # both nets a few um long. Wire capacitance on drive adds to the loop capacitor.
    loop = {}
    for n, net in enumerate(["drive", "xf"]):
        x = -1.5 - SPINE_PITCH * n
        block.spine(net, x)
        loop[net] = x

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
    damp_left, damp_bottom = left + 4.3 - 18.6, base - 9.28
    block.device("cmim", damp_left, damp_bottom, w="18u", l="18u")
    block.rect("TopMetal1", damp_left + 17.0, base - 1.28, column + 2.0, base + 0.72)
    block.rect("Metal5", left - 0.6, damp_bottom + 18.0, left + 1.4, bottom)

    # SPINES
    counts = {}
    for entry in block.tracks:
        counts[entry[0]] = counts.get(entry[0], 0) + 1
    others = sorted(net for net, count in counts.items() if count > 1 and net not in ("mirror", "VDDA", "VSS", "drive", "xf"))
    spines = block.spines(["mirror", "VDDA"] + others + ["VSS"])
    block.ports(["Y", "Z", "IREF", "VDDA", "VSS"], spines)

    # FILTER CAPACITOR
    # It fills the corner left of the spines and over the tracks of the short rows. The top plate is on mirror.
    mirror, supply = spines["mirror"][0], spines["VDDA"][0]
    side = 40.0
    left, bottom = mirror - 2.1 - side, boxes["cascodes"][1]
    block.device("cmim", left, bottom, w=f"{side:g}u", l=f"{side:g}u")
    block.via(mirror, bottom + side - 4.0, "Metal3", "TopMetal1")
    block.rect("TopMetal1", left + side - 2.0, bottom + side - 5.0, mirror + 1.0, bottom + side - 3.0)
    block.via(supply, bottom + 4.0, "Metal3", "Metal5")
    block.rect("Metal5", left + side, bottom + 3.7, supply, bottom + 4.3)
    return block

CELLS = {"pixel_switches": pixel_switches, "amplifier": amplifier, "conveyor": conveyor}

# Run as klayout -zz -r layout/draw.py [-rd cell=NAME], with KLAYOUT_PATH on the PDK's klayout folder.
for name in (globals().get("cell") or ",".join(CELLS)).split(","):
    CELLS[name]().write("build/gds")
