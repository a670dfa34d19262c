# Weilna bias block layout

import draw

NAME = "lna_bias"
TAP = 0.34
CLEAR = 0.5  # row to tap ring
W, L = 4.0, 2.0  # the long-channel unit of the mirrors
GAP = 0.27  # row end to its dummy

# replica sense, two rows of units of two fingers sharing a drain: D diode (mrd), S sense (mrs)
SENSE = "DDDDSDDDD"
# set point, fingers in pairs sharing a drain: G gate feed on pset (mg), F gate feed on pset_full (mgf),
# D diode (msd), C copy (mps); the last F finger ends the row alone. The ten G fingers mirror about
# the centre of the diode and copy fingers, so the feed left on at half power keeps their centroid.
SET_POINT = "GFGFDDGFCCGFGGFGCCFGDDFGFGF"
# reference, fingers in pairs sharing a drain: P pbias on iref_full (mqf), Q pbias (mq), R diode (mr),
# S set point (mqs), T set point on iref_full (mqsf); the fingers of each kind centre on the row
REFERENCE = "PPRRSTQQTSRRPP"
# pbias diode, fingers in pairs sharing a drain: F on pbias_full (mpdf), D on pbias (mpd), then the
# cascode feed (mpc) alone at the end
PBIAS = "FFDDFFC"

# diode, as M1: 4/0.15 fingers with two gate contacts, G on gate (md) joined at the bottom and
# F on gate_full (mdf) at the top
DIODE = "GFFGGFFG"
CASCODE_FINGERS = 4  # of 3.6 um, 14.4 in all
FOOTER_FINGERS = 4  # of 2.5 um, 10 in all

# resistor banks: segments in series, each bank between two dummies
CHOKE_SEGMENTS = 2  # xrch, 37 um
CASCODE_SEGMENTS = 4  # xrcas, 80.2 um
SET_SEGMENTS = 4  # xrset, xrsetlp, xrrep and xrreplp
SET_LENGTH = 76.0  # xrset, xrsetlp and xrrep
SENSE_LP_LENGTH = 70.8  # xrreplp, its segments shorter than their neighbours
NARROW_PITCH = 1.2
WIDE_PITCH = 1.45

# substrate tap pads along the vss track, clear of the lines that cross it
TAP_PADS = (11.55, 16.0, 27.3, 33.0, 40.0, 47.0, 54.0, 62.0, 66.0)

# half-power gates over the cap: lp_n and lp buses, then six node buses above the devices
LP_N_BUS = (24.6, 24.92)
LP_BUS = (25.06, 25.38)
NODE_BUSES = ("iref_full", "iref", "pbias", "pbias_full", "vdd", "lp_n")
LP_DEVICE_Y = 25.75
LP_DEVICE_X = 43.0
# switches of 1 um fingers, left to right: device, fingers, w, l, even columns, odd columns, gate
# Each 4 um pass device is four fingers, as tall as the switches beside it.
LP_SWITCHES = {
    "xinvlpn": ("nfet_01v8", 1, 0.5, 0.15, "lp_n", "vss", "lp"),
    "xoffin": ("nfet_01v8", 1, 1.0, 0.15, "iref_full", "vss", "lp"),
    "xpassin": ("nfet_01v8_lvt", 4, 1.0, 0.15, "iref_full", "iref", "lp_n"),
    "xpasspn": ("nfet_01v8_lvt", 4, 1.0, 0.15, "pbias_full", "pbias", "lp_n"),
    "xpasspp": ("pfet_01v8_lvt", 4, 1.0, 0.35, "pbias_full", "pbias", "lp"),
    "xoffp": ("pfet_01v8", 1, 1.0, 0.15, "pbias_full", "vdd", "lp_n"),
    "xpassip": ("pfet_01v8_lvt", 4, 1.0, 0.35, "iref_full", "iref", "lp"),
    "xinvlpp": ("pfet_01v8", 1, 1.0, 0.15, "lp_n", "vdd", "lp"),
}

# gate and pset switches left of the diode, in two rows over the vss track, the pfets in a spur of the n-well
SIDE_X = -3.4
GATE_SWITCHES = {
    "xoffg": ("nfet_01v8", 1, 1.0, 0.15, "vss", "gate_full", "lp"),
    "xpassgn": ("nfet_01v8_lvt", 4, 1.0, 0.15, "gate", "gate_full", "lp_n"),
    "xpassgp": ("pfet_01v8_lvt", 4, 1.0, 0.35, "gate", "gate_full", "lp"),
}
PSET_SWITCHES = {
    "xpasssn": ("nfet_01v8_lvt", 4, 1.0, 0.15, "pset", "pset_full", "lp_n"),
    "xpasssp": ("pfet_01v8_lvt", 4, 1.0, 0.35, "pset", "pset_full", "lp"),
    "xoffs": ("pfet_01v8", 1, 1.0, 0.15, "pset_full", "vdd", "lp_n"),
}
GATE_SWITCH_Y = 32.0
PSET_SWITCH_Y = 35.6
# an lp_n and an lp bus under each row, and the node buses over the row that uses them
SIDE_BUSES = {"lp_n": ((30.7, 31.02), (34.25, 34.57)), "lp": ((31.16, 31.48), (34.71, 35.03)),
              "gate": ((33.2, 33.56),), "gate_full": ((33.7, 34.06),), "pset": ((36.8, 37.16),),
              "pset_full": ((37.3, 37.66),)}

# straps over a 4 um row, from the diffusion's lower edge
LOW = (0.25, 1.15)
MID = (1.55, 2.45)
HIGH = (2.85, 3.75)
# the set-point row carries four nets
SET_BANDS = ((0.2, 0.8), (1.13, 1.73), (2.07, 2.67), (3.0, 3.6))
# the pbias row is 2 um wide
PBIAS_BANDS = ((0.1, 0.55), (0.78, 1.23), (1.46, 1.91))


def dummies(cell, device, row, w, l):
    """One-finger dummies beyond both ends of a row, every terminal on one met1 plate; returns the plates."""
    plates = []
    for x in (row.diff[0] - GAP - 2 * draw.SD - l, row.diff[2] + GAP):
        dummy = draw.finger_row(cell, device, 1, w, l, x=x, y=row.diff[1], gates="top")
        plates.append(draw.rect(cell, "met1", dummy.columns[0] - 0.13, dummy.strips[0],
                                dummy.columns[1] + 0.13, dummy.heads["top"][1]))
    x0, y0, x1, y1 = row.diff
    draw.rect(cell, draw.DEVICES[device]["implant"], x0 - GAP - 2 * draw.SD - l - 0.125, y0 - 0.125,
              x1 + GAP + 2 * draw.SD + l + 0.125, y1 + 0.125)
    return plates


def switch(cell, device, x, y, w=1.0):
    """A one-finger switch of l 0.15 at x, y; column 0 is its node, column 1 its supply.

    Returns the row and a met1 pad on its gate, tall enough for a via.
    """
    row = draw.finger_row(cell, device, 1, w, 0.15, x=x, y=y, gates="top")
    y0, _ = row.heads["top"]
    gate = row.gates[0]
    pad = draw.rect(cell, "met1", gate - 0.145, y0, gate + 0.145, y0 + 0.5)
    return row, pad


def bypass(cell, x, y, outward):
    """A resistor segment's bypass switch of w 4 and l 0.15, its gate carried outward below it.

    Returns the row and the gate's pad.
    """
    row = draw.finger_row(cell, "nfet_01v8", 1, 4.0, 0.15, x=x, y=y, gates="bottom", gate_metal=False)
    return row, draw.side_gate(cell, row, "bottom", outward)


def runs(kinds, test):
    """Runs of neighbouring rows whose device passes a test, from (device, row) pairs."""
    group = []
    for device, row in kinds:
        if test(device):
            group.append(row)
        elif group:
            yield group
            group = []
    if group:
        yield group


def place_switches(cell, switches, x, y):
    """A row of switches from x, gates joined below, 0.27 apart and 0.4 more where the pfets begin.

    Each kind shares one implant and each run of lvt devices one lvtn. Returns each switch's row, the
    nets of its columns and the net of its gate.
    """
    placed = {}
    previous = None
    for name, (device, count, w, l, even, odd, gate) in switches.items():
        if previous is not None:
            x = previous[1].diff[2] + 0.27 + (0.4 if device[0] != previous[0][0] else 0.0)
        row = draw.finger_row(cell, device, count, w, l, x=x, y=y, gates="bottom")
        placed[name] = (row, [odd if index % 2 else even for index in range(count + 1)], gate)
        previous = (device, row)
    kinds = [(switches[name][0], row) for name, (row, _, _) in placed.items()]
    for layer, test, margin in (("nsdm", lambda device: device.startswith("nfet"), 0.125),
                                ("psdm", lambda device: device.startswith("pfet"), 0.125),
                                ("lvtn", lambda device: device.endswith("lvt"), 0.18)):
        for group in runs(kinds, test):
            top = max(row.diff[3] for row in group)
            draw.rect(cell, layer, group[0].diff[0] - margin, y - margin, group[-1].diff[2] + margin, top + margin)
    return placed


def paired_drains(pattern, kinds):
    """Drain columns of the finger pairs whose first finger is one of kinds."""
    return [index + 1 for index in range(0, len(pattern) - 1, 2) if pattern[index] in kinds]


def fingers(pattern, kinds):
    """Indices of the fingers of the given kinds."""
    return [index for index, name in enumerate(pattern) if name in kinds]


def track(cell, x0, x1, y):
    """A met2 track 0.5 um high centred on y."""
    return draw.rect(cell, "met2", x0, y - 0.25, x1, y + 0.25)


def rail(cell, x, y0, y1):
    """A met3 rail 0.6 um wide centred on x."""
    return draw.rect(cell, "met3", x - 0.3, y0, x + 0.3, y1)


def jumper(cell, cut, upper, lower):
    """Cuts over the overlap of two wires on neighbouring metals."""
    x0, y0 = max(upper[0], lower[0]) + 0.085, max(upper[1], lower[1]) + 0.085
    x1, y1 = min(upper[2], lower[2]) - 0.085, min(upper[3], lower[3]) - 0.085
    draw.cut_array(cell, cut, x0, y0, x1, y1)


def land(cell, x, y, bottom, top="met3"):
    """A via stack centred on x, y."""
    return draw.via_stack(cell, x - 0.075, y - 0.075, x + 0.075, y + 0.075, bottom, top)


def bank(cell, x, y, w, pitch, lengths):
    """Straight res_high_po segments side by side, bottoms level, with a dummy of its neighbour's length at each end."""
    lengths = [lengths[0], *lengths, lengths[-1]]
    return [draw.resistor(cell, x + index * pitch, y, w, length) for index, length in enumerate(lengths)]


def join(cell, first, second, end):
    """Join two segments' heads with met1, at the outer edge of the bottom (0) or top (1) heads.

    A shorter segment's top head is raised to the bar.
    """
    a, b = first[end]["met1"], second[end]["met1"]
    y = min(a[1], b[1]) if end == 0 else max(a[3], b[3]) - 0.4
    draw.rect(cell, "met1", a[0], y, b[2], y + 0.4)
    for pad in (a, b):
        if end == 1 and pad[3] < y + 0.4:
            draw.rect(cell, "met1", pad[0], pad[1], pad[2], y + 0.4)


def serpentine(cell, segments, first_end):
    """Join segments in series, alternating ends, starting at first_end."""
    end = first_end
    for first, second in zip(segments, segments[1:]):
        join(cell, first, second, end)
        end = 1 - end


def main():
    library, cell = draw.start(NAME)

    # draw the gate bank: dummy, xrcas, xrch, xrf, dummy
    bank_y = 1.0
    gate_bank_x = 0.7
    gate_lengths = [80.2 / CASCODE_SEGMENTS] * CASCODE_SEGMENTS + [37.0 / CHOKE_SEGMENTS] * CHOKE_SEGMENTS + [19.9]
    gate_bank = bank(cell, gate_bank_x, bank_y, 0.35, NARROW_PITCH, gate_lengths)
    cascode = gate_bank[1:1 + CASCODE_SEGMENTS][::-1]  # from ncas
    choke = gate_bank[1 + CASCODE_SEGMENTS:1 + CASCODE_SEGMENTS + CHOKE_SEGMENTS]  # from vg
    filter_segment = gate_bank[-2]
    serpentine(cell, cascode, 0)
    serpentine(cell, choke, 1)
    join(cell, choke[-1], filter_segment, 0)

    # draw the set and sense bank: dummy, xrsetlp and xrset mirrored, xrrep and xrreplp, dummy
    # Both run from the middle of the bank out to vss, so that their segments see the same surroundings.
    set_bank_x = gate_bank_x + (len(gate_bank) - 1) * NARROW_PITCH + 2.5
    set_lengths = [SET_LENGTH / SET_SEGMENTS] * 3 * SET_SEGMENTS + [SENSE_LP_LENGTH / SET_SEGMENTS] * SET_SEGMENTS
    set_bank = bank(cell, set_bank_x, bank_y, 1.0, WIDE_PITCH, set_lengths)
    set_segments = set_bank[2 * SET_SEGMENTS:0:-1]  # from v_set through set_tail
    sense_segments = set_bank[2 * SET_SEGMENTS + 1:-1]  # from v_rep through rep_tail
    serpentine(cell, set_segments, 0)
    serpentine(cell, sense_segments, 0)

    # cover the bank with one implant, npc and resistor marker
    # Each 1 um segment's own would leave slivers under the spacing rules at this pitch.
    top = max(pads[1]["li"][3] for pads in set_bank) + 0.08
    left = set_bank_x - 0.75
    right = set_bank_x + (len(set_bank) - 1) * WIDE_PITCH + 0.75
    draw.rect(cell, "rpm", left, bank_y - 0.2, right, top + 0.2)
    draw.rect(cell, "psdm", left + 0.1, bank_y - 0.11, right - 0.1, top + 0.11)
    draw.rect(cell, "npc", left + 0.1, bank_y - 0.095, right - 0.1, top + 0.095)

    # place the filter capacitor right of the banks
    cap_x = right + 1.5
    cap_bottom, cap_top = draw.mim_cap(cell, cap_x, bank_y + 0.5, 22.4, 22.4)

    # place the diode row over the gate bank: xmcd over xrcas, md over xrf, then mdc, the footer and the reference
    row_y = 32.0
    cascode_diode = draw.finger_row(cell, "nfet_01v8_lvt", 1, 0.72, 0.15, x=cascode[0][1]["met1"][0], y=row_y,
                                    gates="top")
    diode = draw.finger_row(cell, "nfet_01v8", len(DIODE), W, 0.15, x=gate_bank_x + 7.0, y=row_y, gates="both",
                            gate_contacts=2, split=fingers(DIODE, "F"))
    cascode_row = draw.finger_row(cell, "nfet_01v8_lvt", CASCODE_FINGERS, 3.6, 0.15, x=diode.diff[2] + 2.0, y=row_y,
                                  gates="top")
    footer = draw.finger_row(cell, "nfet_01v8", FOOTER_FINGERS, 2.5, 0.15, x=cascode_row.diff[2] + 2.0, y=row_y,
                             gates="top")
    reference_x = footer.diff[2] + 1.5 + 2 * draw.SD + L + GAP
    reference = draw.finger_row(cell, "nfet_01v8", len(REFERENCE), W, L, x=reference_x, y=row_y, gates="both",
                                join=False)
    reference_dummies = dummies(cell, "nfet_01v8", reference, W, L)

    # place the n-well rows: set point at the bottom, then the two sense rows with pbias beside the upper one
    set_y, sense_y = 42.5, (54.2, 48.8)
    set_row = draw.finger_row(cell, "pfet_01v8_lvt", len(SET_POINT), W, L, x=0.0, y=set_y, gates="both",
                              join=False)
    set_dummies = dummies(cell, "pfet_01v8_lvt", set_row, W, L)
    sense_rows = [draw.finger_row(cell, "pfet_01v8_lvt", 2 * len(SENSE), W, L, x=0.0, y=y, gates="top")
                  for y in sense_y]
    sense_dummies = [dummies(cell, "pfet_01v8_lvt", row, W, L) for row in sense_rows]
    pbias_row = draw.finger_row(cell, "pfet_01v8_lvt", len(PBIAS), 2.0, 1.0, x=47.0, y=sense_y[0], gates="both",
                                join=False)
    pbias_dummies = dummies(cell, "pfet_01v8_lvt", pbias_row, 2.0, 1.0)

    # place the switch column right of the rows, pull-ups in the n-well and pull-downs below it
    # Each switch's gate sits under its rail: pd_n over the pull-ups, pd over the pull-downs.
    up_x = set_dummies[1][2] + 2.93
    pd_n_x = up_x + 0.365
    pd_x = pd_n_x + 1.135
    down_x = pd_x - 0.365
    iref_rail_x = pd_n_x - 2.465
    vcas_x = pd_n_x - 1.465
    up = {}
    for name, y in (("iref", set_y + 0.3), ("pset", set_y + 2.8), ("i_rep", sense_y[1] + 1.5),
                    ("pbias", sense_y[0] + 0.5), ("inverter", sense_y[0] + 2.8)):
        up[name] = switch(cell, "pfet_01v8", up_x, y)
    down = {}
    for name, y, w in (("vgb", bank_y, 1.0), ("body", 5.0, 1.0), ("inverter", 9.0, 0.5), ("vcas", 13.0, 1.0),
                       ("nd", 38.0, 1.0)):
        down[name] = switch(cell, "nfet_01v8", down_x, y, w)

    # ring the n-well with vdd taps
    boxes = [set_row.box, pbias_row.box, *(row.box for row in sense_rows), up["inverter"][0].box, up["iref"][0].box]
    well_inner = (set_row.diff[0] - 2 * draw.SD - L - GAP - 0.18 - CLEAR, set_y - 0.585 - CLEAR,
                  pd_x + 0.6, max(box[3] for box in boxes) + CLEAR)
    well = (well_inner[0] - TAP, well_inner[1] - TAP, well_inner[2] + TAP, well_inner[3] + TAP)
    draw.tap_ring(cell, "n", *well, width=TAP)
    draw.rect(cell, "nwell", well[0] - 0.25, well[1] - 0.25, well[2] + 0.25, well[3] + 0.25)

    # ring the block with substrate taps on vss
    sub = (well[0] - 1.3, bank_y - 1.2, well[2] + 1.4, well[3] + 1.35)
    draw.tap_ring(cell, "p", *sub, width=TAP)

    # run the vss track between the banks and the diode row
    vss_y = 30.3
    vss = track(cell, sub[0], sub[2], vss_y)
    for x in (sub[0], sub[2] - TAP):
        draw.cut_array(cell, "via1", x + 0.095, vss[1] + 0.085, x + TAP - 0.095, vss[3] - 0.085)

    # tap the substrate under the vss track, within the latch-up distance of the diode row
    # The strip stays on li so that the met1 lines from the banks cross it; pads between them reach the track.
    draw.rect(cell, "tap", sub[0], vss_y - 0.17, sub[2], vss_y + 0.17)
    draw.rect(cell, "psdm", sub[0], vss_y - 0.295, sub[2], vss_y + 0.295)
    draw.cut_array(cell, "licon", sub[0] + TAP + 0.36, vss_y - 0.085, sub[2] - TAP - 0.36, vss_y + 0.085,
                   size=draw.LICON, space=draw.LICON_SPACE)
    draw.rect(cell, "li", sub[0] + TAP + 0.3, vss_y - 0.17, sub[2] - TAP - 0.3, vss_y + 0.17)
    for x in TAP_PADS:
        draw.via_stack(cell, x - 0.5, vss_y - 0.085, x + 0.5, vss_y + 0.085, "li", "met2")

    # set the channel tracks between the diode row and the n-well
    iref_y, nd_y, vcas_y, pd_n_y = 37.55, 38.45, 39.35, 40.25

    # tie bank ends, dummies and the footer's sources to the vss track
    for segments in (gate_bank, set_bank):
        for pads in (segments[0], segments[-1]):
            draw.rect(cell, "met1", pads[0]["met1"][0], pads[0]["met1"][1], pads[0]["met1"][2], pads[1]["met1"][3])
    for pads in (gate_bank[0], gate_bank[-1], cascode[-1], set_bank[0], set_bank[-1], set_segments[-1],
                 sense_segments[-1]):
        head = pads[1]["met1"]
        tie = draw.rect(cell, "met1", head[0], head[1], head[2], vss[3])
        jumper(cell, "via1", vss, tie)
    for plate in reference_dummies:
        tie = draw.rect(cell, "met1", plate[0], vss[1], plate[2], plate[3])
        jumper(cell, "via1", vss, tie)
    for index in range(0, FOOTER_FINGERS + 1, 2):
        tie = draw.extend(cell, footer, index, vss[1])
        jumper(cell, "via1", vss, tie)

    # tie the cap's bottom plate to the vss track
    plate_tie = draw.rect(cell, "met3", cap_bottom[0] + 2.0, cap_bottom[3] - 1.0, cap_bottom[2] - 6.0, vss[3])
    jumper(cell, "via2", plate_tie, vss)

    # strap the diode: sources low down to the vss track, drains high with the cascode's sources
    low = (row_y + 0.3, row_y + 1.5)
    high = (row_y + 2.4, row_y + 3.4)
    diode_vss = draw.strap(cell, diode, list(range(0, len(DIODE) + 1, 2)), *low)
    x = diode.columns[2]
    draw.rect(cell, "met2", x - 0.2, vss[1], x + 0.2, diode_vss[3])
    draw.strap(cell, diode, list(range(1, len(DIODE) + 1, 2)), *high, x1=cascode_row.columns[-1] + 0.13)
    draw.strap(cell, cascode_row, list(range(0, CASCODE_FINGERS + 1, 2)), *high)

    # carry the diode's bars out on met1: gate at the bottom to both ends, gate_full at the top to the left
    bottom_bar, top_bar = diode.heads["bottom"], diode.heads["top"]
    left, right = diode.diff[0] - 0.45, diode.diff[2] + 0.45
    draw.rect(cell, "met1", left, bottom_bar[0], right, bottom_bar[1])
    draw.rect(cell, "met1", left, top_bar[0], diode.gates[fingers(DIODE, "F")[0]], top_bar[1])
    gate_tie = draw.rect(cell, "met1", left, bottom_bar[0], left + 0.28, SIDE_BUSES["gate"][0][1])
    full_tie = draw.rect(cell, "met1", left, SIDE_BUSES["gate_full"][0][0], left + 0.28, top_bar[1])

    # strap the gate: cascode drains low to the diode's right tie, bottom bar down to xrf
    right_tie = draw.rect(cell, "met1", right - 0.28, bottom_bar[0], right, low[1])
    gate_band = draw.strap(cell, cascode_row, list(range(1, CASCODE_FINGERS + 1, 2)), *low, x0=right_tie[0])
    jumper(cell, "via1", gate_band, right_tie)
    filter_top = filter_segment[1]["met1"]
    draw.rect(cell, "met1", filter_top[0], filter_top[1], filter_top[2], diode.heads["bottom"][1])

    # drop ncas from xmcd's source to xrcas
    ncas_x = cascode_diode.columns[0]
    draw.rect(cell, "met1", ncas_x - 0.13, cascode[0][1]["met1"][1], ncas_x + 0.13, cascode_diode.strips[1])

    # raise vcas from xmcd's gate and drain, and from the cascode's gate bar, to the vcas track
    vcas_track = track(cell, cascode_diode.columns[1] - 0.2, vcas_x + 0.3, vcas_y)
    head = cascode_diode.heads["top"]
    draw.rect(cell, "met1", cascode_diode.gates[0] - 0.145, head[0], cascode_diode.columns[1] + 0.13, head[1])
    column = draw.extend(cell, cascode_diode, 1, vcas_track[3])
    jumper(cell, "via1", vcas_track, column)
    x = (cascode_row.columns[0] + cascode_row.columns[-1]) / 2
    bar = cascode_row.heads["top"]
    column = draw.rect(cell, "met1", x - 0.2, bar[0], x + 0.2, vcas_track[3])
    jumper(cell, "via1", vcas_track, column)

    # raise nd to its track, which runs on to the pull-down
    track(cell, diode.columns[-1] - 0.2, down["nd"][0].columns[0] + 0.2, nd_y)
    x = diode.columns[-1]
    land(cell, x, sum(high) / 2, "met2")
    land(cell, x, nd_y, "met2")
    rail(cell, x, sum(high) / 2 - 0.2, nd_y + 0.2)

    # strap the footer's drains on the reference's source band, and its gate bar up to the pd_n track
    draw.strap(cell, reference, list(range(0, len(REFERENCE) + 1, 2)), row_y + LOW[0], row_y + LOW[1],
               x0=footer.columns[1] - 0.13)
    draw.strap(cell, footer, list(range(1, FOOTER_FINGERS + 1, 2)), row_y + LOW[0], row_y + LOW[1])
    pd_n_track = track(cell, footer.gates[1] - 0.3, pd_n_x + 0.3, pd_n_y)
    x = (footer.gates[1] + footer.gates[2]) / 2
    bar = footer.heads["top"]
    column = draw.rect(cell, "met1", x - 0.2, bar[0], x + 0.2, pd_n_track[3])
    jumper(cell, "via1", pd_n_track, column)

    # strap the reference: pbias middle, pset high, iref on the top bar and the diode drains, iref_full below
    reference_bar = draw.head_bar(cell, reference, fingers(REFERENCE, "QRS"), "top")
    for index in paired_drains(REFERENCE, "R"):
        draw.extend(cell, reference, index, reference_bar[1] + 0.05)
    full_bar = draw.head_bar(cell, reference, fingers(REFERENCE, "PT"), "bottom")
    reference_pbias = draw.strap(cell, reference, paired_drains(REFERENCE, "PQ"), row_y + MID[0], row_y + MID[1])
    reference_pset = draw.strap(cell, reference, paired_drains(REFERENCE, "ST"), row_y + HIGH[0], row_y + HIGH[1])
    iref_track = track(cell, reference.columns[2] - 0.2, iref_rail_x + 0.3, iref_y)
    x = reference.gates[2]
    column = draw.rect(cell, "met1", x - 0.2, reference_bar[1], x + 0.2, iref_track[3])
    jumper(cell, "via1", iref_track, column)

    # strap the set-point row: vdd, v_set, gate and pset bands, pset on the bottom gate bar and pset_full on the top
    vdd_band, set_band, gate_feed, pset_band = ((set_y + y0, set_y + y1) for y0, y1 in SET_BANDS)
    draw.strap(cell, set_row, list(range(0, len(SET_POINT) + 1, 2)), *vdd_band, x0=well[0], x1=set_dummies[1][2])
    v_set_band = draw.strap(cell, set_row, paired_drains(SET_POINT, "C"), *set_band)
    gate_feed_band = draw.strap(cell, set_row, paired_drains(SET_POINT, "GF") + [len(SET_POINT)], *gate_feed)
    set_pset = draw.strap(cell, set_row, paired_drains(SET_POINT, "D"), *pset_band, x1=up["pset"][0].columns[0] + 0.2)
    pset_bar = draw.head_bar(cell, set_row, fingers(SET_POINT, "GDC"), "bottom")
    for index in paired_drains(SET_POINT, "D"):
        draw.extend(cell, set_row, index, pset_bar[3] - 0.05)
    feed_bar = draw.head_bar(cell, set_row, fingers(SET_POINT, "F"), "top")

    # strap the sense rows: vdd low, i_rep middle, v_rep high, diode drains to the gate bars
    for row, reach in zip(sense_rows, (pbias_dummies[0][2], sense_dummies[1][1][2])):
        draw.strap(cell, row, list(range(0, 2 * len(SENSE) + 1, 2)), row.diff[1] + LOW[0], row.diff[1] + LOW[1],
                   x0=well[0], x1=reach)
        bar = row.heads["top"]
        for index in draw.drains(SENSE, "D"):
            draw.extend(cell, row, index, bar[0] + 0.05)
    upper, lower = sense_rows
    i_rep_bands = [draw.strap(cell, row, draw.drains(SENSE, "D"), row.diff[1] + MID[0], row.diff[1] + MID[1],
                              x1=up["i_rep"][0].columns[0] + 0.2 if row is lower else None)
                   for row in sense_rows]
    v_rep_bands = [draw.strap(cell, row, draw.drains(SENSE, "S"), row.diff[1] + HIGH[0], row.diff[1] + HIGH[1],
                              x1=sense_segments[0][1]["met1"][2] + 0.5)
                   for row in sense_rows]

    # strap the pbias row: vdd, pbias and vcas bands, the diode's drains to the top bar, pbias_full on the bottom bar
    pbias_vdd, pbias_mid, pbias_vcas = ((sense_y[0] + y0, sense_y[0] + y1) for y0, y1 in PBIAS_BANDS)
    draw.strap(cell, pbias_row, list(range(0, len(PBIAS), 2)), *pbias_vdd, x0=pbias_dummies[0][0],
               x1=pbias_dummies[1][2])
    pbias_band = draw.strap(cell, pbias_row, paired_drains(PBIAS, "DF"), *pbias_mid,
                            x1=up["pbias"][0].columns[0] + 0.2)
    vcas_band = draw.strap(cell, pbias_row, [len(PBIAS)], *pbias_vcas, x1=vcas_x + 0.3)
    pbias_bar = draw.head_bar(cell, pbias_row, fingers(PBIAS, "DC"), "top")
    for index in paired_drains(PBIAS, "D"):
        draw.extend(cell, pbias_row, index, pbias_bar[1] + 0.05)
    full_pbias_bar = draw.head_bar(cell, pbias_row, fingers(PBIAS, "F"), "bottom")

    # tie the dummies' plates to the vdd bands, and the bands to the ring
    for plates, band in ((set_dummies, vdd_band), (sense_dummies[0], (sense_y[0] + LOW[0], sense_y[0] + LOW[1])),
                         (sense_dummies[1], (sense_y[1] + LOW[0], sense_y[1] + LOW[1])), (pbias_dummies, pbias_vdd)):
        for plate in plates:
            jumper(cell, "via1", (plate[0], band[0], plate[2], band[1]), plate)
    draw.cut_array(cell, "via1", well[0] + 0.095, vdd_band[0] + 0.085, well[0] + TAP - 0.095, vdd_band[1] - 0.085)
    for y in sense_y:
        draw.cut_array(cell, "via1", well[0] + 0.095, y + LOW[0] + 0.085, well[0] + TAP - 0.095, y + LOW[1] - 0.085)

    # join i_rep between the sense rows, and bring v_rep and v_set down to the set bank
    x = upper.columns[13]
    rail(cell, x, i_rep_bands[1][1], i_rep_bands[0][3])
    for band in i_rep_bands:
        land(cell, x, (band[1] + band[3]) / 2, "met2")
    v_rep_top = sense_segments[0][1]["met1"]
    v_set_top = set_segments[0][1]["met1"]
    for band_list, pad in ((v_rep_bands, v_rep_top), ([v_set_band], v_set_top)):
        x = (pad[0] + pad[2]) / 2
        rail(cell, x, pad[3] - 1.0, band_list[0][3])
        for band in band_list:
            land(cell, x, (band[1] + band[3]) / 2, "met2")
        land(cell, x, pad[3] - 0.8, "met1")

    # bring the gate feed down to the diode's bottom bar, and pset and pbias down to the reference
    x = diode.columns[4]
    rail(cell, x, bottom_bar[0], gate_feed_band[3])
    land(cell, x, (bottom_bar[0] + bottom_bar[1]) / 2, "met1")
    land(cell, x, (gate_feed_band[1] + gate_feed_band[3]) / 2, "met2")
    for upper_band, lower_band, x in ((set_pset, reference_pset, reference.columns[7]),
                                      (pbias_band, reference_pbias, pbias_row.columns[3])):
        rail(cell, x, lower_band[1], upper_band[3])
        land(cell, x, (upper_band[1] + upper_band[3]) / 2, "met2")
        land(cell, x, (lower_band[1] + lower_band[3]) / 2, "met2")

    # run the vcas rail from the pbias row past the set-point row down to its pull-down
    vcas_row = down["vcas"][0]
    vcas_rail = rail(cell, vcas_x, vcas_row.diff[1], vcas_band[3])
    jumper(cell, "via2", vcas_rail, vcas_band)
    jumper(cell, "via2", vcas_rail, vcas_track)
    link = track(cell, vcas_x - 0.3, vcas_row.columns[0] + 0.2, vcas_row.diff[1] + 0.5)
    jumper(cell, "via2", vcas_rail, link)

    # run the iref rail up to its pull-up
    iref_row = up["iref"][0]
    iref_rail = rail(cell, iref_rail_x, iref_track[1], iref_row.diff[1] + 0.75)
    jumper(cell, "via2", iref_rail, iref_track)
    link = track(cell, iref_rail_x - 0.3, iref_row.columns[0] + 0.2, iref_row.diff[1] + 0.5)
    jumper(cell, "via2", iref_rail, link)

    # run the pd and pd_n rails over the switch column
    top = up["inverter"][0].diff[3] + 0.8
    pd_rail = rail(cell, pd_x, down["vgb"][0].diff[1], top)
    pd_n_rail = rail(cell, pd_n_x, down["body"][0].diff[3], top - 0.6)
    jumper(cell, "via2", pd_n_rail, pd_n_track)

    # wire the pull-ups: node in on met2, source to the ring, gate to pd_n; the inverter's drain to pd_n, gate to pd
    for name, (row, pad) in up.items():
        x = row.columns[0]
        y = (row.diff[1] + row.diff[3]) / 2
        draw.rect(cell, "met1", row.columns[1] - 0.13, y - 0.2, well[2], y + 0.2)
        if name == "inverter":
            land(cell, x, y, "met1")
            draw.rect(cell, "met1", pad[0], pad[3] - 0.35, pd_x + 0.2, pad[3])
            land(cell, pd_x, pad[3] - 0.175, "met1")
        else:
            draw.cut_array(cell, "via1", x - 0.075, y - 0.2, x + 0.075, y + 0.2)
            land(cell, pd_n_x, row.diff[3] + 0.47, "met1")

    # wire the pull-downs: node in on met2, source to the ring, gate to pd; the inverter's drain to pd_n
    for name, (row, pad) in down.items():
        x = row.columns[0]
        y = (row.diff[1] + row.diff[3]) / 2
        draw.rect(cell, "met1", row.columns[1] - 0.13, y - 0.15, sub[2], y + 0.15)
        if name == "inverter":
            draw.extend(cell, row, 0, row.diff[1] - 0.6)
            pads = land(cell, x, row.diff[1] - 0.45, "met1", "met2")
            link = draw.rect(cell, "met2", pd_n_x - 0.3, pads["met2"][1], pads["met2"][2], pads["met2"][3])
            jumper(cell, "via2", pd_n_rail, link)
        else:
            draw.cut_array(cell, "via1", x - 0.075, y - 0.2, x + 0.075, y + 0.2)
        if name != "body":
            land(cell, pd_x, row.diff[3] + 0.43, "met1")

    # carry vgb from the filter and choke joint along the bottom to its pull-down, and up to the cap's top plate
    joint = choke[-1][0]["met1"]
    vgb_track = track(cell, joint[0], down["vgb"][0].columns[0] + 0.2, bank_y + 0.5)
    jumper(cell, "via1", vgb_track, joint)
    plate_x = cap_bottom[2] + 1.5
    land(cell, plate_x, bank_y + 0.5, "met2", "met4")
    draw.rect(cell, "met4", cap_top[2] - 1.0, bank_y + 0.25, plate_x + 0.3, bank_y + 0.75)

    # run the body switch's gate stub across the pd_n and pd rails, and its drain out to the port
    body_row, body_pad = down["body"]
    body_gate = track(cell, pd_n_x - 0.45, pd_x + 0.45, body_pad[3] - 0.25)
    jumper(cell, "via1", body_gate, body_pad)
    body_port = track(cell, vcas_x - 0.3, body_row.columns[0] + 0.2, (body_row.diff[1] + body_row.diff[3]) / 2)

    # tie the body switch's gate to pd: this via is its only tie
    jumper(cell, "via2", pd_rail, body_gate)

    # place the gate's own pull-down left of the gate bank, its node on the choke's head
    # With M1 off nothing else loads the input, and a tone asleep drives the gate through Lg.
    gate_row, gate_pad = switch(cell, "nfet_01v8", -3.4, 1.5)
    draw.rect(cell, "met1", sub[0], 1.75, gate_row.columns[0] + 0.13, 2.25)
    head = choke[0][0]["met1"]
    node_x = gate_row.columns[1]
    draw.cut_array(cell, "via1", node_x - 0.075, 2.1, node_x + 0.075, 2.5)
    draw.cut_array(cell, "via1", head[0] + 0.07, 2.1, head[2] - 0.07, 2.5)
    draw.rect(cell, "met2", node_x - 0.2, 2.05, head[2], 2.55)

    # bring pd to the gate pull-down on met2 along the block's lower edge, under the vgb track
    gate_x = gate_row.gates[0]
    land(cell, gate_x, gate_pad[3] - 0.15, "met1", "met2")
    draw.rect(cell, "met2", gate_x - 1.0, 0.3, pd_x + 0.2, 0.7)
    draw.rect(cell, "met2", gate_x - 1.0, 0.3, gate_x - 0.6, gate_pad[3] + 0.05)
    draw.rect(cell, "met2", gate_x - 1.0, gate_pad[3] - 0.35, gate_x, gate_pad[3] + 0.05)
    draw.rect(cell, "met3", pd_rail[0], 0.25, pd_rail[2], pd_rail[1] + 0.5)
    land(cell, pd_x, 0.5, "met2", "met3")

    # bypass the second set and sense segments, a switch over each tail joint, the two mirrored about the middle
    # Each sits a little inward of its joint, so that the left one's source rises between the footer's.
    gate_pads = {"lp": [], "lp_n": []}
    for segments, outward in ((set_segments, -1), (sense_segments, 1)):
        first, second = segments[SET_SEGMENTS - 1][1]["met1"], segments[SET_SEGMENTS][1]["met1"]
        node_x = (first[0] + first[2] + second[0] + second[2]) / 4 - outward * 0.14
        node, source = (1, 0) if outward < 0 else (0, 1)
        row, pad = bypass(cell, node_x - draw.SD / 2 - node * (draw.SD + 0.15), LP_DEVICE_Y - 0.05, outward)
        draw.extend(cell, row, node, first[3] - 0.2)
        tie = draw.extend(cell, row, source, vss[3])
        jumper(cell, "via1", vss, tie)
        gate_pads["lp_n"].append(draw.rect(cell, "met1", pad[0], LP_N_BUS[0], pad[2], pad[3]))

    # place the half-power gates over the cap: four nfets, then four pfets in an n-well of their own
    node_buses = {name: (LP_DEVICE_Y + 1.2 + 0.5 * index, LP_DEVICE_Y + 1.56 + 0.5 * index)
                  for index, name in enumerate(NODE_BUSES)}
    node_reach = {name: [] for name in NODE_BUSES}
    lp_switches = place_switches(cell, LP_SWITCHES, LP_DEVICE_X, LP_DEVICE_Y)
    for row, nets, gate in lp_switches.values():
        for column, net in enumerate(nets):
            x = row.columns[column]
            if net == "vss":
                tie = draw.extend(cell, row, column, vss[3])
                jumper(cell, "via1", vss, tie)
                continue
            bus = node_buses[net]
            draw.extend(cell, row, column, bus[1])
            draw.cut_array(cell, "via1", x - 0.075, bus[0] + 0.085, x + 0.075, bus[1] - 0.085)
            node_reach[net].append(x)
        x = (row.gates[0] + row.gates[-1]) / 2
        bus = LP_BUS if gate == "lp" else LP_N_BUS
        gate_pads[gate].append(draw.rect(cell, "met1", x - 0.145, bus[0], x + 0.145, row.heads["bottom"][1]))

    # tie the pfets' n-well to vdd with a tap beside them
    nfets = [lp_switches[name][0] for name, spec in LP_SWITCHES.items() if spec[0].startswith("nfet")]
    pfets = [lp_switches[name][0] for name, spec in LP_SWITCHES.items() if spec[0].startswith("pfet")]
    tap_x = pfets[-1].diff[2] + 0.3
    draw.rect(cell, "psdm", pfets[0].diff[0] - 0.125, LP_DEVICE_Y - 0.125, tap_x - 0.15, LP_DEVICE_Y + 1.125)
    draw.rect(cell, "nsdm", tap_x - 0.15, LP_DEVICE_Y - 0.125, tap_x + TAP + 0.125, LP_DEVICE_Y + 1.125)
    draw.rect(cell, "tap", tap_x, LP_DEVICE_Y, tap_x + TAP, LP_DEVICE_Y + 1.0)
    draw.cut_array(cell, "licon", tap_x, LP_DEVICE_Y + 0.12, tap_x + TAP, LP_DEVICE_Y + 0.88,
                   size=draw.LICON, space=draw.LICON_SPACE)
    draw.rect(cell, "li", tap_x, LP_DEVICE_Y, tap_x + TAP, LP_DEVICE_Y + 1.0)
    draw.cut_array(cell, "mcon", tap_x + 0.085, LP_DEVICE_Y + 0.06, tap_x + TAP - 0.085, LP_DEVICE_Y + 0.94)
    x = tap_x + TAP / 2
    bus = node_buses["vdd"]
    draw.rect(cell, "met1", x - 0.13, LP_DEVICE_Y, x + 0.13, bus[1])
    draw.cut_array(cell, "via1", x - 0.075, bus[0] + 0.085, x + 0.075, bus[1] - 0.085)
    node_reach["vdd"].append(x)
    draw.rect(cell, "nwell", nfets[-1].diff[2] + 0.37, LP_DEVICE_Y - 0.55, tap_x + TAP + 0.23, LP_DEVICE_Y + 4.0)

    # feed iref_full down from the reference's bottom bar onto xpassin's first column, and join the
    # inverter's output to the lp_n bus
    x = lp_switches["xpassin"][0].columns[0]
    bus = node_buses["iref_full"]
    draw.rect(cell, "met1", x - 0.13, bus[0], x + 0.13, full_bar[3])
    draw.cut_array(cell, "via1", x - 0.075, bus[0] + 0.085, x + 0.075, bus[1] - 0.085)
    node_reach["iref_full"].append(x)
    x = LP_DEVICE_X - 0.7
    bus = node_buses["lp_n"]
    drop = draw.rect(cell, "met1", x - 0.13, LP_N_BUS[0], x + 0.13, bus[1])
    draw.cut_array(cell, "via1", x - 0.075, bus[0] + 0.085, x + 0.075, bus[1] - 0.085)
    node_reach["lp_n"].append(x)
    gate_pads["lp_n"].append(drop)

    # feed iref down from its track and pbias from the reference's band, right of the reference's dummy
    iref_x = reference_dummies[1][2] + 0.45
    bus = node_buses["iref"]
    draw.rect(cell, "met1", iref_x - 0.13, bus[0], iref_x + 0.13, iref_track[3])
    draw.cut_array(cell, "via1", iref_x - 0.075, bus[0] + 0.085, iref_x + 0.075, bus[1] - 0.085)
    draw.cut_array(cell, "via1", iref_x - 0.075, iref_track[1] + 0.085, iref_x + 0.075, iref_track[3] - 0.085)
    node_reach["iref"].append(iref_x)
    pbias_x = iref_x + 0.6
    band = draw.rect(cell, "met2", reference_pbias[2], reference_pbias[1], pbias_x + 0.2, reference_pbias[3])
    bus = node_buses["pbias"]
    draw.rect(cell, "met1", pbias_x - 0.13, bus[0], pbias_x + 0.13, band[3])
    draw.cut_array(cell, "via1", pbias_x - 0.075, bus[0] + 0.085, pbias_x + 0.075, bus[1] - 0.085)
    draw.cut_array(cell, "via1", pbias_x - 0.075, band[1] + 0.085, pbias_x + 0.075, band[3] - 0.085)
    node_reach["pbias"].append(pbias_x)

    # feed vdd down from the ring's lower edge
    vdd_x = pbias_x + 3.2
    bus = node_buses["vdd"]
    draw.rect(cell, "met1", vdd_x - 0.13, bus[0], vdd_x + 0.13, well[1] + TAP)
    draw.cut_array(cell, "via1", vdd_x - 0.075, bus[0] + 0.085, vdd_x + 0.075, bus[1] - 0.085)
    node_reach["vdd"].append(vdd_x)

    # carry pbias_full from the pbias row's bottom bar down a rail to its bus
    x = pbias_row.gates[fingers(PBIAS, "F")[-1]]
    pad = draw.rect(cell, "met1", x - 0.2, full_pbias_bar[1] - 0.6, x + 0.2, full_pbias_bar[3])
    full_line = track(cell, x - 0.2, pbias_x + 1.7, full_pbias_bar[1] - 0.35)
    jumper(cell, "via1", full_line, pad)
    bus = node_buses["pbias_full"]
    full_rail = rail(cell, pbias_x + 1.1, bus[0], full_line[3])
    jumper(cell, "via2", full_rail, full_line)
    node_reach["pbias_full"].append(full_rail[2])

    # run the lp rail from its bus up to the block's upper edge, clear of the cap
    lp_rail = rail(cell, pbias_x + 3.6, LP_BUS[0] - 0.1, top)

    # place the gate and pset switches left of the diode, xpasssn over xpassgn
    side = place_switches(cell, GATE_SWITCHES, SIDE_X, GATE_SWITCH_Y)
    side.update(place_switches(cell, PSET_SWITCHES, side["xpassgn"][0].diff[0], PSET_SWITCH_Y))

    # grow the block's n-well down over their pfets, so that its ring ties them to vdd
    spur_x1 = max(row.diff[2] for row, _, _ in side.values()) + 0.3
    draw.rect(cell, "nwell", side["xpassgn"][0].diff[2] + 0.37, GATE_SWITCH_Y - 0.55, spur_x1, well[1])

    # wire them: columns up to their buses, vss out to the substrate ring, vdd up to the n-well's,
    # gates down to their row's lp_n and lp buses
    side_reach = {name: [] for name in SIDE_BUSES}
    side_pads = {"lp_n": ([], []), "lp": ([], [])}
    for level, switches in enumerate((GATE_SWITCHES, PSET_SWITCHES)):
        for name in switches:
            row, nets, gate = side[name]
            for column, net in enumerate(nets):
                x = row.columns[column]
                y = (row.diff[1] + row.diff[3]) / 2
                if net == "vss":
                    draw.rect(cell, "met1", sub[0] + TAP / 2, y - 0.2, x + 0.13, y + 0.2)
                elif net == "vdd":
                    draw.extend(cell, row, column, well[1] + TAP / 2)
                else:
                    bus = SIDE_BUSES[net][0]
                    draw.extend(cell, row, column, bus[1])
                    draw.cut_array(cell, "via1", x - 0.075, bus[0] + 0.085, x + 0.075, bus[1] - 0.085)
                    side_reach[net].append(x)
            x = (row.gates[0] + row.gates[-1]) / 2
            bus = SIDE_BUSES[gate][level]
            pad = draw.rect(cell, "met1", x - 0.145, bus[0], x + 0.145, row.heads["bottom"][1])
            side_pads[gate][level].append(pad)

    # bring pset and pset_full down on rails from the set-point row's bars
    side_rails = {}
    for name, bar, kind in (("pset", pset_bar, "G"), ("pset_full", feed_bar, "F")):
        x = set_row.gates[fingers(SET_POINT, kind)[0]]
        y = (bar[1] + bar[3]) / 2
        land(cell, x, y, "met1")
        side_rails[name] = rail(cell, x, SIDE_BUSES[name][0][0] - 0.1, y + 0.3)
        side_reach[name].append(x)

    # run the lp_n and lp rails up the block's left side, from the buses under the cap to the side rows'
    for index, (name, bus) in enumerate((("lp_n", LP_N_BUS), ("lp", LP_BUS))):
        x = sub[0] + TAP + 0.75 + 0.9 * index
        side_rails[name] = rail(cell, x, bus[0] - 0.1, SIDE_BUSES[name][1][1] + 0.1)
        for (y0, y1), pads in zip(SIDE_BUSES[name], side_pads[name]):
            line = draw.rect(cell, "met2", side_rails[name][0], y0, max(pad[2] for pad in pads), y1)
            jumper(cell, "via2", side_rails[name], line)
            for pad in pads:
                jumper(cell, "via1", line, pad)

    # draw the side node buses, gate and gate_full on to the diode's ties
    side_reach["gate"].append((gate_tie[0] + gate_tie[2]) / 2)
    side_reach["gate_full"].append((full_tie[0] + full_tie[2]) / 2)
    side_buses = {}
    for name in ("gate", "gate_full", "pset", "pset_full"):
        y0, y1 = SIDE_BUSES[name][0]
        side_buses[name] = draw.rect(cell, "met2", min(side_reach[name]) - 0.15, y0, max(side_reach[name]) + 0.15, y1)
    jumper(cell, "via1", side_buses["gate"], gate_tie)
    jumper(cell, "via1", side_buses["gate_full"], full_tie)
    for name in ("pset", "pset_full"):
        jumper(cell, "via2", side_rails[name], side_buses[name])

    # draw the buses over everything they reach, and tie the rails and gate pads to theirs
    # The lp_n bus runs on past the lp rail, where the macro can land on it clear of the cap.
    buses = {}
    for name, (y0, y1) in node_buses.items():
        buses[name] = draw.rect(cell, "met2", min(node_reach[name]) - 0.15, y0, max(node_reach[name]) + 0.15, y1)
    jumper(cell, "via2", full_rail, buses["pbias_full"])
    lp_bus = draw.rect(cell, "met2", side_rails["lp"][0], LP_BUS[0], lp_rail[2], LP_BUS[1])
    jumper(cell, "via2", lp_rail, lp_bus)
    lp_n_bus = draw.rect(cell, "met2", side_rails["lp_n"][0], LP_N_BUS[0], vcas_x - 1.2, LP_N_BUS[1])
    for name, bus in (("lp", lp_bus), ("lp_n", lp_n_bus)):
        jumper(cell, "via2", side_rails[name], bus)
        for pad in gate_pads[name]:
            jumper(cell, "via1", bus, pad)

    # label the ports
    draw.label(cell, "iref", "met2", iref_track[0], iref_track[1], iref_track[0] + 1.0, iref_track[3])
    draw.label(cell, "pd", "met3", *pd_rail[:3], pd_rail[1] + 1.0)
    draw.label(cell, "vgb", "met2", plate_x - 2.0, vgb_track[1], plate_x - 1.0, vgb_track[3])
    draw.label(cell, "vg", "met1", *choke[0][0]["met1"])
    draw.label(cell, "vcas", "met2", vcas_track[0], vcas_track[1], vcas_track[0] + 1.0, vcas_track[3])
    draw.label(cell, "pbias", "met2", *pbias_band)
    draw.label(cell, "pbias_full", "met2", *full_line)
    draw.label(cell, "lp", "met3", lp_rail[0], lp_rail[3] - 1.0, lp_rail[2], lp_rail[3])
    draw.label(cell, "lp_n", "met2", lp_n_bus[2] - 1.0, lp_n_bus[1], lp_n_bus[2], lp_n_bus[3])
    draw.label(cell, "v_set", "met2", *v_set_band)
    draw.label(cell, "i_rep", "met2", *i_rep_bands[1])
    draw.label(cell, "v_rep", "met2", *v_rep_bands[0])
    draw.label(cell, "body", "met2", *body_port)
    draw.label(cell, "vdd", "met1", well[0], well[3] - TAP, well[2], well[3])
    draw.label(cell, "vss", "met1", sub[0], sub[1], sub[2], sub[1] + TAP)

    draw.write(library, NAME)


if __name__ == "__main__":
    main()
