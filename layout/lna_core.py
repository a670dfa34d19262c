# Weilna cascode core layout

import draw

NAME = "lna_core"
W, L = 4.0, 0.15
ROWS = 4
M1_FINGERS = 18  # per row, 72 in all
M2_FINGERS = 12  # per row, 48 in all
ROW_PITCH = 5.92  # two licons at each gate end make each head 0.36 taller
GATE_CONTACTS = 2  # licons (and mcons) at each end of every gate; the replica draws the same
TAP = 0.34

# capacitors, capm side in um
C_DC = 38.7
C1 = 12.75
C2 = 15.0
C_VCAS = 54.8
C_BODY = 54.8

# met3 resistor from C2 to the vss plate above it, 41 squares, the gap between them
DAMP_W = 0.5
DAMP_L = 20.55

# straps inside a row, from the diffusion's lower edge
LOW = (0.45, 1.45)
HIGH = (2.55, 3.55)


def via2_onto(cell, x0, y0, x1, y1):
    """Via2 array from a met2 band onto a met3 bus over the box."""
    draw.cut_array(cell, "via2", x0 + 0.085, y0 + 0.085, x1 - 0.085, y1 - 0.085)


def gate_strips(cell, rows, x0, x1, outer=0.25):
    """Met1 over the gate bars of stacked rows, merged between rows, from x0 to x1."""
    strips = []
    bottom = rows[0].heads["bottom"]
    strips.append(draw.rect(cell, "met1", x0, bottom[0] - outer, x1, bottom[1]))
    for lower, upper in zip(rows, rows[1:]):
        strips.append(draw.rect(cell, "met1", x0, lower.heads["top"][0], x1, upper.heads["bottom"][1]))
    top = rows[-1].heads["top"]
    strips.append(draw.rect(cell, "met1", x0, top[0], x1, top[1] + outer))
    return strips


def main():
    library, cell = draw.start(NAME)

    # draw M1 rows, even columns source (src) and odd drain (n1)
    m1_length = M1_FINGERS * (draw.SD + L) + draw.SD
    m2_length = M2_FINGERS * (draw.SD + L) + draw.SD
    m1_rows = [draw.finger_row(cell, "nfet_01v8", M1_FINGERS, W, L, x=0.0, y=index * ROW_PITCH, gates="both",
                               gate_contacts=GATE_CONTACTS)
               for index in range(ROWS)]
    m1_x0, m1_x1 = 0.0, m1_length
    rows_y0 = m1_rows[0].heads["bottom"][0] - 0.2
    rows_y1 = m1_rows[-1].heads["top"][1] + 0.2

    # ring M1 with the body tap, n-well guard and deep n-well
    # The rings stay on li so that the met1 gate strips can cross them.
    body = (m1_x0 - 0.3 - TAP, rows_y0 - 0.45 - TAP, m1_x1 + 0.3 + TAP, rows_y1 + 0.45 + TAP)
    draw.tap_ring(cell, "p", *body, width=TAP, metal=False)
    well, guard = draw.deep_well(cell, body, 0.2, width=TAP, metal=False)

    # draw M2 rows outside the deep n-well, even columns source (n1) and odd drain (tank)
    m2_ring_x0 = well[2] + 0.15
    m2_x0 = m2_ring_x0 + TAP + 0.3
    m2_x1 = m2_x0 + m2_length
    m2_rows = [draw.finger_row(cell, "nfet_01v8_lvt", M2_FINGERS, W, L, x=m2_x0, y=index * ROW_PITCH,
                               gates="both", gate_contacts=GATE_CONTACTS)
               for index in range(ROWS)]
    m2_ring = (m2_ring_x0, rows_y0 - 0.45 - TAP, m2_x1 + 0.3 + TAP, rows_y1 + 0.45 + TAP)
    draw.tap_ring(cell, "p", *m2_ring, width=TAP, metal=False)

    # place the buses beside the rows
    sub_y0 = well[1] - 1.2
    src_bus = (well[0] - 2.0, sub_y0, body[0] - 0.1, rows_y1)
    vg_bus = (src_bus[0] - 2.4, rows_y0, src_bus[0] - 0.4, rows_y1)
    vcas_bus = (m2_ring[2] + 0.4, rows_y0, m2_ring[2] + 1.4, rows_y1 + 6.0)
    tank_bus = (vcas_bus[2] + 0.4, rows_y0, vcas_bus[2] + 2.4, rows_y1)

    # run gate strips out to the vg and vcas buses
    gate_strips(cell, m1_rows, vg_bus[0], m1_rows[0].gates[-1] + 0.145)
    draw.rect(cell, "met1", *vg_bus)
    gate_strips(cell, m2_rows, m2_rows[0].gates[0] - 0.145, vcas_bus[2])
    draw.rect(cell, "met1", *vcas_bus)

    # strap sources, n1 and drains, joining the n1 rows over the guard ring
    n1_tie = draw.rect(cell, "met3", well[2] - 1.4, m1_rows[0].diff[1] + HIGH[0],
                       well[2] - 0.2, m1_rows[-1].diff[1] + HIGH[1])
    even_m1 = list(range(0, M1_FINGERS + 1, 2))
    odd_m1 = list(range(1, M1_FINGERS + 1, 2))
    even_m2 = list(range(0, M2_FINGERS + 1, 2))
    odd_m2 = list(range(1, M2_FINGERS + 1, 2))
    draw.rect(cell, "met3", *src_bus)
    draw.rect(cell, "met3", *tank_bus)
    for m1, m2 in zip(m1_rows, m2_rows):
        y = m1.diff[1]
        source = draw.strap(cell, m1, even_m1, y + LOW[0], y + LOW[1], x0=src_bus[0])
        via2_onto(cell, src_bus[0], source[1], src_bus[2], source[3])
        cascode = draw.strap(cell, m1, odd_m1, y + HIGH[0], y + HIGH[1], x1=m2.columns[-1] + 0.13)
        via2_onto(cell, n1_tie[0], cascode[1], n1_tie[2], cascode[3])
        draw.strap(cell, m2, even_m2, y + HIGH[0], y + HIGH[1])
        drain = draw.strap(cell, m2, odd_m2, y + LOW[0], y + LOW[1], x1=tank_bus[2])
        via2_onto(cell, tank_bus[0], drain[1], tank_bus[2], drain[3])

    centre_y = (rows_y0 + rows_y1) / 2

    # place C_dc left of the vg bus, top plate on vg
    dc_x1 = vg_bus[0] - 2.2
    dc_bottom, dc_top = draw.mim_cap(cell, dc_x1 - C_DC, sub_y0 + TAP + 1.6, C_DC, C_DC)
    stack_y = (centre_y - 2.5, centre_y + 2.5)
    draw.via_stack(cell, vg_bus[0] + 0.2, stack_y[0], vg_bus[2] - 0.2, stack_y[1], bottom="met1", top="met4")
    draw.rect(cell, "met4", dc_top[2] - 1.0, stack_y[0] - 0.2, vg_bus[2] - 0.1, stack_y[1] + 0.2)

    # place C1 and C2 right of the tank bus
    c1_x0 = tank_bus[2] + 1.8
    c1_bottom, c1_top = draw.mim_cap(cell, c1_x0, centre_y - C1 / 2, C1, C1)
    draw.via_stack(cell, tank_bus[0] + 0.2, stack_y[0], tank_bus[2] - 0.2, stack_y[1], bottom="met3", top="met4")
    draw.rect(cell, "met4", tank_bus[0] + 0.1, stack_y[0] - 0.2, c1_top[0] + 1.0, stack_y[1] + 0.2)
    c2_x0 = c1_x0 + C1 + 4.0
    c2_bottom, c2_top = draw.mim_cap(cell, c2_x0, centre_y - C2 / 2, C2, C2)
    rf_pad = (c1_bottom[2] + 0.3, stack_y[0], c1_bottom[2] + 1.7, stack_y[1])
    draw.rect(cell, "met3", c1_bottom[2] - 0.5, stack_y[0], rf_pad[2], stack_y[1])
    draw.via_stack(cell, rf_pad[0] + 0.2, rf_pad[1] + 0.2, rf_pad[2] - 0.2, rf_pad[3] - 0.2, bottom="met3", top="met4")
    draw.rect(cell, "met4", rf_pad[0] + 0.2, rf_pad[1], c2_top[0] + 1.0, rf_pad[3])

    # place C_body and C_vcas above the rows on one vss bottom plate
    caps_y0 = max(dc_bottom[3], c2_bottom[3], vcas_bus[3]) + 3.0
    body_x0 = dc_bottom[0] + 0.14
    draw.rect(cell, "capm", body_x0, caps_y0, body_x0 + C_BODY, caps_y0 + C_BODY)
    vcas_x0 = body_x0 + C_BODY + 2.0
    draw.rect(cell, "capm", vcas_x0, caps_y0, vcas_x0 + C_VCAS, caps_y0 + C_VCAS)
    plate = draw.rect(cell, "met3", body_x0 - 0.14, caps_y0 - 0.14, vcas_x0 + C_VCAS + 0.14, caps_y0 + C_BODY + 0.14)
    tops = {}
    for name, x0, side in (("body", body_x0, C_BODY), ("vcas", vcas_x0, C_VCAS)):
        draw.cut_array(cell, "via3", x0 + 0.2, caps_y0 + 0.2, x0 + side - 0.2, caps_y0 + side - 0.2)
        tops[name] = draw.rect(cell, "met4", x0 + 0.135, caps_y0 + 0.135, x0 + side - 0.135, caps_y0 + side - 0.135)

    # tie the body ring to C_body
    body_tap_y = (body[3] - TAP / 2 - 0.085, body[3] - TAP / 2 + 0.085)
    body_stack_x = (m1_x0 + 2.0, m1_x1 - 2.0)
    draw.via_stack(cell, body_stack_x[0], body_tap_y[0], body_stack_x[1], body_tap_y[1], bottom="li", top="met4")
    draw.rect(cell, "met4", body_stack_x[0], body_tap_y[0], body_stack_x[1], tops["body"][1] + 1.0)

    # tie the vcas bus to C_vcas
    vcas_stack_y = (vcas_bus[3] - 1.2, vcas_bus[3] - 0.2)
    draw.via_stack(cell, vcas_bus[0] + 0.2, vcas_stack_y[0], vcas_bus[2] - 0.2, vcas_stack_y[1], bottom="met1", top="met4")
    draw.rect(cell, "met4", vcas_bus[0], vcas_stack_y[0], vcas_bus[2], tops["vcas"][1] + 1.0)

    # tie the guard ring to vdd
    vdd_y = (guard[3] - TAP / 2 - 0.085, guard[3] - TAP / 2 + 0.085)
    vdd_pad = draw.via_stack(cell, guard[0] + 1.0, vdd_y[0], guard[0] + 3.0, vdd_y[1], bottom="li", top="met1")

    # ring the block with substrate taps and tie the plates to them
    sub = (dc_bottom[0] - 2.5, sub_y0, plate[2] + 2.5, plate[3] + 2.5)
    draw.tap_ring(cell, "p", *sub, width=TAP)
    sub_top = sub[3] - TAP / 2
    draw.via_stack(cell, plate[0] + 2.0, sub_top - 0.085, plate[2] - 2.0, sub_top + 0.085, bottom="met1", top="met3")
    draw.rect(cell, "met3", plate[0] + 2.0, plate[3] - 1.0, plate[2] - 2.0, sub_top + 0.2)

    # tie C2 to the vss plate through the damping resistor, a straight met3 strap up from its bottom plate
    # The resistor's length is the gap, so a change to the gap must reach cells/lna_core.spice too.
    damp_x = (c2_bottom[0] + c2_bottom[2]) / 2
    if abs(plate[1] - c2_bottom[3] - DAMP_L) > draw.GRID / 2:
        raise ValueError(f"C2 and the vss plate are {plate[1] - c2_bottom[3]:.3f} um apart, not DAMP_L {DAMP_L}")
    draw.rect(cell, "met3", damp_x - DAMP_W / 2, c2_bottom[3] - 0.5, damp_x + DAMP_W / 2, plate[1] + 0.5)
    draw.rect(cell, "met3_res", damp_x - DAMP_W / 2, c2_bottom[3], damp_x + DAMP_W / 2, plate[1])

    # label the ports
    draw.label(cell, "lg", "met3", dc_bottom[0], dc_bottom[1], dc_bottom[0] + 1.0, dc_bottom[3])
    draw.label(cell, "vg", "met1", vg_bus[0], stack_y[0], vg_bus[2], stack_y[1])
    draw.label(cell, "src", "met3", src_bus[0], src_bus[1], src_bus[2], src_bus[1] + TAP)
    draw.label(cell, "tank", "met3", tank_bus[0], tank_bus[1], tank_bus[2], tank_bus[1] + 1.0)
    draw.label(cell, "rf_out", "met4", c2_top[0], c2_top[1], c2_top[2], c2_top[1] + 1.0)
    draw.label(cell, "body", "met4", body_stack_x[0], body_tap_y[0], body_stack_x[1], body_tap_y[0] + 0.5)
    draw.label(cell, "vcas", "met1", vcas_bus[0], vcas_bus[1], vcas_bus[2], vcas_bus[1] + 1.0)
    draw.label(cell, "vdd", "met1", *vdd_pad["met1"])
    draw.label(cell, "vss", "met1", sub[0], sub[1], sub[2], sub[1] + TAP)

    draw.write(library, NAME)


if __name__ == "__main__":
    main()
