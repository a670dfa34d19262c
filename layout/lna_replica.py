# Weilna replica layout

import draw

NAME = "lna_replica"
W, L = 4.0, 0.15
TAP = 0.34
GATE_CONTACTS = 2  # as in the core: two licons at each gate end


def main():
    library, cell = draw.start(NAME)

    # M1/8 in its own p-well: even columns source (vss), odd drain (n1)
    m1 = draw.finger_row(cell, "nfet_01v8", 9, W, L, x=0.0, y=0.0, gates="both", gate_contacts=GATE_CONTACTS)
    draw.gate_ties(cell, m1)

    # body ring, n-well guard and deep n-well around M1
    body = (-1.34, -1.80, m1.diff[2] + 1.34, W + 1.80)
    draw.tap_ring(cell, "p", *body, width=TAP)
    well, guard = draw.deep_well(cell, body, 0.4, width=TAP)

    # M2/8 outside the deep n-well: even columns source (n1), odd drain
    m2_x = well[2] + 2.5
    m2 = draw.finger_row(cell, "nfet_01v8_lvt", 6, W, L, x=m2_x, y=0.0, gates="both",
                         gate_contacts=GATE_CONTACTS)
    draw.gate_ties(cell, m2)

    # substrate ring on vss
    sub = (well[0] - 1.0, well[1] - 1.0, m2.diff[2] + 1.6, well[3] + 1.0)
    draw.tap_ring(cell, "p", *sub, width=TAP)

    # straps: vss and drain low, n1 high
    low, high = (0.3, 1.5), (2.5, 3.7)
    even_m1 = list(range(0, 10, 2))
    odd_m1 = list(range(1, 10, 2))
    draw.strap(cell, m1, even_m1, *low, x0=sub[0])
    draw.cut_array(cell, "via1", sub[0] + 0.095, low[0] + 0.085, sub[0] + TAP - 0.095, low[1] - 0.085)
    draw.strap(cell, m1, odd_m1, *high, x1=m2.columns[-1] + 0.13)
    draw.strap(cell, m2, list(range(0, 7, 2)), *high)
    draw.strap(cell, m2, list(range(1, 7, 2)), *low, x1=sub[2] + 0.6)

    # gate ports out over the rings on met2
    ports = {}
    for name, row in (("vgb", m1), ("vcas", m2)):
        x = (row.columns[0] + row.columns[-1]) / 2
        y0, y1 = row.heads["top"]
        draw.rect(cell, "met1", x - 0.4, y0, x + 0.4, y1 + 0.3)
        draw.cut_array(cell, "via1", x - 0.3, y0 + 0.1, x + 0.3, y1 + 0.2)
        ports[name] = draw.rect(cell, "met2", x - 0.4, y0 + 0.015, x + 0.4, sub[3] + 0.6)

    # labels
    top_y = sub[3] + 0.6
    for name in ("vgb", "vcas"):
        x0, _, x1, _ = ports[name]
        draw.label(cell, name, "met2", x0, top_y - 0.5, x1, top_y)
    draw.label(cell, "drain", "met2", sub[2] + 0.1, low[0], sub[2] + 0.6, low[1])
    draw.label(cell, "vss", "met1", sub[0], sub[1], sub[2], sub[1] + TAP)
    draw.label(cell, "vdd", "met1", guard[0], guard[1], guard[2], guard[1] + TAP)
    draw.label(cell, "body", "met1", body[0], body[1], body[2], body[1] + TAP)

    draw.write(library, NAME)


if __name__ == "__main__":
    main()
