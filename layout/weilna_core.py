# Weilna top-level macro layout

import math
import pathlib
import sys

import gdstk
import numpy

import draw

LEAVES = ["lna_core", "lna_replica", "lna_ota", "lna_bias", "lna_clamp"]

# leaf ports and their macro nets
NETS = {
    "lna_core": {"lg": "lg", "vg": "vg", "src": "src", "tank": "tank", "rf_out": "rf_out", "body": "core_body",
                 "vcas": "vcas", "vdd": "vdd", "vss": "vss"},
    "lna_replica": {"vgb": "vgb", "body": "body", "vcas": "vcas", "drain": "i_rep", "vdd": "vdd", "vss": "vss"},
    "lna_ota": {"inp": "v_set", "inn": "ota_inn", "out": "ota_out", "pbias": "pbias", "pbias_full": "pbias_full",
                "vdd": "vdd", "vss": "vss"},
    "lna_bias": {name: name for name in ("iref", "pd", "lp", "lp_n", "vgb", "vg", "vcas", "pbias", "pbias_full",
                                         "v_set", "i_rep", "v_rep", "body", "vdd", "vss")},
    "lna_clamp": {"body": "clamp_body", "pbias": "pbias", "pbias_full": "pbias_full", "lp_n": "lp_n", "vdd": "vdd",
                  "vss": "vss"},
}

# probe side of each cut and the net that the whole IP ties it to
TIES = {"ota_out": "body", "clamp_body": "body", "core_body": "body", "ota_inn": "v_rep"}

PINS = ["lg", "src", "tank", "rf_out", "iref", "pd", "lp", "vdd", "vss"]
RF_PINS = ["lg", "src", "tank", "rf_out"]

# spacing of each metal, and the clearance kept when choosing where to land
SPACE = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.4, "met4": 0.4, "met5": 1.6}
CLEARANCE = {"met1": 0.2, "met2": 0.2, "met3": 0.45, "met4": 0.45, "met5": 1.7}
# Keep met3 and met4 pads of a landing, and so its via2 and via3, off the MIM capacitors (capm.5, capm.11);
# a via4 on a capacitor's met4 top plate is allowed.
CAPM_CLEARANCE = 1.0
CUT_CLEARANCE = {"via1": 0.22, "via2": 0.25, "via3": 0.25, "via4": 0.85}

LEF_LAYERS = {"li": "li1", "met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4", "met5": "met5"}

# floorplan in um
GAP = 3.0  # between blocks of the upper row
CHANNEL = 6.0  # between the core and the upper row
COLUMN_RISE = 4.0  # column over the bias block's lower edge, level with its rows above the half-power band
EDGE = 5.0  # macro edge to the blocks
VSS_RING = 2.0  # met1 over the substrate taps
VDD_RING = 3.0  # met5
WIRE = {"met3": 0.6, "met4": 1.0, "met5": 1.6}
VG_WIRE = 0.6  # gate feed, kept narrow for its capacitance
EDGE_STRAP = 6.0  # tank and source straps between the core and the edge
CUT_GAP = {"met4": 1.0, "met5": 2.0}  # probe cuts
PROBE_PIN = 1.0  # length of each pin beside a cut

# metals and the cuts between them that carry a port's net
CUT_BETWEEN = {"via1": ("met1", "met2"), "via2": ("met2", "met3"), "via3": ("met3", "met4"), "via4": ("met4", "met5")}
CONNECTED = ["met1", "met2", "met3", "met4", "met5", *CUT_BETWEEN]

BY_NUMBER = {value: key for key, value in draw.LAYERS.items()}


def overlaps(boxes, box, margin=0.0):
    """Which of an array of boxes come within margin of a box."""
    if len(boxes) == 0:
        return numpy.zeros(0, bool)
    x0, y0, x1, y1 = box
    return ((boxes[:, 0] < x1 + margin) & (boxes[:, 2] > x0 - margin)
            & (boxes[:, 1] < y1 + margin) & (boxes[:, 3] > y0 - margin))


def touches(boxes, box):
    """Which of an array of boxes touch or overlap a box."""
    x0, y0, x1, y1 = box
    return (boxes[:, 0] <= x1) & (boxes[:, 2] >= x0) & (boxes[:, 1] <= y1) & (boxes[:, 3] >= y0)


def subtract(box, cutter):
    """Parts of a box outside another, as boxes."""
    x0, y0, x1, y1 = box
    a, b, c, d = cutter
    if a >= x1 or c <= x0 or b >= y1 or d <= y0:
        return [box]
    parts = []
    if b > y0:
        parts.append((x0, y0, x1, b))
    if d < y1:
        parts.append((x0, d, x1, y1))
    low, high = max(y0, b), min(y1, d)
    if a > x0:
        parts.append((x0, low, a, high))
    if c < x1:
        parts.append((c, low, x1, high))
    return parts


def stack_pads(cell, x, y, bottom, top):
    """Single cuts from bottom up to met4 at a point, and a full via4 on to met5; the pads on each metal."""
    pads = {}
    if bottom != "met4" and draw.METALS.index(top) > draw.METALS.index(bottom):
        upper = "met4" if top == "met5" else top
        pads.update(draw.via_stack(cell, x - 0.005, y - 0.005, x + 0.005, y + 0.005, bottom, upper))
    if top == "met5":
        half = draw.CUTS["via4"][0] / 2
        for layer, box in draw.via_stack(cell, x - half, y - half, x + half, y + half, "met4", "met5").items():
            old = pads.get(layer, box)
            pads[layer] = (min(old[0], box[0]), min(old[1], box[1]), max(old[2], box[2]), max(old[3], box[3]))
    return pads


class Block:
    """A leaf cell placed in the macro; its shapes are given in macro coordinates."""

    def __init__(self, name, folder):
        library = gdstk.read_gds(str(folder / f"{name}.gds"))
        self.name = name
        self.cell = next(cell for cell in library.top_level() if cell.name == name)
        shapes = {}
        for polygon in self.cell.get_polygons():
            layer = BY_NUMBER.get((polygon.layer, polygon.datatype))
            if layer is not None:
                (x0, y0), (x1, y1) = polygon.bounding_box()
                shapes.setdefault(layer, []).append((x0, y0, x1, y1))
        self.local = {layer: numpy.array(boxes) for layer, boxes in shapes.items()}
        (self.local_x0, self.local_y0), (self.local_x1, self.local_y1) = self.cell.bounding_box()
        pin_shapes = [polygon for polygon in self.cell.polygons if polygon.datatype == draw.PIN_TYPE]
        self.pins = {}
        for text in self.cell.labels:
            for polygon in pin_shapes:
                (x0, y0), (x1, y1) = polygon.bounding_box()
                if polygon.layer == text.layer and x0 <= text.origin[0] <= x1 and y0 <= text.origin[1] <= y1:
                    self.pins[text.text] = (BY_NUMBER[(polygon.layer, 20)], (x0, y0, x1, y1))
        missing = set(NETS[name]) - set(self.pins)
        if missing:
            raise SystemExit(f"{name}: no labelled pin for {', '.join(sorted(missing))}")
        self.dx = self.dy = 0.0

    def place(self, x0, y0):
        """Put the lower left corner of the block's outline at x0, y0."""
        self.dx = draw.snap(x0 - self.local_x0)
        self.dy = draw.snap(y0 - self.local_y0)

    @property
    def box(self):
        return (self.local_x0 + self.dx, self.local_y0 + self.dy, self.local_x1 + self.dx, self.local_y1 + self.dy)

    def shapes(self, layer):
        boxes = self.local.get(layer)
        if boxes is None:
            return numpy.zeros((0, 4))
        return boxes + numpy.array([self.dx, self.dy, self.dx, self.dy])

    def region(self, port):
        """The metal of a port: every shape joined to its pin shape on met1 to met5 through vias; by layer, the boxes and their indices.

        A via3 on a MIM capacitor's top plate joins met4 to the plate, not to the met3 under it, so it joins nothing here.
        """
        metal, pin = self.pins[port]
        taken = {layer: numpy.zeros(len(self.local.get(layer, ())), bool) for layer in CONNECTED}
        frontier = [(metal, pin)]
        capm = self.local.get("capm", numpy.zeros((0, 4)))
        while frontier:
            layer, box = frontier.pop()
            neighbours = [layer]
            if layer in CUT_BETWEEN:
                neighbours = list(CUT_BETWEEN[layer])
            else:
                neighbours += [cut for cut, pair in CUT_BETWEEN.items() if layer in pair]
            for other in neighbours:
                boxes = self.local.get(other)
                if boxes is None:
                    continue
                found = ~taken[other] & touches(boxes, box)
                for index in numpy.nonzero(found)[0]:
                    if other == "via3" and touches(capm, tuple(boxes[index])).any():
                        continue
                    taken[other][index] = True
                    frontier.append((other, tuple(boxes[index])))
        offset = numpy.array([self.dx, self.dy, self.dx, self.dy])
        return {layer: (self.local[layer][mask] + offset, numpy.nonzero(mask)[0])
                for layer, mask in taken.items() if layer in SPACE and mask.any()}

    def boxes(self, port):
        """The port's shapes on its pin's own metal."""
        return self.region(port)[self.pins[port][0]][0]

    def pin(self, port):
        metal, (x0, y0, x1, y1) = self.pins[port]
        return metal, (x0 + self.dx, y0 + self.dy, x1 + self.dx, y1 + self.dy)


class Macro:
    """The top cell being drawn, with a record of every shape it adds and its net."""

    def __init__(self, name, blocks, closed):
        self.library, self.cell = draw.start(name)
        self.name = name
        self.blocks = blocks
        self.closed = closed
        self.drawn = {}  # layer: list of (box, net)
        self.labels = []  # (net, metal, box)
        self.allowed = {}  # net: set of (block, layer, index)
        for block in blocks.values():
            self.library.add(block.cell)
            self.cell.add(gdstk.Reference(block.cell, (block.dx, block.dy)))
            for port, net in NETS[block.name].items():
                for layer, (_, indices) in block.region(port).items():
                    self.allowed.setdefault(self.net(net), set()).update((block.name, layer, int(i)) for i in indices)

    def net(self, name):
        return TIES.get(name, name) if self.closed else name

    def rect(self, net, layer, x0, y0, x1, y1):
        box = draw.rect(self.cell, layer, x0, y0, x1, y1)
        if layer in SPACE:
            self.drawn.setdefault(layer, []).append((box, self.net(net)))
        return box

    def stack(self, net, x, y, bottom, top):
        """Cuts from bottom to top metal centred on x, y."""
        pads = stack_pads(self.cell, x, y, bottom, top)
        for layer, box in pads.items():
            self.drawn.setdefault(layer, []).append((box, self.net(net)))
        return pads

    def wire(self, net, metal, points, width=None):
        """Straight straps through the points, each reaching half a width past its ends."""
        width = width or WIRE[metal]
        half = width / 2
        boxes = []
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if abs(x0 - x1) > 1e-6 and abs(y0 - y1) > 1e-6:
                raise ValueError(f"{net}: strap from {x0, y0} to {x1, y1} is not straight")
            boxes.append(self.rect(net, metal, min(x0, x1) - half, min(y0, y1) - half,
                                   max(x0, x1) + half, max(y0, y1) + half))
        return boxes

    def probe(self, probe, net, metal, start, stop, width=None):
        """A straight strap from start (on the probe side) to stop with one cut near start.

        In weilna_core the cut is left open and each side gets a pin; in weilna_ip
        a strap as wide as the rest closes it.
        """
        width = width or WIRE[metal]
        half = width / 2
        (x0, y0), (x1, y1) = start, stop
        length = math.hypot(x1 - x0, y1 - y0)
        ux, uy = (x1 - x0) / length, (y1 - y0) / length
        reach = max(draw.MIN_SIDE[metal], 2.0) + PROBE_PIN
        cut = CUT_GAP[metal]

        def point(distance):
            return (draw.snap(x0 + ux * distance), draw.snap(y0 + uy * distance))

        def box(a, b):
            (ax, ay), (bx, by) = point(a), point(b)
            return (min(ax, bx) - half * abs(uy), min(ay, by) - half * abs(ux),
                    max(ax, bx) + half * abs(uy), max(ay, by) + half * abs(ux))

        near = box(-half, reach)
        far = box(reach + cut, length + half)
        self.rect(probe, metal, *near)
        self.rect(net, metal, *far)
        if self.closed:
            self.rect(net, metal, *box(reach, reach + cut))
        else:
            self.pin(probe, metal, *box(reach - PROBE_PIN, reach))
            self.pin(net, metal, *box(reach + cut, reach + cut + PROBE_PIN))
        return point(reach + cut / 2)

    def pin(self, net, metal, x0, y0, x1, y1):
        draw.label(self.cell, net, metal, x0, y0, x1, y1)
        self.labels.append((net, metal, (draw.snap(x0), draw.snap(y0), draw.snap(x1), draw.snap(y1))))

    def blocked(self, net, layer, box, margin):
        """True if anything of another net comes within margin of a box on a layer."""
        allowed = self.allowed.get(self.net(net), set())
        for block in self.blocks.values():
            hits = numpy.nonzero(overlaps(block.shapes(layer), box, margin))[0]
            if any((block.name, layer, int(index)) not in allowed for index in hits):
                return True
        for other, other_net in self.drawn.get(layer, []):
            if other_net != self.net(net) and overlaps(numpy.array([other]), box, margin)[0]:
                return True
        return False

    def land(self, block, port, top, near=None):
        """A via stack from a port's own metal up to top, placed nearest to near where it fits.

        The stack may start on any metal of the port's net, and only that net may lie under it.
        """
        net = NETS[block.name][port]
        if near is None:
            _, (x0, y0, x1, y1) = block.pin(port)
            near = ((x0 + x1) / 2, (y0 + y1) / 2)
        candidates = []
        for metal, (boxes, _) in block.region(port).items():
            if draw.METALS.index(metal) > draw.METALS.index(top):
                continue
            first_cut = draw.CUTS[draw.CUT_ABOVE[metal]][0] / 2 if metal != top else 0.0
            for x0, y0, x1, y1 in boxes:
                xs = self.spots(x0 + first_cut, x1 - first_cut)
                ys = self.spots(y0 + first_cut, y1 - first_cut)
                candidates += [(x, y, metal) for x in xs for y in ys]
        candidates.sort(key=lambda spot: (spot[0] - near[0]) ** 2 + (spot[1] - near[1]) ** 2)
        capm = numpy.concatenate([b.shapes("capm") for b in self.blocks.values()])
        scratch = gdstk.Cell("scratch")
        for x, y, metal in candidates:
            x, y = draw.snap(x), draw.snap(y)
            pads = stack_pads(scratch, x, y, metal, top)
            fits = True
            for layer, box in pads.items():
                if self.blocked(net, layer, box, CLEARANCE[layer]):
                    fits = False
                    break
                if layer in ("met3", "met4") and layer != metal and overlaps(capm, box, CAPM_CLEARANCE).any():
                    fits = False
                    break
            if fits and self.near_cuts(scratch, x, y, metal, top):
                fits = False
            if fits:
                self.stack(net, x, y, metal, top)
                return x, y
        raise SystemExit(f"{block.name}: no room to land {port} on {metal} up to {top}")

    def near_cuts(self, scratch, x, y, bottom, top):
        """True if a cut of a stack would sit nearer than its spacing to a block's cut."""
        scratch.remove(*scratch.polygons)
        stack_pads(scratch, x, y, bottom, top)
        for polygon in scratch.polygons:
            layer = BY_NUMBER[(polygon.layer, polygon.datatype)]
            if layer not in CUT_CLEARANCE:
                continue
            (a, b), (c, d) = polygon.bounding_box()
            for block in self.blocks.values():
                if overlaps(block.shapes(layer), (a, b, c, d), CUT_CLEARANCE[layer]).any():
                    return True
        return False

    @staticmethod
    def spots(low, high, count=120):
        if high <= low:
            return [(low + high) / 2]
        step = max(0.05, (high - low) / count)
        return list(numpy.arange(low, high + 1e-9, step))

    def check(self):
        """Stop if any drawn strap comes too near metal of another net."""
        problems = []
        for layer, entries in self.drawn.items():
            for index, (box, net) in enumerate(entries):
                allowed = self.allowed.get(net, set())
                for block in self.blocks.values():
                    hits = numpy.nonzero(overlaps(block.shapes(layer), box, SPACE[layer] - 1e-6))[0]
                    for hit in hits:
                        if (block.name, layer, int(hit)) not in allowed:
                            problems.append(f"{net} on {layer} at {box} meets {block.name} shape "
                                            f"{tuple(round(v, 3) for v in block.shapes(layer)[hit])}")
                            break
                for other, other_net in entries[index + 1:]:
                    if other_net != net and overlaps(numpy.array([other]), box, SPACE[layer] - 1e-6)[0]:
                        problems.append(f"{net} and {other_net} on {layer} at {box} and {other}")
        if problems:
            raise SystemExit(f"{self.name}: {len(problems)} straps too near other nets\n  " + "\n  ".join(problems))


def floorplan(blocks):
    """Place the core, the bias block above it and a column of the small blocks beside the bias block."""
    core, bias = blocks["lna_core"], blocks["lna_bias"]
    core.place(0.0, 0.0)
    bias.place(core.box[0], core.box[3] + CHANNEL)
    x = bias.box[2] + GAP
    y = bias.box[1] + COLUMN_RISE
    for name in ("lna_replica", "lna_clamp", "lna_ota"):
        blocks[name].place(x, y)
        y = blocks[name].box[3] + GAP

    # shift everything so that the macro starts at the origin
    x0 = min(block.box[0] for block in blocks.values()) - EDGE
    y0 = min(block.box[1] for block in blocks.values()) - EDGE
    for block in blocks.values():
        block.place(block.box[0] - x0, block.box[1] - y0)
    width = draw.snap(max(block.box[2] for block in blocks.values()) + EDGE)
    height = draw.snap(max(block.box[3] for block in blocks.values()) + EDGE)
    return width, height


def rings(macro, width, height):
    """Substrate taps under a met1 vss ring at the edge, and a met5 vdd ring over it."""
    inset = (VSS_RING - 0.34) / 2
    draw.tap_ring(macro.cell, "p", inset, inset, width - inset, height - inset, width=0.34)
    vss = [macro.rect("vss", "met1", *box) for box in ring_boxes(width, height, VSS_RING)]
    vdd = [macro.rect("vdd", "met5", *box) for box in ring_boxes(width, height, VDD_RING)]
    return vss, vdd


def ring_boxes(width, height, size):
    return [(0.0, 0.0, width, size), (0.0, height - size, width, height),
            (0.0, size, size, height - size), (width - size, size, width, height - size)]


def tie_vss(macro, blocks, width, height):
    """Join the blocks' substrate rings to each other and to the vss ring with met1 straps."""
    core, bias = blocks["lna_core"], blocks["lna_bias"]
    replica, clamp, ota = blocks["lna_replica"], blocks["lna_clamp"], blocks["lna_ota"]
    strap = 2.0

    def across(x, y0, y1):
        macro.rect("vss", "met1", x - strap / 2, y0, x + strap / 2, y1)

    def along(y, x0, x1):
        macro.rect("vss", "met1", x0, y - strap / 2, x1, y + strap / 2)

    def spread(low, high, count):
        return [low + (high - low) * (index + 0.5) / count for index in range(count)]

    # tie the core to the ring on three sides
    x0, y0, x1, y1 = core.box
    for x in spread(x0, x1, 6):
        across(x, VSS_RING - 0.1, y0 + 0.4)
    for y in spread(y0, y1, 4):
        along(y, VSS_RING - 0.1, x0 + 0.4)
        along(y, x1 - 0.4, width - VSS_RING + 0.1)

    # tie the upper row to the core across the channel
    for block in (bias, replica):
        bx0, by0, bx1, _ = block.box
        for x in spread(bx0, bx1, 4 if block is bias else 2):
            across(x, y1 - 0.4, by0 + 0.4)

    # tie the bias block to the ring and to the column
    bx0, by0, bx1, by1 = bias.box
    for y in spread(by0, by1, 3):
        along(y, VSS_RING - 0.1, bx0 + 0.4)
    for x in spread(bx0, bx1, 4):
        across(x, by1 - 0.4, height - VSS_RING + 0.1)
    for block in (replica, clamp, ota):
        _, cy0, _, cy1 = block.box
        along((cy0 + cy1) / 2, bx1 - 0.4, block.box[0] + 0.4)

    # tie the column to the ring, and its blocks to each other
    for block in (replica, clamp, ota):
        _, cy0, cx1, cy1 = block.box
        along(cy0 + 2.0, cx1 - 0.4, width - VSS_RING + 0.1)
    for lower, upper in ((replica, clamp), (clamp, ota)):
        across(lower.box[0] + 4.0, lower.box[3] - 0.4, upper.box[1] + 0.4)
    ox0, _, ox1, oy1 = ota.box
    for x in spread(ox0, ox1, 2):
        across(x, oy1 - 0.4, height - VSS_RING + 0.1)


def draw_macro(blocks, width, height, closed):
    """The macro with its probe cuts open (weilna_core) or closed (weilna_ip)."""
    macro = Macro("weilna_ip" if closed else "weilna_core", blocks, closed)
    core, bias = blocks["lna_core"], blocks["lna_bias"]
    replica, clamp, ota = blocks["lna_replica"], blocks["lna_clamp"], blocks["lna_ota"]
    vss_ring, vdd_ring = rings(macro, width, height)
    tie_vss(macro, blocks, width, height)
    channel = (core.box[3] + bias.box[1]) / 2
    spine_x = (bias.box[2] + replica.box[0]) / 2
    right = width - VDD_RING / 2
    routes = {}

    # bring the coil and RF pins straight down from the core to the lower edge
    for port in RF_PINS:
        metal, _ = core.pin(port)
        boxes = core.boxes(port)
        base = min(boxes, key=lambda box: box[1])
        strap = min(base[2] - base[0], 4.0)
        centre = draw.snap((base[0] + base[2]) / 2)
        top = base[1] + min(1.0, (base[3] - base[1]) / 2)
        macro.rect(port, metal, centre - strap / 2, 0.0, centre + strap / 2, top)
        routes[port] = (metal, base[1], strap)

        # widen the tank and source straps and pins outside the core
        # Their resistance adds to the coils' loss: 0.1 ohm at the tank is about 0.05 dB of S21.
        if port in ("tank", "src"):
            strap = EDGE_STRAP
            macro.rect(port, metal, centre - strap / 2, 0.0, centre + strap / 2, core.box[1] - 0.5)
        macro.pin(port, metal, centre - strap / 2, 0.0, centre + strap / 2, 1.0)

    # feed vdd: the core from below, the bias block from above, the column from the right
    x, y = macro.land(core, "vdd", "met5")
    macro.wire("vdd", "met5", [(x, y), (x, VDD_RING / 2)])
    _, (_, _, _, top) = bias.pin("vdd")
    x, y = macro.land(bias, "vdd", "met5", near=(bias.box[0] + 10.0, top))
    macro.wire("vdd", "met5", [(x, y), (x, height - VDD_RING / 2)])
    x, y = macro.land(replica, "vdd", "met5", near=(replica.box[2], replica.box[1]))
    macro.wire("vdd", "met5", [(x, y), (right, y)])
    boxes = clamp.boxes("vdd")
    x, y = macro.land(clamp, "vdd", "met4", near=(boxes[:, 2].max(), (clamp.box[1] + clamp.box[3]) / 2))
    macro.wire("vdd", "met4", [(x, y), (right, y)])
    macro.stack("vdd", right, y, "met4", "met5")
    boxes = ota.boxes("vdd")
    x, y = macro.land(ota, "vdd", "met5", near=(boxes[:, 2].max(), (boxes[:, 1].min() + boxes[:, 3].max()) / 2))
    macro.wire("vdd", "met5", [(x, y), (right, y)])

    # run vg from C_dc's top plate out to the left edge, up the edge and along the channel into the choke's head
    # The strap is M1's gate node, so it stays narrow and off the core's plates: over the core it
    # added 25 fF to the gate and coupled into the body capacitor.
    boxes = core.boxes("vg")
    gate = macro.land(core, "vg", "met4", near=(core.box[0], boxes[:, 3].max()))
    choke = macro.land(bias, "vg", "met4")
    vg_x = core.box[0] - 0.7
    vg_y = channel - 1.5
    macro.wire("vg", "met4", [gate, (vg_x, gate[1]), (vg_x, vg_y), (choke[0], vg_y), choke], width=VG_WIRE)

    # run body from the core up to the channel and across to the spine between the bias block and the column
    boxes = core.boxes("body")
    _, (px0, _, px1, _) = core.pin("body")
    body_x, body_y = macro.land(core, "body", "met5", near=((px0 + px1) / 2, boxes[:, 3].max()))
    body_y_channel = channel + 1.5
    macro.probe("core_body", "body", "met5", (body_x, body_y), (body_x, body_y_channel))
    macro.stack("body", body_x, body_y_channel, "met4", "met5")
    macro.wire("body", "met4", [(body_x, body_y_channel), (spine_x, body_y_channel)])
    macro.stack("body", spine_x, body_y_channel, "met4", "met5")
    bias_body = macro.land(bias, "body", "met4")
    boxes = replica.boxes("body")
    replica_body = macro.land(replica, "body", "met4", near=(boxes[:, 0].min(), (boxes[:, 1].min() + boxes[:, 3].max()) / 2))
    boxes = clamp.boxes("body")
    clamp_body = macro.land(clamp, "body", "met4", near=(boxes[:, 0].min(), boxes[:, 3].max()))
    boxes = ota.boxes("out")
    ota_out = macro.land(ota, "out", "met4", near=(boxes[:, 0].min(), (boxes[:, 1].min() + boxes[:, 3].max()) / 2))
    spine_top = ota_out[1]
    macro.wire("body", "met5", [(spine_x, body_y_channel), (spine_x, spine_top)])
    taps = []
    for point in (bias_body, replica_body, clamp_body, ota_out):
        shared = [y for y in taps if abs(y - point[1]) < 2.5]
        if shared:
            macro.wire("body", "met4", [(spine_x, point[1]), (spine_x, shared[0])])
        else:
            macro.stack("body", spine_x, point[1], "met4", "met5")
            taps.append(point[1])
    macro.wire("body", "met4", [bias_body, (spine_x, bias_body[1])])
    macro.wire("body", "met4", [replica_body, (spine_x, replica_body[1])])
    macro.probe("clamp_body", "body", "met4", clamp_body, (spine_x, clamp_body[1]))
    macro.probe("ota_out", "body", "met4", ota_out, (spine_x, ota_out[1]))

    # run vcas up from the core's cascode gate bus to the bias block's track, and across to the replica
    boxes = core.boxes("vcas")
    _, (px0, _, px1, _) = core.pin("vcas")
    cascode = macro.land(core, "vcas", "met5", near=((px0 + px1) / 2, boxes[:, 3].max()))
    # Land on the bias block's right end: the filter cap's top plate lies under the replica's strap further left.
    boxes = bias.boxes("vcas")
    _, (_, ty0, _, ty1) = bias.pin("vcas")
    feed = macro.land(bias, "vcas", "met5", near=(boxes[:, 2].max(), (ty0 + ty1) / 2))
    boxes = replica.boxes("vcas")
    _, (px0, _, px1, _) = replica.pin("vcas")
    replica_gate = macro.land(replica, "vcas", "met4", near=((px0 + px1) / 2, boxes[:, 3].max()))
    jog_y = channel
    macro.wire("vcas", "met5", [cascode, (cascode[0], jog_y), (feed[0], jog_y), feed])
    macro.stack("vcas", feed[0], replica_gate[1], "met4", "met5")
    macro.wire("vcas", "met4", [(feed[0], replica_gate[1]), replica_gate])

    # run vgb along the bias block's lower edge to the replica's gate
    boxes = replica.boxes("vgb")
    _, (px0, _, px1, _) = replica.pin("vgb")
    replica_vgb = macro.land(replica, "vgb", "met4", near=((px0 + px1) / 2, boxes[:, 1].min()))
    boxes = bias.boxes("vgb")
    bias_vgb = macro.land(bias, "vgb", "met4", near=(boxes[:, 2].max(), boxes[:, 1].min()))
    macro.wire("vgb", "met4", [bias_vgb, (replica_vgb[0], bias_vgb[1]), replica_vgb])

    # run i_rep east over the OTA's lower edge, down the column's right side, into the replica's drain
    boxes = bias.boxes("i_rep")
    bias_rep = macro.land(bias, "i_rep", "met4", near=(boxes[:, 2].max(), boxes[:, 1].min()))
    replica_drain = macro.land(replica, "drain", "met4")
    rep_x = clamp.box[2] - 6.0
    macro.wire("i_rep", "met4", [bias_rep, (rep_x, bias_rep[1])])
    macro.stack("i_rep", rep_x, bias_rep[1], "met4", "met5")
    macro.wire("i_rep", "met5", [(rep_x, bias_rep[1]), (rep_x, replica_drain[1])])
    macro.stack("i_rep", rep_x, replica_drain[1], "met4", "met5")
    macro.wire("i_rep", "met4", [(rep_x, replica_drain[1]), replica_drain])

    # run pbias under the OTA's inputs to its tail, with a drop to the clamp
    bias_pbias = macro.land(bias, "pbias", "met4")
    clamp_pbias = macro.land(clamp, "pbias", "met5")
    ota_pbias = macro.land(ota, "pbias", "met4")
    pbias_y = ota_out[1] + 1.5
    macro.wire("pbias", "met4", [bias_pbias, (bias_pbias[0], pbias_y), (ota_pbias[0], pbias_y), ota_pbias])
    macro.stack("pbias", clamp_pbias[0], pbias_y, "met4", "met5")
    macro.wire("pbias", "met5", [clamp_pbias, (clamp_pbias[0], pbias_y)])

    # run pbias_full in met5 from the clamp up and over to the OTA's tail, fed from the bias block's rail in met4
    # through the gap between the clamp and the OTA
    boxes = clamp.boxes("pbias_full")
    clamp_full = macro.land(clamp, "pbias_full", "met5", near=(boxes[:, 2].max(), boxes[:, 1].min()))
    ota_full = macro.land(ota, "pbias_full", "met4")
    full_y = height - VDD_RING - 2.8  # the turn's 2 um met5 pad 1.8 um under the vdd ring
    feed_y = (clamp.box[3] + ota.box[1]) / 2
    rail = max(bias.region("pbias_full")["met3"][0], key=lambda box: box[3] - box[1])
    bias_full = macro.land(bias, "pbias_full", "met4", near=((rail[0] + rail[2]) / 2, feed_y))
    macro.wire("pbias_full", "met5", [clamp_full, (clamp_full[0], full_y), (ota_full[0], full_y)])
    macro.stack("pbias_full", ota_full[0], full_y, "met4", "met5")
    macro.wire("pbias_full", "met4", [(ota_full[0], full_y), ota_full])
    macro.wire("pbias_full", "met4", [bias_full, (bias_full[0], feed_y), (clamp_full[0], feed_y)])
    macro.stack("pbias_full", clamp_full[0], feed_y, "met4", "met5")

    # run lp_n from the bias block's half-power band across the column's foot to the clamp's bypass
    bias_lp_n = macro.land(bias, "lp_n", "met4")
    clamp_lp_n = macro.land(clamp, "lp_n", "met4")
    macro.wire("lp_n", "met4", [bias_lp_n, (clamp_lp_n[0], bias_lp_n[1]), clamp_lp_n])

    # run v_rep over the bias block's top to the OTA's inverting input
    sense = macro.land(bias, "v_rep", "met4")
    boxes = ota.boxes("inn")
    inverting = macro.land(ota, "inn", "met4", near=((boxes[:, 0].min() + boxes[:, 2].max()) / 2, boxes[:, 1].min()))
    turn = (inverting[0] - 6.0, inverting[1])
    macro.probe("ota_inn", "v_rep", "met4", inverting, turn)
    macro.wire("v_rep", "met4", [turn, (turn[0], sense[1]), sense])

    # run v_set up from the set point and over to the OTA's other input
    boxes = ota.boxes("inp")
    plus = macro.land(ota, "inp", "met4", near=(boxes[:, 0].min(), boxes[:, 1].min()))
    boxes = bias.boxes("v_set")
    set_point = macro.land(bias, "v_set", "met5", near=(boxes[:, 2].max(), boxes[:, 3].max()))
    macro.wire("v_set", "met5", [set_point, (set_point[0], plus[1])])
    macro.stack("v_set", set_point[0], plus[1], "met4", "met5")
    macro.wire("v_set", "met4", [(set_point[0], plus[1]), plus])

    # bring iref out to the left edge, and pd and lp up to the top edge
    boxes = bias.boxes("iref")
    reference = macro.land(bias, "iref", "met4", near=(boxes[:, 0].min(), (boxes[:, 1].min() + boxes[:, 3].max()) / 2))
    macro.wire("iref", "met4", [reference, (WIRE["met4"] / 2, reference[1])])
    macro.pin("iref", "met4", 0.0, reference[1] - WIRE["met4"] / 2, 1.0, reference[1] + WIRE["met4"] / 2)
    for port in ("pd", "lp"):
        boxes = bias.boxes(port)
        rail = max(boxes, key=lambda box: box[3])
        x = (rail[0] + rail[2]) / 2
        macro.wire(port, "met3", [(x, rail[3] - 0.5), (x, height - WIRE["met3"] / 2)])
        macro.pin(port, "met3", x - WIRE["met3"] / 2, height - 1.0, x + WIRE["met3"] / 2, height)

    # label the supplies on the upper edge
    macro.pin("vdd", "met5", width / 2 - 5.0, height - VDD_RING, width / 2 + 5.0, height)
    macro.pin("vss", "met1", width / 2 - 5.0, height - VSS_RING, width / 2 + 5.0, height)

    macro.check()
    macro.rings = {"vss": vss_ring, "vdd": vdd_ring}
    macro.routes = routes
    macro.strap_lengths = {
        "body": body_lengths(body_x, body_y, body_y_channel, spine_x, spine_top, bias_body, replica_body,
                             clamp_body, ota_out),
        "v_rep": abs(inverting[0] - sense[0]) + abs(inverting[1] - sense[1]),
    }
    return macro


def body_lengths(body_x, body_y, channel_y, spine_x, spine_top, *stubs):
    length = abs(channel_y - body_y) + abs(spine_x - body_x) + abs(spine_top - channel_y)
    return length + sum(abs(spine_x - x) for x, _ in stubs)


def write_lef(macro, width, height, path):
    """An abstract of the macro: its pins on their own metal and every other metal as obstruction."""
    directions = {"lg": "INPUT", "src": "INOUT", "tank": "INOUT", "rf_out": "OUTPUT", "iref": "INPUT",
                  "pd": "INPUT", "lp": "INPUT", "vdd": "INOUT", "vss": "INOUT"}
    uses = {"vdd": "POWER", "vss": "GROUND"}
    pins = {name: [] for name in PINS}
    for net, metal, box in macro.labels:
        if net in pins and net not in macro.rings:
            pins[net].append((metal, box))
    pins["vdd"] = [("met5", box) for box in macro.rings["vdd"]]
    pins["vss"] = [("met1", box) for box in macro.rings["vss"]]

    # cover each block's outline on every metal it uses, and the macro's own metal, less the pins
    obstructions = {layer: [] for layer in LEF_LAYERS}
    for block in macro.blocks.values():
        for layer in LEF_LAYERS:
            boxes = block.shapes(layer)
            if len(boxes):
                obstructions[layer].append((boxes[:, 0].min(), boxes[:, 1].min(), boxes[:, 2].max(), boxes[:, 3].max()))
    for polygon in macro.cell.polygons:
        layer = BY_NUMBER.get((polygon.layer, polygon.datatype))
        if layer in LEF_LAYERS:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            obstructions[layer].append((x0, y0, x1, y1))
    for layer in obstructions:
        cutters = [box for entries in pins.values() for metal, box in entries if metal == layer]
        pieces = obstructions[layer]
        for cutter in cutters:
            pieces = [part for piece in pieces for part in subtract(piece, cutter)]
        obstructions[layer] = sorted(set(tuple(round(v, 3) for v in piece) for piece in pieces))

    def rect(box):
        return "RECT " + " ".join(f"{value:.3f}" for value in box) + " ;"

    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", "UNITS", "  DATABASE MICRONS 1000 ;",
             "END UNITS", "", f"MACRO {macro.name}", "  CLASS BLOCK ;", f"  FOREIGN {macro.name} 0 0 ;",
             "  ORIGIN 0 0 ;", f"  SIZE {width:.3f} BY {height:.3f} ;", "  SYMMETRY X Y ;"]
    for name in PINS:
        lines += [f"  PIN {name}", f"    DIRECTION {directions[name]} ;", f"    USE {uses.get(name, 'SIGNAL')} ;",
                  "    PORT"]
        for metal in LEF_LAYERS:
            boxes = [box for layer, box in pins[name] if layer == metal]
            if boxes:
                lines.append(f"      LAYER {LEF_LAYERS[metal]} ;")
                lines += [f"        {rect(box)}" for box in boxes]
        lines += ["    END", f"  END {name}"]
    lines.append("  OBS")
    for layer, boxes in obstructions.items():
        if boxes:
            lines.append(f"    LAYER {LEF_LAYERS[layer]} ;")
            lines += [f"      {rect(box)}" for box in boxes]
    lines += ["  END", f"END {macro.name}", "", "END LIBRARY", ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    print(f"{macro.name}: writing {path}")


def report(macro, blocks, width, height):
    """Print the size, the pins and the coil and RF straps."""
    area = sum((b.box[2] - b.box[0]) * (b.box[3] - b.box[1]) for b in blocks.values())
    print(f"{macro.name}: {width:.2f} x {height:.2f} um, {width * height:.0f} um2 against {area:.0f} um2 of blocks")
    for net, metal, (x0, y0, x1, y1) in macro.labels:
        print(f"  pin {net:10s} {metal}  {(x0 + x1) / 2:8.3f} {(y0 + y1) / 2:8.3f}")
    for port in RF_PINS:
        metal, length, strap = macro.routes[port]
        print(f"  strap {port:6s} {metal} from the edge to the core's metal {length:.2f} um, "
              f"{strap:.2f} um wide, no vias")
    for net, length in macro.strap_lengths.items():
        print(f"  {net} straps {length:.1f} um")


def main():
    folder = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    blocks = {name: Block(name, folder) for name in LEAVES}
    width, height = floorplan(blocks)

    # draw both cells over the same placement
    for closed in (False, True):
        macro = draw_macro(blocks, width, height, closed)
        draw.write(macro.library, macro.name)
        if closed:
            write_lef(macro, width, height, folder.parent / "lef" / f"{macro.name}.lef")
        report(macro, blocks, width, height)


if __name__ == "__main__":
    main()
