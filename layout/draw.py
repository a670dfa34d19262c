# Weilna drawing helpers

import math
import pathlib
import sys
from dataclasses import dataclass, field

import gdstk

GRID = 0.005

# sky130 layers, from the kit's Magic technology file
LAYERS = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "poly_res": (66, 13),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "hvtp": (78, 44),
    "rpm": (86, 20),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_res": (70, 13),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "capm": (89, 44),
}
LABEL_TYPE = 5
PIN_TYPE = 16

METALS = ["li", "met1", "met2", "met3", "met4", "met5"]

# cut size, cut spacing, enclosure by the metal below and above
CUTS = {
    "mcon": (0.17, 0.19, 0.0, 0.06),
    "via1": (0.15, 0.17, 0.085, 0.085),
    "via2": (0.20, 0.20, 0.085, 0.065),
    "via3": (0.20, 0.20, 0.09, 0.065),
    "via4": (0.80, 0.80, 0.19, 0.31),
}
CUT_ABOVE = {"li": "mcon", "met1": "via1", "met2": "via2", "met3": "via3", "met4": "via4"}

# smallest square that meets each metal's minimum area
MIN_SIDE = {"li": 0.24, "met1": 0.29, "met2": 0.27, "met3": 0.5, "met4": 0.5, "met5": 2.0}

# Magic keeps a poly contact 0.235 from p+ diffusion, so p heads sit further out
DEVICES = {
    "nfet_01v8": {"implant": "nsdm", "well": None, "vt": None, "head_gap": 0.11},
    "nfet_01v8_lvt": {"implant": "nsdm", "well": None, "vt": "lvtn", "head_gap": 0.11},
    "pfet_01v8": {"implant": "psdm", "well": "nwell", "vt": None, "head_gap": 0.155},
    "pfet_01v8_lvt": {"implant": "psdm", "well": "nwell", "vt": "lvtn", "head_gap": 0.155},
}

# finger row rules
SD = 0.29  # source and drain column, the width that cells/fingers.py assumes
LICON = 0.17
LICON_SPACE = 0.17
HEAD = 0.33  # poly head around a gate contact
HEAD_STEP = 0.36  # pitch of stacked gate contacts: mcon 0.17 and its spacing 0.19 (licon needs only 0.34)
ENDCAP = 0.13
POLY_SPACE = 0.21


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    return (x0, y0, x1, y1)


def ring(cell, layer, x0, y0, x1, y1, width):
    rect(cell, layer, x0, y0, x1, y0 + width)
    rect(cell, layer, x0, y1 - width, x1, y1)
    rect(cell, layer, x0, y0 + width, x0 + width, y1 - width)
    rect(cell, layer, x1 - width, y0 + width, x1, y1 - width)


def cut_positions(start, stop, size, space):
    """Centres of as many cuts as fit in [start, stop], spread evenly."""
    span = stop - start
    count = max(1, int(math.floor((span + space) / (size + space) + 1e-6)))
    if count == 1:
        return [snap((start + stop) / 2)]
    pitch = (span - size) / (count - 1)
    pitch = max(size + space, math.floor(pitch / GRID + 1e-6) * GRID)
    first = snap((start + stop) / 2 - pitch * (count - 1) / 2)
    return [snap(first + index * pitch) for index in range(count)]


def cut_array(cell, layer, x0, y0, x1, y1, size=None, space=None):
    if size is None:
        size, space = CUTS[layer][0], CUTS[layer][1]
    half = size / 2
    for x in cut_positions(x0, x1, size, space):
        for y in cut_positions(y0, y1, size, space):
            rect(cell, layer, x - half, y - half, x + half, y + half)


def via_stack(cell, x0, y0, x1, y1, bottom="li", top="met1"):
    """Cuts from bottom to top metal over the box, each metal grown to hold them."""
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    pads = {}
    for index, metal in enumerate(levels):
        grow = 0.0
        if index > 0:
            grow = max(grow, CUTS[CUT_ABOVE[levels[index - 1]]][3])
        if index < len(levels) - 1:
            grow = max(grow, CUTS[CUT_ABOVE[metal]][2])
        size = CUTS[CUT_ABOVE[metal]][0] if index < len(levels) - 1 else CUTS[CUT_ABOVE[levels[index - 1]]][0]
        width = max(x1 - x0, size) + 2 * grow
        height = max(y1 - y0, size) + 2 * grow
        width = max(width, MIN_SIDE[metal])
        height = max(height, MIN_SIDE[metal])
        centre_x, centre_y = (x0 + x1) / 2, (y0 + y1) / 2
        pads[metal] = rect(cell, metal, centre_x - width / 2, centre_y - height / 2,
                           centre_x + width / 2, centre_y + height / 2)
    for metal in levels[:-1]:
        cut = CUT_ABOVE[metal]
        size = CUTS[cut][0]
        if x1 - x0 < size or y1 - y0 < size:
            centre_x, centre_y = (x0 + x1) / 2, (y0 + y1) / 2
            cut_array(cell, cut, centre_x - size / 2, centre_y - size / 2, centre_x + size / 2, centre_y + size / 2)
        else:
            cut_array(cell, cut, x0, y0, x1, y1)
    return pads


def label(cell, text, metal, x0, y0, x1, y1):
    """Port label and pin shape on a metal, in the cell given (the top cell)."""
    number, _ = LAYERS[metal]
    x0, y0, x1, y1 = snap(x0), snap(y0), snap(x1), snap(y1)
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=PIN_TYPE))
    cell.add(gdstk.Label(text, ((x0 + x1) / 2, (y0 + y1) / 2), layer=number, texttype=LABEL_TYPE))


@dataclass
class Row:
    columns: list  # x centres of the source and drain columns, left to right
    gates: list  # x centres of the gates
    diff: tuple  # x0, y0, x1, y1 of the diffusion
    strips: tuple  # y0, y1 of the met1 strips on the columns
    heads: dict = field(default_factory=dict)  # "top"/"bottom": y0, y1 of the gate li (and met1 bar)
    box: tuple = ()  # x0, y0, x1, y1 over implants and wells


def finger_row(cell, device, fingers, w, l, x=0.0, y=0.0, gates="both", join=True, gate_metal=True,
               gate_contacts=1, split=None):
    """A row of one-finger devices with shared diffusion.

    Column k is between gates k-1 and k, so even columns are one terminal and
    odd columns the other. Every column gets licon, li, mcon and a met1 strip.
    gates is "top", "bottom" or "both": the ends where gate poly is contacted.
    join ties every gate to one poly and li bar at each contacted end (and a
    met1 bar over it when gate_metal); otherwise each gate gets its own head,
    which needs a gate long enough to keep the heads 0.21 apart.
    gate_contacts is the number of licons (and mcons, with gate_metal) stacked
    along the gate at each contacted end; each one more makes the head
    HEAD_STEP taller, away from the diffusion. The default, 1, is one row.
    split, with gates "both" and join, lists the gates joined at the top; the
    rest join at the bottom, and each gate stops an end cap past the diffusion
    at its open end, with both bars moved out to clear it.
    """
    rules = DEVICES[device]
    pitch = SD + l
    length = fingers * pitch + SD
    x0, y0, x1, y1 = x, y, x + length, y + w
    rect(cell, "diff", x0, y0, x1, y1)

    columns = [x + SD / 2 + index * pitch for index in range(fingers + 1)]
    gate_x = [x + SD + index * pitch + l / 2 for index in range(fingers)]

    # source and drain columns
    licon_y = cut_positions(y0 + 0.06, y1 - 0.06, LICON, LICON_SPACE)
    li_y0, li_y1 = licon_y[0] - LICON / 2 - 0.08, licon_y[-1] + LICON / 2 + 0.08
    mcon_y0, mcon_y1 = y0 + 0.04, y1 - 0.04
    mcon_y = cut_positions(mcon_y0, mcon_y1, 0.17, 0.19)
    strip_y0, strip_y1 = mcon_y[0] - 0.085 - 0.06, mcon_y[-1] + 0.085 + 0.06
    for centre in columns:
        for cy in licon_y:
            rect(cell, "licon", centre - 0.085, cy - 0.085, centre + 0.085, cy + 0.085)
        rect(cell, "li", centre - 0.085, li_y0, centre + 0.085, li_y1)
        for cy in mcon_y:
            rect(cell, "mcon", centre - 0.085, cy - 0.085, centre + 0.085, cy + 0.085)
        rect(cell, "met1", centre - 0.13, strip_y0, centre + 0.13, strip_y1)

    # gates and their heads
    ends = {"top": [1], "bottom": [-1], "both": [1, -1]}[gates]
    head_width = max(l, LICON + 2 * 0.05)
    if not join and fingers > 1 and pitch - head_width < POLY_SPACE:
        raise ValueError(f"gate heads of l={l} are too close for separate contacts")
    if gate_contacts < 1:
        raise ValueError("a contacted gate end needs at least one licon")
    if split is not None and (gates != "both" or not join):
        raise ValueError("a split row needs joined gates at both ends")
    head = HEAD + (gate_contacts - 1) * HEAD_STEP
    head_gap = rules["head_gap"] if split is None else max(rules["head_gap"], ENDCAP + POLY_SPACE)
    contacted = {1: list(range(fingers)), -1: list(range(fingers))}
    if split is not None:
        contacted = {1: sorted(split), -1: [index for index in range(fingers) if index not in split]}
    heads = {}
    poly_y0 = y0 - ENDCAP
    poly_y1 = y1 + ENDCAP
    for side in ends:
        base = y1 + head_gap if side > 0 else y0 - head_gap - head
        poly_y1 = max(poly_y1, base + head) if side > 0 else poly_y1
        poly_y0 = min(poly_y0, base) if side < 0 else poly_y0
        # contact centres, the first HEAD / 2 from the head's edge nearest the diffusion
        near = base + HEAD / 2 if side > 0 else base + head - HEAD / 2
        contact_y = sorted(near + side * index * HEAD_STEP for index in range(gate_contacts))
        li_y = (contact_y[0] - 0.085, contact_y[-1] + 0.085)
        if join:
            bar_gates = [gate_x[index] for index in contacted[side]]
            bar_x0 = min(bar_gates[0] - l / 2, bar_gates[0] - 0.085 - 0.05)
            bar_x1 = max(bar_gates[-1] + l / 2, bar_gates[-1] + 0.085 + 0.05)
            rect(cell, "poly", bar_x0, base, bar_x1, base + head)
            for gx in bar_gates:
                for cy in contact_y:
                    rect(cell, "licon", gx - 0.085, cy - 0.085, gx + 0.085, cy + 0.085)
            rect(cell, "li", bar_gates[0] - 0.085 - 0.08, li_y[0], bar_gates[-1] + 0.085 + 0.08, li_y[1])
            npc_x = (bar_x0 - 0.1, bar_x1 + 0.1)
            if gate_metal:
                for gx in bar_gates:
                    for cy in contact_y:
                        rect(cell, "mcon", gx - 0.085, cy - 0.085, gx + 0.085, cy + 0.085)
                rect(cell, "met1", bar_gates[0] - 0.085 - 0.06, li_y[0] - 0.03,
                     bar_gates[-1] + 0.085 + 0.06, li_y[1] + 0.03)
                heads[("top" if side > 0 else "bottom")] = (li_y[0] - 0.03, li_y[1] + 0.03)
            else:
                heads[("top" if side > 0 else "bottom")] = li_y
        else:
            for gx in gate_x:
                rect(cell, "poly", gx - head_width / 2, base, gx + head_width / 2, base + head)
                inner = head_width / 2 - 0.05
                for cx in cut_positions(gx - inner, gx + inner, LICON, LICON_SPACE):
                    for cy in contact_y:
                        rect(cell, "licon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
                rect(cell, "li", gx - head_width / 2 - 0.03, li_y[0], gx + head_width / 2 + 0.03, li_y[1])
            npc_x = (gate_x[0] - head_width / 2 - 0.1, gate_x[-1] + head_width / 2 + 0.1)
            heads[("top" if side > 0 else "bottom")] = li_y
        npc_y = (li_y[0] - 0.1, li_y[1] + 0.1)
        rect(cell, "npc", npc_x[0], npc_y[0], npc_x[1], npc_y[1])
    for index, gx in enumerate(gate_x):
        low = poly_y0 if index in contacted[-1] else y0 - ENDCAP
        high = poly_y1 if index in contacted[1] else y1 + ENDCAP
        rect(cell, "poly", gx - l / 2, low, gx + l / 2, high)

    # implants, threshold marker and well
    box = [x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125]
    rect(cell, rules["implant"], *box)
    if rules["vt"]:
        rect(cell, rules["vt"], x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
    if rules["well"]:
        box = [x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18]
        rect(cell, rules["well"], *box)
    box = [min(box[0], x0 - 0.18), min(box[1], poly_y0 - 0.1), max(box[2], x1 + 0.18), max(box[3], poly_y1 + 0.1)]
    return Row(columns=[snap(c) for c in columns], gates=[snap(g) for g in gate_x], diff=(x0, y0, x1, y1),
               strips=(snap(strip_y0), snap(strip_y1)), heads=heads, box=tuple(snap(v) for v in box))


def tap_ring(cell, kind, x0, y0, x1, y1, width=0.34, metal=True):
    """A p+ ("p") or n+ ("n") tap ring with licon, li, mcon and met1; x0..y1 is its outer edge.

    An n+ ring gets an n-well around it; a wider well (a deep n-well guard) is
    the caller's.
    """
    implant = "psdm" if kind == "p" else "nsdm"
    ring(cell, "tap", x0, y0, x1, y1, width)
    ring(cell, implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125, width + 0.25)
    if kind == "n":
        margin = max(0.18, (0.84 - width) / 2)
        ring(cell, "nwell", x0 - margin, y0 - margin, x1 + margin, y1 + margin, width + 2 * margin)
    half = width / 2
    li_half = min(half, 0.17)
    met_half = max(li_half, 0.145)
    corner = width + 0.12
    sides = [
        ("h", y0 + half, x0 + corner, x1 - corner),
        ("h", y1 - half, x0 + corner, x1 - corner),
        ("v", x0 + half, y0 + corner, y1 - corner),
        ("v", x1 - half, y0 + corner, y1 - corner),
    ]
    for direction, centre, start, stop in sides:
        for cut, size, space in (("licon", 0.17, 0.17), ("mcon", 0.17, 0.19)):
            if cut == "mcon" and not metal:
                continue
            for position in cut_positions(start, stop, size, space):
                if direction == "h":
                    rect(cell, cut, position - 0.085, centre - 0.085, position + 0.085, centre + 0.085)
                else:
                    rect(cell, cut, centre - 0.085, position - 0.085, centre + 0.085, position + 0.085)
    inset = half - li_half
    ring(cell, "li", x0 + inset, y0 + inset, x1 - inset, y1 - inset, 2 * li_half)
    if metal:
        inset = half - met_half
        ring(cell, "met1", x0 + inset, y0 + inset, x1 - inset, y1 - inset, 2 * met_half)
    return (x0, y0, x1, y1)


def mim_cap(cell, x, y, w, l):
    """sky130_fd_pr__cap_mim_m3_1 of w by l with its lower left capm corner at x, y.

    Returns the met3 bottom plate and the met4 top plate.
    """
    rect(cell, "capm", x, y, x + w, y + l)
    bottom = rect(cell, "met3", x - 0.14, y - 0.14, x + w + 0.14, y + l + 0.14)
    cut_array(cell, "via3", x + 0.2, y + 0.2, x + w - 0.2, y + l - 0.2)
    top = rect(cell, "met4", x + 0.135, y + 0.135, x + w - 0.135, y + l - 0.135)
    return bottom, top


def resistor(cell, x, y, w, l, vertical=True):
    """A straight res_high_po segment of body w by l, heads included, from x, y.

    The segment runs up (or right) from x, y, which is the centre of its lower
    (or left) end. Returns the li and met1 pads of both heads as (first, second).
    """
    slot = 2.0  # the deck takes only 0.19 by 2.0 licons on resistor poly
    head = 0.08 + slot + 0.08
    total = head + l + head

    def box(along0, along1, across):
        if vertical:
            return (x - across, y + along0, x + across, y + along1)
        return (x + along0, y - across, x + along1, y + across)

    rect(cell, "poly", *box(0, total, w / 2))
    rect(cell, "poly_res", *box(head, head + l, w / 2))
    rect(cell, "rpm", *box(-0.2, total + 0.2, max(w / 2 + 0.2, 0.635)))
    rect(cell, "psdm", *box(-0.11, total + 0.11, w / 2 + 0.11))
    rect(cell, "npc", *box(-0.095, total + 0.095, w / 2 + 0.095))
    pads = []
    for start in (0.08, head + l + 0.08):
        rect(cell, "licon", *box(start, start + slot, 0.095))
        li = rect(cell, "li", *box(start - 0.08, start + slot + 0.08, 0.095))
        cut_array(cell, "mcon", *box(start + 0.06, start + slot - 0.06, 0.085))
        met1 = rect(cell, "met1", *box(start - 0.03, start + slot + 0.03, 0.145))
        pads.append({"li": li, "met1": met1})
    return tuple(pads)


def strap(cell, row, columns, y0, y1, x0=None, x1=None):
    """Join the given columns of a row with a met2 band from y0 to y1."""
    for index in columns:
        x = row.columns[index]
        cut_array(cell, "via1", x - 0.075, y0 + 0.085, x + 0.075, y1 - 0.085)
    left = min(row.columns[index] for index in columns) - 0.13 if x0 is None else x0
    right = max(row.columns[index] for index in columns) + 0.13 if x1 is None else x1
    return rect(cell, "met2", left, y0, right, y1)


def drains(pattern, kind):
    """Drain columns of the two-finger units of one kind in a row pattern."""
    return [2 * unit + 1 for unit, name in enumerate(pattern) if name == kind]


def unit_fingers(pattern, kind):
    """Finger indices of the two-finger units of one kind in a row pattern."""
    return [finger for unit, name in enumerate(pattern) if name == kind for finger in (2 * unit, 2 * unit + 1)]


def extend(cell, row, index, y):
    """Run a column's met1 strip on to y."""
    x = row.columns[index]
    y0, y1 = row.strips
    return rect(cell, "met1", x - 0.13, min(y0, y), x + 0.13, max(y1, y))


def head_bar(cell, row, fingers, side):
    """Contact the given gate heads and join them with a met1 bar."""
    y0, y1 = row.heads[side]
    for index in fingers:
        x = row.gates[index]
        cut_array(cell, "mcon", x - 0.2, y0, x + 0.2, y1)
    return rect(cell, "met1", row.gates[fingers[0]] - 0.31, y0 - 0.03, row.gates[fingers[-1]] + 0.31, y1 + 0.03)


def side_gate(cell, row, side, outward, reach=0.75):
    """Carry a one-finger row's gate head on li past its outer column to a met1 pad; outward is -1 or 1.

    Both columns then stay free to leave on met1 across the head. The row is drawn with
    gate_metal=False. Returns the pad.
    """
    y0, y1 = row.heads[side]
    gate = row.gates[0]
    x = gate + outward * reach
    rect(cell, "li", min(gate, x - 0.125), y0, max(gate, x + 0.125), y1)
    cut_array(cell, "mcon", x - 0.085, y0, x + 0.085, y1)
    grow = (0.03, 0.1) if side == "top" else (0.1, 0.03)  # away from the row, to met1's least area
    return rect(cell, "met1", x - 0.145, y0 - grow[0], x + 0.145, y1 + grow[1])


def gate_ties(cell, row, reach=0.45):
    """Join the top and bottom gate bars with met1 at both row ends; returns the two ties."""
    top, bottom = row.heads["top"], row.heads["bottom"]
    left = row.diff[0] - reach
    right = row.diff[2] + reach
    for y0, y1 in (top, bottom):
        rect(cell, "met1", left, y0, right, y1)
    return (rect(cell, "met1", left, bottom[0], left + 0.28, top[1]),
            rect(cell, "met1", right - 0.28, bottom[0], right, top[1]))


def start(name):
    """A library holding one top cell of the given name."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    return library, library.new_cell(name)


def write(library, name):
    """Write the library to the folder given on the command line."""
    out = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{name}.gds"
    print(f"{name}: writing {path}")
    library.write_gds(path)


def deep_well(cell, body, gap, width=0.34, metal=True):
    """Deep n-well around a body ring, with its n-well ring and n+ guard; returns the n-well's outline."""
    inner = (body[0] - gap, body[1] - gap, body[2] + gap, body[3] + gap)
    deep = (inner[0] - 1.03, inner[1] - 1.03, inner[2] + 1.03, inner[3] + 1.03)
    rect(cell, "dnwell", *deep)
    well = (deep[0] - 0.4, deep[1] - 0.4, deep[2] + 0.4, deep[3] + 0.4)
    ring(cell, "nwell", *well, 1.43)
    guard = (well[0] + 0.545, well[1] + 0.545, well[2] - 0.545, well[3] - 0.545)
    tap_ring(cell, "n", *guard, width=width, metal=metal)
    return well, guard
