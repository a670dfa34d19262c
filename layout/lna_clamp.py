# Weilna body clamp layout

import draw

NAME = "lna_clamp"
TAP = 0.34
CLEAR = 0.5  # row to tap ring

# diode and mirror units of two fingers sharing a drain: D diode, M mirror
MIRROR = "DMDMDMDMD"
# pair units of two fingers sharing a drain: B on body, T on the threshold
PAIR = "BTTB"
# pbias units, fingers in pairs sharing a drain and the last one alone: T tail on pbias, U tail on
# pbias_full, R threshold reference on pbias, S threshold reference on pbias_full
UNITS = "TUSRRST"
SINK_FINGERS = 16  # the master is one more finger at the end of the row

# threshold resistors xres and xreslp, two segments each, in series between two dummies
SEGMENT = 15.65
SEGMENT_PITCH = 1.2


def unit_drains(kinds):
    """Drain columns of the units row's fingers of the given kinds, a pair's shared drain once."""
    return sorted({index + 1 - index % 2 for index, name in enumerate(UNITS) if name in kinds})


def unit_fingers(kinds):
    """Indices of the units row's fingers of the given kinds."""
    return [index for index, name in enumerate(UNITS) if name in kinds]


def riser(cell, x, y_from, y_to, bottom_from, bottom_to):
    """A met3 riser at x between two points on lower metals."""
    for y, bottom in ((y_from, bottom_from), (y_to, bottom_to)):
        draw.via_stack(cell, x - 0.1, y - 0.1, x + 0.1, y + 0.1, bottom, "met3")
    draw.rect(cell, "met3", x - 0.2, min(y_from, y_to) - 0.2, x + 0.2, max(y_from, y_to) + 0.2)


def main():
    library, cell = draw.start(NAME)

    # diode and mirror, one gate bar on the diode drains
    mirror_row = draw.finger_row(cell, "nfet_01v8_lvt", 2 * len(MIRROR), 1.0, 1.0, x=0.0, y=0.0, gates="top")
    mirror_bar = mirror_row.heads["top"]
    for index in draw.drains(MIRROR, "D"):
        draw.extend(cell, mirror_row, index, mirror_bar[0] + 0.05)

    # pair with a dummy at each end, in the n-well on vdd
    pair_x, pair_y = 3.0, 4.5
    pair = draw.finger_row(cell, "pfet_01v8_lvt", 2 * len(PAIR), 10.0, 0.5, x=pair_x, y=pair_y,
                           gates="both", join=False)
    dummies = []
    for x in (pair_x - 1.35, pair.diff[2] + 0.27):
        dummies.append(draw.finger_row(cell, "pfet_01v8_lvt", 1, 10.0, 0.5, x=x, y=pair_y, gates="top"))
    draw.rect(cell, "psdm", dummies[0].diff[0] - 0.125, pair_y - 0.125, dummies[1].diff[2] + 0.125, pair_y + 10.125)

    # pbias units beside the pair, pbias on the top bar and pbias_full on the bottom one
    units = draw.finger_row(cell, "pfet_01v8_lvt", len(UNITS), 2.0, 1.0, x=pair_x + 9.0, y=pair_y + 0.5,
                            gates="both", join=False)
    unit_sources = list(range(0, len(UNITS) + 1, 2))
    pbias_bar = draw.head_bar(cell, units, unit_fingers("TR"), "top")
    full_bar = draw.head_bar(cell, units, unit_fingers("US"), "bottom")

    # run the pbias_full bar on to the row's end, where the macro's strap lands clear of the pbias one
    full_bar = draw.rect(cell, "met1", full_bar[0], full_bar[1], units.diff[2] - 0.3, full_bar[3])

    # n-well and its vdd ring
    boxes = [pair.box, units.box] + [dummy.box for dummy in dummies]
    inner = (min(box[0] for box in boxes) - CLEAR, min(box[1] for box in boxes) - CLEAR,
             max(box[2] for box in boxes) + CLEAR, max(box[3] for box in boxes) + CLEAR)
    well = (inner[0] - TAP, inner[1] - TAP, inner[2] + TAP, inner[3] + TAP)
    draw.tap_ring(cell, "n", *well, width=TAP)
    draw.rect(cell, "nwell", well[0] - 0.25, well[1] - 0.25, well[2] + 0.25, well[3] + 0.25)

    # master and sink above the n-well, the master's drain on the gate bar
    sink = draw.finger_row(cell, "nfet_01v8", SINK_FINGERS + 1, 4.0, 0.15, x=pair_x, y=well[3] + 1.5,
                           gates="bottom")
    master_drain = SINK_FINGERS + 1
    sink_bar = sink.heads["bottom"]
    draw.extend(cell, sink, master_drain, sink_bar[1] - 0.05)
    draw.rect(cell, "met1", sink.gates[-1], sink_bar[0], sink.columns[master_drain] + 0.13, sink_bar[1])

    # threshold resistors right of the diode row and the n-well, and xreslp's bypass right of them
    resistor_x = max(mirror_row.diff[2], well[2]) + 1.7
    segments = [draw.resistor(cell, resistor_x + index * SEGMENT_PITCH, 0.3, 0.35, SEGMENT) for index in range(6)]
    dummy_left, first_segment, second_segment, third_segment, fourth_segment, dummy_right = segments
    bypass_x = resistor_x + 5 * SEGMENT_PITCH + 1.235  # 0.6 past the right dummy's resistor marker
    bypass = draw.finger_row(cell, "nfet_01v8", 1, 10.0, 0.15, x=bypass_x, y=1.0, gates="bottom", gate_metal=False)
    bypass_gate = draw.side_gate(cell, bypass, "bottom", -1)

    # substrate ring on vss
    top = max(sink.box[3] + CLEAR, dummy_left[1]["met1"][3] + 1.5)
    substrate = (min(mirror_row.box[0], well[0] - 0.25) - 1.0, mirror_row.box[1] - CLEAR - TAP,
                 bypass.diff[2] + 0.18 + CLEAR + TAP, top + TAP)
    draw.tap_ring(cell, "p", *substrate, width=TAP)

    # sources to the substrate ring
    for index in range(0, 2 * len(MIRROR) + 1, 2):
        draw.extend(cell, mirror_row, index, substrate[1] + TAP / 2)
    for index in range(0, SINK_FINGERS + 1, 2):
        draw.extend(cell, sink, index, substrate[3] - TAP / 2)

    # body: sink drains and the pair's body gates
    body_band = (sink.diff[1] + 1.5, sink.diff[1] + 3.5)
    body_drains = list(range(1, SINK_FINGERS, 2))
    draw.strap(cell, sink, body_drains, *body_band)
    body_bar = draw.head_bar(cell, pair, draw.unit_fingers(PAIR, "B"), "top")
    body_x = sink.columns[5]
    draw.via_stack(cell, body_x - 0.1, body_bar[1] + 0.03, body_x + 0.1, body_bar[3] - 0.03, "met1", "met2")
    draw.rect(cell, "met2", body_x - 0.2, body_bar[1], body_x + 0.2, body_band[1])

    # threshold: pair gates on the bottom bar, out to the reference units and the resistor
    threshold = draw.unit_fingers(PAIR, "T")
    draw.head_bar(cell, pair, threshold, "bottom")
    y0, y1 = pair.heads["bottom"]
    threshold_y = (y0 + y1) / 2
    threshold_bar = draw.rect(cell, "met1", pair.gates[threshold[0]] - 0.31, y0 - 0.03, well[2] - TAP - 0.24,
                              y1 + 0.03)
    draw.via_stack(cell, threshold_bar[2] - 0.4, y0, threshold_bar[2] - 0.1, y1, "met1", "met2")
    pad = first_segment[0]["met1"]
    drop_x = resistor_x - 1.1
    entry_y = (pad[1] + pad[3]) / 2
    draw.rect(cell, "met2", threshold_bar[2] - 0.5, threshold_y - 0.25, drop_x + 0.25, threshold_y + 0.25)
    draw.rect(cell, "met2", drop_x - 0.25, entry_y - 0.25, drop_x + 0.25, threshold_y + 0.25)
    draw.rect(cell, "met2", drop_x - 0.25, entry_y - 0.25, pad[2] + 0.05, entry_y + 0.25)
    draw.cut_array(cell, "via1", pad[0] + 0.07, entry_y - 0.1, pad[2] - 0.07, entry_y + 0.1)

    # pair and unit bands: tail across both, mirror and sense on the pair, vdd and threshold on the units
    tail_band, vdd_band, vt_band = ((units.diff[1] + y0, units.diff[1] + y1)
                                    for y0, y1 in ((0.1, 0.55), (0.78, 1.23), (1.46, 1.91)))
    mirror_band = (pair_y + 2.0, pair_y + 4.0)
    sense_band = (pair_y + 5.0, pair_y + 7.0)
    tail_units = unit_drains("TU")
    draw.strap(cell, pair, list(range(0, 2 * len(PAIR) + 1, 2)), *tail_band, x1=units.columns[tail_units[-1]] + 0.13)
    draw.strap(cell, units, tail_units, *tail_band)
    draw.strap(cell, pair, draw.drains(PAIR, "B"), *mirror_band)
    draw.strap(cell, pair, draw.drains(PAIR, "T"), *sense_band)

    # unit sources to vdd on the right ring
    draw.strap(cell, units, unit_sources, *vdd_band, x1=well[2])
    draw.cut_array(cell, "via1", well[2] - TAP + 0.095, vdd_band[0] + 0.085, well[2] - 0.095, vdd_band[1] - 0.085)

    # reference drains on their band, then down past the row's end to the threshold bar
    draw.strap(cell, units, unit_drains("RS"), *vt_band, x1=threshold_bar[2])
    drop = draw.rect(cell, "met1", threshold_bar[2] - 0.26, threshold_bar[1], threshold_bar[2], vt_band[1])
    draw.cut_array(cell, "via1", drop[0] + 0.055, vt_band[0] + 0.085, drop[2] - 0.055, vt_band[1] - 0.085)

    # dummies: every terminal on one met1 plate up to the top of the ring
    for dummy in dummies:
        draw.rect(cell, "met1", dummy.columns[0] - 0.13, dummy.strips[0], dummy.columns[1] + 0.13, well[3] - TAP / 2)

    # mirror: pair's body-side drains to the diode gate bar
    mirror_x = pair_x + 2.5
    draw.rect(cell, "met1", mirror_x - 0.2, mirror_bar[0], mirror_x + 0.2, mirror_bar[1] + 0.5)
    riser(cell, mirror_x, sum(mirror_band) / 2, mirror_bar[1] + 0.3, "met2", "met1")

    # sense: sink gates, pair's threshold-side drains and the mirror drains
    sense_x = pair_x + 4.0
    draw.strap(cell, mirror_row, draw.drains(MIRROR, "M"), 0.25, 0.75)
    draw.rect(cell, "met1", sense_x - 0.2, sink_bar[0] - 0.5, sense_x + 0.2, sink_bar[1])
    riser(cell, sense_x, sink_bar[0] - 0.3, 0.5, "met1", "met2")
    middle = sum(sense_band) / 2
    draw.via_stack(cell, sense_x - 0.1, middle - 0.1, sense_x + 0.1, middle + 0.1, "met2", "met3")

    # resistors: each one's segments joined at the top, the two at the bottom, the far end and dummies on vss
    for left, right in ((first_segment, second_segment), (third_segment, fourth_segment)):
        first, second = left[1]["met1"], right[1]["met1"]
        draw.rect(cell, "met1", first[0], first[1], second[2], first[1] + 0.4)
    first, second = second_segment[0]["met1"], third_segment[0]["met1"]
    tail_joint = draw.rect(cell, "met1", first[0], first[3] - 0.4, second[2], first[3])
    low = fourth_segment[0]["met1"]
    draw.rect(cell, "met1", low[0], low[1] + 1.2, bypass.columns[0] + 0.13, low[1] + 1.6)

    # bypass: source to the substrate ring, drain back over the segments' heads to the joint
    draw.extend(cell, bypass, 0, substrate[1] + TAP / 2)
    x = bypass.columns[1]
    draw.cut_array(cell, "via1", x - 0.075, tail_joint[1] + 0.085, x + 0.075, tail_joint[3] - 0.085)
    drain = draw.rect(cell, "met2", tail_joint[0], tail_joint[1], x + 0.13, tail_joint[3])
    draw.cut_array(cell, "via1", tail_joint[0] + 0.07, drain[1] + 0.085, tail_joint[2] - 0.07, drain[3] - 0.085)
    for pads in (dummy_left, dummy_right):
        high = pads[1]["met1"]
        draw.rect(cell, "met1", high[0], high[1], high[2], substrate[3] - TAP / 2)
    low, high = dummy_left[0]["met1"], dummy_left[1]["met1"]
    draw.rect(cell, "met1", low[0], low[1], low[2], high[3])

    # labels
    draw.label(cell, "body", "met2", sink.columns[body_drains[0]] - 0.13, body_band[0],
               sink.columns[body_drains[-1]] + 0.13, body_band[1])
    draw.label(cell, "pbias", "met1", *pbias_bar)
    draw.label(cell, "pbias_full", "met1", *full_bar)
    draw.label(cell, "lp_n", "met1", *bypass_gate)
    draw.label(cell, "vdd", "met1", well[0], well[3] - TAP, well[2], well[3])
    draw.label(cell, "vss", "met1", substrate[0], substrate[1], substrate[2], substrate[1] + TAP)

    draw.write(library, NAME)


if __name__ == "__main__":
    main()
